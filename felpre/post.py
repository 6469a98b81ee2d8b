# =============================================================================
#  post.py      figures printed after each bench's ngspice run
# =============================================================================
"""Run as `python3 -m felpre.post BENCH` in the bench's run folder ($SIGNOFF_DIR).

Each bench writes its tables with wrdata; this prints its figures as "name = number".
A figure that cannot be measured is printed as "name = failed", which gives the row no value.
"""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import measure
from .measure import MeasureError

CARRIER = 27e3
SENSE_FARAD = 1e-12
REFERENCE = 0.7
GUARD_MV = 20.0
# current that the startup bench meters on ibp at tt
DESIGN_CURRENT = 40e-6
# vboot settles once within this of vcm
BOOT_BAND = 5e-3


def folder():
    return Path(os.environ.get("SIGNOFF_DIR", "."))


def table(name):
    return measure.read_table(folder() / name)


def logged(name):
    """The last value that the deck itself printed under name in run.log."""
    return logged_all(name)[-1]


def logged_all(name):
    """Every value that the deck itself printed under name in run.log, in order."""
    path = folder() / "run.log"
    try:
        text = path.read_text(errors="replace")
    except OSError:
        raise MeasureError(f"no run log at {path}") from None
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)", text)
    if not found:
        raise MeasureError(f"the run log prints no {name}")
    try:
        return [float(value) for value in found]
    except ValueError:
        raise MeasureError(f"the run log prints {name} = {', '.join(found)}") from None


def input_guard():
    """The inputs must sit within 20 mV of vcm at every operating point of the run, or gmin sets their level."""
    error = max(logged_all("in_dc_err_mv"))
    if not error <= GUARD_MV:
        raise MeasureError(f"the input DC error is {error:g} mV, over {GUARD_MV:g} mV")


# -----------------------------------------------------------------------------
#  Benches
# -----------------------------------------------------------------------------

def noise():
    """Worse of the two probe signs, and each input's conductance with its diffusions."""
    input_guard()
    figures = {}
    for name, path in (("vno_pos_nv", "noise_pos.txt"), ("vno_neg_nv", "noise_neg.txt"), ("vno_cm_nv", "noise_cm.txt")):
        data = table(path)
        figures[name] = measure.magnitude_at(measure.column(data, "frequency"), measure.column(data, "onoise_spectrum"), CARRIER) * 1e9
    figures["vno_nv"] = max(figures["vno_pos_nv"], figures["vno_neg_nv"])
    path = logged("g_dc_ns")
    for side in ("p", "n"):
        diffusions = logged(f"g_fb{side}_ns")
        if not (path >= 0 and diffusions >= 0):
            raise MeasureError(f"negative conductance on in{side}: DC path {path:g} nS, diffusions {diffusions:g} nS")
        figures[f"g_in_ns_{side}"] = path + diffusions
    figures["g_in_ns"] = max(figures["g_in_ns_p"], figures["g_in_ns_n"])
    return figures


def forward_bias(data, time, end=None):
    """Largest forward bias over two carrier periods of any fwd_ column (vboot minus the node)."""
    names = [name for name in data if name.startswith("fwd_")]
    if not names:
        raise MeasureError("the table holds no fwd_ column")
    return max(measure.maximum_over_periods(time, measure.column(data, name), CARRIER, 2, end) for name in names)


def gain_run(data):
    time = measure.column(data, "time")
    output = measure.tone(time, measure.column(data, "vout"), CARRIER, 2)
    source = measure.tone(time, measure.column(data, "vsrc"), CARRIER, 2)
    feedback = measure.capacitance(measure.tone(time, measure.column(data, "icf"), CARRIER, 2),
                                   measure.tone(time, measure.column(data, "vcf"), CARRIER, 2), CARRIER)
    sink = min(measure.minimum_over_periods(time, measure.column(data, name), CARRIER, 2) for name in ("vsinkp", "vsinkn"))
    cascode = min(measure.minimum_over_periods(time, measure.column(data, name), CARRIER, 2) for name in ("casp", "casn"))
    stack = max(measure.maximum_over_periods(time, measure.column(data, name), CARRIER, 2) for name in ("stackp", "stackn"))
    return {"err": measure.gain_error_pct(output, source, SENSE_FARAD, feedback), "gain": abs(output) / abs(source),
            "cf": feedback, "sink": sink, "cascode": cascode, "stack": stack, "forward": forward_bias(data, time)}


