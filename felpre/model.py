# =============================================================================
#  model.py      Verilog-A model against the transistors
# =============================================================================
"""Run as `python3 -m felpre.model` from the project's root, as signoff's model bench.

The blocks are simulated at the corner that signoff sets, through $SIGNOFF_HEADER and
$SIGNOFF_NETLIST, and the model's parameters are taken from those runs. The model and the
transistors then run in one closed-loop bench, and the figures are printed as "name = number".
A simulation that fails or a figure that cannot be read exits non-zero.
"""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import measure
from .measure import MeasureError

CARRIER = 27e3
GUARD_MV = 20.0
# A pseudo-resistor half at Vds = 0 sits on a step of Cdg, so every figure is taken with a
# probe of each sign into each input and the worse is kept.
PROBES = (("plus", 5e-15), ("minus", -5e-15))
BOLTZMANN = 1.380649e-23
NGSPICE_MINUTES = 10
SPICE_INIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]
ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|Timestep too small|"
                   r"no such command|is not a valid .* line, ignored|^Undefined parameter|Unable to open input file|"
                   r"no such vector|no such plot", re.M)


# -----------------------------------------------------------------------------
#  Decks
# -----------------------------------------------------------------------------

# Core open loop. The inductors close the loop at DC only, so the operating point is the
# closed loop's, and the 1 F capacitors drive the inputs and short the outputs at AC.
CORE = """\
* felpre model: core open loop
.include {header}
.include {netlist}

* supply, reference and bias
vsupply  vdd  0     dc {{vdd}} ac 0
vbiassup vdd  vddb  0
vref     vcm  0     dc 0.7 ac 0
xbias    vddb 0 vcm ibp ibpc ibn ibnc vbpr vboot vboot  felpre_bias
xcore    vdd 0 inp inn outp outn outp outn vcm ibp ibpc ibn ibnc  felpre_core

* loop closed at DC
lfbp  outn inp  1e9
lfbn  outp inn  1e9

* differential drive, 1 V
vinp  drvp 0  dc 0 ac 0.5
vinn  drvn 0  dc 0 ac 0.5 180
cinp  drvp inp  1
cinn  drvn inn  1

* output shorts, open until altered
vshp  shp 0  0
vshn  shn 0  0
cshp  outp shp  1e-18
cshn  outn shn  1e-18

.control
set wr_singlescale
set wr_vecnames
op
let idd = -i(vsupply)
let ibias = i(vbiassup)
let vocm = (v(outp)+v(outn))/2-v(vcm)
print idd ibias vocm

ac dec 10 2.7 270meg
let vout = v(outp)-v(outn)
wrdata core_open.txt vout
noise v(outp,outn) vinp dec 10 2.7 270meg
setplot previous
wrdata core_noise.txt onoise_spectrum

alter cshp 1
alter cshn 1
ac dec 10 2.7 270meg
let ishort = i(vshp)-i(vshn)
let iin = -i(vinp)
wrdata core_short.txt ishort iin

alter vinp acmag=0
alter vinn acmag=0
alter vref acmag=1
ac dec 10 2.7 270meg
let icm = (i(vshp)+i(vshn))/2
wrdata core_cm.txt icm

alter vref acmag=0
alter vsupply acmag=1
ac dec 10 2.7 270meg
let icm = (i(vshp)+i(vshn))/2
let idm = i(vshp)-i(vshn)
wrdata core_supply.txt icm idm
.endc
.end
"""

