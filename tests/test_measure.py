import math

import numpy as np
import pytest

from ladder import measure, prototype

FREQUENCY = np.logspace(1, 6, 501)
F_OSC = 17.7e3
PERIOD = 1 / F_OSC
ENABLE = 50e-6


def near(value, rel):
    return pytest.approx(value, rel=rel, abs=0)


def butterworth(edge_hz=20e3):
    return np.array([prototype.magnitude_db(f, 3, edge_hz=edge_hz) for f in FREQUENCY])


# edge and gain

def test_edge_of_the_prototype():
    assert measure.edge(FREQUENCY, butterworth()) == near(20e3, 3e-4)


def test_halved_cutoff_is_seen():
    assert measure.edge(FREQUENCY, butterworth(10e3)) == near(10e3, 3e-4)


def test_edge_is_absolute_not_relative_to_dc():
    # 0.5 dB of loss everywhere moves the absolute -1 dB point down
    lossy = butterworth() - 0.5
    expected = 20e3 * ((10 ** 0.05 - 1) / (10 ** 0.1 - 1)) ** (1 / 6)
    assert measure.edge(FREQUENCY, lossy) == near(expected, 5e-4)


def test_edge_at_another_level():
    expected = 20e3 * ((10 ** 0.3 - 1) / (10 ** 0.1 - 1)) ** (1 / 6)
    assert measure.edge(FREQUENCY, butterworth(), level_db=-3.0) == near(expected, 3e-4)


def test_edge_interpolates_in_log_frequency():
    # straight in log frequency: -1 dB half way between 10 and 100 kHz, at 31.6 kHz (55 kHz if linear)
    frequency = np.array([1e3, 10e3, 100e3])
    assert measure.edge(frequency, np.array([0.0, -0.5, -1.5])) == near(10 ** 4.5, 1e-9)
    assert measure.edge(frequency, np.array([0.0, -0.9, -1.3])) == near(10 ** 4.25, 1e-9)


def test_edge_is_the_first_crossing():
    frequency = np.array([1e3, 2e3, 4e3, 8e3, 16e3])
    assert measure.edge(frequency, np.array([0.0, -2.0, 0.0, -2.0, -4.0])) == near(10 ** (3 + 0.5 * math.log10(2)), 1e-9)


def test_edge_of_a_gain_that_starts_at_the_level():
    frequency = np.array([1e3, 10e3, 100e3])
    assert measure.edge(frequency, np.array([-1.0, -2.0, -3.0])) == near(1e3, 1e-12)
    assert measure.edge(frequency, np.array([-1.0, -1.0, -2.0])) == near(10e3, 1e-12)
    with pytest.raises(measure.MeasureError):
        measure.edge(frequency, np.array([-1.5, -2.0, -3.0]))


def test_swapped_sign_fails():
    with pytest.raises(measure.MeasureError):
        measure.edge(FREQUENCY, -butterworth())


def test_edge_with_garbled_input_fails():
    gain = butterworth()
    with pytest.raises(measure.MeasureError):
        measure.edge(FREQUENCY[:-1], gain)
    bad = gain.copy()
    bad[100] = math.nan
    with pytest.raises(measure.MeasureError):
        measure.edge(FREQUENCY, bad)
    with pytest.raises(measure.MeasureError):
        measure.edge(FREQUENCY[::-1], gain)
    with pytest.raises(measure.MeasureError):
        measure.edge(FREQUENCY, np.zeros_like(gain))
    with pytest.raises(measure.MeasureError):
        measure.edge(FREQUENCY, gain, level_db=math.nan)
    with pytest.raises(measure.MeasureError):
        measure.edge(np.linspace(0, 1e6, 501), gain)
    for damage in (lambda f: np.concatenate(([0.0], f[1:])), lambda f: np.concatenate(([-10.0], f[1:])),
                   lambda f: np.concatenate((f[:100], [f[99]], f[101:])), lambda f: np.concatenate((f[:100], [f[102]], f[101:])),
                   lambda f: np.concatenate((f[:100], [math.nan], f[101:]))):
        with pytest.raises(measure.MeasureError):
            measure.gain_at(damage(FREQUENCY), gain, 1e3)


@pytest.mark.parametrize("frequency, gain", [([], []), ([1e3], [0.0]), (FREQUENCY[:, None], butterworth()[:, None]),
                                             (np.column_stack((FREQUENCY, butterworth())), butterworth())])
def test_empty_or_column_tables_fail(frequency, gain):
    for call in (lambda: measure.edge(frequency, gain), lambda: measure.gain_at(frequency, gain, 1e3),
                 lambda: measure.passband(frequency, gain), lambda: measure.integrated_noise(frequency, np.abs(gain))):
        with pytest.raises(measure.MeasureError):
            call()


def test_stopband_of_the_prototype():
    expected = -10 * math.log10(1 + (10 ** 0.1 - 1) * 6 ** 6)
    assert measure.gain_at(FREQUENCY, butterworth(), 120e3) == pytest.approx(expected, abs=0.01)
    with pytest.raises(measure.MeasureError):
        measure.gain_at(FREQUENCY, butterworth(), 2e6)
    with pytest.raises(measure.MeasureError):
        measure.gain_at(FREQUENCY, butterworth(), 5.0)
    with pytest.raises(measure.MeasureError):
        measure.gain_at(FREQUENCY, butterworth(), math.nan)
    for garbled in (None, "1e3", True, 1e3 + 0j):
        with pytest.raises(measure.MeasureError):
            measure.gain_at(FREQUENCY, butterworth(), garbled)


def test_sweep_from_below_one_hertz():
    frequency, gain = np.array([0.1, 10.0]), np.array([0.0, -2.0])
    assert measure.gain_at(frequency, gain, 1.0) == pytest.approx(-1.0, abs=1e-9)


