import math

import numpy as np
import pytest

from analysis import measure
from analysis.measure import MeasureError


def bandpass(freq, centre, q, gain=1.0):
    s = 2j * math.pi * freq
    w0 = 2 * math.pi * centre
    return gain * (w0 / q) * s / (s * s + (w0 / q) * s + w0 * w0)


def sweep(start=1e6, stop=25e6, points=801):
    return np.geomspace(start, stop, points)


def test_zero_phase_of_known_bandpass():
    freq = sweep()
    assert measure.zero_phase_frequency(freq, bandpass(freq, 5.0e6, 1.0)) == pytest.approx(5.0e6, rel=1e-4)
    assert measure.zero_phase_frequency(freq, bandpass(freq, 7.3e6, 2.0)) == pytest.approx(7.3e6, rel=1e-4)


def test_zero_phase_rejects_inverted_response():
    freq = sweep()
    with pytest.raises(MeasureError):
        measure.zero_phase_frequency(freq, -bandpass(freq, 5.0e6, 1.0))


def test_zero_phase_rejects_garbled_input():
    freq = sweep()
    response = bandpass(freq, 5.0e6, 1.0)
    with pytest.raises(MeasureError):
        measure.zero_phase_frequency(freq[::-1], response)
    with pytest.raises(MeasureError):
        measure.zero_phase_frequency(freq[:-1], response)
    garbled = response.copy()
    garbled[10] = np.nan
    with pytest.raises(MeasureError):
        measure.zero_phase_frequency(freq, garbled)


def test_passband_and_q_of_known_bandpass():
    freq = sweep()
    for centre, q in ((5.0e6, 1.0), (4.0e6, 2.0), (6.0e6, 0.7)):
        peak, low, high = measure.passband(freq, bandpass(freq, centre, q))
        assert peak == pytest.approx(centre, rel=2e-3)
        assert math.sqrt(low * high) == pytest.approx(centre, rel=1e-3)
        assert measure.quality_factor(centre, low, high) == pytest.approx(q, rel=2e-3)


def test_passband_needs_both_sides():
    freq = sweep(4e6, 25e6)
    with pytest.raises(MeasureError):
        measure.passband(freq, bandpass(freq, 5.0e6, 1.0))


def test_quality_factor_rejects_swapped_edges():
    with pytest.raises(MeasureError):
        measure.quality_factor(5e6, 8e6, 3e6)


def test_thd_of_known_distortion():
    f = 5e6
    t = np.linspace(0, 12 / f, 24001)
    x = 0.1 * np.sin(2 * math.pi * f * t) + 0.002 * np.sin(6 * math.pi * f * t) + 0.001 * np.cos(4 * math.pi * f * t)
    expected = 100 * math.sqrt(0.002 ** 2 + 0.001 ** 2) / 0.1
    assert measure.thd_percent(t, x + 1.8, f, 8, 2 / f) == pytest.approx(expected, rel=1e-3)
    doubled = 0.1 * np.sin(2 * math.pi * f * t) + 0.004 * np.sin(6 * math.pi * f * t)
    assert measure.thd_percent(t, doubled, f, 8, 2 / f) == pytest.approx(4.0, rel=1e-3)


def test_thd_needs_the_record():
    f = 5e6
    t = np.linspace(0, 4 / f, 4001)
    x = np.sin(2 * math.pi * f * t)
    with pytest.raises(MeasureError):
        measure.thd_percent(t, x, f, 8, 0.0)
    with pytest.raises(MeasureError):
        measure.thd_percent(t, x, f, 1.5, 0.0)


def test_rising_crossing_finds_a_delay_and_its_sign():
    period = 200e-9
    t = np.linspace(0, 3 * period, 6001)
    for delay in (0.4e-9, -0.4e-9, 30e-9):
        x = 15e-6 * np.sin(2 * math.pi * (t - delay) / period)
        crossing, amplitude = measure.rising_crossing(t, x, period, period)
        assert crossing - period == pytest.approx(delay, abs=2e-12)
        assert amplitude == pytest.approx(15e-6, rel=1e-3)
    inverted = -np.sin(2 * math.pi * t / period)
    crossing, _ = measure.rising_crossing(t, inverted, period, period)
    assert abs(crossing - period) == pytest.approx(period / 2, abs=1e-12)


