# =============================================================================
#  logic.py      checker of felpre_ctrl around the preamplifier model
# =============================================================================
"""Run as `python3 -m felpre.logic TABLE...` on the wrdata tables of the logic bench.

Prints failures = N, or exits 1 when a table cannot be read or measures no gain in
one of the ranges.
"""

import sys
from dataclasses import dataclass, field

import numpy as np

from . import measure
from .measure import MeasureError

WINDOW_CYCLES = 256
MIDDLE_CYCLES = 128
READY_CYCLES = 32
# sel_4p before the middle of a window, and in reset
SELECT_HOLDS, SELECT_FREE = -1, -2
CARRIER = 27e3
SENSE_FARAD = 1e-12
FEEDBACK_FARAD = {False: 2e-12, True: 4e-12}
GAIN_PERIODS = 2
# the gain rows of the specification
GAIN_BOUND_PCT = 2.0
# an output between these shares of the supply is unknown
UNKNOWN_LOW, UNKNOWN_HIGH = 0.2, 0.8
# inputs must hold still this share of a period either side of a rising edge
SETUP_SHARE = 0.125


@dataclass
class Cycles:
    """One entry per rising clock edge: inputs at the edge, outputs half a period later."""
    edges: np.ndarray
    period: float
    reset_n: np.ndarray
    reset_n_late: np.ndarray
    request: np.ndarray
    outputs: dict


@dataclass
class Expected:
    released: np.ndarray
    synced: np.ndarray
    rst_fb: np.ndarray
    ready: np.ndarray
    window_range: np.ndarray
    select: np.ndarray


@dataclass
class Verdict:
    failures: list = field(default_factory=list)
    gain_errors: dict = field(default_factory=lambda: {False: [], True: []})

    def fail(self, text):
        self.failures.append(text)


# -----------------------------------------------------------------------------
#  Sampling
# -----------------------------------------------------------------------------

def spans(flags):
    """(first, last) index of each run of True."""
    flags = np.asarray(flags, bool)
    edges = np.flatnonzero(np.diff(np.concatenate(([0], flags.astype(int), [0]))))
    return list(zip(edges[::2], edges[1::2] - 1))


def sample(table):
    time = measure.column(table, "time")
    clock = measure.column(table, "clock")
    supply = float(np.max(clock))
    if supply < 1.0:
        raise MeasureError(f"the clock reaches only {supply:g} V")
    edges = np.array(measure.rising_edges(time, clock, supply / 2))
    if len(edges) < 3:
        raise MeasureError(f"the clock has {len(edges)} rising edges")
    period = float(np.median(np.diff(edges)))
    edges = edges[edges + period / 2 <= time[-1]]

    def level(name, at):
        return np.interp(at, time, measure.column(table, name))

    inputs = {}
    for name in ("resetn", "request"):
        before = level(name, edges - SETUP_SHARE * period) > supply / 2
        after = level(name, edges + SETUP_SHARE * period) > supply / 2
        if np.any(before != after):
            moved = edges[np.flatnonzero(before != after)[0]]
            raise MeasureError(f"{name} changes within {SETUP_SHARE:g} of a period of the clock edge at {moved:.6g} s")
        inputs[name] = before

    outputs = {}
    for name in ("sel", "rst", "ready"):
        value = level(name, edges + period / 2) / supply
        known = (value < UNKNOWN_LOW) | (value > UNKNOWN_HIGH)
        outputs[name] = np.where(known, value > 0.5, np.nan)
    return Cycles(edges, period, inputs["resetn"], level("resetn", edges + period / 2) > supply / 2,
                  inputs["request"], outputs)


# -----------------------------------------------------------------------------
#  Sequences of the datasheet
# -----------------------------------------------------------------------------

def expected(cycles):
    """Two-stage synchronisers on rst_n and range, and the windows that they open.

    The window after reset covers the 256 cycles from the first cycle out of
    reset. A change of the synchronised range is seen one edge later, so its
    window begins in the cycle after the change. sel_4p holds until the 128th
    cycle of a window and then takes the range that opened it, and ready
    follows 32 cycles after rst_fb falls.
    """
    count = len(cycles.edges)
    released = np.zeros(count, bool)
    synced = np.zeros(count, bool)
    rst_fb = np.ones(count, bool)
    ready = np.zeros(count, bool)
    window_range = np.zeros(count, bool)
    select = np.full(count, SELECT_FREE)
    reset_stages = [False, False]
    range_stages = [False, False]
    active, opened_with = 0, False
    pending = None
    for index in range(count):
        was_released = reset_stages[1]
        reset_stages = [True, reset_stages[0]] if cycles.reset_n[index] else [False, False]
        range_stages = [bool(cycles.request[index]), range_stages[0]] if was_released else [False, False]
        if not cycles.reset_n_late[index]:
            reset_stages, range_stages = [False, False], [False, False]
        released[index], synced[index] = reset_stages[1], range_stages[1]
        if not released[index]:
            pending = None
            continue

        if pending is not None:
            active, opened_with = pending
            pending = None
        if index == 0 or not released[index - 1]:
            active, opened_with = index, synced[index]
        elif synced[index] != synced[index - 1]:
            pending = (index + 1, synced[index])

        into = index - active
        rst_fb[index] = into < WINDOW_CYCLES
        ready[index] = into >= WINDOW_CYCLES + READY_CYCLES
        window_range[index] = opened_with
        select[index] = int(opened_with) if into >= MIDDLE_CYCLES else SELECT_HOLDS
    return Expected(released, synced, rst_fb, ready, window_range, select)


