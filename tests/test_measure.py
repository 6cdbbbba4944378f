import math

import numpy as np
import pytest

from ladder import measure, prototype

FREQUENCY = np.logspace(1, 6, 501)


def butterworth(edge_hz=20e3):
    return np.array([prototype.magnitude_db(f, 3, edge_hz=edge_hz) for f in FREQUENCY])


def test_edge_of_the_prototype():
    assert measure.edge(FREQUENCY, butterworth()) == pytest.approx(20e3, rel=1e-3)


def test_halved_cutoff_is_seen():
    assert measure.edge(FREQUENCY, butterworth(10e3)) == pytest.approx(10e3, rel=1e-3)


def test_edge_is_absolute_not_relative_to_dc():
    # 0.5 dB of loss everywhere moves the absolute -1 dB point down
    lossy = butterworth() - 0.5
    found = measure.edge(FREQUENCY, lossy)
    expected = 20e3 * ((10 ** 0.05 - 1) / (10 ** 0.1 - 1)) ** (1 / 6)
    assert found == pytest.approx(expected, rel=2e-3)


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


def test_stopband_of_the_prototype():
    expected = -10 * math.log10(1 + (10 ** 0.1 - 1) * 6 ** 6)
    assert measure.gain_at(FREQUENCY, butterworth(), 120e3) == pytest.approx(expected, abs=0.05)
    with pytest.raises(measure.MeasureError):
        measure.gain_at(FREQUENCY, butterworth(), 2e6)


def test_passband_of_the_prototype():
    least, greatest = measure.passband(FREQUENCY, butterworth())
    assert least == pytest.approx(prototype.magnitude_db(18e3, 3), abs=0.01)
    assert greatest == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("dip_first", [True, False])
def test_passband_finds_dip_and_peak_in_either_order(dip_first):
    gain = np.zeros_like(FREQUENCY)
    dip, peak = np.argmin(abs(FREQUENCY - 1e3)), np.argmin(abs(FREQUENCY - 10e3))
    if not dip_first:
        dip, peak = peak, dip
    gain[dip], gain[peak] = -0.7, 0.3
    assert measure.passband(FREQUENCY, gain) == (pytest.approx(-0.7), pytest.approx(0.3))


def test_white_noise():
    density = np.full_like(FREQUENCY, 100e-9)
    assert measure.integrated_noise(FREQUENCY, density) == pytest.approx(100e-9 * math.sqrt(99.9e3), rel=1e-3)
    assert measure.integrated_noise(FREQUENCY, density, 100, 50e3) == pytest.approx(100e-9 * math.sqrt(49.9e3), rel=1e-3)


def test_flicker_noise():
    density = 1e-6 / np.sqrt(FREQUENCY)
    assert measure.integrated_noise(FREQUENCY, density) == pytest.approx(1e-6 * math.sqrt(math.log(1000)), rel=2e-3)


def test_noise_with_garbled_input_fails():
    with pytest.raises(measure.MeasureError):
        measure.integrated_noise(FREQUENCY[FREQUENCY > 1e3], np.ones(sum(FREQUENCY > 1e3)))
    with pytest.raises(measure.MeasureError):
        measure.integrated_noise(FREQUENCY, -np.ones_like(FREQUENCY))


def uneven_time(stop, points=4000, seed=7):
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, points)
    return np.concatenate(([0.0], np.cumsum(steps) / steps.sum() * stop))


@pytest.mark.parametrize("ratio, expected", [(0.01, -40.0), (0.001, -60.0)])
def test_third_harmonic(ratio, expected):
    time = uneven_time(6e-3)
    signal = 0.1 * np.sin(2 * np.pi * 2e3 * time) + ratio * 0.1 * np.sin(2 * np.pi * 6e3 * time + 0.3) + 0.02 * np.sin(2 * np.pi * 4e3 * time)
    assert measure.hd3_dbc(time, signal, 2e3, 8) == pytest.approx(expected, abs=0.3)


def test_harmonics_with_garbled_input_fails():
    time = uneven_time(6e-3)
    signal = np.sin(2 * np.pi * 2e3 * time)
    with pytest.raises(measure.MeasureError):
        measure.hd3_dbc(time, signal, 2e3, 16)
    signal[50] = math.inf
    with pytest.raises(measure.MeasureError):
        measure.hd3_dbc(time, signal, 2e3, 8)
    with pytest.raises(measure.MeasureError):
        measure.hd3_dbc(time, np.zeros_like(time), 2e3, 8)