def gain():
    """Both signs of the DC path probe; each figure is the worse of the two runs."""
    input_guard()
    runs = [gain_run(table(name)) for name in ("gain_pos.txt", "gain_neg.txt")]
    return {"err_pct": abs(measure.worst([run["err"] for run in runs])),
            "err_pos_pct": runs[0]["err"], "err_neg_pct": runs[1]["err"],
            "gain": runs[0]["gain"], "cf_pf": runs[0]["cf"] * 1e12,
            "sink_vds_min_mv": min(run["sink"] for run in runs) * 1e3,
            "casc_margin_mv": min(run["cascode"] for run in runs) * 1e3,
            "stack_min_mv": max(run["stack"] for run in runs) * 1e3,
            "forward_bias_mv": max(run["forward"] for run in runs) * 1e3}


def ac():
    input_guard()
    data = table("ac.txt")
    frequency, response = measure.column(data, "frequency"), measure.column(data, "vout")
    return {"flat_db": abs(measure.flatness_db(frequency, response)),
            "bw_khz": measure.bandwidth(frequency, response, CARRIER) / 1e3,
            "gain27": measure.magnitude_at(frequency, response, CARRIER)}


def psrr():
    input_guard()
    data = table("psrr.txt")
    frequency = measure.column(data, "frequency")
    signal = measure.magnitude_at(frequency, measure.column(data, "vsig"), CARRIER)
    supply = measure.magnitude_at(frequency, measure.column(data, "vsup"), CARRIER)
    return {"psrr_db": 20 * math.log10(signal / supply), "in_dc_mv": max(logged_all("in_dc_err_mv"))}


def loop_margin(name):
    """Phase margin and crossover of a double-injection table."""
    data = table(name)
    gain = measure.loop_gain(*(measure.column(data, part) for part in ("va", "vb", "ifw", "idr")))
    margin, crossover = measure.phase_margin(measure.column(data, "frequency"), gain)
    return margin, crossover / 1e6


def loop():
    input_guard()
    figures = {}
    for mode, name in (("dm", "pm_deg"), ("cm", "pm_cm_deg"), ("rst", "pm_reset_deg")):
        figures[name], figures[name.replace("pm", "fc").replace("_deg", "_mhz")] = loop_margin(f"loop_{mode}.txt")
    return figures


def core_loop():
    margin, crossover = loop_margin("loop_dm.txt")
    return {"pm_deg": margin, "fc_mhz": crossover}


def vboot_loop():
    input_guard()
    margin, crossover = loop_margin("vboot_loop.txt")
    return {"pm_deg": margin, "fc_mhz": crossover}


def idd():
    data = table("idd.txt")
    return {"idd_ma": -measure.mean_over_periods(measure.column(data, "time"), measure.column(data, "isup"), CARRIER, 1) * 1e3}


def startup():
    data = table("startup.txt")
    supply = measure.column(data, "v(vdd)")
    time = measure.column(data, "time")
    start = measure.start_time(time, supply, measure.column(data, "i(vibp)"), supply[-1], 0.2 * DESIGN_CURRENT)
    boot = measure.settle_time(time, supply, measure.column(data, "v(vboot)"), measure.column(data, "v(vcm)"),
                               BOOT_BAND, supply[-1])
    return {"t_start_us": start * 1e6, "t_vboot_us": boot * 1e6}


def rectify():
    data = table("rectify.txt")
    zero = measure.zero_crossing(measure.column(data, "vin"), measure.column(data, "drift"))
    return {"rect_mv": abs(zero - REFERENCE) * 1e3}