def check_sequences(cycles, reference, verdict, label):
    observed = cycles.outputs
    for name in ("sel", "rst", "ready"):
        for first, last in spans(np.isnan(observed[name])):
            verdict.fail(f"{label}: {name} is unknown from cycle {first} to {last}")

    for name, wanted in (("rst", reference.rst_fb), ("ready", reference.ready)):
        value = observed[name]
        wrong = ~np.isnan(value) & (value != wanted)
        for first, last in spans(wrong):
            verdict.fail(f"{label}: {name} is {int(value[first])} from cycle {first} to {last} against {int(wanted[first])}")

    # sel_4p changes
    select, reset = observed["sel"], observed["rst"]
    for index in range(1, len(select)):
        if np.isnan(select[index]) or np.isnan(select[index - 1]) or select[index] == select[index - 1]:
            continue
        if not (reset[index - 1] == 1 and reset[index] == 1):
            verdict.fail(f"{label}: sel_4p changes at cycle {index} while rst_fb is low")
        elif reference.select[index] == SELECT_HOLDS:
            verdict.fail(f"{label}: sel_4p changes at cycle {index}, before the middle of its window")

    # sel_4p from the middle of each window
    required = reference.select >= 0
    wrong = required & ~np.isnan(select) & (select != reference.select)
    for first, last in spans(wrong):
        verdict.fail(f"{label}: sel_4p is {int(select[first])} from cycle {first} to {last} against the requested {reference.select[first]}")


# -----------------------------------------------------------------------------
#  Gain after ready
# -----------------------------------------------------------------------------

def check_gain(table, cycles, reference, verdict, label):
    """Gain over the first carrier periods of each ready span that holds them."""
    time = measure.column(table, "time")
    output, source = measure.column(table, "vout"), measure.column(table, "vsrc")
    measured = 0
    for first, last in spans(reference.ready):
        begin = cycles.edges[first]
        end = begin + GAIN_PERIODS / CARRIER
        if end > cycles.edges[last] + cycles.period:
            continue
        four = bool(reference.window_range[first])
        error = measure.gain_error_pct(measure.tone(time, output, CARRIER, GAIN_PERIODS, end),
                                       measure.tone(time, source, CARRIER, GAIN_PERIODS, end),
                                       SENSE_FARAD, FEEDBACK_FARAD[four])
        verdict.gain_errors[four].append(error)
        measured += 1
        if not abs(error) <= GAIN_BOUND_PCT:
            verdict.fail(f"{label}: gain {error:+.3g}% off Cs/Cf in the {'4' if four else '2'} pF range after ready at {begin:.6g} s")
    return measured


# -----------------------------------------------------------------------------
#  Tables
# -----------------------------------------------------------------------------

def check_table(table, verdict, label):
    cycles = sample(table)
    reference = expected(cycles)
    if not np.any(reference.released):
        raise MeasureError(f"{label}: the chip reset is never released")
    check_sequences(cycles, reference, verdict, label)
    check_gain(table, cycles, reference, verdict, label)
    return cycles


def main(arguments):
    if not arguments:
        print("usage: python3 -m felpre.logic TABLE...", file=sys.stderr)
        return 2
    verdict = Verdict()
    try:
        for path in arguments:
            cycles = check_table(measure.read_table(path), verdict, path)
            print(f"# {path}: {len(cycles.edges)} cycles of {cycles.period * 1e9:.4g} ns")
        for four in (False, True):
            if not verdict.gain_errors[four]:
                raise MeasureError(f"no gain was measured in the {'4' if four else '2'} pF range")
    except MeasureError as error:
        print(f"# logic: {error}")
        print("failures = failed")
        return 1
    for text in verdict.failures:
        print(f"# {text}")
    print(f"gain_err_2p_pct = {measure.worst(verdict.gain_errors[False]):.4g}")
    print(f"gain_err_4p_pct = {measure.worst(verdict.gain_errors[True]):.4g}")
    print(f"failures = {len(verdict.failures)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
