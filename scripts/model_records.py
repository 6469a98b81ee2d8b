# =============================================================================
#  model_records.py      long runs of the Verilog-A model
# =============================================================================
"""python3 scripts/model_records.py [RUN_FOLDER]

RUN_FOLDER is a model bench run at tt (default build/signoff/felpre.sim.model/spec/model/tt),
whose parameters.txt sets the model. Writes doc/records/model_noise.{csv,png},
doc/records/model_range_toggle.{csv,png} and doc/records/model_records.txt, and exits
non-zero when a window of the range toggle misses the gain row's 2%.
"""

import math
import subprocess
import sys
import tempfile
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from felpre import measure  # noqa: E402
from felpre.model import LOADS, SENSOR, SPICE_INIT, errors, instance_line  # noqa: E402

RUN = ROOT / "build/signoff/felpre.sim.model/spec/model/tt"
RECORDS = ROOT / "doc/records"
COMPILED = ROOT / "build/model/felpre.osdi"
COMMAND = "make records"

CARRIER = 27e3
SOURCE = 0.4
SENSE = 1e-12
VDD = 1.8
CLOCK = 100e-9
WINDOW = 256 * CLOCK
TOGGLE = 200e-6
STOP = 2e-3
LIMIT_PCT = 2.0

BENCH = """\
* felpre model records
vsupply  vdd     0  dc {vdd}
vref     vcm_src 0  0.7
rvcm     vcm_src vcm 1k
vsel     sel_4p  0  {sel}
vrst     rst_fb  0  {rst}
vsp   sp_src 0  dc 0.7 ac 0.5     sin(0.7 {amplitude} 27k 0 0 0)
vsn   sn_src 0  dc 0.7 ac 0.5 180 sin(0.7 {amplitude} 27k 0 0 180)
{sensor}{dut}
{loads}
.control
pre_osdi {compiled}
set wr_singlescale
set wr_vecnames
{analyses}
.endc
.end
"""

NOISE = """\
noise v(outp,outn) vsp dec 20 10 10meg
setplot previous
wrdata {name} onoise_spectrum
"""


# -----------------------------------------------------------------------------
#  Control waveforms
# -----------------------------------------------------------------------------

def changes():
    return [TOGGLE * index for index in range(1, int(round(STOP / TOGGLE)))]


def control_waveforms():
    """rst_fb high for 256 cycles from power-up and around each change, sel_4p toggled at mid-window."""
    edge = 1e-9
    reset = [(0, VDD), (WINDOW, VDD), (WINDOW + edge, 0)]
    select, level = [(0, 0)], 0
    for change in changes():
        reset += [(change - WINDOW / 2, 0), (change - WINDOW / 2 + edge, VDD), (change + WINDOW / 2, VDD), (change + WINDOW / 2 + edge, 0)]
        select += [(change, level), (change + edge, VDD - level)]
        level = VDD - level
    as_pwl = lambda points: "pwl(" + " ".join(f"{time:.9g} {value:g}" for time, value in points) + ")"
    return as_pwl(reset), as_pwl(select)


# -----------------------------------------------------------------------------
#  Runs
# -----------------------------------------------------------------------------

def read_parameters(folder):
    path = folder / "parameters.txt"
    try:
        lines = path.read_text().split("\n")
    except OSError:
        raise SystemExit(f"model_records: no {path}; run `signoff sim signoff/felpre.toml model --corner tt` first")
    values = {}
    for line in filter(None, lines):
        name, _, value = line.partition(" = ")
        values[name] = float(value)
    return values


