"""Figures of the filter from simulated waveforms and spectra."""

import math
import numbers

import numpy as np

# a tone's bin must stand this far above each neighbouring bin
TONE_MARGIN = 10.0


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


def _number(value, name, positive=True):
    """A finite real setting, above zero where positive is true."""
    if isinstance(value, (bool, str)) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise MeasureError(f"{name} must be a finite number, not {value!r}")
    if positive and value <= 0:
        raise MeasureError(f"{name} must be above zero, not {value!r}")
    return float(value)


def _whole(value, name, least):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral) or value < least:
        raise MeasureError(f"{name} must be a whole number of at least {least}, not {value!r}")
    return int(value)


def _spectrum(time, signal, start, span, samples):
    """Amplitude of each bin of the signal resampled uniformly over [start, start + span)."""
    grid = start + np.arange(samples) * span / samples
    uniform = np.interp(grid, time, signal)
    return np.abs(np.fft.rfft(uniform - uniform.mean())) * 2 / samples


def gain_at(frequency, gain_db, at_hz):
    """Gain interpolated in log frequency."""
    frequency, gain_db = _curve(frequency, gain_db, "gain")
    at_hz = _number(at_hz, "the frequency")
    if not frequency[0] <= at_hz <= frequency[-1]:
        raise MeasureError(f"{at_hz:g} Hz is outside the swept {frequency[0]:g} to {frequency[-1]:g} Hz")
    return float(np.interp(math.log10(at_hz), np.log10(frequency), gain_db))