# Both DC paths on one bias block, as in felpre, outputs held at the core's output level.
# A copy with a bias block of its own and the feedback networks' leakage on its inputs
# finds the inputs' DC level, at which the DC path's noise and admittance are read.
# Each bias block carries a whole felpre_core, closed at DC only, so that its lines see
# the core's own diodes. The current-controlled sources turn the input currents into
# volts for .noise.
DC_PATH = """\
* felpre model: DC path, probe {probe:g} A into each input
.include {header}
.include {netlist}

* supply and bias
vsupply vdd  0     dc {{vdd}}
vprsup  vdd  vddr  0
vref    vcm  0     dc 0.7
xbias   vdd 0 vcm ibp ibpc ibn ibnc vbpr vboot vboot  felpre_bias
xcore   vdd 0 cinp cinn coutp coutn coutp coutn vcm ibp ibpc ibn ibnc  felpre_core
lcorep  coutn cinp  1e9
lcoren  coutp cinn  1e9

* both DC paths
xprp  vddr 0 inp outn vboot vbpr 0  felpre_pseudores
xprn  vddr 0 inn outp vboot vbpr 0  felpre_pseudores
vinp  inp  0  dc 0.7 ac 0
vinn  inn  0  dc 0.7 ac 0
voutp outp 0  dc {output_level} ac 0
voutn outn 0  dc {output_level} ac 0

* input currents, 1 V per A
hip   sensep 0  vinp 1
hin   sensen 0  vinn 1

* input level
xbiasl  vdd 0 vcm ibpl ibpcl ibnl ibncl vbprl vbootl vbootl  felpre_bias
xcorel  vdd 0 cinpl cinnl coutpl coutnl coutpl coutnl vcm ibpl ibpcl ibnl ibncl  felpre_core
lcorepl coutnl cinpl  1e9
lcorenl coutpl cinnl  1e9
xprpl  vdd 0 inpl outnl vbootl vbprl 0  felpre_pseudores
xprnl  vdd 0 innl outpl vbootl vbprl 0  felpre_pseudores
xfbpl  vdd 0 inpl outnl vbootl 0 0  felpre_feedback
xfbnl  vdd 0 innl outpl vbootl 0 0  felpre_feedback
voutpl outpl 0  dc {output_level}
voutnl outnl 0  dc {output_level}
iprobepl 0 inpl  dc {probe:g}
iprobenl 0 innl  dc {probe:g}

.control
set wr_singlescale
set wr_vecnames
op
let idd_dc = i(vprsup)
let in_level_p = v(inpl)
let in_level_n = v(innl)
print idd_dc in_level_p in_level_n
* Altered from the vectors, since a $& substitution keeps six digits, about 1 uV here,
* which is more than the probe moves the level.
alter vinp dc = in_level_p
alter vinn dc = in_level_n

noise v(sensep,sensen) vinp dec 10 2.7 270meg
setplot previous
wrdata dc_noise_{label}.txt onoise_spectrum

* differential drive, since the shared bias carries a common-mode share
alter vinp acmag=0.5
alter vinn acmag=0.5
alter @vinn[acphase]=180
ac dec 10 2.7 270meg
let yself = i(vinn)-i(vinp)
wrdata dc_self_{label}.txt yself

alter vinp acmag=0
alter vinn acmag=0
alter voutn acmag=0.5
alter voutp acmag=0.5
alter @voutp[acphase]=180
ac dec 10 2.7 270meg
let ycross = i(vinp)-i(vinn)
wrdata dc_cross_{label}.txt ycross
.endc
.end
"""

# One feedback network in each state, in held at 0.7 V, out driven. vboot is a
# source of its own, because in the 2 pF range Cf2 hangs from out to vboot and
# its current must not land on the input that the deck meters.
FEEDBACK = """\
* felpre model: feedback network
.include {header}
.include {netlist}

vsupply vdd 0  dc {{vdd}}
vhigh   on  0  dc {{vdd}}
vbootf  bootf 0  dc 0.7
x2  vdd 0 in2 out2 bootf 0  0   felpre_feedback
x4  vdd 0 in4 out4 bootf on 0   felpre_feedback
xr  vdd 0 inr outr bootf 0  on  felpre_feedback
vin2  in2  0  dc 0.7 ac 0
vin4  in4  0  dc 0.7 ac 0
vinr  inr  0  dc 0.7 ac 0
vout2 out2 0  dc 0.7 ac 1
vout4 out4 0  dc 0.7 ac 1
voutr outr 0  dc 0.7 ac 1

.control
set wr_singlescale
set wr_vecnames
op
ac dec 10 27 270meg
let cross2 = i(vin2)
let cross4 = i(vin4)
let crossr = i(vinr)
let out2 = -i(vout2)
wrdata fb_cross.txt cross2 cross4 crossr out2

alter vout2 acmag=0
alter vout4 acmag=0
alter voutr acmag=0
alter vin2 acmag=1
ac dec 10 27 270meg
let self2 = -i(vin2)
wrdata fb_self.txt self2
.endc
.end
"""

