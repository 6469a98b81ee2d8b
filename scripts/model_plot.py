# =============================================================================
#  model_plot.py      model against transistors, noise and gain
# =============================================================================
"""python3 scripts/model_plot.py [RUN_FOLDER]

RUN_FOLDER is a model bench run (default: the tt run of
`signoff sim signoff/felpre.toml model --corner tt`). Draws doc/plots/model_vs_transistors.png.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from felpre import measure  # noqa: E402

RUN = ROOT / "build/signoff/felpre.sim.model/spec/model/tt"
PLOT = ROOT / "doc/plots/model_vs_transistors.png"
RANGES = (("2p", "2 pF range"), ("4p", "4 pF range"))
SOURCES = (("transistors", "transistors (extracted core)", "-"), ("model", "Verilog-A model", "--"))


def curve(folder, source, kind, label):
    table = measure.read_table(folder / f"{source}_{kind}_{label}.txt")
    column = "vout" if kind == "gain" else "onoise_spectrum"
    return np.real(measure.column(table, "frequency")), np.abs(measure.column(table, column))


def main(arguments):
    folder = Path(arguments[0]) if arguments else RUN
    figure, (noise_axes, gain_axes) = plt.subplots(1, 2, figsize=(9, 3.4), dpi=90)
    colours = {"2p": "tab:blue", "4p": "tab:orange"}

    for label, name in RANGES:
        for source, title, style in SOURCES:
            frequency, noise = curve(folder, source, "noise", label)
            noise_axes.loglog(frequency, noise * 1e9, style, color=colours[label], linewidth=1, label=f"{name}, {title}")
            frequency, gain = curve(folder, source, "gain", label)
            gain_axes.semilogx(frequency, 20 * np.log10(gain), style, color=colours[label], linewidth=1)

    for axes in (noise_axes, gain_axes):
        axes.axvline(27e3, color="grey", linewidth=0.6)
        axes.grid(True, which="both", linewidth=0.3)
        axes.set_xlabel("frequency (Hz)")
    noise_axes.set_ylabel("output noise (nV/rtHz)")
    noise_axes.set_xlim(10, 10e6)
    gain_axes.set_ylabel("gain v(outp, outn) / v(sp, sn) (dB)")
    gain_axes.set_xlim(10, 100e6)
    gain_axes.set_ylim(-40, 0)
    noise_axes.legend(fontsize=6.5, loc="upper right")
    figure.suptitle(f"model against transistors, {folder.name}", fontsize=9)
    figure.tight_layout()
    PLOT.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(PLOT)
    print(f"model_plot: {PLOT.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
