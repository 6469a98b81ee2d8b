#!/usr/bin/env python3
# =============================================================================
#  datasheet_plots.py      typical curves of the datasheet
# =============================================================================
"""Draws doc/plots/*.png from a run of `signoff sim plots/felpre.toml ... --corner tt`.

    python3 scripts/datasheet_plots.py build/signoff/felpre_plots.sim.spectrum+response+loop+startup
"""

import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from felpre import measure
from felpre.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
PLOTS = ROOT / "doc" / "plots"
CARRIER = 27e3
SIZE_LIMIT = 60_000
EXTRACTED = "felpre_core, extracted by Magic"


def run_folder(spec, bench, name):
    """One run's folder, which must have simulated the extracted core."""
    folder = spec / bench / name
    cells = folder / "cells.spice"
    if not cells.is_file():
        raise MeasureError(f"no run of {bench} at {folder}")
    if EXTRACTED not in cells.read_text(errors="replace"):
        raise MeasureError(f"the {bench} run in {folder} did not simulate the extracted core")
    return folder


def table(spec, bench, name, file):
    return measure.read_table(run_folder(spec, bench, name) / file)


def save(figure, name):
    path = PLOTS / name
    figure.savefig(path, dpi=100)
    plt.close(figure)
    size = path.stat().st_size
    if size > SIZE_LIMIT:
        raise MeasureError(f"{path} is {size} bytes, over {SIZE_LIMIT}")
    print(f"{path.relative_to(ROOT)}: {size} bytes")


def carrier_line(axis):
    axis.axvline(CARRIER, color="0.5", linewidth=0.6, linestyle=":")


# -----------------------------------------------------------------------------
#  Output noise
# -----------------------------------------------------------------------------

def noise_spectrum(spec):
    figure, axes = plt.subplots(1, 2, figsize=(7.0, 2.9))
    for axis, file, label in ((axes[0], "noise.txt", "differential, v(outp, outn)"),
                              (axes[1], "noise_cm.txt", "common mode, (outp + outn) / 2")):
        data = table(spec, "spectrum", "tt", file)
        frequency = measure.column(data, "frequency")
        density = measure.column(data, "onoise_spectrum") * 1e9
        at_carrier = measure.magnitude_at(frequency, density, CARRIER)
        axis.loglog(frequency, density, color="tab:blue", linewidth=1.2)
        axis.plot([CARRIER], [at_carrier], "o", color="tab:red", markersize=4,
                  label=f"{at_carrier:.1f} nV/rtHz at 27 kHz")
        carrier_line(axis)
        axis.set_title(label, fontsize=8)
        axis.set_xlabel("frequency (Hz)", fontsize=8)
        axis.grid(True, which="both", linewidth=0.3)
        axis.legend(fontsize=7)
        axis.tick_params(labelsize=7)
    axes[0].set_ylabel("output noise (nV/rtHz)", fontsize=8)
    figure.suptitle("Output noise, 2 pF range, tt, extracted core", fontsize=9)
    figure.tight_layout()
    save(figure, "noise_spectrum.png")


# -----------------------------------------------------------------------------
#  Closed-loop gain
# -----------------------------------------------------------------------------

def closed_loop_gain(spec):
    figure, axes = plt.subplots(1, 2, figsize=(7.0, 2.9))
    for range4p, label, colour in ((0, "2 pF range", "tab:blue"), (1, "4 pF range", "tab:orange")):
        data = table(spec, "response", f"tt_range4p_{range4p}", "ac.txt")
        frequency = np.real(measure.column(data, "frequency"))
        response = measure.column(data, "vout")
        at_carrier = measure.magnitude_at(frequency, response, CARRIER)
        gain_db = 20 * np.log10(np.abs(response))
        for axis, low, high in ((axes[0], 1, 1e9), (axes[1], 1e3, 1e6)):
            span = (frequency >= low) & (frequency <= high)
            axis.semilogx(frequency[span], gain_db[span], color=colour, linewidth=1.2,
                          label=f"{label}, {at_carrier:.4f} at 27 kHz")
    for axis in axes:
        carrier_line(axis)
        axis.set_xlabel("frequency (Hz)", fontsize=8)
        axis.grid(True, which="both", linewidth=0.3)
        axis.tick_params(labelsize=7)
    axes[0].set_ylim(-60, 0)
    axes[0].set_ylabel("v(outp, outn) / v(sp, sn) (dB)", fontsize=8)
    axes[0].set_title("1 Hz to 1 GHz", fontsize=8)
    axes[1].set_ylim(-13, -5)
    axes[1].set_title("1 kHz to 1 MHz", fontsize=8)
    axes[1].legend(fontsize=7, loc="center left")
    figure.suptitle("Closed-loop gain, tt, extracted core", fontsize=9)
    figure.tight_layout()
    save(figure, "closed_loop_gain.png")


