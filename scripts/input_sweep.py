#!/usr/bin/env python3
# ==========================================================================
#  input_sweep.py        input-pair width against closed-loop output noise
# ==========================================================================

import csv
import os
import re
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SPICE = ROOT / "spice"
CSV_PATH = ROOT / "doc" / "input_sweep.csv"
PNG_PATH = ROOT / "doc" / "plots" / "input_sweep.png"
KIT_LIB = (Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
           / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice")

CIN_MIN_PF = 0.3
CIN_MAX_PF = 8.0
POINTS = 15
CARRIER_HZ = 27e3
PARALLEL_RUNS = 2
REFERENCE_WIDTH_UM = 1000
FINGER_UM = 25

SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"

PAIR_RE = re.compile(
    r"^(xin[pn]\s.*?)w=\S+\s+(l=\S+)\s+nf=\S+\s*\n\+\s*ad=.*$", re.MULTILINE)


# --------------------------------------------------------------------------
#  Netlist editing
# --------------------------------------------------------------------------

def junctions(width, fingers):
    """Drain and source areas and perimeters, shared drains between fingers."""
    finger = width / fingers
    drains = max(fingers // 2, 1)
    sources = fingers - drains + 1 if fingers > 1 else 1

    def region(count):
        return round(count * finger * 0.29, 2), round(count * 2 * (finger + 0.58), 2)

    ad, pd = region(drains)
    as_, ps = region(sources)
    return f"ad={ad:g} as={as_:g} pd={pd:g} ps={ps:g}"


def pair_length(ota_text):
    """Channel length of the input pair in the OTA netlist."""
    match = re.search(r"^xinp\s.*?\sl=(\S+)", ota_text, re.MULTILINE)
    if not match:
        raise SystemExit("input_sweep: no xinp device in felpre_ota.spice")
    return float(match.group(1))


def finger_count(width):
    return max(2, 2 * round(width / (2 * FINGER_UM)))


def with_pair_width(ota_text, width):
    """Copy of the OTA netlist with both pair devices set to the given width."""
    fingers = finger_count(width)
    geometry = junctions(width, fingers)

    def swap(match):
        return f"{match.group(1)}w={width:g} {match.group(2)} nf={fingers}\n+ {geometry}"

    text, count = PAIR_RE.subn(swap, ota_text)
    if count != 2:
        raise SystemExit(f"input_sweep: expected 2 pair devices, found {count}")
    return text


def point_at(index, width, ota_text):
    return index, width, with_pair_width(ota_text, width)


# --------------------------------------------------------------------------
#  Testbench
# --------------------------------------------------------------------------

def deck(ota_path):
    """The whole felpre top level, 2 pF range, with this point's OTA."""
    blocks = "\n".join(f".include {SPICE / name}" for name in
                       ("felpre.spice", "felpre_core.spice", "felpre_cmfb.spice", "felpre_bias.spice",
                        "felpre_feedback.spice", "felpre_pseudores.spice"))
    return f"""* input pair sweep point
.lib {KIT_LIB} tt
.include {ota_path}
{blocks}
.option gmin=1e-18
.temp 27

* supply, reference and range
vdd     vdd     0    1.8
vcmsrc  vcm_src 0    0.7
rvcm    vcm_src vcm  1k
vsel    sel_4p  0    0
vrst    rst_fb  0    0

* sensor drive
vsp     sp_src  0    dc 0.7 ac 0.5
vsn     sn_src  0    dc 0.7 ac 0.5 180
rsp     sp_src  sp   1k
rsn     sn_src  sn   1k
csp     sp      inp  1p
csn     sn      inn  1p
cpp     inp     0    0.5p
cpn     inn     0    0.5p

* preamplifier and loads
xdut    vdd 0 inp inn outp outn vcm sel_4p rst_fb felpre
clp     outp    0    2p
cln     outn    0    2p

.control
op
let cin = @m.xdut.xopen.xcore.xota.xinp.msky130_fd_pr__pfet_01v8_lvt[cgg]
let gm = @m.xdut.xopen.xcore.xota.xinp.msky130_fd_pr__pfet_01v8_lvt[gm]
let id = @m.xdut.xopen.xcore.xota.xinp.msky130_fd_pr__pfet_01v8_lvt[id]
let vin_err = abs(v(inp) - v(vcm))
print cin gm id vin_err
noise v(outp,outn) vsp lin 1 {CARRIER_HZ:g} {CARRIER_HZ:g}
setplot noise1
let vno = onoise_spectrum
print vno
setplot noise2
ac lin 1 {CARRIER_HZ:g} {CARRIER_HZ:g}
let gain = mag(v(outp,outn))
print gain
.endc
.end
"""


def simulate(point):
    """Run one point in its own folder and return its figures."""
    index, width, ota_text = point
    folder = Path(tempfile.mkdtemp(prefix=f"input_sweep_{index:02d}_"))
    try:
        (folder / ".spiceinit").write_text(SPICEINIT)
        ota_path = folder / "felpre_ota.spice"
        ota_path.write_text(ota_text)
        (folder / "sweep.cir").write_text(deck(ota_path))
        run = subprocess.run(["ngspice", "-b", "sweep.cir"], cwd=folder,
                             capture_output=True, text=True)
        figures = {}
        for line in run.stdout.splitlines():
            match = re.match(r"^\s*(cin|gm|id|vin_err|vno|gain)\s*=\s*(\S+)", line)
            if match:
                figures[match.group(1)] = float(match.group(2))
        missing = {"cin", "gm", "id", "vin_err", "vno", "gain"} - figures.keys()
        if missing:
            raise RuntimeError(f"point {index} (W {width:g} um) gave no {sorted(missing)}")
        return figures
    finally:
        shutil.rmtree(folder, ignore_errors=True)


# --------------------------------------------------------------------------
#  Sweep
# --------------------------------------------------------------------------

def main():
    if shutil.which("ngspice") is None:
        raise SystemExit("input_sweep: ngspice not found")
    if not KIT_LIB.exists():
        raise SystemExit(f"input_sweep: kit library not found at {KIT_LIB}")

    ota_text = (SPICE / "felpre_ota.spice").read_text()
    length = pair_length(ota_text)

    # Gate capacitance per unit width from a reference run, then the two ends
    # of the grid are corrected once, because Cgg is not exactly linear in W.
    reference = simulate(point_at(0, REFERENCE_WIDTH_UM, ota_text))
    cin_per_um = reference["cin"] / REFERENCE_WIDTH_UM
    first_guess = [CIN_MIN_PF * 1e-12 / cin_per_um, CIN_MAX_PF * 1e-12 / cin_per_um]
    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        ends = list(pool.map(simulate, [point_at(k, w, ota_text) for k, w in enumerate(first_guess)]))
    width_min = first_guess[0] * CIN_MIN_PF * 1e-12 / ends[0]["cin"]
    width_max = first_guess[1] * CIN_MAX_PF * 1e-12 / ends[1]["cin"]

    ratio = (width_max / width_min) ** (1 / (POINTS - 1))
    widths = [round(width_min * ratio ** k / 10) * 10 for k in range(POINTS)]
    points = [point_at(k, w, ota_text) for k, w in enumerate(widths, start=1)]

    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        results = list(pool.map(simulate, points))

    rows = []
    for (index, width, _), figures in zip(points, results):
        fingers = finger_count(width)
        if figures["vin_err"] > 20e-3:
            raise SystemExit(f"input_sweep: input DC error {figures['vin_err'] * 1e3:.1f} mV "
                             f"at W {width:g} um, operating point not valid")
        rows.append({
            "Cin_pF": figures["cin"] * 1e12,
            "W_um": width,
            "nf": fingers,
            "id_uA": abs(figures["id"]) * 1e6,
            "gm_mS": figures["gm"] * 1e3,
            "gain": figures["gain"],
            "vno_nv": figures["vno"] * 1e9,
            "vno_per_signal_nv": figures["vno"] / figures["gain"] * 1e9,
        })

    best = min(rows, key=lambda row: row["vno_per_signal_nv"])
    write_csv(rows, best)
    print(f"pair L {length:g} um, {len(rows)} points, Cin {rows[0]['Cin_pF']:.2f} "
          f"to {rows[-1]['Cin_pF']:.2f} pF")
    for row in rows:
        mark = "  <- minimum" if row is best else ""
        print(f"  Cin {row['Cin_pF']:6.2f} pF  W {row['W_um']:6g} um  gm {row['gm_mS']:5.2f} mS  "
              f"vno {row['vno_nv']:6.2f} nV/rtHz  per signal {row['vno_per_signal_nv']:6.2f}{mark}")
    print(f"minimum: Cin {best['Cin_pF']:.2f} pF, W {best['W_um']:g} um, "
          f"{best['vno_per_signal_nv']:.2f} nV/rtHz per unit signal")
    write_plot(rows, best, length)


def write_csv(rows, best):
    CSV_PATH.parent.mkdir(parents=True, exist_ok=True)
    with CSV_PATH.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(list(rows[0].keys()) + ["chosen"])
        for row in rows:
            writer.writerow([f"{row['Cin_pF']:.3f}", f"{row['W_um']:g}", row["nf"],
                             f"{row['id_uA']:.1f}", f"{row['gm_mS']:.3f}", f"{row['gain']:.4f}",
                             f"{row['vno_nv']:.2f}", f"{row['vno_per_signal_nv']:.2f}",
                             int(row is best)])


def write_plot(rows, best, length):
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
        import matplotlib.ticker
    except ImportError:
        print("input_sweep: matplotlib is not installed, so no plot was written")
        return
    figure, axis = plt.subplots(figsize=(5.0, 3.4), dpi=100)
    axis.semilogx([r["Cin_pF"] for r in rows], [r["vno_per_signal_nv"] for r in rows],
                  "o-", color="tab:blue", markersize=4)
    axis.semilogx([best["Cin_pF"]], [best["vno_per_signal_nv"]], "o", color="tab:red",
                  markersize=8, label=f"chosen: {best['Cin_pF']:.2f} pF, W {best['W_um']:g} um")
    axis.set_xticks([0.3, 0.5, 1, 2, 3, 5, 8])
    axis.set_xticklabels(["0.3", "0.5", "1", "2", "3", "5", "8"])
    axis.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axis.set_xlabel("Cin, gate capacitance of one input device (pF)")
    axis.set_ylabel("output noise / gain (nV/rtHz)")
    axis.set_title(f"Differential output noise at 27 kHz per unit signal, L {length:g} um, tt",
                   fontsize=8)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    PNG_PATH.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(PNG_PATH)
    plt.close(figure)


if __name__ == "__main__":
    sys.exit(main())
