# =============================================================================
#  test_measure.py      known answers for the bench measurements
# =============================================================================
import math

import numpy as np
import pytest

from felpre import measure
from felpre.measure import MeasureError

CARRIER = 27e3
PERIOD = 1 / CARRIER


def carrier(amplitude, phase=0.0, offset=0.0, periods=4, points=400):
    time = np.linspace(0, periods * PERIOD, periods * points + 1)
    return time, offset + amplitude * np.cos(2 * math.pi * CARRIER * time + phase)


# -----------------------------------------------------------------------------
#  Periodic signals
# -----------------------------------------------------------------------------

def test_tone_gives_amplitude_and_phase():
    time, value = carrier(0.3, phase=0.5, offset=0.7)
    found = measure.tone(time, value, CARRIER, 2)
    assert abs(found) == pytest.approx(0.3, rel=1e-4)
    assert np.angle(found) == pytest.approx(0.5, abs=1e-3)


def test_tone_ignores_a_second_harmonic():
    time, value = carrier(0.3)
    value = value + 0.1 * np.cos(4 * math.pi * CARRIER * time)
    assert abs(measure.tone(time, value, CARRIER, 2)) == pytest.approx(0.3, rel=1e-4)


def test_tone_needs_whole_periods_inside_the_run():
    time, value = carrier(0.3, periods=1)
    with pytest.raises(MeasureError):
        measure.tone(time, value, CARRIER, 2)


def test_mean_and_minimum_over_periods():
    time, value = carrier(0.2, offset=0.7)
    assert measure.mean_over_periods(time, value, CARRIER, 1) == pytest.approx(0.7, abs=1e-5)
    assert measure.minimum_over_periods(time, value, CARRIER, 1) == pytest.approx(0.5, abs=1e-4)
    assert measure.maximum_over_periods(time, value, CARRIER, 1) == pytest.approx(0.9, abs=1e-4)


def test_window_refuses_time_going_backwards():
    time, value = carrier(0.2)
    with pytest.raises(MeasureError):
        measure.tone(time[::-1], value, CARRIER, 1)


# -----------------------------------------------------------------------------
#  Gain against the capacitor ratio
# -----------------------------------------------------------------------------

def test_capacitance_from_current_and_voltage():
    time, voltage = carrier(0.2, offset=0.7)
    current = 2e-12 * np.gradient(voltage, time)
    found = measure.capacitance(measure.tone(time, current, CARRIER, 2), measure.tone(time, voltage, CARRIER, 2), CARRIER)
    assert found == pytest.approx(2e-12, rel=1e-3)


def test_capacitance_sign_follows_the_current():
    time, voltage = carrier(0.2)
    current = -2e-12 * np.gradient(voltage, time)
    found = measure.capacitance(measure.tone(time, current, CARRIER, 2), measure.tone(time, voltage, CARRIER, 2), CARRIER)
    assert found == pytest.approx(-2e-12, rel=1e-3)


def test_gain_error_against_ratio():
    assert measure.gain_error_pct(0.5, 1.0, 1e-12, 2e-12) == pytest.approx(0.0, abs=1e-9)
    assert measure.gain_error_pct(0.49, 1.0, 1e-12, 2e-12) == pytest.approx(-2.0, rel=1e-6)
    assert measure.gain_error_pct(0.25, 1.0, 1e-12, 4e-12) == pytest.approx(0.0, abs=1e-9)
    # A gain of Cf/Cs in place of Cs/Cf must show as a large error.
    assert measure.gain_error_pct(2.0, 1.0, 1e-12, 2e-12) == pytest.approx(300.0)


def test_gain_error_refuses_empty_input():
    with pytest.raises(MeasureError):
        measure.gain_error_pct(0.5, 0.0, 1e-12, 2e-12)
    with pytest.raises(MeasureError):
        measure.gain_error_pct(0.5, 1.0, 1e-12, 0.0)


