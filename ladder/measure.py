"""Figures of the filter from simulated waveforms and spectra."""

import math

import numpy as np


class MeasureError(ValueError):
    pass


def _curve(axis, values, name="values", positive=True):
    """The axis (frequency, or time where positive is false) and values of a curve, checked."""
    axis = np.asarray(axis, dtype=float)
    values = np.asarray(values, dtype=float)
    if axis.ndim != 1 or axis.shape != values.shape or len(axis) < 2:
        raise MeasureError(f"the axis and {name} need the same length, two points or more")
    if not (np.all(np.isfinite(axis)) and np.all(np.isfinite(values))):
        raise MeasureError(f"the axis or {name} holds a value that is not finite")
    if positive and np.any(axis <= 0) or np.any(np.diff(axis) <= 0):
        raise MeasureError("the axis must rise" + " from above zero" * positive)
    return axis, values


def gain_at(frequency, gain_db, at_hz):
    """Gain interpolated in log frequency."""
    frequency, gain_db = _curve(frequency, gain_db, "gain")
    if not frequency[0] <= at_hz <= frequency[-1]:
        raise MeasureError(f"{at_hz:g} Hz is outside the swept {frequency[0]:g} to {frequency[-1]:g} Hz")
    return float(np.interp(math.log10(at_hz), np.log10(frequency), gain_db))


def edge(frequency, gain_db, level_db=-1.0):
    """First frequency at which the gain falls through level_db, absolute (not relative to DC)."""
    frequency, gain_db = _curve(frequency, gain_db, "gain")
    if gain_db[0] < level_db:
        raise MeasureError(f"the gain starts at {gain_db[0]:.3f} dB, already below {level_db} dB")
    below = np.nonzero(gain_db < level_db)[0]
    if len(below) == 0:
        raise MeasureError(f"the gain never falls below {level_db} dB")
    k = below[0]
    x0, x1 = math.log10(frequency[k - 1]), math.log10(frequency[k])
    y0, y1 = gain_db[k - 1], gain_db[k]
    return float(10 ** (x0 + (level_db - y0) * (x1 - x0) / (y1 - y0)))


def passband(frequency, gain_db, to_hz=18e3):
    """(least, greatest) gain from the first swept point to to_hz, the end point interpolated."""
    frequency, gain_db = _curve(frequency, gain_db, "gain")
    inside = frequency < to_hz
    if not inside.any():
        raise MeasureError(f"no swept point below {to_hz:g} Hz")
    points = np.append(gain_db[inside], gain_at(frequency, gain_db, to_hz))
    return float(points.min()), float(points.max())


def integrated_noise(frequency, density, low_hz=100.0, high_hz=100e3):
    """RMS of a noise density (per root hertz) from low_hz to high_hz, by the trapezoid rule on the power."""
    frequency, density = _curve(frequency, density, "density")
    if np.any(density < 0):
        raise MeasureError("a noise density can't be negative")
    if frequency[0] > low_hz or frequency[-1] < high_hz:
        raise MeasureError(f"the spectrum does not cover {low_hz:g} to {high_hz:g} Hz")
    grid = np.unique(np.concatenate(([low_hz, high_hz], frequency[(frequency > low_hz) & (frequency < high_hz)])))
    power = np.interp(np.log10(grid), np.log10(frequency), np.log10(density ** 2 + 1e-300))
    return float(math.sqrt(np.trapezoid(10 ** power, grid)))


def harmonics(time, signal, fundamental_hz, periods, orders=(1, 3)):
    """Amplitudes of the fundamental's harmonics over the last whole periods of a waveform.

    The waveform is resampled uniformly over exactly `periods` periods that end at its last point, so the
    spectrum is coherent and no window is needed.
    """
    time, signal = _curve(time, signal, "signal", positive=False)
    span = periods / fundamental_hz
    if time[-1] - time[0] < span * 0.999:
        raise MeasureError(f"the waveform lasts {time[-1] - time[0]:.4g} s, less than {periods} periods")
    samples = 64 * periods * max(orders)
    grid = time[-1] - span + np.arange(samples) * span / samples
    uniform = np.interp(grid, time, signal)
    spectrum = np.fft.rfft(uniform - uniform.mean()) * 2 / samples
    return {order: float(abs(spectrum[order * periods])) for order in orders}


def hd3_dbc(time, signal, fundamental_hz, periods):
    found = harmonics(time, signal, fundamental_hz, periods)
    if found[1] <= 0:
        raise MeasureError("the fundamental is zero")
    return 20 * math.log10(max(found[3], 1e-30) / found[1])


def rejection_db(supply_ripple, output_ripple):
    """Supply ripple over the differential output ripple it causes, in dB (positive is rejection)."""
    supply_ripple, output_ripple = abs(complex(supply_ripple)), abs(complex(output_ripple))
    if not (math.isfinite(supply_ripple) and math.isfinite(output_ripple)) or supply_ripple <= 0 or output_ripple <= 0:
        raise MeasureError("supply rejection needs a finite, nonzero ripple on both sides")
    return 20 * math.log10(supply_ripple / output_ripple)