def test_gain_interpolates_in_log_frequency():
    frequency, gain = np.array([1e3, 100e3]), np.array([0.0, -20.0])
    assert measure.gain_at(frequency, gain, 10e3) == pytest.approx(-10.0, abs=1e-9)
    assert measure.gain_at(frequency, gain, 1e3) == pytest.approx(0.0, abs=1e-9)
    assert measure.gain_at(frequency, gain, 100e3) == pytest.approx(-20.0, abs=1e-9)


def test_passband_of_the_prototype():
    least, greatest = measure.passband(FREQUENCY, butterworth())
    assert least == pytest.approx(prototype.magnitude_db(18e3, 3), abs=0.002)
    assert greatest == pytest.approx(0.0, abs=1e-6)


def test_passband_ends_at_its_interpolated_limit():
    # -2 dB at 100 kHz, straight in log frequency: -0.511 dB at 18 kHz, and nothing beyond it counts
    frequency, gain = np.array([1e3, 10e3, 100e3]), np.array([0.0, 0.0, -2.0])
    least, greatest = measure.passband(frequency, gain)
    assert least == pytest.approx(-2 * math.log10(1.8), abs=1e-9)
    assert greatest == pytest.approx(0.0, abs=1e-9)
    assert measure.passband(frequency, gain, to_hz=10e3) == (pytest.approx(0.0, abs=1e-9),) * 2
    with pytest.raises(measure.MeasureError):
        measure.passband(frequency, gain, to_hz=500.0)
    with pytest.raises(measure.MeasureError):
        measure.passband(frequency, gain, to_hz=1e3)


@pytest.mark.parametrize("dip_first", [True, False])
def test_passband_finds_dip_and_peak_in_either_order(dip_first):
    gain = np.zeros_like(FREQUENCY)
    dip, peak = np.argmin(abs(FREQUENCY - 1e3)), np.argmin(abs(FREQUENCY - 10e3))
    if not dip_first:
        dip, peak = peak, dip
    gain[dip], gain[peak] = -0.7, 0.3
    assert measure.passband(FREQUENCY, gain) == (pytest.approx(-0.7, abs=1e-9), pytest.approx(0.3, abs=1e-9))


# noise

def test_white_noise():
    density = np.full_like(FREQUENCY, 100e-9)
    assert measure.integrated_noise(FREQUENCY, density) == near(100e-9 * math.sqrt(99.9e3), 1e-6)
    assert measure.integrated_noise(FREQUENCY, density, 100, 50e3) == near(100e-9 * math.sqrt(49.9e3), 1e-6)
    assert measure.integrated_noise(FREQUENCY, density, 1e3, 100e3) == near(100e-9 * math.sqrt(99e3), 1e-6)


def test_flicker_noise():
    density = 1e-6 / np.sqrt(FREQUENCY)
    assert measure.integrated_noise(FREQUENCY, density) == near(1e-6 * math.sqrt(math.log(1000)), 2e-4)


def test_noise_by_the_trapezoid_rule():
    # a density of 1 up to 1 kHz and 0 from 10 kHz: 900 from 100 Hz to 1 kHz, and half of 9000 after it
    frequency = np.array([10.0, 1e3, 10e3, 1e6])
    density = np.array([1.0, 1.0, 0.0, 0.0])
    assert measure.integrated_noise(frequency, density) == near(math.sqrt(5400), 1e-9)
    assert measure.integrated_noise(frequency, density, 500, 1e5) == near(math.sqrt(5000), 1e-9)
    assert measure.integrated_noise(frequency, density, 10, 1e6) == near(math.sqrt(990 + 4500), 1e-9)


def test_noise_with_garbled_input_fails():
    with pytest.raises(measure.MeasureError):
        measure.integrated_noise(FREQUENCY[FREQUENCY > 1e3], np.ones(sum(FREQUENCY > 1e3)))
    with pytest.raises(measure.MeasureError):
        measure.integrated_noise(FREQUENCY[FREQUENCY < 50e3], np.ones(sum(FREQUENCY < 50e3)))
    with pytest.raises(measure.MeasureError):
        measure.integrated_noise(FREQUENCY, -np.ones_like(FREQUENCY))
    one_negative = np.ones_like(FREQUENCY)
    one_negative[200] = -1e-9
    with pytest.raises(measure.MeasureError):
        measure.integrated_noise(FREQUENCY, one_negative)
    with pytest.raises(measure.MeasureError):
        measure.integrated_noise(FREQUENCY, np.ones_like(FREQUENCY), 1e3, 1e3)
    with pytest.raises(measure.MeasureError):
        measure.integrated_noise(FREQUENCY, np.full_like(FREQUENCY, math.nan))
    with pytest.raises(measure.MeasureError):
        measure.integrated_noise(FREQUENCY, np.ones_like(FREQUENCY), 10e3, 1e3)
    with pytest.raises(measure.MeasureError):
        measure.integrated_noise(FREQUENCY, np.ones_like(FREQUENCY), 1e3, math.nan)


# harmonics

def uneven_time(stop, points=4000, seed=7):
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, points)
    return np.concatenate(([0.0], np.cumsum(steps) / steps.sum() * stop))


def test_harmonic_amplitudes():
    time = uneven_time(6e-3, 12000)
    signal = 0.3 + 0.1 * np.sin(2 * np.pi * 2e3 * time + 1.0) + 0.002 * np.sin(2 * np.pi * 6e3 * time + 0.3)
    found = measure.harmonics(time, signal, 2e3, 8)
    assert found[1] == near(0.1, 1e-4)
    assert found[3] == near(0.002, 1e-3)
    assert set(found) == {1, 3}
    assert measure.harmonics(time, signal, 2e3, 8, orders=(1, 2, 3))[2] < 1e-6


def test_harmonics_of_the_last_periods():
    # 0.05 for four periods, then 0.1 for the last eight
    time = uneven_time(6e-3, 12000)
    signal = np.where(time < 2e-3, 0.05, 0.1) * np.sin(2 * np.pi * 2e3 * time)
    assert measure.harmonics(time, signal, 2e3, 8)[1] == near(0.1, 1e-3)


