"""Figures taken from ngspice results: gain, bandwidth, CMRR, overshoot, loop gain, settling, fourier."""

import math

import numpy as np


class MeasureError(ValueError):
    """A result that cannot be read or does not decide the figure."""


def read_table(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns the scale name and a dict of vectors; a vector that fills two columns is complex.
    """
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if len(lines) < 2:
        raise MeasureError(f"{path} holds no data")

    names = lines[0]
    try:
        data = np.array([[float(value) for value in row] for row in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed line ({error})") from error
    if data.ndim != 2 or data.shape[1] != len(names):
        raise MeasureError(f"{path}: rows do not match the header")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite values")

    vectors = {}
    column = 1
    while column < len(names):
        name = names[column]
        if column + 1 < len(names) and names[column + 1] == name:
            vectors[name] = data[:, column] + 1j * data[:, column + 1]
            column += 2
        else:
            vectors[name] = data[:, column]
            column += 1
    return names[0], data[:, 0], vectors


def vector(table, name):
    scale_name, scale, vectors = table
    if name not in vectors:
        raise MeasureError(f"vector {name} missing (have {', '.join(vectors)})")
    return scale, vectors[name]


def value_at(freq, values, f0):
    if f0 < freq[0] or f0 > freq[-1]:
        raise MeasureError(f"{f0} Hz lies outside the sweep {freq[0]} to {freq[-1]} Hz")
    return float(np.exp(np.interp(math.log(f0), np.log(freq), np.log(values))))


def gain_at(freq, response, f0):
    return value_at(freq, np.abs(response), f0)


def gain_error_pct(freq, response, nominal, f0=10.0):
    """Absolute closed-loop gain error from the nominal gain at f0, in percent."""
    if nominal <= 0:
        raise MeasureError("nominal gain must be positive")
    return abs(gain_at(freq, response, f0) / nominal - 1.0) * 100.0


def endpoint_gain_error_pct(points, nominal):
    """Gain error of the straight line through two DC points (output, differential input), in percent.

    The sign of the gain is not judged, since the benches drive the inputs in either polarity.
    """
    if nominal <= 0:
        raise MeasureError("nominal gain must be positive")
    (out_a, in_a), (out_b, in_b) = points
    if in_a == in_b:
        raise MeasureError("the two end points have the same input")
    return abs(abs((out_a - out_b) / (in_a - in_b)) / nominal - 1.0) * 100.0


def bandwidth_hz(freq, response, f_ref=10.0):
    """First frequency above f_ref where the gain falls 3 dB below its value at f_ref."""
    magnitude = np.abs(response)
    level = gain_at(freq, response, f_ref) / math.sqrt(2.0)
    for index in range(1, len(freq)):
        if freq[index] <= f_ref:
            continue
        if magnitude[index - 1] >= level > magnitude[index]:
            x0, x1 = math.log(freq[index - 1]), math.log(freq[index])
            y0, y1 = math.log(magnitude[index - 1]), math.log(magnitude[index])
            return math.exp(x0 + (math.log(level) - y0) * (x1 - x0) / (y1 - y0))
    raise MeasureError("the gain never falls 3 dB inside the sweep")


def cmrr_db(common_mode, offset, window=0.1):
    """DC CMRR from an offset swept over the common-mode range, in dB.

    The least of the whole span and of every window of the given width: swing of the common mode
    over the spread of the offset in each. A window that falls outside the sweep is not taken.
    """
    common_mode = np.asarray(common_mode, dtype=float)
    offset = np.asarray(offset, dtype=float)
    if len(common_mode) < 2 or len(common_mode) != len(offset):
        raise MeasureError("common-mode sweep and offsets do not pair up")
    order = np.argsort(common_mode)
    common_mode, offset = common_mode[order], offset[order]
    tolerance = 1e-6
    if common_mode[-1] - common_mode[0] < window - tolerance:
        raise MeasureError("the sweep is narrower than one window")

    spans = [(0, len(common_mode) - 1)]
    for start in range(len(common_mode)):
        inside = np.nonzero(common_mode <= common_mode[start] + window + tolerance)[0]
        stop = inside[-1]
        if common_mode[stop] - common_mode[start] >= window - tolerance:
            spans.append((start, stop))

    least = math.inf
    for start, stop in spans:
        swing = common_mode[stop] - common_mode[start]
        spread = offset[start:stop + 1].max() - offset[start:stop + 1].min()
        if spread > 0:
            least = min(least, 20.0 * math.log10(swing / spread))
    if math.isinf(least):
        raise MeasureError("the offset did not move at all, so the CMRR is undecided")
    return least


def overshoot_pct(time, signal, t_step, t_end):
    """Overshoot of a step response between t_step and t_end, in percent of the step.

    The initial value is the last sample before the step, the final value the mean over the
    last tenth of the window. An undershooting or unmoved response reads 0 or fails.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    before = time < t_step
    window = (time >= t_step) & (time <= t_end)
    if not before.any() or window.sum() < 10:
        raise MeasureError("too few samples around the step")
    initial = signal[before][-1]
    tail = window & (time >= t_end - 0.1 * (t_end - t_step))
    final = signal[tail].mean()
    step = final - initial
    if step == 0 or abs(step) < 1e-6 * max(abs(initial), abs(final), 1e-30):
        raise MeasureError("the response did not move")
    excursion = ((signal[window] - initial) / step).max()
    return max(excursion - 1.0, 0.0) * 100.0


def tian_loop_gain(v_drive, v_load, i_load):
    """Loop gain from the two runs of a Tian probe at a loop break.

    The probe is a voltage source from the driving node to the load node and a current source
    into the driving node. v_drive and v_load are those nodes' voltages with the voltage source
    excited (1 V); i_load is the current from the driving node into the load side with the
    current source excited (1 A). Middlebrook's combination of the two gives the loop gain,
    positive at low frequency for negative feedback.
    """
    v_drive = np.asarray(v_drive, dtype=complex)
    v_load = np.asarray(v_load, dtype=complex)
    i_load = np.asarray(i_load, dtype=complex)
    t_voltage = -v_drive / v_load
    t_current = (1.0 - i_load) / i_load
    return (t_voltage * t_current - 1.0) / (t_voltage + t_current + 2.0)


def phase_margin(freq, loop_gain):
    """Phase margin in degrees and the unity-gain frequency in Hz of a loop gain."""
    magnitude = np.abs(loop_gain)
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    if magnitude[0] <= 1.0:
        raise MeasureError("the loop gain is below one at the first frequency")
    for index in range(1, len(freq)):
        if magnitude[index - 1] > 1.0 >= magnitude[index]:
            x0, x1 = math.log(freq[index - 1]), math.log(freq[index])
            y0, y1 = math.log(magnitude[index - 1]), math.log(magnitude[index])
            share = (0.0 - y0) / (y1 - y0)
            crossing = phase[index - 1] + share * (phase[index] - phase[index - 1])
            return 180.0 + crossing, math.exp(x0 + share * (x1 - x0))
    raise MeasureError("the loop gain never crosses one inside the sweep")


def settle_time(time, signal, tolerance, final):
    """Last time the signal lies outside final +- tolerance."""
    time = np.asarray(time, dtype=float)
    outside = np.abs(np.asarray(signal, dtype=float) - final) > tolerance
    if not outside.any():
        return float(time[0])
    last = np.nonzero(outside)[0][-1]
    if last == len(time) - 1:
        raise MeasureError("the signal never settles inside the run")
    return float(time[last + 1])


def window_mean(time, signal, start, stop):
    """Time-weighted mean of a signal between two times."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError("the window lies outside the run")
    grid = np.linspace(start, stop, 2001)
    return float(np.interp(grid, time, signal).mean())


def fourier(time, signal, frequency, harmonics=5):
    """Amplitudes of the fundamental and the harmonics over the last whole period."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    period = 1.0 / frequency
    if time[-1] - time[0] < period * 0.999:
        raise MeasureError("the run is shorter than one period")
    grid = np.linspace(time[-1] - period, time[-1], 4096, endpoint=False)
    samples = np.interp(grid, time, signal)
    spectrum = np.fft.rfft(samples) / len(samples) * 2.0
    amplitudes = np.abs(spectrum[1:harmonics + 2])
    return amplitudes[0], amplitudes[1:]


def thd_db(fundamental, harmonics):
    if fundamental <= 0:
        raise MeasureError("no fundamental")
    return 20.0 * math.log10(max(math.sqrt(float(np.sum(np.square(harmonics)))), 1e-30) / fundamental)