# Sensor network of the closed-loop benches, and their loads
SENSOR = f".include {Path(__file__).resolve().parents[1] / 'bench' / 'sensor.inc'}"
LOADS = """\
clp   outp 0 2p
cln   outn 0 2p
"""

# The closed-loop bench of bench/closed_loop.inc, with either device under test.
CLOSED_LOOP = """\
* felpre model: closed loop, {name}, probe {probe:g} A into each input
.include {header}
.include {netlist}
{includes}

* supply, reference and range
vsupply  vdd     0  dc {{vdd}} ac 0
vref     vcm_src 0  0.7
rvcm     vcm_src vcm 1k
vsel     sel_4p  0  0
vrst     rst_fb  0  0

* sensor drive, 1 V differential
vsp   sp_src 0  dc 0.7 ac 0.5
vsn   sn_src 0  dc 0.7 ac 0.5 180
{sensor}
iprobep 0 inp  dc {probe:g}
iproben 0 inn  dc {probe:g}
* device under test and loads
{dut}
{loads}
.control
{load}
set wr_singlescale
set wr_vecnames
{ranges}
.endc
.end
"""

RANGE = """\
alter vsel dc={level}
op
let in_dc_err_mv = 1000*max(abs(v(inp)-v(vcm)), abs(v(inn)-v(vcm)))
print in_dc_err_mv
ac dec 10 2.7 270meg
let vout = v(outp)-v(outn)
wrdata {name}_gain_{range}.txt vout
ac lin 3 26k 28k
let vout = v(outp)-v(outn)
wrdata {name}_gain27_{range}.txt vout
noise v(outp,outn) vsp dec 10 10 10meg
setplot previous
wrdata {name}_noise_{range}.txt onoise_spectrum
noise v(outp,outn) vsp lin 3 26k 28k
setplot previous
wrdata {name}_noise27_{range}.txt onoise_spectrum
"""


# -----------------------------------------------------------------------------
#  Runs
# -----------------------------------------------------------------------------

def environment(key):
    value = os.environ.get(key)
    if not value:
        raise MeasureError(f"${key} is not set; run this through signoff's model bench")
    return value


def simulate(folder, name, text, outputs):
    """Run one deck in folder; fail on a non-zero exit, an error line or a missing table."""
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    (folder / ".spiceinit").write_text("\n".join(SPICE_INIT) + "\n")
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=env, capture_output=True, text=True,
                              timeout=60 * NGSPICE_MINUTES)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"ngspice ran over {NGSPICE_MINUTES} minutes on {deck}") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    found = errors(log)
    if done.returncode != 0 or found:
        raise MeasureError(f"ngspice failed on {deck}: {'; '.join(found[:2]) or f'exit code {done.returncode}'}")
    missing = [output for output in outputs if not (folder / output).exists()]
    if missing:
        raise MeasureError(f"{deck} wrote no {', '.join(missing)}")
    return log


def errors(log):
    return [line.strip()[:200] for line in log.split("\n") if ERROR.search(line)]


def printed(log, name):
    """The one value that a deck printed as "name = number"."""
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", log)
    if len(found) != 1:
        raise MeasureError(f"the log prints {name} {len(found)} times, not once")
    try:
        value = float(found[0])
    except ValueError:
        raise MeasureError(f"the log prints {name} = {found[0]}") from None
    if not math.isfinite(value):
        raise MeasureError(f"the log prints {name} = {found[0]}")
    return value


def printed_all(log, name):
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", log)
    if not found:
        raise MeasureError(f"the log prints no {name}")
    try:
        return [float(value) for value in found]
    except ValueError:
        raise MeasureError(f"the log prints {name} as {found}") from None


# -----------------------------------------------------------------------------
#  Readings of the block runs
# -----------------------------------------------------------------------------

def value_at(frequency, response, at, tolerance=1e-3):
    """The response at a frequency of the sweep itself, within a relative tolerance."""
    frequency = np.real(np.asarray(frequency))
    if len(frequency) == 0:
        raise MeasureError("the sweep is empty")
    index = int(np.argmin(np.abs(frequency - at)))
    if abs(frequency[index] - at) > tolerance * at:
        raise MeasureError(f"the sweep has no point at {at:g} Hz")
    return complex(np.asarray(response)[index])