def edge(frequency, gain_db, level_db=-1.0):
    """First frequency at which the gain falls through level_db, absolute (not relative to DC)."""
    frequency, gain_db = _curve(frequency, gain_db, "gain")
    level_db = _number(level_db, "the level", positive=False)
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
    low_hz, high_hz = _number(low_hz, "the lower limit"), _number(high_hz, "the upper limit")
    if low_hz >= high_hz:
        raise MeasureError(f"the band {low_hz:g} to {high_hz:g} Hz is empty")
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
    spectrum is coherent and no window is needed. A record whose fundamental does not stand TONE_MARGIN
    above both neighbouring bins holds no tone to measure, and raises.
    """
    time, signal = _curve(time, signal, "signal", positive=False)
    fundamental_hz = _number(fundamental_hz, "the fundamental")
    periods = _whole(periods, "the number of periods", 2)
    orders = [_whole(order, "a harmonic order", 1) for order in orders]
    if not orders:
        raise MeasureError("no harmonic order asked for")
    span = periods / fundamental_hz
    if time[-1] - time[0] < span * 0.999:
        raise MeasureError(f"the waveform lasts {time[-1] - time[0]:.4g} s, less than {periods} periods")
    samples = 64 * periods * max(orders)
    spectrum = _spectrum(time, signal, time[-1] - span, span, samples)
    tone = spectrum[periods]
    if not tone > TONE_MARGIN * max(spectrum[periods - 1], spectrum[periods + 1]):
        raise MeasureError(f"no tone at {fundamental_hz:g} Hz: its bin is not clearly above its neighbours")
    return {order: float(spectrum[order * periods]) for order in orders}


def hd3_dbc(time, signal, fundamental_hz, periods):
    found = harmonics(time, signal, fundamental_hz, periods)
    return 20 * math.log10(max(found[3], 1e-30) / found[1])


def rejection_db(supply_ripple, output_ripple):
    """Supply ripple over the differential output ripple it causes, in dB (positive is rejection)."""
    supply_ripple, output_ripple = abs(complex(supply_ripple)), abs(complex(output_ripple))
    if not (math.isfinite(supply_ripple) and math.isfinite(output_ripple)) or supply_ripple <= 0 or output_ripple <= 0:
        raise MeasureError("supply rejection needs a finite, nonzero ripple on both sides")
    return 20 * math.log10(supply_ripple / output_ripple)


def node_gain_db(transconductance, admittance):
    """A unit's gm over the real part of the admittance of the node it drives, in dB. In band the node is
    almost all capacitance, so only the real part is its loss."""
    try:
        transconductance, admittance = complex(transconductance), complex(admittance)
    except (TypeError, ValueError):
        raise MeasureError("node gain needs a complex gm and a complex admittance") from None
    if not all(math.isfinite(part) for part in (transconductance.real, transconductance.imag, admittance.real, admittance.imag)):
        raise MeasureError("node gain needs finite values")
    if admittance.real <= 0 or transconductance == 0:
        raise MeasureError(f"a node conductance of {admittance.real:.3g} S or a gm of 0 has no gain")
    return 20 * math.log10(abs(transconductance) / admittance.real)


def rising_edges(time, signal, threshold):
    """Times at which the signal rises through threshold, interpolated."""
    time, signal = _curve(time, signal, "signal", positive=False)
    threshold = _number(threshold, "the threshold", positive=False)
    above = signal >= threshold
    k = np.nonzero(~above[:-1] & above[1:])[0]
    return time[k] + (threshold - signal[k]) * (time[k + 1] - time[k]) / (signal[k + 1] - signal[k])


def _swing(time, signal, start, stop):
    inside = slice(np.searchsorted(time, start, "left"), np.searchsorted(time, stop, "right"))
    if stop <= start or inside.stop - inside.start < 4:
        raise MeasureError(f"no waveform between {start:.4g} and {stop:.4g} s")
    return float((signal[inside].max() - signal[inside].min()) / 2)


def envelope(time, signal, start, stop):
    """Half the peak-to-peak of the signal between two times."""
    time, signal = _curve(time, signal, "signal", positive=False)
    return _swing(time, signal, _number(start, "the start", False), _number(stop, "the stop", False))


def oscillation(time, v3, osc_out, enable_time, threshold, skip=8, periods=16, largest_fall=0.20, settled=0.9):
    """Start time, envelopes of V3 at the start and end of the count window, and whether it has started.

    The count window runs from the skip-th to the (skip + periods)-th rising edge of osc_out after the
    first one. An envelope that falls by more than largest_fall across the window is no start, because
    the kick alone can ring through a whole count. The start is the first time t after enable at which
    the envelope over the period before it, [t - period, t] and not earlier than enable, reaches `settled`
    of its value at the start of the window. A window that runs ahead of t would read up to a period early.

    V3 must carry osc_out's tone: at least half of its AC power over the count window lies within one
    bin of the count frequency. A flat or noisy V3 raises.
    """
    time, v3 = _curve(time, v3, "V3", positive=False)
    enable_time = _number(enable_time, "the enable time", positive=False)
    skip, periods = _whole(skip, "skip", 0), _whole(periods, "the number of periods", 2)
    largest_fall = _number(largest_fall, "the largest fall", positive=False)
    settled = _number(settled, "the settled fraction")
    if not (0 <= largest_fall < 1 and settled <= 1):
        raise MeasureError("largest_fall must lie in [0, 1) and settled in (0, 1]")

    # count window
    edges = rising_edges(time, osc_out, threshold)
    edges = edges[edges > enable_time]
    if len(edges) < skip + periods + 1:
        raise MeasureError(f"only {len(edges)} rising edges of osc_out after enable, {skip + periods + 1} needed")
    first, begin, end = edges[0], edges[skip], edges[skip + periods]
    period = (end - begin) / periods

    # V3 against osc_out
    power = _spectrum(time, v3, begin, end - begin, 64 * periods) ** 2
    if not power.sum() > 0 or power[periods - 1:periods + 2].sum() < 0.5 * power.sum():
        raise MeasureError("V3 holds no tone at the frequency of osc_out over the count window")
    at_start = _swing(time, v3, begin, begin + period)
    at_end = _swing(time, v3, end - period, end)
    started = at_end >= (1 - largest_fall) * at_start

    # trailing envelope, clipped at enable
    ends = np.nonzero((time >= enable_time) & (time <= begin + period))[0]
    starts = np.searchsorted(time, np.maximum(time[ends] - period, enable_time), "left")
    pairs = np.column_stack((starts, ends + 1)).ravel()
    padded = np.append(v3, v3[-1])
    swing = (np.maximum.reduceat(padded, pairs)[::2] - np.minimum.reduceat(padded, pairs)[::2]) / 2
    reached = np.nonzero((ends - starts >= 3) & (swing >= settled * at_start))[0]
    if len(reached) == 0:
        raise MeasureError("the envelope never reaches its level at the start of the count")
    grown = time[ends[reached[0]]]
    return {"start_s": float(grown - enable_time), "first_edge_s": float(first - enable_time),
            "envelope_start": at_start, "envelope_end": at_end,
            "started": bool(started), "count_window_s": float(end - begin)}


def _loop_states(time, v2, v3, capacitance_ratio):
    """Time, V2, V3 and C2 / C1, checked."""
    time = np.asarray(time, dtype=float)
    v2 = np.asarray(v2, dtype=float)
    v3 = np.asarray(v3, dtype=float)
    if not (time.ndim == 1 and time.shape == v2.shape == v3.shape) or len(time) < 16:
        raise MeasureError("time, v2 and v3 need the same length, sixteen points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(v2)) and np.all(np.isfinite(v3))):
        raise MeasureError("a waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise")
    return time, v2, v3, _number(capacitance_ratio, "the capacitance ratio")


def _loop_energy(v2, v3, capacitance_ratio, centre):
    """The stored energy v2^2 + (C2 / C1) v3^2, in units of C1 / 2, with both states taken about centre."""
    energy = (v2 - centre[0]) ** 2 + capacitance_ratio * (v3 - centre[1]) ** 2
    if not energy.max() > 0:
        raise MeasureError("the loop holds no energy")
    return energy


def _whole_periods(time, v3, begin, end, window):
    """Rising zero crossings of V3 (taken about its centre) between samples begin and end, interpolated.
    Successive crossings bound whole periods, at least two of them."""
    if end - begin < 15:
        raise MeasureError(f"too little of the run lies in the {window} window")
    part = v3[begin:end + 1]
    k = np.nonzero((part[:-1] < 0) & (part[1:] >= 0))[0]
    if len(k) < 3:
        raise MeasureError(f"less than two whole periods of V3 in the {window} window")
    k = begin + k
    return time[k] - v3[k] * (time[k + 1] - time[k]) / (v3[k + 1] - v3[k])


def _period_mean(time, values, start, stop):
    """Mean of a sampled curve over [start, stop], by the trapezoid rule with the ends interpolated."""
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    points = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return float(np.trapezoid(points, grid) / (stop - start))


def _fit_rate(time, v3, energy, begin, end, window):
    """sigma, V3's damped angular frequency, and the first and last crossing of the whole periods used.

    The log energy is averaged over each whole period of V3 in the window and fitted against the
    periods' centres. The energy of a loop whose loss sits on V2 alone ripples at twice the oscillation
    frequency, and a period's mean takes that ripple out exactly.
    """
    crossings = _whole_periods(time, v3, begin, end, window)
    span = slice(begin, end + 1)
    if not np.all(energy[span] > 0):
        raise MeasureError(f"the energy touches zero in the {window} window")
    log_energy = np.log(energy[span])
    means = [_period_mean(time[span], log_energy, a, b) for a, b in zip(crossings[:-1], crossings[1:])]
    centres = (crossings[:-1] + crossings[1:]) / 2
    sigma = np.polyfit(centres - centres[0], means, 1)[0] / 2
    omega = 2 * math.pi * (len(crossings) - 1) / (crossings[-1] - crossings[0])
    return float(sigma), float(omega), crossings[0], crossings[-1]


def _equilibrium(time, v2, v3, sigma, omega, start, stop):
    """The point about which V2 and V3 ring over [start, stop]. Each state is fitted by least squares as
    c + exp(sigma t) (a cos(omega t) + b sin(omega t)), each sample weighted by the time it stands for."""
    inside = np.nonzero((time >= start) & (time <= stop))[0]
    elapsed = time[inside] - start
    weight = np.sqrt(np.gradient(time[inside]))
    envelope = np.exp(sigma * elapsed)
    basis = np.column_stack((np.ones_like(elapsed), envelope * np.cos(omega * elapsed), envelope * np.sin(omega * elapsed)))
    states = np.column_stack((v2[inside], v3[inside]))
    solution = np.linalg.lstsq(basis * weight[:, None], states * weight[:, None], rcond=None)[0]
    return float(solution[0, 0]), float(solution[0, 1])


def _ringing_centre(time, v2, v3, begin, end):
    """The point about which V2 and V3 ring between samples begin and end, with no rate or frequency
    known yet. On 64 even steps a single mode obeys x[n + 2] = a x[n + 1] + b x[n] + d, with a and b
    shared by both states, so a least-squares fit gives each centre as d / (1 - a - b)."""
    grid = np.linspace(time[begin], time[end], 64)
    reference = (v2[begin], v3[begin])
    rows, targets = [], []
    for k, wave in enumerate((v2, v3)):
        x = np.interp(grid, time, wave) - reference[k]
        constant = np.zeros((len(x) - 2, 2))
        constant[:, k] = 1
        rows.append(np.column_stack((x[1:-1], x[:-2], constant)))
        targets.append(x[2:])
    a, b, d2, d3 = np.linalg.lstsq(np.vstack(rows), np.concatenate(targets), rcond=None)[0]
    if not abs(1 - a - b) > 1e-9:
        raise MeasureError("the states hold no ringing mode to centre")
    return reference[0] + d2 / (1 - a - b), reference[1] + d3 / (1 - a - b)


def growth_rate(time, v2, v3, capacitance_ratio=2.0, low=1e-8, high=2e-3, passes=4):
    """Growth rate sigma and natural frequency omega0 (both in 1/s) of the self-test loop.

    The energy C1 v2^2 + C2 v3^2 about the loop's equilibrium grows as exp(2 sigma t). The fit uses the
    whole periods of the stretch in which the energy last climbs from low to high times its largest
    value, ending where it first reaches high, well before the pair's limiting sets in. The
    equilibrium is the centre that the oscillation grows about, which mismatch and the nudge may have
    moved from the first sample. It is first found from the ringing up to the window's end, and then
    fitted again from the window on each of the passes.
    """
    if not 0 < low < high <= 1:
        raise MeasureError("the growth window needs 0 < low < high <= 1")
    passes = _whole(passes, "the number of passes", 1)
    time, v2, v3, ratio = _loop_states(time, v2, v3, capacitance_ratio)
    energy = _loop_energy(v2, v3, ratio, (v2[0], v3[0]))
    end = int(np.argmax(energy >= high * energy.max()))
    moved = np.nonzero(energy[:end + 1] > 0)[0]
    if end - moved[0] < 15:
        raise MeasureError("too little of the run lies in the growth window")
    centre = _ringing_centre(time, v2, v3, moved[0], end)
    for attempt in range(passes):
        energy = _loop_energy(v2, v3, ratio, centre)
        peak = energy.max()
        end = int(np.argmax(energy >= high * peak)) - 1
        quiet = np.nonzero(energy[:end + 1] < low * peak)[0]
        begin = quiet[-1] + 1 if len(quiet) else 0
        if end - begin >= 15 and np.any(energy[end:] < low * peak):
            raise MeasureError("the energy falls back after the growth window")
        sigma, omega, start, stop = _fit_rate(time, v3 - centre[1], energy, begin, end, "growth")
        if sigma <= 0:
            raise MeasureError("the energy does not grow")
        if attempt < passes - 1:
            centre = _equilibrium(time, v2, v3, sigma, omega, start, stop)
    return sigma, math.hypot(omega, sigma)


def decay_rate(time, v2, v3, capacitance_ratio=2.0, floor=1e-4, onset=0.1, passes=4):
    """Decay rate sigma (below zero) and omega0 of a self-test loop that does not sustain.

    The energy is taken about the point where the loop settles, first the last sample and then the
    equilibrium fitted from the decay window on each of the passes. It must peak within the first
    `onset` of the record, just after the nudge, and the fit runs over the whole periods from that peak
    until the energy first falls below floor times it, or to the end of the run once it has halved. A
    loop that only moves to a new operating point without ringing has no whole periods to fit, and
    a loop that grows first and then dies is neither a growth nor a decay. Both raise.
    """
    if not 0 < floor < 1 or not 0 < onset < 1:
        raise MeasureError("the decay needs 0 < floor < 1 and 0 < onset < 1")
    passes = _whole(passes, "the number of passes", 1)
    time, v2, v3, ratio = _loop_states(time, v2, v3, capacitance_ratio)
    centre = (v2[-1], v3[-1])
    for attempt in range(passes):
        energy = _loop_energy(v2, v3, ratio, centre)
        begin = int(np.argmax(energy))
        peak = energy[begin]
        if time[begin] - time[0] > onset * (time[-1] - time[0]):
            raise MeasureError("the energy peaks late in the run, so it is no decay from the nudge")
        below = np.nonzero(energy[begin:] < floor * peak)[0]
        end = begin + below[0] if len(below) else len(energy) - 1
        if energy[end] > 0.5 * peak:
            raise MeasureError("the energy does not fall to half its peak within the run")
        sigma, omega, start, stop = _fit_rate(time, v3 - centre[1], energy, begin, end, "decay")
        if sigma >= 0:
            raise MeasureError("the energy does not decay")
        if attempt < passes - 1:
            centre = _equilibrium(time, v2, v3, sigma, omega, start, stop)
    return sigma, math.hypot(omega, sigma)


def negative_conductance_ratio(sigma, c1, loss):
    """M from the growth rate of a loop whose loss G sits on V2 with C1: sigma = (M - 1) G / (2 C1)."""
    sigma, c1, loss = _number(sigma, "sigma", False), _number(c1, "C1"), _number(loss, "the loss")
    return 1 + 2 * sigma * c1 / loss
