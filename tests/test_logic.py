# =============================================================================
#  test_logic.py      logic bench checker on made-up traces
# =============================================================================
import math

import numpy as np
import pytest

from felpre import logic
from felpre.measure import MeasureError

PERIOD = 1e-6
SUPPLY = 1.8
POINTS = 40
CYCLES = 780
CARRIER = 27e3


# -----------------------------------------------------------------------------
#  Traces
# -----------------------------------------------------------------------------
# rst_n rises at 5.25 cycles, so edge 6 samples it and cycle 7 is the first out
# of reset: rst_fb falls at cycle 263 and ready rises at 295. range rises at
# 396.25, edge 397 samples it, the synchronised range changes in cycle 398 and
# its window runs from 399 to 654, with sel_4p at 527 and ready at 687.

def healthy():
    index = np.arange(CYCLES)
    return {
        "rst": (index < 263) | ((index >= 399) & (index < 655)),
        "ready": ((index >= 295) & (index < 399)) | (index >= 687),
        "sel": index >= 527,
    }


def trace(cycles=None, resets=((0, 0), (5.25, 1)), requests=((0, 0), (396.25, 1)), gains=(0.5, 0.25), undefined=None):
    """A table like the bench's: outputs follow their cycle 1/40 of a period after each edge."""
    cycles = healthy() if cycles is None else cycles
    time = np.arange(CYCLES * POINTS + 1) * PERIOD / POINTS
    phase = (time / PERIOD) % 1.0
    clock = np.where(phase < 0.5, SUPPLY, 0.0)
    clock[0] = 0.0
    after = np.clip(np.floor(time / PERIOD - 1.0 / POINTS).astype(int), 0, CYCLES - 1)

    def steps(events):
        level = np.zeros_like(time)
        for at, value in events:
            level[time >= at * PERIOD - 1e-15] = value * SUPPLY
        return level

    table = {"time": time, "clock": clock, "resetn": steps(resets), "request": steps(requests)}
    for name, values in cycles.items():
        table[name] = np.where(np.asarray(values, bool)[after], SUPPLY, 0.0)
    if undefined:
        name, first, last = undefined
        table[name][(after >= first) & (after <= last)] = SUPPLY / 2
    source = 0.8 * np.sin(2 * math.pi * CARRIER * time)
    table["vsrc"] = source
    table["vout"] = np.where(table["sel"] > SUPPLY / 2, gains[1], gains[0]) * source + 0.05
    return table


def check(table):
    verdict = logic.Verdict()
    logic.check_table(table, verdict, "trace")
    return verdict


def write(path, table):
    names = list(table)
    rows = np.column_stack([table[name] for name in names])
    path.write_text(" " + "  ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n")
    return str(path)


# -----------------------------------------------------------------------------
#  Reference sequences
# -----------------------------------------------------------------------------

def cycles_of(reset_n, request, reset_n_late=None):
    count = len(reset_n)
    late = reset_n if reset_n_late is None else reset_n_late
    return logic.Cycles(np.arange(count) * PERIOD, PERIOD, np.asarray(reset_n, bool), np.asarray(late, bool),
                        np.asarray(request, bool), {})


def test_window_after_reset_known_answer():
    reference = logic.expected(cycles_of(np.arange(400) >= 6, np.zeros(400)))
    assert np.flatnonzero(~reference.rst_fb)[0] == 263
    assert np.flatnonzero(reference.ready)[0] == 295
    assert np.all(reference.select[7:135] == logic.SELECT_HOLDS) and reference.select[135] == 0


def test_short_request_restarts_the_window_and_keeps_the_range():
    request = np.ones(1000, bool)
    request[700] = False
    reference = logic.expected(cycles_of(np.arange(1000) >= 6, request))
    # the synchronised range falls in cycle 701 and rises again in 702
    assert reference.synced[700] and not reference.synced[701] and reference.synced[702]
    assert reference.rst_fb[702] and reference.rst_fb[703 + 255] and not reference.rst_fb[703 + 256]
    assert np.all(reference.window_range[703:] == 1)


def test_reset_inside_a_window_opens_a_new_one():
    reset_n = np.arange(900) >= 6
    reset_n[500:504] = False
    late = reset_n.copy()
    late[499] = False
    reference = logic.expected(cycles_of(reset_n, np.arange(900) >= 397, late))
    assert not reference.released[499] and reference.released[505]
    # the range is already high, so it reaches the second stage two edges later
    assert reference.synced[507] and not reference.synced[506]
    assert reference.rst_fb[508 + 255] and not reference.rst_fb[508 + 256]


# -----------------------------------------------------------------------------
#  Checks on traces
# -----------------------------------------------------------------------------