# -----------------------------------------------------------------------------
#  Loop gain
# -----------------------------------------------------------------------------

def loop_gain(spec):
    figure, axes = plt.subplots(2, 1, figsize=(6.0, 3.9), sharex=True)
    curves = ((0, "loop_dm.txt", "differential, 2 pF range", "tab:blue", "-"),
              (1, "loop_dm.txt", "differential, 4 pF range", "tab:orange", "-"),
              (0, "loop_cm.txt", "common mode, 2 pF range", "tab:green", "-"),
              (1, "loop_cm.txt", "common mode, 4 pF range", "tab:green", "--"))
    for range4p, file, label, colour, style in curves:
        data = table(spec, "loop", f"tt_range4p_{range4p}", file)
        frequency = np.real(measure.column(data, "frequency"))
        gain = measure.loop_gain(*(measure.column(data, part) for part in ("va", "vb", "ifw", "idr")))
        margin, crossover = measure.phase_margin(frequency, gain)
        phase = np.degrees(np.unwrap(np.angle(gain)))
        phase -= 360 * round(phase[0] / 360)
        text = f"{label}: {margin:.1f} deg at {crossover / 1e6:.2f} MHz"
        axes[0].semilogx(frequency, 20 * np.log10(np.abs(gain)), color=colour, linestyle=style, linewidth=1.1, label=text)
        axes[1].semilogx(frequency, phase, color=colour, linestyle=style, linewidth=1.1)
        axes[1].plot([crossover], [margin - 180], "o", color=colour, markersize=3)
    axes[0].axhline(0, color="0.5", linewidth=0.6)
    axes[1].axhline(-180, color="0.5", linewidth=0.6)
    axes[0].set_ylabel("|T| (dB)", fontsize=8)
    axes[1].set_ylabel("phase of T (deg)", fontsize=8)
    axes[1].set_xlabel("frequency (Hz)", fontsize=8)
    axes[1].set_ylim(-270, 30)
    axes[1].set_yticks([-270, -180, -90, 0])
    axes[0].legend(fontsize=6.5, loc="lower left")
    for axis in axes:
        axis.grid(True, linewidth=0.3)
        axis.tick_params(labelsize=7)
    figure.suptitle("Loop gain broken at the core outputs, tt, extracted core", fontsize=9)
    figure.tight_layout()
    save(figure, "loop_gain.png")


# -----------------------------------------------------------------------------
#  Start-up
# -----------------------------------------------------------------------------

def startup(spec):
    figure, axes = plt.subplots(1, 2, figsize=(7.0, 2.9))
    for axis, ramp_us, scale, unit in ((axes[0], 1, 1e6, "us"), (axes[1], 1000, 1e3, "ms")):
        data = table(spec, "startup", f"tt_ramp_us_{ramp_us}", "startup.txt")
        time = measure.column(data, "time")
        supply = measure.column(data, "v(vdd)")
        current = measure.column(data, "i(vibp)")
        axis.plot(time * scale, current * 1e6, color="tab:blue", linewidth=1.2, label="ibp current (uA)")
        axis.set_ylabel("ibp current (uA)", fontsize=8, color="tab:blue")
        axis.set_ylim(0, 10 * math.ceil(1.1 * np.max(current) * 1e5))
        twin = axis.twinx()
        twin.plot(time * scale, supply, color="tab:red", linewidth=1.0)
        twin.set_ylabel("vdd (V)", fontsize=8, color="tab:red")
        twin.set_ylim(0, 2.0)
        twin.tick_params(labelsize=7)
        ramp_text = "1 us" if ramp_us == 1 else "1 ms"
        axis.set_title(f"{ramp_text} supply ramp", fontsize=8)
        axis.set_xlabel(f"time ({unit})", fontsize=8)
        axis.grid(True, linewidth=0.3)
        axis.tick_params(labelsize=7)
    axes[0].set_xlim(0, 6)
    axes[1].set_xlim(0, 1.05)
    figure.suptitle("Reference start-up into the core, tt, extracted core", fontsize=9)
    figure.tight_layout()
    save(figure, "startup.png")


def main(arguments):
    if len(arguments) != 1:
        print("usage: datasheet_plots.py RUN_FOLDER (from signoff sim plots/felpre.toml ... --corner tt)", file=sys.stderr)
        return 2
    spec = Path(arguments[0]) / "spec"
    if not spec.is_dir():
        print(f"datasheet_plots: no spec folder in {arguments[0]}", file=sys.stderr)
        return 1
    PLOTS.mkdir(parents=True, exist_ok=True)
    try:
        noise_spectrum(spec)
        closed_loop_gain(spec)
        loop_gain(spec)
        startup(spec)
    except MeasureError as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