def test_record_length():
    # exactly eight periods, starting late, is enough; 7.95 is not
    for start, periods, enough in ((0.0, 8, True), (1e-3, 8, True), (0.0, 7.95, False), (1e-3, 7.95, False)):
        time = start + uneven_time(periods / 2e3, 8000)
        signal = 0.1 * np.sin(2 * np.pi * 2e3 * time)
        if enough:
            assert measure.harmonics(time, signal, 2e3, 8)[1] == near(0.1, 1e-3)
        else:
            with pytest.raises(measure.MeasureError):
                measure.harmonics(time, signal, 2e3, 8)


def test_two_periods_are_enough():
    time = uneven_time(1e-3, 4000)
    assert measure.harmonics(time, 0.1 * np.sin(2 * np.pi * 2e3 * time), 2e3, 2)[1] == near(0.1, 1e-3)


@pytest.mark.parametrize("side", [-1, 1])
@pytest.mark.parametrize("ratio, tone", [(10.5, True), (9.5, False)])
def test_tone_must_stand_ten_times_above_each_neighbour(side, ratio, tone):
    time = uneven_time(4e-3, 16000)
    signal = np.sin(2 * np.pi * 2e3 * time) + np.sin(2 * np.pi * 2e3 * (8 + side) / 8 * time) / ratio
    if tone:
        assert measure.harmonics(time, signal, 2e3, 8)[1] == near(1.0, 1e-3)
    else:
        with pytest.raises(measure.MeasureError):
            measure.harmonics(time, signal, 2e3, 8)


@pytest.mark.parametrize("ratio, expected", [(0.01, -40.0), (0.001, -60.0)])
def test_third_harmonic(ratio, expected):
    time = uneven_time(6e-3)
    signal = 0.1 * np.sin(2 * np.pi * 2e3 * time) + ratio * 0.1 * np.sin(2 * np.pi * 6e3 * time + 0.3) + 0.02 * np.sin(2 * np.pi * 4e3 * time)
    assert measure.hd3_dbc(time, signal, 2e3, 8) == pytest.approx(expected, abs=0.05)


def test_noise_is_no_tone():
    time = uneven_time(6e-3, 12000)
    noise = np.random.default_rng(3).normal(0, 0.1, len(time))
    with pytest.raises(measure.MeasureError):
        measure.hd3_dbc(time, noise, 2e3, 8)
    with pytest.raises(measure.MeasureError):
        measure.harmonics(time, noise + 0.01 * np.sin(2 * np.pi * 2e3 * time), 2e3, 8)
    with pytest.raises(measure.MeasureError):
        measure.harmonics(time, np.sin(2 * np.pi * 2.25e3 * time), 2e3, 8)


def test_harmonics_with_garbled_input_fails():
    time = uneven_time(6e-3)
    signal = np.sin(2 * np.pi * 2e3 * time)
    with pytest.raises(measure.MeasureError):
        measure.hd3_dbc(time, signal, 2e3, 16)
    for fundamental, periods, orders in [(math.nan, 8, (1, 3)), (0.0, 8, (1, 3)), (2e3, 8.0, (1, 3)), (2e3, 1, (1, 3)),
                                         (2e3, 8, (0, 3)), (2e3, 8, ()), (2e3, 8, (1.0, 3))]:
        with pytest.raises(measure.MeasureError):
            measure.harmonics(time, signal, fundamental, periods, orders)
    with pytest.raises(measure.MeasureError):
        measure.hd3_dbc(time, np.zeros_like(time), 2e3, 8)
    signal[50] = math.inf
    with pytest.raises(measure.MeasureError):
        measure.hd3_dbc(time, signal, 2e3, 8)