def test_healthy_trace_passes_with_known_gain():
    verdict = check(trace(gains=(0.505, 0.2475)))
    assert verdict.failures == []
    assert verdict.gain_errors[False] == [pytest.approx(1.0, abs=0.02)]
    assert verdict.gain_errors[True] == [pytest.approx(-1.0, abs=0.02)]


@pytest.mark.parametrize("fall", [262, 264])
def test_window_one_cycle_off_fails(fall):
    cycles = healthy()
    cycles["rst"][:fall] = True
    cycles["rst"][fall:263] = False
    verdict = check(trace(cycles))
    assert len(verdict.failures) == 1 and "rst is" in verdict.failures[0]


@pytest.mark.parametrize("rise", [294, 296])
def test_ready_one_cycle_off_fails(rise):
    cycles = healthy()
    cycles["ready"][min(rise, 295):max(rise, 295)] = rise < 295
    verdict = check(trace(cycles))
    assert len(verdict.failures) == 1 and "ready is" in verdict.failures[0]


def test_range_applied_as_the_window_opens_fails():
    cycles = healthy()
    cycles["sel"][399:] = True
    verdict = check(trace(cycles))
    assert verdict.failures == ["trace: sel_4p changes at cycle 399 while rst_fb is low"]


def test_range_applied_early_in_the_window_fails():
    cycles = healthy()
    cycles["sel"][450:] = True
    verdict = check(trace(cycles))
    assert verdict.failures == ["trace: sel_4p changes at cycle 450, before the middle of its window"]


def test_range_never_applied_fails():
    cycles = healthy()
    cycles["sel"][:] = False
    verdict = check(trace(cycles))
    assert len(verdict.failures) == 2
    assert "sel_4p is 0 from cycle 527" in verdict.failures[0]
    assert "gain +100% off Cs/Cf in the 4 pF range" in verdict.failures[1]


def test_gain_off_by_two_fails_in_each_range():
    for gains in [(1.0, 0.25), (0.5, 0.5)]:
        verdict = check(trace(gains=gains))
        assert len(verdict.failures) == 1 and "gain" in verdict.failures[0]


def test_swapped_ranges_fail():
    verdict = check(trace(gains=(0.25, 0.5)))
    assert ["-50%" in verdict.failures[0], "+100%" in verdict.failures[1]] == [True, True]


def test_unknown_output_fails():
    verdict = check(trace(undefined=("ready", 330, 340)))
    assert verdict.failures == ["trace: ready is unknown from cycle 330 to 340"]


def test_request_at_a_clock_edge_is_refused():
    with pytest.raises(MeasureError, match="within"):
        check(trace(requests=((0, 0), (396.0, 1))))


def test_missing_column_is_refused():
    table = trace()
    del table["vout"]
    with pytest.raises(MeasureError, match="vout"):
        check(table)


def test_dead_clock_is_refused():
    table = trace()
    table["clock"][:] = 0.0
    with pytest.raises(MeasureError, match="clock"):
        check(table)


# -----------------------------------------------------------------------------
#  Command
# -----------------------------------------------------------------------------

def figures(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line and not line.startswith("#"))


@pytest.mark.parametrize("order", [0, 1])
def test_worst_gain_error_in_either_order(tmp_path, capsys, order):
    paths = [write(tmp_path / "small.txt", trace(gains=(0.5025, 0.25))), write(tmp_path / "large.txt", trace(gains=(0.495, 0.25)))]
    if order:
        paths.reverse()
    assert logic.main(paths) == 0
    printed = figures(capsys)
    assert float(printed["gain_err_2p_pct"]) == pytest.approx(-1.0, abs=0.02)
    assert printed["failures"] == "0"


def test_failures_are_counted(tmp_path, capsys):
    assert logic.main([write(tmp_path / "half.txt", trace(gains=(0.25, 0.125)))]) == 0
    assert figures(capsys)["failures"] == "2"


def test_range_never_measured_is_an_error(tmp_path, capsys):
    table = trace(requests=((0, 0),))
    table["sel"][:] = 0.0
    table["rst"] = np.where(table["time"] < 263 * PERIOD + PERIOD / POINTS, SUPPLY, 0.0)
    table["ready"] = np.where(table["time"] >= 295 * PERIOD + PERIOD / POINTS, SUPPLY, 0.0)
    assert logic.main([write(tmp_path / "one.txt", table)]) == 1
    assert figures(capsys)["failures"] == "failed"


def test_garbled_table_is_an_error(tmp_path, capsys):
    path = tmp_path / "garbled.txt"
    path.write_text(" time clock\n 0 0\n 1e-6 abc\n 2e-6 1.8\n")
    assert logic.main([str(path)]) == 1
    assert figures(capsys)["failures"] == "failed"