@pytest.mark.parametrize("values", [[0.5, -1.5, 1.0], [1.0, -1.5, 0.5], [-1.5, 1.0, 0.5]])
def test_worst_in_any_order(values):
    assert measure.worst(values) == -1.5
    assert measure.worst(values, key=lambda value: value) == 1.0


def test_worst_refuses_nothing_and_nan():
    with pytest.raises(MeasureError):
        measure.worst([])
    with pytest.raises(MeasureError):
        measure.worst([1.0, math.nan])


# -----------------------------------------------------------------------------
#  Frequency responses
# -----------------------------------------------------------------------------

def test_flatness_of_a_high_pass():
    frequency = np.logspace(3, 6, 301)
    response = 1j * frequency / 5e3 / (1 + 1j * frequency / 5e3)
    expected = 20 * math.log10(abs(response[0] * 0 + 1j * 22e3 / 5e3 / (1 + 1j * 22e3 / 5e3)) / abs(1j * 27e3 / 5e3 / (1 + 1j * 27e3 / 5e3)))
    assert measure.flatness_db(frequency, response) == pytest.approx(expected, abs=2e-3)
    assert expected < 0


def test_bandwidth_of_a_low_pass():
    frequency = np.logspace(3, 8, 401)
    response = 0.5 / (1 + 1j * frequency / 300e3)
    assert measure.bandwidth(frequency, response) == pytest.approx(300e3, rel=0.01)


def test_bandwidth_refuses_a_response_that_never_falls():
    frequency = np.logspace(3, 6, 31)
    with pytest.raises(MeasureError):
        measure.bandwidth(frequency, np.ones_like(frequency))


def test_magnitude_outside_the_sweep_fails():
    frequency = np.logspace(4, 6, 21)
    with pytest.raises(MeasureError):
        measure.magnitude_at(frequency, np.ones_like(frequency), 1e3)


# -----------------------------------------------------------------------------
#  Loop gain by double injection
# -----------------------------------------------------------------------------

def injections(gain, driver_impedance, load_impedance):
    """The four quantities of a driver e = -A v_b behind Zo, loaded by Z_L at the break."""
    voltage_load = 1 / (1 + gain + driver_impedance / load_impedance)
    voltage_driver = voltage_load - 1
    current_node = 1.0
    node = 1 / (1 / load_impedance + (1 + gain) / driver_impedance)
    forward = node / load_impedance
    driver = (-gain * node - node) / driver_impedance
    assert np.allclose(forward - driver, current_node)
    return voltage_driver, voltage_load, forward, driver


def two_pole(frequency, dc=1000.0, first=1e3, second=5e6):
    return dc / (1 + 1j * frequency / first) / (1 + 1j * frequency / second)


def test_double_injection_recovers_the_loop_gain():
    frequency = np.logspace(2, 9, 701)
    gain = two_pole(frequency)
    driver_impedance, load_impedance = 2e3 + 0 * frequency, 1 / (2j * math.pi * frequency * 2e-12)
    found = measure.loop_gain(*injections(gain, driver_impedance, load_impedance))
    expected = gain * load_impedance / (load_impedance + driver_impedance)
    assert np.allclose(found, expected, rtol=1e-9)


def test_phase_margin_of_two_poles():
    frequency = np.logspace(2, 9, 2001)
    gain = two_pole(frequency, second=1e6)
    margin, crossover = measure.phase_margin(frequency, gain)
    # With the first pole far below, |T| = 1 where x^2 (1 + x^2) = 1, x = f / 1 MHz.
    expected_crossover = 1e6 * math.sqrt((math.sqrt(5) - 1) / 2)
    assert crossover == pytest.approx(expected_crossover, rel=0.01)
    expected_margin = 180 - math.degrees(math.atan(expected_crossover / 1e3) + math.atan(expected_crossover / 1e6))
    assert margin == pytest.approx(expected_margin, abs=0.3)
    assert 51 < margin < 53