def test_rejection():
    assert measure.rejection_db(1.0, 0.01) == pytest.approx(40.0)
    assert measure.rejection_db(1.0, complex(0, 0.001)) == pytest.approx(60.0)
    with pytest.raises(measure.MeasureError):
        measure.rejection_db(1.0, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.rejection_db(math.nan, 0.1)


def oscillation(decay_per_s, frequency=17.7e3, enable=50e-6, stop=2e-3):
    time = uneven_time(stop, 40000)
    running = time > enable
    v3 = np.where(running, 0.1 * np.exp(-decay_per_s * (time - enable)) * np.sin(2 * np.pi * frequency * (time - enable)), 0.0)
    osc = np.where(v3 > 0, 1.8, 0.0)
    return time, v3, osc


def test_sustained_oscillation():
    time, v3, osc = oscillation(0.0)
    found = measure.oscillation(time, v3, osc, 50e-6, 0.9)
    assert found["started"]
    assert found["envelope_end"] == pytest.approx(0.1, rel=0.01)
    assert found["count_window_s"] == pytest.approx(16 / 17.7e3, rel=1e-3)
    assert found["start_s"] < 0.1 / 17.7e3


def test_start_is_when_the_envelope_has_grown():
    # the envelope rises as 1 - exp(-t / 100 us): 90 % after 230 us, whatever the first edge does
    time = uneven_time(3e-3, 60000)
    after = np.clip(time - 50e-6, 0, None)
    v3 = 0.1 * (1 - np.exp(-after / 100e-6)) * np.sin(2 * np.pi * 17.7e3 * after)
    osc = np.where(v3 > 0, 1.8, 0.0)
    found = measure.oscillation(time, v3, osc, 50e-6, 0.9)
    assert found["start_s"] == pytest.approx(100e-6 * math.log(10), rel=0.25)
    assert found["first_edge_s"] < found["start_s"]


def test_ring_down_is_no_start():
    # a fall of 30 % across the count: exp(-decay * 16 / 17.7 kHz) = 0.7
    time, v3, osc = oscillation(-math.log(0.7) * 17.7e3 / 16)
    found = measure.oscillation(time, v3, osc, 50e-6, 0.9)
    assert not found["started"]
    assert found["envelope_end"] / found["envelope_start"] == pytest.approx(0.7, abs=0.02)


def test_rising_edges_not_falling():
    time = np.linspace(0, 1e-3, 10001)
    signal = np.where((time % 1e-4) < 3e-5, 1.8, 0.0)
    edges = measure.rising_edges(time, signal, 0.9)
    assert edges[0] == pytest.approx(1e-4, abs=2e-7)
    assert measure.rising_edges(time, 1.8 - signal, 0.9)[0] == pytest.approx(3e-5, abs=2e-7)


def test_too_few_edges_fails():
    time, v3, osc = oscillation(0.0, stop=1e-3)
    with pytest.raises(measure.MeasureError):
        measure.oscillation(time, v3, osc, 50e-6, 0.9)


def loop(m, stop=None, c1=4e-12, c2=8e-12, gm=630e-9, start=1e-5):
    """The linear self-test loop with its net loss on V2 alone, G = (1 - M) Gm, solved exactly."""
    matrix = np.array([[(m - 1) * gm / c1, -gm / c1], [gm / c2, 0.0]])
    values, vectors = np.linalg.eig(matrix)
    sigma = abs(values[0].real) or 1.0
    stop = stop or 12 / sigma
    time = np.linspace(0, stop, 20001)
    weights = np.linalg.solve(vectors, np.array([start, 0.0]))
    states = (vectors @ (weights[:, None] * np.exp(np.outer(values, time)))).real
    return time, states[0], states[1]


@pytest.mark.parametrize("m", [1.2, 1.5, 2.0])
def test_growth_gives_m(m):
    time, v2, v3 = loop(m)
    assert measure.growth(time, v2, v3) == pytest.approx(m, abs=0.05)


def test_growth_tells_one_half_from_two():
    time, v2, v3 = loop(2.0)
    assert measure.growth(time, v2, v3) > 1.5 > measure.growth(*loop(1.2))


def test_decay_is_no_growth():
    time, v2, v3 = loop(0.6, start=0.05)
    with pytest.raises(measure.MeasureError):
        measure.growth(time, v2, v3)


def test_growth_with_garbled_input_fails():
    time, v2, v3 = loop(1.5)
    with pytest.raises(measure.MeasureError):
        measure.growth(time[:-1], v2, v3)
    v3 = v3.copy()
    v3[100] = math.nan
    with pytest.raises(measure.MeasureError):
        measure.growth(time, v2, v3)