def leakage():
    """Largest external leakage per input, into it and out of it, that keeps the inputs within 20 mV."""
    input_guard()
    data = table("leakage.txt")
    current, error = measure.column(data, "leak_a"), measure.column(data, "err_mv")
    figures = {}
    for name, sign in (("leak_in_pa", 1), ("leak_out_pa", -1)):
        chosen = sign * current > 0
        order = np.argsort(abs(current[chosen]))
        figures[name] = measure.largest_within(abs(current[chosen])[order], error[chosen][order], GUARD_MV) * 1e12
    figures["leak_pa"] = min(figures["leak_in_pa"], figures["leak_out_pa"])
    return figures


def function():
    """Two carrier periods after each rise of ready, one in each range."""
    data = table("function.txt")
    time = measure.column(data, "time")
    supply = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    readies = measure.rising_edges(time, measure.column(data, "ready"), supply / 2)
    releases = measure.falling_edges(time, measure.column(data, "rst"), supply / 2)
    if len(readies) != 2:
        raise MeasureError(f"ready rose {len(readies)} times, not twice (once in each range)")
    bias = table("function_fwd.txt")
    errors, offsets, phases, ranges, forwards = [], [], [], [], []
    for start in readies:
        end = start + 2 / CARRIER
        forwards.append(forward_bias(bias, measure.column(bias, "time"), end))
        four = measure.level_at(time, measure.column(data, "sel"), start) > supply / 2
        ranges.append(four)
        suffix = "4" if four else "2"
        feedback = measure.capacitance(measure.tone(time, measure.column(data, "icf" + suffix), CARRIER, 2, end),
                                       measure.tone(time, measure.column(data, "vcf" + suffix), CARRIER, 2, end), CARRIER)
        output = measure.tone(time, measure.column(data, "vout"), CARRIER, 2, end)
        source = measure.tone(time, measure.column(data, "vsrc"), CARRIER, 2, end)
        errors.append(measure.gain_error_pct(output, source, SENSE_FARAD, feedback))
        offsets.append(1e3 * (measure.mean_over_periods(time, measure.column(data, "vocm"), CARRIER, 2, end) - REFERENCE))
        release = [edge for edge in releases if edge < start]
        if not release:
            raise MeasureError("ready rose with no reset released before it")
        phases.append(measure.phase_from_peak(time, measure.column(data, "vsrc"), CARRIER, 2, release[-1]))
    if ranges != [False, True]:
        raise MeasureError("the windows are not the 2 pF range and then the 4 pF range")
    return {"amp_err_pct": abs(measure.worst(errors)), "vocm_err_mv": abs(measure.worst(offsets)),
            "amp_err_2p_pct": errors[0], "amp_err_4p_pct": errors[1],
            "release_phase_deg": measure.worst(phases), "forward_bias_mv": max(forwards) * 1e3}


BENCHES = {"noise": noise, "gain": gain, "ac": ac, "psrr": psrr, "loop": loop, "core_loop": core_loop, "vboot_loop": vboot_loop, "idd": idd, "startup": startup, "rectify": rectify, "leakage": leakage, "function": function}
MAIN_FIGURES = {"noise": ["vno_nv", "vno_cm_nv", "g_in_ns"], "gain": ["err_pct", "casc_margin_mv", "forward_bias_mv"], "ac": ["flat_db", "bw_khz"], "psrr": ["psrr_db", "in_dc_mv"], "loop": ["pm_deg", "pm_cm_deg"], "core_loop": ["pm_deg"], "vboot_loop": ["pm_deg"],
                "idd": ["idd_ma"], "startup": ["t_start_us", "t_vboot_us"], "rectify": ["rect_mv"], "leakage": ["leak_pa"], "function": ["amp_err_pct", "vocm_err_mv", "forward_bias_mv"]}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"usage: python3 -m felpre.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    name = arguments[0]
    try:
        figures = BENCHES[name]()
    except MeasureError as error:
        print(f"# {name}: {error}")
        for figure in MAIN_FIGURES[name]:
            print(f"{figure} = failed")
        return 1
    for figure, value in figures.items():
        print(f"{figure} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