def test_phase_margin_refuses_positive_feedback():
    frequency = np.logspace(2, 9, 701)
    with pytest.raises(MeasureError):
        measure.phase_margin(frequency, -two_pole(frequency))


def test_swapped_current_sign_changes_the_margin():
    frequency = np.logspace(2, 9, 701)
    driver_voltage, load_voltage, forward, driver = injections(two_pole(frequency), 2e3 + 0 * frequency,
                                                               1 / (2j * math.pi * frequency * 2e-12))
    right = measure.phase_margin(frequency, measure.loop_gain(driver_voltage, load_voltage, forward, driver))[0]
    swapped = measure.loop_gain(driver_voltage, load_voltage, -forward, driver)
    assert 60 < right < 90
    assert not np.allclose(swapped, measure.loop_gain(driver_voltage, load_voltage, forward, driver), rtol=1e-3)
    assert abs(measure.phase_margin(frequency, swapped)[0] - right) > 1


def test_phase_margin_needs_a_crossing():
    frequency = np.logspace(2, 4, 21)
    with pytest.raises(MeasureError):
        measure.phase_margin(frequency, two_pole(frequency))


# -----------------------------------------------------------------------------
#  Start-up and rectification
# -----------------------------------------------------------------------------

def ramp_and_current(delay, tau, final=10e-6, sign=1.0):
    time = np.linspace(0, 60e-6, 60001)
    supply = np.clip((time - 1e-6) / 1e-6, 0, 1) * 1.8
    current = sign * final * np.where(time > delay, 1 - np.exp(-(time - delay) / tau), 0.0)
    return time, supply, current


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_start_time_of_an_exponential(sign):
    time, supply, current = ramp_and_current(3e-6, 2e-6, sign=sign)
    expected = 3e-6 + 2e-6 * math.log(10) - 1.9e-6
    assert measure.start_time(time, supply, current, 1.8, 2e-6) == pytest.approx(expected, rel=0.01)


def test_start_time_is_zero_when_settled_before_the_supply():
    time, supply, current = ramp_and_current(0.0, 0.1e-6)
    assert measure.start_time(time, supply, current, 1.8, 2e-6) == 0.0


def test_start_time_of_a_reference_that_never_started_is_the_run():
    time, supply, current = ramp_and_current(3e-6, 2e-6, final=1e-6)
    assert measure.start_time(time, supply, current, 1.8, 2e-6) == pytest.approx(60e-6 - 1.9e-6, rel=1e-3)


def test_start_time_needs_the_supply_to_rise():
    time, supply, current = ramp_and_current(3e-6, 2e-6)
    with pytest.raises(MeasureError):
        measure.start_time(time, 0.5 * supply, current, 1.8, 2e-6)


def approach(step, tau=0.5e-6, start=2e-6):
    time = np.linspace(0, 30e-6, 30001)
    supply = np.clip((time - 1e-6) / 1e-6, 0, 1) * 1.8
    return time, supply, 0.7 + step * np.where(time > start, np.exp(-(time - start) / tau), 1.0)


@pytest.mark.parametrize("step", [-0.7, 0.7])
def test_settle_time_of_an_exponential(step):
    time, supply, value = approach(step)
    expected = 2e-6 + 0.5e-6 * math.log(0.7 / 5e-3) - 1.9e-6
    assert measure.settle_time(time, supply, value, 0.7, 5e-3, 1.8) == pytest.approx(expected, abs=2e-9)


def test_settle_time_follows_a_moving_target():
    time, supply, value = approach(-0.7)
    target = 0.7 + 0.01 * (time > 20e-6)
    assert measure.settle_time(time, supply, value + 0.01 * (time > 20e-6), target, 5e-3, 1.8) == pytest.approx(
        2e-6 + 0.5e-6 * math.log(0.7 / 5e-3) - 1.9e-6, abs=2e-9)
    assert measure.settle_time(time, supply, value, target, 5e-3, 1.8) == pytest.approx(30e-6 - 1.9e-6, abs=2e-9)