def test_rising_crossing_of_staircase_matches_its_sine():
    period = 200e-9
    t = np.linspace(0, 3 * period, 24001)
    step = np.floor(8 * ((t / period) % 1.0)) + 0.5
    stair = np.sin(2 * math.pi * step / 8)
    crossing, _ = measure.rising_crossing(t, stair, period, period)
    assert crossing - period == pytest.approx(0.0, abs=5e-12)


def test_peak_to_peak():
    t = np.linspace(0, 1e-6, 1001)
    x = 0.096 * np.sin(2 * math.pi * 5e6 * t)
    assert measure.peak_to_peak(t, x, 0.2e-6, 1e-6) == pytest.approx(0.192, rel=1e-3)
    with pytest.raises(MeasureError):
        measure.peak_to_peak(t, x, 2e-6, 3e-6)


def test_bisect_finds_the_edge():
    edge = 0.3e-9
    assert measure.bisect(lambda time: time >= edge, -1e-9, 1e-9, 1e-12) == pytest.approx(edge, abs=1e-12)


def test_bisect_rejects_unbracketed_or_swapped_bounds():
    with pytest.raises(MeasureError):
        measure.bisect(lambda time: time >= 0.3e-9, 0.5e-9, 1e-9, 1e-12)
    with pytest.raises(MeasureError):
        measure.bisect(lambda time: time >= 0.3e-9, 1e-9, -1e-9, 1e-12)
    with pytest.raises(MeasureError):
        measure.bisect(lambda time: time < 0.3e-9, -1e-9, 1e-9, 1e-12)


def test_crossings_of_known_square_wave():
    t = np.linspace(0, 1e-6, 10001)
    x = np.where((t % 200e-9) < 100e-9, 3.3, 0.0)
    x = np.convolve(x, np.ones(11) / 11, mode="same")
    rising = measure.crossings(t, x, 1.65, rising=True)
    falling = measure.crossings(t, x, 1.65, rising=False)
    assert rising == pytest.approx([200e-9, 400e-9, 600e-9, 800e-9], abs=1e-10)
    assert falling == pytest.approx([100e-9, 300e-9, 500e-9, 700e-9, 900e-9], abs=1e-10)


def test_crossings_interpolate_between_samples():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    x = np.array([0.0, 1.0, 3.0, 0.0])
    assert measure.crossings(t, x, 2.0) == pytest.approx([1.5])
    assert measure.crossings(t, x, 2.0, rising=False) == pytest.approx([2 + 1 / 3])


def test_crossings_reject_garbled_input():
    t = np.linspace(0, 1, 11)
    with pytest.raises(MeasureError):
        measure.crossings(t, np.ones(10), 0.5)
    with pytest.raises(MeasureError):
        measure.crossings(t[::-1], t, 0.5)
    with pytest.raises(MeasureError):
        measure.crossings(t, np.where(t > 0.5, np.nan, 0.0), 0.5)


def test_strobe_timing_known_answer():
    delay, skew = measure.strobe_timing(0.24e-9, 0.13e-9)
    assert delay == pytest.approx(0.37e-9)
    assert skew == pytest.approx(-0.11e-9)


def test_strobe_timing_adds_magnitudes_of_either_sign():
    delay, skew = measure.strobe_timing(0.30e-9, -0.05e-9)
    assert delay == pytest.approx(0.35e-9)
    assert skew == pytest.approx(-0.35e-9)
    delay, skew = measure.strobe_timing(-0.10e-9, 0.20e-9)
    assert delay == pytest.approx(0.30e-9)
    assert skew == pytest.approx(0.30e-9)


def test_strobe_timing_rejects_garbled_input():
    for injector, aperture in ((float("nan"), 0.1e-9), (0.2e-9, float("inf")), ("0.2n", 0.1e-9), (None, 0.1e-9)):
        with pytest.raises(MeasureError):
            measure.strobe_timing(injector, aperture)