def open_loop(frequency, gain, short_current, input_current, carrier=CARRIER):
    """gm, ro and co per output and cin per input of a one-pole stage.

    gain is v(outp,outn) per volt of v(inp,inn) with the outputs open, short_current the
    differential output current (ip - in) into shorted outputs, input_current the current
    into inp for v(inp) = 0.5 V. With A = gm ro / (1 + j w ro co), 1/A = 1/(gm ro) + j w co / gm.
    """
    omega = 2 * math.pi * carrier
    frequency = np.real(np.asarray(frequency))
    gm = abs(value_at(frequency, short_current, carrier))
    inverse_low = 1 / complex(np.asarray(gain)[0])
    inverse = 1 / value_at(frequency, gain, carrier)
    if gm <= 0 or inverse_low.real <= 0 or inverse.imag <= 0:
        raise MeasureError("the open loop is not a stage with positive gain and a falling response")
    cin = value_at(frequency, input_current, carrier).imag / (omega * 0.5)
    if cin <= 0:
        raise MeasureError("the input admittance is not capacitive")
    return {"gm": gm, "ro": 1 / (gm * inverse_low.real), "co": gm * inverse.imag / omega, "cin": cin}


def _nonnegative_least_squares(basis, target):
    """Least squares with every coefficient at 0 or above, by trying each subset of the columns."""
    count = basis.shape[1]
    best, best_residual = np.zeros(count), float(np.sum(target ** 2))
    for mask in range(1, 2 ** count):
        columns = [index for index in range(count) if mask >> index & 1]
        solution, *_ = np.linalg.lstsq(basis[:, columns], target, rcond=None)
        if np.any(solution < 0):
            continue
        residual = float(np.sum((basis[:, columns] @ solution - target) ** 2))
        if residual < best_residual:
            best, best_residual = np.zeros(count), residual
            best[columns] = solution
    return best, best_residual


def _spectrum(frequency, density, low, high):
    frequency, density = np.real(np.asarray(frequency, dtype=complex)), np.asarray(density, dtype=float)
    if len(frequency) != len(density) or len(frequency) < 4 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("the noise spectrum is too short or its frequencies do not rise")
    if np.any(~np.isfinite(density)) or np.any(density <= 0):
        raise MeasureError("the noise spectrum holds a value that is not a positive number")
    keep = (frequency >= low) & (frequency <= high)
    if np.sum(keep) < 4:
        raise MeasureError(f"the noise spectrum has too few points from {low:g} to {high:g} Hz")
    return frequency[keep], density[keep]


def _weights(frequency, carrier=CARRIER):
    """Relative-error weights, ten times heavier within a quarter decade of the carrier."""
    return 1 + 9 * np.exp(-0.5 * (np.log10(frequency / carrier) / 0.25) ** 2)


def fit_input_noise(frequency, density, low=2.7, high=10e6):
    """white + flicker / f**exponent, in V^2/Hz, fitted to a spectrum of V/rtHz by relative error."""
    frequency, density = _spectrum(frequency, density, low, high)
    scale = (_weights(frequency) / density ** 2)[:, None]
    best = None
    for exponent in np.arange(0.5, 1.51, 0.01):
        basis = np.column_stack([np.ones_like(frequency), frequency ** -exponent]) * scale
        solution, residual = _nonnegative_least_squares(basis, _weights(frequency))
        if best is None or residual < best[0]:
            best = (residual, solution, exponent)
    _, (white, flicker), exponent = best
    return {"en_white": white, "en_flicker": flicker, "en_exponent": float(round(exponent, 2))}


def input_noise_density(frequency, en_white, en_flicker, en_exponent):
    return en_white + en_flicker * np.asarray(frequency, float) ** -en_exponent


