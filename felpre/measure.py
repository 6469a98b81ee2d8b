# =============================================================================
#  measure.py      figures taken from the benches' waveform tables
# =============================================================================
"""Measurements on the tables that the benches write with ngspice's wrdata.

Every function raises MeasureError where its input cannot give a true figure, so that a
bench prints no value rather than a wrong one.
"""

import math

import numpy as np


class MeasureError(Exception):
    """The input cannot give the figure."""


# -----------------------------------------------------------------------------
#  Tables
# -----------------------------------------------------------------------------

def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames.

    A complex vector fills two columns under the same name, and comes back complex.
    """
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no data")
    names, rows = lines[0], lines[1:]
    if any(len(row) != len(names) for row in rows):
        raise MeasureError(f"{path} has rows of unequal length")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise MeasureError(f"{path} holds a value that is not a number") from None
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds nan or inf")

    columns, index = {}, 0
    while index < len(names):
        name = names[index]
        if index + 1 < len(names) and names[index + 1] == name:
            columns[name] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            columns[name] = data[:, index]
            index += 1
    return columns


def column(table, name):
    if name not in table:
        raise MeasureError(f"the table has no column {name}")
    return table[name]


# -----------------------------------------------------------------------------
#  Periodic signals
# -----------------------------------------------------------------------------

def _window(time, value, frequency, periods, end=None):
    """The last whole periods before end, resampled on an even grid."""
    time, value = np.asarray(time, float), np.asarray(value)
    if len(time) < 4 or np.any(np.diff(time) < 0):
        raise MeasureError("the time column is too short or not increasing")
    if frequency <= 0 or periods < 1:
        raise MeasureError("a window needs a positive frequency and at least one period")
    stop = time[-1] if end is None else end
    start = stop - periods / frequency
    if start < time[0] - 1e-15 or stop > time[-1] + 1e-15:
        raise MeasureError(f"the run from {time[0]:.4g} s to {time[-1]:.4g} s does not hold {periods} periods ending at {stop:.4g} s")
    count = max(64 * periods, 16 * int(np.sum((time >= start) & (time <= stop))))
    grid = start + (np.arange(count) + 0.5) * (stop - start) / count
    if np.iscomplexobj(value):
        raise MeasureError("a transient value is real")
    return grid, np.interp(grid, time, value)


def tone(time, value, frequency, periods, end=None):
    """Complex amplitude of the fundamental over whole periods: x(t) = Re(A exp(j w t))."""
    grid, sampled = _window(time, value, frequency, periods, end)
    return 2.0 * np.mean(sampled * np.exp(-2j * math.pi * frequency * grid))


def mean_over_periods(time, value, frequency, periods, end=None):
    grid, sampled = _window(time, value, frequency, periods, end)
    return float(np.mean(sampled))


def minimum_over_periods(time, value, frequency, periods, end=None):
    grid, sampled = _window(time, value, frequency, periods, end)
    return float(np.min(sampled))


def maximum_over_periods(time, value, frequency, periods, end=None):
    grid, sampled = _window(time, value, frequency, periods, end)
    return float(np.max(sampled))


# -----------------------------------------------------------------------------
#  Gain against the capacitor ratio
# -----------------------------------------------------------------------------

def capacitance(current_tone, voltage_tone, frequency):
    """C from the tones of the current into a capacitor and the voltage across it."""
    if abs(voltage_tone) == 0:
        raise MeasureError("no voltage across the capacitor")
    admittance = current_tone / voltage_tone
    return float(admittance.imag / (2 * math.pi * frequency))


def gain_error_pct(output_tone, source_tone, sense_farad, feedback_farad):
    """Error of |Vout/Vsource| against Cs/Cf, in percent, signed."""
    if abs(source_tone) == 0 or feedback_farad <= 0 or sense_farad <= 0:
        raise MeasureError("no source tone or no capacitance")
    ratio = sense_farad / feedback_farad
    return 100.0 * (abs(output_tone) / abs(source_tone) / ratio - 1.0)


def worst(values, key=abs):
    """The entry of values with the largest key; the figure a row holds at its worst."""
    values = list(values)
    if not values:
        raise MeasureError("nothing to pick the worst of")
    if any(not math.isfinite(value) for value in values):
        raise MeasureError("a value is not a number")
    return max(values, key=key)


# -----------------------------------------------------------------------------
#  Frequency responses
# -----------------------------------------------------------------------------

def _sorted_response(frequency, response):
    frequency, response = np.real(np.asarray(frequency)), np.asarray(response, complex)
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("the frequency column is too short or not increasing")
    return frequency, response


def magnitude_at(frequency, response, at):
    """|H| at one frequency, interpolated on log-frequency in dB."""
    frequency, response = _sorted_response(frequency, response)
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"{at:g} Hz lies outside the sweep")
    decibels = 20 * np.log10(np.abs(response))
    return 10 ** (np.interp(np.log10(at), np.log10(frequency), decibels) / 20)


def flatness_db(frequency, response, low=22e3, high=27e3):
    """Gain at low against gain at high, in dB, signed."""
    return 20 * math.log10(magnitude_at(frequency, response, low) / magnitude_at(frequency, response, high))


def bandwidth(frequency, response, reference=27e3):
    """First frequency above reference where |H| falls 3 dB below |H(reference)|."""
    frequency, response = _sorted_response(frequency, response)
    target = 20 * math.log10(magnitude_at(frequency, response, reference)) - 3.0103
    decibels = 20 * np.log10(np.abs(response))
    above = np.flatnonzero(frequency > reference)
    for index in above:
        if decibels[index] < target:
            before = index - 1
            span = (target - decibels[before]) / (decibels[index] - decibels[before])
            return float(10 ** (np.log10(frequency[before]) + span * (np.log10(frequency[index]) - np.log10(frequency[before]))))
    raise MeasureError("the response never falls 3 dB within the sweep")


# -----------------------------------------------------------------------------
#  Loop gain by double injection
# -----------------------------------------------------------------------------

def loop_gain(driver_voltage, load_voltage, forward_current, driver_current):
    """Loop gain from a voltage and a current injection at one break.

    Voltage run: T_v = -v(driver side) / v(load side).
    Current run: T_i = -i(out of the driver) / i(into the load side).
    The two combine as 1/(1+T) = 1/(1+T_v) + 1/(1+T_i) (Middlebrook's double injection).
    """
    voltage_gain = -np.asarray(driver_voltage) / np.asarray(load_voltage)
    current_gain = -np.asarray(driver_current) / np.asarray(forward_current)
    return (voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2)


def phase_margin(frequency, gain):
    """180 deg plus the phase of T where |T| first falls through 1, and that frequency."""
    frequency, gain = _sorted_response(frequency, gain)
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasureError("the loop gain is under 1 at the start of the sweep")
    if np.real(gain[0]) <= 0:
        raise MeasureError("the loop gain is not positive at the start of the sweep, so the loop is not negative feedback there")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360 * round(phase[0] / 360)
    crossings = np.flatnonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))
    if len(crossings) == 0:
        raise MeasureError("the loop gain never falls through 1 within the sweep")
    index = crossings[0]
    low, high = np.log10(magnitude[index]), np.log10(magnitude[index + 1])
    span = low / (low - high)
    crossover = 10 ** (np.log10(frequency[index]) + span * (np.log10(frequency[index + 1]) - np.log10(frequency[index])))
    return float(180 + phase[index] + span * (phase[index + 1] - phase[index])), float(crossover)


# -----------------------------------------------------------------------------
#  Start-up and the pseudo-resistor's rectification
# -----------------------------------------------------------------------------

def start_time(time, supply, current, supply_final, floor):
    """max(0, t_settle - t90): t90 when the supply first reaches 90% of its final value,
    t_settle the time from which |current| stays within 10% of its value at the end.

    A current that ends under floor never started, and gets the whole run after t90,
    so that a dead reference fails its row with a value rather than giving none.
    """
    time, supply, current = (np.asarray(item, float) for item in (time, supply, current))
    if len(time) < 4 or np.any(np.diff(time) < 0):
        raise MeasureError("the time column is too short or not increasing")
    reached = np.flatnonzero(supply >= 0.9 * supply_final)
    if len(reached) == 0:
        raise MeasureError("the supply never reaches 90% of its final value")
    final = abs(current[-1])
    if final < floor:
        return float(time[-1] - time[reached[0]])
    outside = np.flatnonzero(np.abs(np.abs(current) - final) > 0.1 * final)
    settle = time[0] if len(outside) == 0 else time[outside[-1] + 1] if outside[-1] + 1 < len(time) else time[-1]
    return max(0.0, float(settle - time[reached[0]]))


def settle_time(time, supply, value, target, band, supply_final):
    """max(0, t_in - t90): t90 when the supply first reaches 90% of its final value,
    t_in the time from which |value - target| stays within band to the end of the run.

    A value outside the band at the end never settled and gets the whole run after t90.
    """
    time, supply, value = (np.asarray(item, float) for item in (time, supply, value))
    target = np.broadcast_to(np.asarray(target, float), time.shape)
    if len(time) < 4 or np.any(np.diff(time) < 0):
        raise MeasureError("the time column is too short or not increasing")
    if not band > 0:
        raise MeasureError("the band must be positive")
    reached = np.flatnonzero(supply >= 0.9 * supply_final)
    if len(reached) == 0:
        raise MeasureError("the supply never reaches 90% of its final value")
    outside = np.flatnonzero(np.abs(value - target) > band)
    if len(outside) and outside[-1] == len(time) - 1:
        return float(time[-1] - time[reached[0]])
    settle = time[0] if len(outside) == 0 else time[outside[-1] + 1]
    return max(0.0, float(settle - time[reached[0]]))


def zero_crossing(level, mean_current):
    """The level where the mean current passes through zero, interpolated; exactly one sign change."""
    level, mean_current = np.asarray(level, float), np.asarray(mean_current, float)
    if len(level) < 2 or np.any(np.diff(level) <= 0):
        raise MeasureError("the levels are too few or not increasing")
    sign = np.sign(mean_current)
    changes = np.flatnonzero(sign[:-1] * sign[1:] < 0)
    zeros = np.flatnonzero(sign == 0)
    if len(changes) + len(zeros) == 0:
        raise MeasureError("the mean current keeps one sign over the sweep")
    if len(changes) > 1:
        raise MeasureError("the mean current changes sign more than once")
    if len(zeros):
        return float(level[zeros[0]])
    index = changes[0]
    return float(level[index] - mean_current[index] * (level[index + 1] - level[index]) / (mean_current[index + 1] - mean_current[index]))


# -----------------------------------------------------------------------------
#  Logic edges in analog waveforms
# -----------------------------------------------------------------------------

def rising_edges(time, value, threshold):
    """Times where value crosses threshold upwards, interpolated."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    index = np.flatnonzero((value[:-1] < threshold) & (value[1:] >= threshold))
    return [float(time[i] + (threshold - value[i]) * (time[i + 1] - time[i]) / (value[i + 1] - value[i])) for i in index]


def falling_edges(time, value, threshold):
    return rising_edges(time, -np.asarray(value, float), -threshold)


def level_at(time, value, at):
    time = np.asarray(time, float)
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"{at:.4g} s lies outside the run")
    return float(np.interp(at, time, value))


def phase_from_peak(time, value, frequency, periods, at):
    """Degrees from the nearest peak of the fundamental at time at, in -180 to 180."""
    amplitude = tone(time, value, frequency, periods)
    degrees = math.degrees(2 * math.pi * frequency * at + np.angle(amplitude))
    return (degrees + 180) % 360 - 180


def largest_within(magnitude, error, limit):
    """The largest magnitude, interpolated linearly between steps, up to which error stays within limit."""
    magnitude, error = np.asarray(magnitude, float), np.asarray(error, float)
    if len(magnitude) < 2 or np.any(magnitude <= 0) or np.any(np.diff(magnitude) <= 0):
        raise MeasureError("the magnitudes are too few, not positive or not increasing")
    over = np.flatnonzero(error > limit)
    if not len(over):
        raise MeasureError(f"the error stays within {limit:g} up to the largest magnitude, {magnitude[-1]:g}")
    first = over[0]
    if first == 0:
        raise MeasureError(f"the error exceeds {limit:g} already at the smallest magnitude, {magnitude[0]:g}")
    low, high = magnitude[first - 1], magnitude[first]
    fraction = (limit - error[first - 1]) / (error[first] - error[first - 1])
    return float(low + fraction * (high - low))