def test_rejection():
    assert measure.rejection_db(1.0, 0.01) == pytest.approx(40.0, abs=1e-9)
    assert measure.rejection_db(1.0, complex(0, 0.001)) == pytest.approx(60.0, abs=1e-9)
    assert measure.rejection_db(0.01, -1.0) == pytest.approx(-40.0, abs=1e-9)
    with pytest.raises(measure.MeasureError):
        measure.rejection_db(1.0, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.rejection_db(0.0, 1.0)
    with pytest.raises(measure.MeasureError):
        measure.rejection_db(math.nan, 0.1)
    with pytest.raises(measure.MeasureError):
        measure.rejection_db(1.0, math.inf)


# edges and envelope

def test_rising_edges_not_falling():
    time = np.linspace(0, 1e-3, 10001)
    signal = np.where((time % 1e-4) < 3e-5, 1.8, 0.0)
    edges = measure.rising_edges(time, signal, 0.9)
    assert edges[0] == near(1e-4, 2e-3)
    assert len(edges) == 9
    assert measure.rising_edges(time, 1.8 - signal, 0.9)[0] == near(3e-5, 5e-3)


def test_rising_edge_interpolated():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    assert list(measure.rising_edges(time, np.array([0.0, 0.4, 1.4, 2.0, 0.0]), 0.9)) == pytest.approx([1.5], abs=1e-12)
    assert list(measure.rising_edges(time, np.array([0.0, 0.2, 0.9, 2.0, 0.0]), 0.9)) == pytest.approx([2.0], abs=1e-12)
    assert len(measure.rising_edges(time, np.array([2.0, 1.0, 0.0, 0.5, 0.8]), 0.9)) == 0
    assert list(measure.rising_edges(time, np.array([-2.0, -1.0, 0.0, -2.0, 0.0]), -0.5)) == pytest.approx([1.5, 3.75], abs=1e-12)
    for garbled in (True, "0.9", None):
        with pytest.raises(measure.MeasureError):
            measure.rising_edges(time, np.array([0.0, 0.4, 1.4, 2.0, 0.0]), garbled)


def test_envelope_is_half_the_swing_inside_the_window():
    time = np.arange(11.0)
    signal = np.array([9.0, 0.0, 3.0, 1.0, 2.0, 0.5, -1.0, 2.0, 0.0, 1.0, -9.0])
    assert measure.envelope(time, signal, 2.0, 6.0) == pytest.approx(2.0, abs=1e-12)
    assert measure.envelope(time, signal, 3.0, 6.0) == pytest.approx(1.5, abs=1e-12)
    with pytest.raises(measure.MeasureError):
        measure.envelope(time, signal, 6.0, 2.0)
    with pytest.raises(measure.MeasureError):
        measure.envelope(time, signal, 3.5, 5.5)
    with pytest.raises(measure.MeasureError):
        measure.envelope(time, signal, 3.0, 5.0)
    assert measure.envelope(time - 5.0, signal, -3.0, 1.0) == pytest.approx(2.0, abs=1e-12)
    assert measure.envelope(time - 5.0, signal, -4.0, -1.0) == pytest.approx(1.5, abs=1e-12)
    with pytest.raises(measure.MeasureError):
        measure.envelope(time, signal[:-1], 2.0, 6.0)


# oscillation

def ringing(amplitude, stop=2e-3, points=40000, before=None):
    """V3 as amplitude(t) times a cosine that starts at its trough at enable, so osc_out's rising edges fall
    a quarter period after enable and every period after that. osc_out is a smooth comparator output."""
    time = uneven_time(stop, points)
    after = time - ENABLE
    v3 = np.where(after > 0, -amplitude(after) * np.cos(2 * np.pi * F_OSC * after), 0.0)
    if before is not None:
        v3 = np.where(after > 0, v3, before(time))
    osc = 0.9 + 0.9 * np.tanh(v3 / 0.02)
    return time, v3, osc


def steady(after):
    return np.full_like(after, 0.1)


def stepped(after):
    # 10 mV, then 100 mV from the rising zero crossing at 4.25 periods
    return np.where(after < 4.25 * PERIOD, 0.01, 0.1)


# 30 % fall across the count
DECAY_PER_S = -math.log(0.7) / (16 * PERIOD)


def decaying(after):
    return 0.1 * np.exp(-DECAY_PER_S * after)


def decaying_peak(n):
    """The n-th extremum of the decaying V3: exp(-d t) cos(w t) peaks where tan(w t) = -d / w."""
    omega = 2 * np.pi * F_OSC
    phase = math.atan(DECAY_PER_S / omega)
    at = (n * math.pi - phase) / omega
    return 0.1 * math.exp(-DECAY_PER_S * at) * math.cos(phase)


def test_sustained_oscillation():
    found = measure.oscillation(*ringing(steady), ENABLE, 0.9)
    assert found["started"]
    assert found["envelope_start"] == near(0.1, 1e-4)
    assert found["envelope_end"] == near(0.1, 1e-4)
    assert found["count_window_s"] == near(16 * PERIOD, 1e-5)
    assert found["first_edge_s"] == near(0.25 * PERIOD, 1e-3)
    # the swing since enable reaches 0.09 when V3 rises through 0.08: 0.398 periods
    assert found["start_s"] == near((0.5 - math.acos(0.8) / (2 * math.pi)) * PERIOD, 5e-3)


def test_start_reads_the_trailing_period():
    # the amplitude steps from 10 to 100 mV at 4.25 periods. The swing over the period up to t reaches
    # 90 mV once V3 falls through -80 mV at 4.898 periods. A window ahead of t reads one period early.
    found = measure.oscillation(*ringing(stepped), ENABLE, 0.9)
    expected = (5 - math.acos(0.8) / (2 * math.pi)) * PERIOD
    assert found["start_s"] == near(expected, 1e-3)
    assert not found["start_s"] == near(expected - PERIOD, 0.1)
    assert found["envelope_start"] == near(0.1, 1e-4)


def test_start_follows_the_settled_fraction():
    # half the level is met once V3 rises through 90 mV at 4.428 periods, with the 10 mV trough before it
    found = measure.oscillation(*ringing(stepped), ENABLE, 0.9, settled=0.5)
    assert found["start_s"] == near((4.5 - math.acos(0.9) / (2 * math.pi)) * PERIOD, 1e-3)


def test_start_ignores_v3_before_enable():
    record = ringing(steady, before=lambda time: 0.2 * np.sin(2 * np.pi * F_OSC * time))
    found = measure.oscillation(*record, ENABLE, 0.9)
    assert found["start_s"] == near((0.5 - math.acos(0.8) / (2 * math.pi)) * PERIOD, 5e-3)
    assert found["first_edge_s"] == near(0.25 * PERIOD, 1e-3)


def test_envelopes_of_a_ring_down():
    # the window opens at the 8th edge after the first (8.25 periods) and closes 16 periods later
    found = measure.oscillation(*ringing(decaying), ENABLE, 0.9)
    assert found["envelope_start"] == near((decaying_peak(17) + decaying_peak(18)) / 2, 1e-3)
    assert found["envelope_end"] == near((decaying_peak(47) + decaying_peak(48)) / 2, 1e-3)
    assert found["count_window_s"] == near(16 * PERIOD, 1e-5)
    assert not found["started"]


def test_ring_down_within_a_larger_fall_is_a_start():
    found = measure.oscillation(*ringing(decaying), ENABLE, 0.9, largest_fall=0.3)
    assert found["envelope_end"] / found["envelope_start"] == near(0.7158, 1e-3)
    assert found["started"]


def test_window_of_other_length():
    found = measure.oscillation(*ringing(decaying), ENABLE, 0.9, skip=4, periods=8)
    assert found["count_window_s"] == near(8 * PERIOD, 1e-5)
    assert found["envelope_start"] == near((decaying_peak(9) + decaying_peak(10)) / 2, 1e-3)
    assert found["envelope_end"] == near((decaying_peak(23) + decaying_peak(24)) / 2, 1e-3)


def falling(ratio):
    rate = -math.log(ratio) / (15 * PERIOD)
    return lambda after: 0.1 * np.exp(-rate * after)


@pytest.mark.parametrize("ratio, started", [(0.85, True), (0.79, False)])
def test_largest_fall_is_twenty_percent(ratio, started):
    # the two envelopes are 15 periods apart
    found = measure.oscillation(*ringing(falling(ratio)), ENABLE, 0.9)
    assert found["envelope_end"] / found["envelope_start"] == near(ratio, 1e-3)
    assert found["started"] is started


def test_limits_of_the_settings():
    found = measure.oscillation(*ringing(decaying), ENABLE, 0.9, largest_fall=0.0, settled=1.0)
    assert not found["started"]
    assert found["start_s"] < found["count_window_s"]
    found = measure.oscillation(*ringing(steady), ENABLE, 0.9, skip=0, periods=2)
    assert found["count_window_s"] == near(2 * PERIOD, 1e-5)
    assert found["envelope_start"] == near(0.1, 1e-4)


def test_enable_at_zero():
    time, v3, osc = ringing(steady)
    found = measure.oscillation(time - ENABLE, v3, osc, 0.0, 0.9)
    assert found["start_s"] == near((0.5 - math.acos(0.8) / (2 * math.pi)) * PERIOD, 5e-3)


def test_exactly_enough_edges():
    # 25 rising edges after enable are enough for a skip of 8 and a count of 16, 24 are not
    time, v3, osc = ringing(steady, stop=ENABLE + 24.75 * PERIOD)
    assert measure.oscillation(time, v3, osc, ENABLE, 0.9)["count_window_s"] == near(16 * PERIOD, 1e-5)
    time, v3, osc = ringing(steady, stop=ENABLE + 23.75 * PERIOD)
    with pytest.raises(measure.MeasureError):
        measure.oscillation(time, v3, osc, ENABLE, 0.9)


@pytest.mark.parametrize("spurs, tone", [((0.03,) * 5, True), ((0.09608,), True), ((0.11055,), False), ((0.03,) * 12, False)])
def test_v3_holds_half_its_power_in_the_tone(spurs, tone):
    # power in the tone over all power: 0.69, 0.52, 0.45 and 0.48
    time, v3, _ = ringing(steady)
    after = time - ENABLE
    for harmonic, spur in enumerate(spurs):
        v3 = v3 + np.where(after > 0, spur * np.sin(2 * np.pi * F_OSC * (2.5 + harmonic) * after), 0.0)
    if tone:
        assert measure.oscillation(time, v3, square(time), ENABLE, 0.9)["count_window_s"] == near(16 * PERIOD, 1e-5)
    else:
        with pytest.raises(measure.MeasureError):
            measure.oscillation(time, v3, square(time), ENABLE, 0.9)


@pytest.mark.parametrize("bin, tone", [(15, True), (17, True), (14, False), (18, False), (5, False)])
def test_tone_band_is_one_bin_either_side(bin, tone):
    # a second tone as large as the first, in a bin of the 16-period window, and a third of 0.12
    time, v3, _ = ringing(steady)
    after = time - ENABLE
    v3 = v3 + np.where(after > 0, 0.1 * np.sin(2 * np.pi * F_OSC * bin / 16 * after) + 0.12 * np.sin(2 * np.pi * F_OSC * 2.5 * after), 0.0)
    if tone:
        assert measure.oscillation(time, v3, square(time), ENABLE, 0.9)["count_window_s"] == near(16 * PERIOD, 1e-5)
    else:
        with pytest.raises(measure.MeasureError):
            measure.oscillation(time, v3, square(time), ENABLE, 0.9)


def test_offset_of_v3_is_no_fault():
    time, v3, osc = ringing(steady)
    found = measure.oscillation(time, v3 + 1.0, osc, ENABLE, 0.9)
    assert found["envelope_start"] == near(0.1, 1e-4)


def test_too_few_edges_fails():
    time, v3, osc = ringing(steady, stop=1e-3, points=20000)
    with pytest.raises(measure.MeasureError):
        measure.oscillation(time, v3, osc, ENABLE, 0.9)
    time, v3, osc = ringing(steady)
    with pytest.raises(measure.MeasureError):
        measure.oscillation(time, v3, osc, ENABLE, 2.0)
    with pytest.raises(measure.MeasureError):
        measure.oscillation(time, v3, osc, 1.2e-3, 0.9)


def square(time):
    return np.where(np.sin(2 * np.pi * F_OSC * time) > 0, 1.8, 0.0)


@pytest.mark.parametrize("garble", [
    lambda time, v3: np.zeros_like(v3),
    lambda time, v3: np.full_like(v3, 0.4),
    lambda time, v3: np.where(time > 3e-4, math.nan, v3),
    lambda time, v3: np.random.default_rng(5).normal(0, 0.05, len(v3)),
    lambda time, v3: 0.1 * np.sin(2 * np.pi * 3 * F_OSC * time),
    lambda time, v3: v3[:-1],
])
def test_v3_that_does_not_oscillate_with_osc_out_fails(garble):
    time, v3, _ = ringing(steady)
    with pytest.raises(measure.MeasureError):
        measure.oscillation(time, garble(time, v3), square(time), ENABLE, 0.9)


def test_garbled_osc_out_or_time_fails():
    time, v3, osc = ringing(steady)
    bad = osc.copy()
    bad[100] = math.nan
    with pytest.raises(measure.MeasureError):
        measure.oscillation(time, v3, bad, ENABLE, 0.9)
    with pytest.raises(measure.MeasureError):
        measure.oscillation(time[::-1], v3, osc, ENABLE, 0.9)
    with pytest.raises(measure.MeasureError):
        measure.oscillation(time, v3, osc[:-1], ENABLE, 0.9)


@pytest.mark.parametrize("settings", [{"settled": 0.0}, {"settled": 1.5}, {"settled": math.nan}, {"largest_fall": 1.0},
                                      {"largest_fall": -0.1}, {"skip": -1}, {"skip": 8.0}, {"skip": True}, {"periods": 1},
                                      {"periods": 16.0}, {"enable_time": math.nan}, {"threshold": math.nan}])
def test_garbled_settings_fail(settings):
    time, v3, osc = ringing(steady)
    arguments = {"enable_time": ENABLE, "threshold": 0.9} | settings
    with pytest.raises(measure.MeasureError):
        measure.oscillation(time, v3, osc, **arguments)


# growth and decay

GM = 630e-9
C1 = 4.4e-12
# the self-test's loss is a quarter of the unit's gm
LOSS = GM / 4


def loop(m, stop=None, c1=C1, c2=2 * C1, gm=GM, loss=LOSS, start=(1e-5, 0.0), offset=(0.0, 0.0), hold=0,
         before=None, points=20001):
    """The linear self-test loop with its net loss (1 - M) G on V2 alone, solved exactly from a nudge of
    start (on V2, V3) about the equilibrium at offset. With hold, the record opens with that many
    samples at the equilibrium before (offset unless given), as the bench's opens ahead of its nudge."""
    matrix = np.array([[(m - 1) * loss / c1, -gm / c1], [gm / c2, 0.0]])
    values, vectors = np.linalg.eig(matrix)
    sigma = abs(values[0].real) or 1.0
    stop = stop or 12 / sigma
    time = np.linspace(0, stop, points)
    weights = np.linalg.solve(vectors, np.array(start, dtype=float))
    states = (vectors @ (weights[:, None] * np.exp(np.outer(values, time)))).real
    v2, v3 = states[0] + offset[0], states[1] + offset[1]
    if hold:
        before = offset if before is None else before
        time = np.concatenate((-time[1] * np.arange(hold, 0, -1), time))
        v2 = np.concatenate((np.full(hold, before[0]), v2))
        v3 = np.concatenate((np.full(hold, before[1]), v3))
    return time, v2, v3


def growth_m(time, v2, v3, capacitance_ratio=2.0, c1=C1, loss=LOSS, **window):
    sigma, _ = measure.growth_rate(time, v2, v3, capacitance_ratio, **window)
    return measure.negative_conductance_ratio(sigma, c1, loss)


def decay_m(time, v2, v3, capacitance_ratio=2.0, c1=C1, loss=LOSS, **window):
    sigma, _ = measure.decay_rate(time, v2, v3, capacitance_ratio, **window)
    return measure.negative_conductance_ratio(sigma, c1, loss)


@pytest.mark.parametrize("m", [1.2, 1.5, 1.8, 2.2, 2.5])
def test_growth_gives_m(m):
    assert growth_m(*loop(m)) - 1 == near(m - 1, 2e-3)


def test_growth_gives_omega0():
    _, omega0 = measure.growth_rate(*loop(1.8), 2.0)
    assert omega0 == near(GM / (C1 * math.sqrt(2)), 1e-3)


@pytest.mark.parametrize("offset", [(1e-3, 1e-3), (1e-3, -2e-3), (-3e-3, 0.5e-3)])
@pytest.mark.parametrize("hold", [0, 5])
@pytest.mark.parametrize("m", [1.2, 1.5, 2.0])
def test_growth_about_an_offset_equilibrium(m, offset, hold):
    # mismatch moves the equilibrium by a hundred times the nudge or more
    assert growth_m(*loop(m, offset=offset, hold=hold)) - 1 == near(m - 1, 2e-3)


@pytest.mark.parametrize("offset", [(2e-3, -1e-3), (-1e-3, 2e-3)])
@pytest.mark.parametrize("m", [1.5, 2.0])
def test_growth_about_an_equilibrium_the_nudge_moved(m, offset):
    # the record opens at one operating point and the oscillation grows about another, 100 to 200
    # times the nudge away, so the first sample is no centre
    assert growth_m(*loop(m, offset=offset, hold=50, before=(0.0, 0.0))) - 1 == near(m - 1, 2e-3)


def test_growth_tells_one_half_from_two():
    assert growth_m(*loop(2.0, offset=(1e-3, 1e-3))) > 1.5 > growth_m(*loop(1.2, offset=(1e-3, 1e-3)))


@pytest.mark.parametrize("m", [1.2, 2.0])
@pytest.mark.parametrize("ratio", [0.5, 3.0])
def test_growth_uses_the_capacitance_ratio(m, ratio):
    assert growth_m(*loop(m, c2=ratio * C1), ratio) - 1 == near(m - 1, 2e-3)


@pytest.mark.parametrize("start", [(1e-5, 0.0), (0.0, 1e-5), (1e-5, -2e-5)])
def test_growth_from_a_nudge_on_either_state(start):
    assert growth_m(*loop(1.5, start=start, offset=(-1e-3, 2e-3), hold=5)) - 1 == near(0.5, 2e-3)


def test_growth_stops_before_the_limiting():
    # the energy compressed smoothly towards a ceiling, as the pair's limiting does
    time, v2, v3 = loop(1.5)
    energy = v2 ** 2 + 2 * v3 ** 2
    compression = 1 / np.sqrt(1 + energy / (1e-3 * energy.max()))
    assert growth_m(time, v2 * compression, v3 * compression) - 1 == near(0.5, 2e-3)


@pytest.mark.parametrize("offset", [(0.0, 0.0), (1e-3, 1e-3), (-2e-3, 1e-3)])
@pytest.mark.parametrize("hold", [0, 5])
@pytest.mark.parametrize("m", [0.6, 0.95, 1.0])
def test_decay_is_no_growth(m, offset, hold):
    with pytest.raises(measure.MeasureError):
        growth_m(*loop(m, start=(0.05, 0.0), offset=offset, hold=hold, stop=1e-3))


@pytest.mark.parametrize("hold", [0, 5])
def test_latched_loop_is_no_growth(hold):
    # beyond M = 1 + 2 (Gm / G) sqrt(C1 / C2), 6.7 here, the loop runs away without oscillating
    with pytest.raises(measure.MeasureError):
        growth_m(*loop(8.0, offset=(1e-3, 1e-3), hold=hold))


def test_growth_with_less_than_two_periods_fails():
    # at M = 6 the window from the nudge to the top holds less than one period
    with pytest.raises(measure.MeasureError):
        growth_m(*loop(6.0))


def test_growth_with_garbled_input_fails():
    time, v2, v3 = loop(1.5)
    with pytest.raises(measure.MeasureError):
        growth_m(time[:-1], v2, v3)
    with pytest.raises(measure.MeasureError):
        growth_m(time[::-1], v2, v3)
    with pytest.raises(measure.MeasureError):
        growth_m(time[:10], v2[:10], v3[:10])
    with pytest.raises(measure.MeasureError):
        growth_m(time[:, None], v2[:, None], v3[:, None])
    with pytest.raises(measure.MeasureError):
        growth_m(time, np.zeros_like(v2), np.zeros_like(v3))
    with pytest.raises(measure.MeasureError):
        growth_m(time, np.full_like(v2, 0.7), np.full_like(v3, 0.7))
    for ratio in (0.0, -2.0, math.nan, "2"):
        with pytest.raises(measure.MeasureError):
            growth_m(time, v2, v3, ratio)
    for low, high in ((0.0, 0.1), (0.1, 0.01), (1e-8, 2.0), (1e-3, 1e-3)):
        with pytest.raises(measure.MeasureError):
            growth_m(time, v2, v3, low=low, high=high)
    for passes in (0, 2.0, True):
        with pytest.raises(measure.MeasureError):
            growth_m(time, v2, v3, passes=passes)
    for damage in (lambda t: np.concatenate((t[:5000], [t[5001], t[5000]], t[5002:])),
                   lambda t: np.concatenate((t[:5001], [t[5000]], t[5002:])),
                   lambda t: np.where(t == t[300], math.nan, t)):
        with pytest.raises(measure.MeasureError):
            growth_m(damage(time), v2, v3)
    for wave in (v2, v3):
        saved = wave[100]
        wave[100] = math.nan
        with pytest.raises(measure.MeasureError):
            growth_m(time, v2, v3)
        wave[100] = saved


def test_growth_window_may_reach_the_peak():
    assert growth_m(*loop(1.5), high=1.0) - 1 == near(0.5, 2e-3)


def test_growth_that_falls_back_fails():
    # the loop grows, then its energy collapses to nothing
    time, v2, v3 = loop(1.5)
    tail = np.exp(-np.linspace(0, 40, 2000))
    time = np.concatenate((time, time[-1] + (time[1] - time[0]) * np.arange(1, 2001)))
    v2 = np.concatenate((v2, v2[-1] * tail))
    v3 = np.concatenate((v3, v3[-1] * tail))
    with pytest.raises(measure.MeasureError):
        growth_m(time, v2, v3)


@pytest.mark.parametrize("m", [1.2, 1.5])
def test_growth_on_a_coarse_record(m):
    # about 20 samples a period
    time, v2, v3 = loop(m)
    assert growth_m(time[::40], v2[::40], v3[::40]) - 1 == near(m - 1, 5e-3)


def test_growth_on_uneven_steps():
    # the solver's steps, dense after the nudge and sparse later, must not weight the fit
    time, v2, v3 = loop(1.5, points=200001)
    keep = np.unique(np.concatenate((np.arange(0, 20000, 2), np.arange(20000, len(time), 97), [len(time) - 1])))
    assert growth_m(time[keep], v2[keep], v3[keep]) - 1 == near(0.5, 3e-3)


def test_growth_on_too_few_points_fails():
    time, v2, v3 = loop(1.5)
    with pytest.raises(measure.MeasureError):
        growth_m(time[::1000], v2[::1000], v3[::1000])


@pytest.mark.parametrize("m", [1.3, 1.8, 2.4])
def test_m_against_a_quarter_loss(m):
    # the formula taken with the unit's gm as the loss would read M - 1 four times too small
    time, v2, v3 = loop(m, offset=(3e-3, -2e-3), hold=50)
    sigma, omega0 = measure.growth_rate(time, v2, v3, 2.0)
    assert omega0 == near(GM / (C1 * math.sqrt(2)), 1e-3)
    assert measure.negative_conductance_ratio(sigma, C1, LOSS) == near(m, 1e-3)
    assert measure.negative_conductance_ratio(sigma, C1, GM) - 1 == near((m - 1) / 4, 2e-3)


def test_m_with_garbled_values_fails():
    for sigma, c1, loss in ((math.nan, 4e-12, 1e-7), (1e4, -4e-12, 1e-7), (1e4, 4e-12, 0.0), (1e4, 4e-12, "x")):
        with pytest.raises(measure.MeasureError):
            measure.negative_conductance_ratio(sigma, c1, loss)


def test_m_of_known_rates():
    # sigma = (M - 1) G / (2 C1)
    assert measure.negative_conductance_ratio(1e4, 4e-12, 1e-7) == near(1.8, 1e-12)
    assert measure.negative_conductance_ratio(-1e4, 4e-12, 1e-7) == near(0.2, 1e-12)


@pytest.mark.parametrize("offset", [(0.0, 0.0), (1e-3, -2e-3), (-2e-3, 1e-3)])
@pytest.mark.parametrize("m", [0.0, 0.6, 0.95])
def test_dead_or_weak_loop_reads_its_m(m, offset):
    # a dead negres leaves the loss alone, and the loop rings down at sigma = -G / (2 C1)
    time, v2, v3 = loop(m, start=(1e-4, 0.0), offset=offset, hold=20, stop=2e-3)
    sigma, omega0 = measure.decay_rate(time, v2, v3, 2.0)
    assert sigma < 0
    assert omega0 == near(math.sqrt(GM ** 2 / (2 * C1 ** 2)), 2e-3)
    assert measure.negative_conductance_ratio(sigma, C1, LOSS) == pytest.approx(m, abs=2e-3)


@pytest.mark.parametrize("offset", [(3e-4, -1e-4), (-1e-4, 3e-4)])
@pytest.mark.parametrize("m", [0.0, 0.6])
def test_decay_about_where_the_loop_settles(m, offset):
    # the nudge leaves the loop at another operating point, three times its own ring away, so the energy
    # about the first sample would settle at a floor and read M near 1
    time, v2, v3 = loop(m, start=(1e-4, 0.0), offset=offset, hold=20, before=(0.0, 0.0), stop=2e-3)
    assert decay_m(time, v2, v3) == pytest.approx(m, abs=2e-3)


@pytest.mark.parametrize("hold", [0, 20])
def test_move_without_ringing_is_no_decay(hold):
    # a nudge that only moves V2 and V3 to a new operating point, along a real pole, has no periods
    time = np.linspace(0, 2e-3, 20001)
    settle = 1 - np.exp(-time / 50e-6)
    v2, v3 = 1e-3 * settle, -0.5e-3 * settle
    if hold:
        time = np.concatenate((-time[1] * np.arange(hold, 0, -1), time))
        v2 = np.concatenate((np.zeros(hold), v2))
        v3 = np.concatenate((np.zeros(hold), v3))
    with pytest.raises(measure.MeasureError):
        measure.decay_rate(time, v2, v3, 2.0)
    with pytest.raises(measure.MeasureError):
        measure.growth_rate(time, v2, v3, 2.0)


@pytest.mark.parametrize("start", [(1e-4, 0.0), (0.0, 1e-4)])
def test_decay_from_a_nudge_on_either_state(start):
    assert decay_m(*loop(0.3, start=start, offset=(1e-3, -1e-3), hold=20, stop=2e-3)) == pytest.approx(0.3, abs=2e-3)


@pytest.mark.parametrize("ratio", [0.5, 3.0])
def test_decay_uses_the_capacitance_ratio(ratio):
    time, v2, v3 = loop(0.3, c2=ratio * C1, start=(1e-4, 0.0), hold=20, stop=2e-3)
    assert decay_m(time, v2, v3, ratio) == pytest.approx(0.3, abs=2e-3)


def test_growth_is_no_decay():
    with pytest.raises(measure.MeasureError):
        measure.decay_rate(*loop(1.5, offset=(1e-3, 1e-3), hold=5))


def test_collapse_after_growth_is_no_decay():
    time, v2, v3 = loop(1.5)
    tail = np.exp(-np.linspace(0, 40, 2000))
    time = np.concatenate((time, time[-1] + (time[1] - time[0]) * np.arange(1, 2001)))
    with pytest.raises(measure.MeasureError):
        measure.decay_rate(time, np.concatenate((v2, v2[-1] * tail)), np.concatenate((v3, v3[-1] * tail)))


def test_decay_with_garbled_input_fails():
    time, v2, v3 = loop(0.6, start=(0.05, 0.0), stop=1e-3)
    with pytest.raises(measure.MeasureError):
        measure.decay_rate(time[:-1], v2, v3)
    with pytest.raises(measure.MeasureError):
        measure.decay_rate(time, np.zeros_like(v2), np.zeros_like(v3))
    bad = v3.copy()
    bad[50] = math.nan
    with pytest.raises(measure.MeasureError):
        measure.decay_rate(time, v2, bad)
    for floor, onset in ((0.0, 0.1), (1.0, 0.1), (1e-4, 0.0), (1e-4, 1.0)):
        with pytest.raises(measure.MeasureError):
            measure.decay_rate(time, v2, v3, floor=floor, onset=onset)
    for passes in (0, 2.5):
        with pytest.raises(measure.MeasureError):
            measure.decay_rate(time, v2, v3, passes=passes)


def test_start_is_the_first_sample_that_reaches_the_level():
    # on a uniform grid the start is a sample time: the first one from enable whose swing since enable
    # reaches 0.9 of the envelope at the start of the count
    time = np.linspace(0, 2e-3, 20001)
    after = time - ENABLE
    v3 = np.where(after > 0, -0.1 * np.cos(2 * np.pi * F_OSC * after), 0.0)
    found = measure.oscillation(time, v3, 0.9 + 0.9 * np.tanh(v3 / 0.02), ENABLE, 0.9)
    first = np.searchsorted(time, ENABLE)
    swing = np.array([(v3[first:k + 1].max() - v3[first:k + 1].min()) / 2 for k in range(first, first + 400)])
    k = first + np.nonzero(swing >= 0.9 * found["envelope_start"])[0][0]
    assert found["start_s"] == near(time[k] - ENABLE, 1e-9)


def test_start_of_a_growing_oscillation_at_the_full_level():
    # the count opens at 8.25 periods, and its first period holds the peak at 8.5 and the trough at 9.
    # with settled at 1 a growing V3 first reaches that envelope at the trough, 9 periods after enable.
    growing = lambda after: 0.05 * np.exp(math.log(1.1) / (16 * PERIOD) * after)
    found = measure.oscillation(*ringing(growing), ENABLE, 0.9, settled=1.0)
    assert found["started"]
    assert found["start_s"] == near(9 * PERIOD, 1e-3)


@pytest.mark.parametrize("settled", [1.01, 1.5, 2.0])
def test_settled_beyond_one_fails_even_where_it_is_reached(settled):
    # the decaying V3 stands above 1.5 times its start-of-count envelope before the count
    with pytest.raises(measure.MeasureError):
        measure.oscillation(*ringing(decaying), ENABLE, 0.9, settled=settled)