def simulate(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    (folder / ".spiceinit").write_text("\n".join(SPICE_INIT) + "\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=1800,
                          env={"SPICE_USERINIT_DIR": str(folder), "OMP_NUM_THREADS": "1", "PATH": "/usr/local/bin:/usr/bin:/bin"})
    found = errors(done.stdout + done.stderr)
    if done.returncode != 0 or found:
        raise SystemExit(f"model_records: ngspice failed on {name}: {'; '.join(found[:2]) or done.returncode}")


def noise_records(folder, dut):
    spectra = {}
    for label, sel in (("2p", 0), ("4p", VDD)):
        name = f"noise_{label}.txt"
        simulate(folder, f"noise_{label}", BENCH.format(sensor=SENSOR, loads=LOADS, vdd=VDD, sel=sel, rst=0, amplitude=0, dut=dut, compiled=COMPILED,
                                                          analyses=NOISE.format(name=name)))
        table = measure.read_table(folder / name)
        spectra[label] = (np.real(measure.column(table, "frequency")), np.asarray(measure.column(table, "onoise_spectrum"), float))
    frequency = spectra["2p"][0]
    rows = np.column_stack([frequency, spectra["2p"][1] * 1e9, spectra["4p"][1] * 1e9])
    return rows


def toggle_records(folder, dut, values):
    reset, select = control_waveforms()
    analyses = f"tran 50n {STOP:g} 0 50n\nlet vout = v(outp)-v(outn)\nlet vsrc = v(sp_src)-v(sn_src)\nwrdata toggle.txt vout vsrc v(rst_fb) v(sel_4p)\n"
    simulate(folder, "toggle", BENCH.format(sensor=SENSOR, loads=LOADS, vdd=VDD, sel=select, rst=reset, amplitude=SOURCE, dut=dut, compiled=COMPILED, analyses=analyses))
    table = measure.read_table(folder / "toggle.txt")
    time = measure.column(table, "time")
    starts = [WINDOW] + [change + WINDOW / 2 for change in changes()]
    ends = [change - WINDOW / 2 for change in changes()] + [STOP]
    rows = []
    for index, (start, end) in enumerate(zip(starts, ends)):
        periods = int((end - start) * CARRIER)
        four = index % 2 == 1
        feedback = values["cf1"] + (values["cf2"] if four else 0.0)
        output = measure.tone(time, measure.column(table, "vout"), CARRIER, periods, end)
        source = measure.tone(time, measure.column(table, "vsrc"), CARRIER, periods, end)
        error = measure.gain_error_pct(output, source, SENSE, 2e-12 * (2 if four else 1))
        own = measure.gain_error_pct(output, source, SENSE, feedback)
        rows.append((index, "4p" if four else "2p", start * 1e6, end * 1e6, periods, abs(output), error, own))
    return time, table, rows


# -----------------------------------------------------------------------------
#  Record files
# -----------------------------------------------------------------------------

def main(arguments):
    run = Path(arguments[0]) if arguments else RUN
    if not COMPILED.is_file():
        raise SystemExit(f"model_records: {COMPILED} is missing; `make model` compiles it")
    values = read_parameters(run)
    dut = instance_line(values)
    RECORDS.mkdir(parents=True, exist_ok=True)

    with tempfile.TemporaryDirectory() as work:
        folder = Path(work)
        noise = noise_records(folder, dut)
        time, table, windows = toggle_records(folder, dut, values)

    source = f"# {COMMAND}: Verilog-A model, parameters from {run.relative_to(ROOT) if run.is_relative_to(ROOT) else run}\n"
    np.savetxt(RECORDS / "model_noise.csv", noise, fmt="%.6g", delimiter=",", comments="",
               header=source + "frequency_hz,noise_2p_nv,noise_4p_nv")
    with open(RECORDS / "model_range_toggle.csv", "w") as handle:
        handle.write(source + "window,range,start_us,end_us,periods,amplitude_v,error_vs_nominal_pct,error_vs_own_cf_pct\n")
        for row in windows:
            handle.write("{},{},{:.2f},{:.2f},{},{:.5f},{:.4f},{:.4f}\n".format(*row))

    misses = [row for row in windows if abs(row[6]) > LIMIT_PCT]
    at_carrier = [measure.magnitude_at(noise[:, 0], noise[:, column], CARRIER) for column in (1, 2)]
    summary = [f"{COMMAND}: Verilog-A model at tt, parameters from the model bench run {run.name}", "",
               f"output noise at 27 kHz: {at_carrier[0]:.2f} nV/rtHz (2 pF range), {at_carrier[1]:.2f} nV/rtHz (4 pF range)",
               f"output noise at 10 Hz: {noise[0, 1]:.0f} nV/rtHz (2 pF range); at 10 MHz: {noise[-1, 1]:.2f} nV/rtHz", "",
               f"range toggled every {TOGGLE * 1e6:.0f} us for {STOP * 1e3:.0f} ms, rst_fb high {WINDOW * 1e6:.1f} us around each change,",
               f"carrier {SOURCE:g} V peak per side at 27 kHz; amplitude error against Cs/Cf (1 pF over 2 or 4 pF), limit {LIMIT_PCT:g}%:"]
    summary += [f"  window {row[0]} ({row[1]}, {row[2]:.1f} to {row[3]:.1f} us): {row[6]:+.3f}%" for row in windows]
    summary += ["", f"windows over {LIMIT_PCT:g}%: {len(misses)} of {len(windows)}" + ("" if not misses else " (FAILED)")]
    (RECORDS / "model_records.txt").write_text("\n".join(summary) + "\n")

    figure, axes = plt.subplots(1, 2, figsize=(9, 3.2), dpi=80)
    axes[0].loglog(noise[:, 0], noise[:, 1], label="2 pF range")
    axes[0].loglog(noise[:, 0], noise[:, 2], label="4 pF range")
    axes[0].axvline(CARRIER, color="grey", linewidth=0.6)
    axes[0].set_xlabel("frequency (Hz)")
    axes[0].set_ylabel("output noise (nV/rtHz)")
    axes[0].set_title("model output noise, tt", fontsize=9)
    axes[0].legend(fontsize=8)
    axes[0].grid(True, which="both", linewidth=0.3)
    stride = max(1, len(time) // 4000)
    axes[1].plot(time[::stride] * 1e3, measure.column(table, "vout")[::stride], linewidth=0.5, label="v(outp, outn)")
    axes[1].plot(time[::stride] * 1e3, measure.column(table, "v(sel_4p)")[::stride] / VDD * 0.5 - 0.7, linewidth=0.8, label="sel_4p")
    axes[1].set_xlabel("time (ms)")
    axes[1].set_ylabel("V")
    axes[1].set_title("model, range toggled every 200 us", fontsize=9)
    axes[1].legend(fontsize=7, loc="lower right")
    figure.tight_layout()
    figure.savefig(RECORDS / "model_records.png")
    print("\n".join(summary))
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