def fit_dc_path_noise(frequency, density, low=2.7, high=10e6):
    """Noise current of the DC path in A^2/Hz, from a spectrum of A/rtHz.

    white + flicker / f, and the buffer's noise charge (white, and flicker falling as
    f**qdc_exponent, in C^2/Hz) whose current w^2 q^2 levels off above the corner fdc.
    """
    frequency, density = _spectrum(frequency, density, low, high)
    scale = (_weights(frequency) / density ** 2)[:, None]
    omega2 = (2 * math.pi * frequency) ** 2
    best = None
    for corner in [math.inf, *np.logspace(4, 8, 41)]:
        lag = omega2 / (1 + (frequency / corner) ** 2)
        for exponent in np.arange(0.5, 2.01, 0.05):
            basis = np.column_stack([np.ones_like(frequency), 1 / frequency, lag, lag * frequency ** -exponent]) * scale
            solution, residual = _nonnegative_least_squares(basis, _weights(frequency))
            if best is None or residual < best[0]:
                best = (residual, solution, corner, exponent)
    _, (white, flicker, charge_white, charge_flicker), corner, exponent = best
    return {"idc_white": white, "idc_flicker": flicker, "qdc_white": charge_white, "qdc_flicker": charge_flicker,
            "qdc_exponent": float(round(exponent, 2)), "fdc": corner if math.isfinite(corner) else 1e12}


def dc_path_noise_density(frequency, idc_white, idc_flicker, qdc_white, qdc_flicker, qdc_exponent, fdc):
    frequency = np.asarray(frequency, float)
    lag = (2 * math.pi * frequency) ** 2 / (1 + (frequency / fdc) ** 2)
    return idc_white + idc_flicker / frequency + lag * (qdc_white + qdc_flicker * frequency ** -qdc_exponent)


def dc_path(frequency, self_admittance, cross_admittance, carrier=CARRIER):
    """Conductance in to out, capacitance in to out and in to ground, per DC path."""
    omega = 2 * math.pi * carrier
    frequency = np.real(np.asarray(frequency))
    conductance = complex(np.asarray(cross_admittance)[0]).real
    if conductance <= 0:
        raise MeasureError("the DC path conducts no current from out to in")
    cross = value_at(frequency, cross_admittance, carrier).imag / omega
    own = value_at(frequency, self_admittance, carrier).imag / omega
    return {"gdc": conductance, "cdc": cross, "cdc_in": own - cross}


def feedback(frequency, cross_2p, cross_4p, cross_reset, out_2p, self_2p, carrier=CARRIER, high=27e6):
    """Capacitors and switch conductances of one feedback network.

    cross_* is the current into in per volt on out, for the 2 pF range, the 4 pF range and
    reset; out_2p the current into out and self_2p the current into in per volt of their own.
    The series switch is read where Cf2's reactance is near its resistance.
    """
    omega, omega_high = 2 * math.pi * carrier, 2 * math.pi * high
    frequency = np.real(np.asarray(frequency))
    cf1 = value_at(frequency, cross_2p, carrier).imag / omega
    cf2 = value_at(frequency, cross_4p, carrier).imag / omega - cf1
    series = 1 / (value_at(frequency, cross_4p, high) - 1j * omega_high * cf1)
    g_sel = 1 / series.real if series.real > 0 else 0.0
    g_rst = value_at(frequency, cross_reset, carrier).real
    g_off = complex(np.asarray(cross_2p)[0]).real
    if min(cf1, cf2, g_sel, g_rst) <= 0:
        raise MeasureError("a feedback capacitance or switch conductance is not positive")
    return {"cf1": cf1, "cf2": cf2, "g_sel": g_sel, "g_shunt": g_sel, "g_rst": g_rst, "g_off": max(g_off, 1e-18),
            "cfb_in": value_at(frequency, self_2p, carrier).imag / omega - cf1,
            "cfb_out": value_at(frequency, out_2p, carrier).imag / omega - cf1}


# -----------------------------------------------------------------------------
#  Figures
# -----------------------------------------------------------------------------

def input_guard(errors_mv):
    """The worst input DC error of the transistors' operating points, at most 20 mV."""
    errors_mv = list(errors_mv)
    if not errors_mv:
        raise MeasureError("no input DC error was printed")
    worst = max(errors_mv, key=lambda value: value if math.isfinite(value) else math.inf)
    if not worst <= GUARD_MV:
        raise MeasureError(f"the input DC error is {worst:g} mV, over {GUARD_MV:g} mV")
    return worst