def test_settle_time_counts_the_last_exit_from_the_band():
    time, supply, value = approach(-0.7)
    value = value + 0.02 * ((time > 10e-6) & (time < 12e-6))
    assert measure.settle_time(time, supply, value, 0.7, 5e-3, 1.8) == pytest.approx(12e-6 - 1.9e-6, abs=2e-9)


def test_settle_time_outside_at_the_end_is_the_run():
    time, supply, value = approach(-0.7, tau=1.0)
    assert measure.settle_time(time, supply, value, 0.7, 5e-3, 1.8) == pytest.approx(30e-6 - 1.9e-6, abs=2e-9)


def test_settle_time_needs_the_supply_to_rise_and_a_band():
    time, supply, value = approach(-0.7)
    with pytest.raises(MeasureError):
        measure.settle_time(time, 0.5 * supply, value, 0.7, 5e-3, 1.8)
    with pytest.raises(MeasureError):
        measure.settle_time(time, supply, value, 0.7, 0.0, 1.8)


def test_zero_crossing_of_a_line():
    level = np.arange(0.5, 0.9001, 0.02)
    assert measure.zero_crossing(level, 1e-12 * (level - 0.723)) == pytest.approx(0.723, abs=1e-9)
    assert measure.zero_crossing(level, -1e-12 * (level - 0.661)) == pytest.approx(0.661, abs=1e-9)


def test_zero_crossing_refuses_no_or_many_zeros():
    level = np.arange(0.5, 0.9001, 0.02)
    with pytest.raises(MeasureError):
        measure.zero_crossing(level, 1e-12 + 0 * level)
    with pytest.raises(MeasureError):
        measure.zero_crossing(level, np.sin(40 * level))


# -----------------------------------------------------------------------------
#  Tables
# -----------------------------------------------------------------------------

def test_table_reads_real_and_complex_columns(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(" frequency  vout  vout  isup\n 1.0e3  0.5  -0.1  2e-3\n 2.0e3  0.4  -0.2  3e-3\n")
    table = measure.read_table(path)
    assert table["vout"][1] == pytest.approx(0.4 - 0.2j)
    assert table["isup"][0] == pytest.approx(2e-3)


@pytest.mark.parametrize("text", ["", " time v\n", " time v\n 0 1\n 1 x\n", " time v\n 0 1\n 1 2 3\n", " time v\n 0 1\n 1 nan\n"])
def test_table_refuses_garbled_input(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        measure.read_table(path)


def test_table_refuses_a_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_table(tmp_path / "absent.txt")
    with pytest.raises(MeasureError):
        measure.column({"time": np.zeros(3)}, "vout")


# -----------------------------------------------------------------------------
#  Release phase
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("eighths, expected", [(1, 45.0), (-1, -45.0), (3, 135.0), (0, 0.0)])
def test_phase_from_peak_is_positive_after_the_peak(eighths, expected):
    # A swapped sign in phase_from_peak turns +45 into -45 and fails here.
    peak = 1.3 / CARRIER
    time = np.linspace(0, 4 / CARRIER, 4001)
    value = 0.7 + 0.4 * np.cos(2 * math.pi * CARRIER * (time - peak))
    at = peak + eighths / (8 * CARRIER)
    assert measure.phase_from_peak(time, value, CARRIER, 2, at) == pytest.approx(expected, abs=0.1)


def test_phase_from_peak_of_a_release_a_period_later_is_the_same():
    peak = 0.4 / CARRIER
    time = np.linspace(0, 4 / CARRIER, 4001)
    value = np.cos(2 * math.pi * CARRIER * (time - peak))
    assert measure.phase_from_peak(time, value, CARRIER, 2, peak + 2.125 / CARRIER) == pytest.approx(45.0, abs=0.1)