def rising_edges(time, signal, threshold):
    """Times at which the signal rises through threshold, interpolated."""
    time, signal = _curve(time, signal, "signal", positive=False)
    above = signal >= threshold
    k = np.nonzero(~above[:-1] & above[1:])[0]
    return time[k] + (threshold - signal[k]) * (time[k + 1] - time[k]) / (signal[k + 1] - signal[k])


def envelope(time, signal, start, stop):
    """Half the peak-to-peak of the signal between two times."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    inside = (time >= start) & (time <= stop)
    if stop <= start or inside.sum() < 4:
        raise MeasureError(f"no waveform between {start:.4g} and {stop:.4g} s")
    return float((signal[inside].max() - signal[inside].min()) / 2)


def oscillation(time, v3, osc_out, enable_time, threshold, skip=8, periods=16, largest_fall=0.20, settled=0.9):
    """Start time, envelopes of V3 at the start and end of the count window, and whether it has started.

    The count window runs from the skip-th to the (skip + periods)-th rising edge of osc_out after the
    first one. An envelope that falls by more than largest_fall across the window is no start, because
    the kick alone can ring through a whole count. The start is the first time after enable at which the
    envelope over one period reaches `settled` of its value at the start of the window.
    """
    edges = rising_edges(time, osc_out, threshold)
    edges = edges[edges > enable_time]
    if len(edges) < skip + periods + 1:
        raise MeasureError(f"only {len(edges)} rising edges of osc_out after enable, {skip + periods + 1} needed")
    first, begin, end = edges[0], edges[skip], edges[skip + periods]
    period = (end - begin) / periods
    at_start = envelope(time, v3, begin, begin + period)
    at_end = envelope(time, v3, end - period, end)
    started = at_end >= (1 - largest_fall) * at_start
    time = np.asarray(time, dtype=float)
    grid = time[(time >= enable_time) & (time <= begin)]
    grown = next((t for t in grid if envelope(time, v3, t, t + period) >= settled * at_start), None)
    if grown is None:
        raise MeasureError("the envelope never reaches its level at the start of the count")
    return {"start_s": float(grown - enable_time), "first_edge_s": float(first - enable_time),
            "envelope_start": at_start, "envelope_end": at_end,
            "started": bool(started), "count_window_s": float(end - begin)}


def growth(time, v2, v3, capacitance_ratio=2.0, low=1e-8, high=1e-1):
    """Negative-conductance ratio M of the self-test loop, from the growth of its stored energy.

    The energy C1 V2^2 + C2 V3^2 grows as exp(2 sigma t), and for a loss on the V2 node alone
    sigma / omega0 = (M - 1) sqrt(C2 / C1) / 2. The fit uses the part of the run where the energy lies
    between low and high times its largest value, before the pair's limiting sets in.
    """
    time = np.asarray(time, dtype=float)
    v2 = np.asarray(v2, dtype=float)
    v3 = np.asarray(v3, dtype=float)
    if not (time.shape == v2.shape == v3.shape) or len(time) < 16:
        raise MeasureError("time, v2 and v3 need the same length, sixteen points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(v2)) and np.all(np.isfinite(v3))):
        raise MeasureError("a waveform holds a value that is not finite")
    if capacitance_ratio <= 0:
        raise MeasureError("the capacitance ratio must be positive")
    energy = v2 ** 2 + capacitance_ratio * v3 ** 2
    peak = energy.max()
    if peak <= 0:
        raise MeasureError("the loop holds no energy")
    inside = np.nonzero((energy >= low * peak) & (energy <= high * peak))[0]
    if len(inside) < 16:
        raise MeasureError("too little of the run lies in the growth window")
    begin, end = inside[0], inside[-1]
    if end <= begin or np.any(energy[end:] < low * peak):
        raise MeasureError("the energy does not grow through the window")
    part = v3[begin:end + 1]
    k = np.nonzero(np.sign(part[:-1]) * np.sign(part[1:]) < 0)[0]
    if len(k) < 2:
        raise MeasureError("less than half a period of V3 in the growth window")
    crossings = time[begin + k] - part[k] * (time[begin + k + 1] - time[begin + k]) / (part[k + 1] - part[k])
    omega = math.pi / np.mean(np.diff(crossings))
    span = time[begin:end + 1]
    slope = np.polyfit(span - span[0], np.log(energy[begin:end + 1]), 1)[0]
    sigma = slope / 2
    if sigma <= 0:
        raise MeasureError("the energy does not grow")
    omega0 = math.hypot(omega, sigma)
    return 1 + 2 * sigma / (omega0 * math.sqrt(capacitance_ratio))