def delta_db(model, transistors):
    """|20 log10(model / transistors)| of two magnitudes."""
    if not (model > 0 and transistors > 0) or not (math.isfinite(model) and math.isfinite(transistors)):
        raise MeasureError(f"cannot compare {model} with {transistors}")
    return abs(20 * math.log10(model / transistors))


def worst_delta_db(pairs):
    """The largest delta_db over (model, transistors) pairs."""
    pairs = list(pairs)
    if not pairs:
        raise MeasureError("nothing to compare")
    return max(delta_db(model, transistors) for model, transistors in pairs)


# -----------------------------------------------------------------------------
#  Bench
# -----------------------------------------------------------------------------

RANGES = (("2p", 0), ("4p", 1))


def parameters(folder, header, netlist, vdd):
    """The model's instance parameters from the block runs at this corner, for each probe sign."""
    table = lambda name: measure.read_table(folder / name)
    decks = {"header": header, "netlist": netlist}

    log = simulate(folder, "core", CORE.format(**decks),
                   ["core_open.txt", "core_noise.txt", "core_short.txt", "core_cm.txt", "core_supply.txt"])
    open_table, short = table("core_open.txt"), table("core_short.txt")
    frequency = measure.column(open_table, "frequency")
    gain = measure.column(open_table, "vout")
    found = open_loop(frequency, gain, measure.column(short, "ishort"), measure.column(short, "iin"))
    noise = table("core_noise.txt")
    noise_frequency = np.real(measure.column(noise, "frequency"))
    input_density = measure.column(noise, "onoise_spectrum") / np.abs(np.interp(noise_frequency, np.real(frequency), np.abs(gain)))
    found.update(fit_input_noise(noise_frequency, input_density))
    cm, supply = table("core_cm.txt"), table("core_supply.txt")
    found["gcm"] = value_at(measure.column(cm, "frequency"), measure.column(cm, "icm"), 270).real
    if found["gcm"] <= 0:
        raise MeasureError("the common-mode loop does not pull the outputs towards vcm")
    found["gsup_cm"] = value_at(measure.column(supply, "frequency"), measure.column(supply, "icm"), CARRIER).real
    found["gsup_dm"] = value_at(measure.column(supply, "frequency"), measure.column(supply, "idm"), CARRIER).real
    found["vocm_offset"] = printed(log, "vocm")
    found["idd_core"] = printed(log, "idd") - printed(log, "ibias")
    found["ibias"] = printed(log, "ibias")

    simulate(folder, "feedback", FEEDBACK.format(**decks), ["fb_cross.txt", "fb_self.txt"])
    cross, own = table("fb_cross.txt"), table("fb_self.txt")
    found.update(feedback(measure.column(cross, "frequency"), *(measure.column(cross, name) for name in ("cross2", "cross4", "crossr", "out2")),
                          measure.column(own, "self2")))
    found["vdd_nominal"] = vdd

    # DC path, once for each probe sign
    level = 0.7 + found["vocm_offset"]
    signs = {}
    for label, probe in PROBES:
        names = [f"dc_{kind}_{label}.txt" for kind in ("noise", "self", "cross")]
        log = simulate(folder, f"dc_path_{label}", DC_PATH.format(output_level=f"{level:.6f}", probe=probe, label=label, **decks), names)
        values = dict(found, idd_dc=printed(log, "idd_dc"))
        own, cross = table(names[1]), table(names[2])
        values.update(dc_path(measure.column(own, "frequency"), measure.column(own, "yself"), measure.column(cross, "ycross")))
        noise = table(names[0])
        # The differential reading holds both sides, and the model puts half on each.
        each_side = np.asarray(measure.column(noise, "onoise_spectrum"), float) / math.sqrt(2)
        values.update(fit_dc_path_noise(np.real(measure.column(noise, "frequency")), each_side))
        signs[label] = values
    return signs


def closed_loop(folder, header, netlist, vdd, name, dut, probe, includes="", load=""):
    """Gain and output noise at 27 kHz in both ranges, and their curves in the folder."""
    ranges = "\n".join(RANGE.format(name=name, range=label, level=f"{level * vdd:g}") for label, level in RANGES)
    text = CLOSED_LOOP.format(name=name, header=header, netlist=netlist, includes=includes, dut=dut, load=load, vdd=vdd,
                              ranges=ranges, sensor=SENSOR, loads=LOADS, probe=probe)
    outputs = [f"{name}_{kind}_{label}.txt" for kind in ("gain", "gain27", "noise", "noise27") for label, _ in RANGES]
    log = simulate(folder, name, text, outputs)
    figures = {}
    for label, _ in RANGES:
        gain = measure.read_table(folder / f"{name}_gain27_{label}.txt")
        noise = measure.read_table(folder / f"{name}_noise27_{label}.txt")
        figures[f"gain_{label}"] = abs(value_at(measure.column(gain, "frequency"), measure.column(gain, "vout"), CARRIER))
        figures[f"noise_{label}_nv"] = abs(value_at(measure.column(noise, "frequency"), measure.column(noise, "onoise_spectrum"), CARRIER)) * 1e9
    figures["in_dc_errors_mv"] = printed_all(log, "in_dc_err_mv")
    return figures


def instance_line(values):
    names = sorted(values)
    lines = ["ndut vdd 0 inp inn outp outn vcm sel_4p rst_fb felpre_model"]
    lines += [f"+ {name}={values[name]:.9g}" for name in names]
    return "\n".join(lines) + "\n.model felpre_model felpre"


def run():
    root = Path.cwd()
    folder = Path(environment("SIGNOFF_DIR"))
    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    vdd = float(environment("SIGNOFF_VDD"))
    compiled = root / "build" / "model" / "felpre.osdi"
    if not compiled.is_file():
        raise MeasureError(f"{compiled} is missing; `make model` compiles it")

    signs = parameters(folder, header, netlist, vdd)
    transistors, model = {}, {}
    for label, probe in PROBES:
        values = signs[label]
        (folder / f"parameters_{label}.txt").write_text("".join(f"{name} = {values[name]:.9g}\n" for name in sorted(values)))
        transistors[label] = closed_loop(folder, header, netlist, vdd, f"transistors_{label}",
                                         "xdut  vdd 0 inp inn outp outn vcm sel_4p rst_fb  felpre", probe,
                                         includes=f".include {root / 'spice' / 'felpre.spice'}")
        transistors[label]["guard"] = input_guard(transistors[label]["in_dc_errors_mv"])
        model[label] = closed_loop(folder, header, netlist, vdd, f"model_{label}", instance_line(values), probe,
                                   load=f"pre_osdi {compiled}")

    # The worse sign is the one whose model gives more noise. Its parameters and curves
    # are kept under the plain names that the plot and records scripts read.
    worse = max(signs, key=lambda label: model[label]["noise_2p_nv"])
    shutil.copy(folder / f"parameters_{worse}.txt", folder / "parameters.txt")
    for source in ("transistors", "model"):
        for kind in ("gain", "gain27", "noise", "noise27"):
            for label, _ in RANGES:
                shutil.copy(folder / f"{source}_{worse}_{kind}_{label}.txt", folder / f"{source}_{kind}_{label}.txt")

    figures = {"noise_delta_db": max(delta_db(model[sign]["noise_2p_nv"], transistors[sign]["noise_2p_nv"]) for sign in signs),
               "gain_delta_db": worst_delta_db((model[sign][f"gain_{label}"], transistors[sign][f"gain_{label}"])
                                               for sign in signs for label, _ in RANGES)}
    for source, found in (("model", model), ("transistor", transistors)):
        figures[f"{source}_noise_nv"] = max(found[sign]["noise_2p_nv"] for sign in signs)
        figures[f"{source}_noise_4p_nv"] = max(found[sign]["noise_4p_nv"] for sign in signs)
        for sign in signs:
            figures[f"{source}_noise_{sign}_nv"] = found[sign]["noise_2p_nv"]
            for label, _ in RANGES:
                figures[f"{source}_gain_{label}_{sign}"] = found[sign][f"gain_{label}"]
    figures["transistor_in_dc_err_mv"] = max(transistors[sign]["guard"] for sign in signs)
    figures["gm_ms"] = signs[worse]["gm"] * 1e3
    figures["r_dc_gohm"] = 1e-9 / signs[worse]["gdc"]
    return figures


def main():
    try:
        figures = run()
    except MeasureError as error:
        print(f"# model: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
