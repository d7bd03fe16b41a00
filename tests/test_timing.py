import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("timing_bench", ROOT / "benches/timing.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

PASSIVES = {"r1": 4.8e3, "r2": 4.8e3, "rz": 1.1e3, "c1": 6e-12, "c2": 6e-12}


def test_bandpass_amplitude_known_answer():
    # gm = (2 pi 5 MHz)^2 x 6 pF x 7.3 pF x 4.8 kOhm = 207.5 uS, and 15 uA over it
    assert bench.bandpass_amplitude(15e-6, PASSIVES) == pytest.approx(72.28e-3, rel=1e-3)


def test_bandpass_amplitude_scales_with_current_and_resistor():
    base = bench.bandpass_amplitude(15e-6, PASSIVES)
    assert bench.bandpass_amplitude(30e-6, PASSIVES) == pytest.approx(2 * base)
    assert bench.bandpass_amplitude(15e-6, dict(PASSIVES, r2=9.6e3)) == pytest.approx(base / 2)


def test_bandpass_amplitude_puts_the_load_on_c2():
    small_c1 = bench.bandpass_amplitude(15e-6, dict(PASSIVES, c1=3e-12, c2=6e-12))
    small_c2 = bench.bandpass_amplitude(15e-6, dict(PASSIVES, c1=6e-12, c2=3e-12))
    assert small_c1 == pytest.approx(15e-6 / ((2 * math.pi * 5e6) ** 2 * 3e-12 * 7.3e-12 * 4.8e3))
    assert small_c2 == pytest.approx(15e-6 / ((2 * math.pi * 5e6) ** 2 * 6e-12 * 4.3e-12 * 4.8e3))
    assert small_c1 != pytest.approx(small_c2)


@pytest.mark.parametrize("current, passives", [
    (15e-6, {"r2": 4.8e3, "c1": 6e-12}),
    ("fifteen", PASSIVES),
    (-15e-6, PASSIVES),
    (15e-6, dict(PASSIVES, c2=float("nan"))),
    (15e-6, dict(PASSIVES, r2=0.0)),
    (None, PASSIVES),
])
def test_bandpass_amplitude_rejects_garbled_input(current, passives):
    with pytest.raises(bench.BenchError):
        bench.bandpass_amplitude(current, passives)


def sine_behind_lag(rising, placed=104.3e-9, lag=0.133e-9, offset=0.2e-3):
    t = np.linspace(placed - 100e-9, placed + 2e-9, 20401)
    sign = 1.0 if rising else -1.0
    return t, sign * 50e-3 * np.sin(2 * math.pi * 5e6 * (t - placed - lag)) + offset


@pytest.mark.parametrize("rising", [True, False])
@pytest.mark.parametrize("lag", [0.133e-9, 0.4e-9])
def test_lag_at_latch_known_answer(rising, lag):
    t, signal = sine_behind_lag(rising, lag=lag)
    found = bench.lag_at_latch(t, signal, 104.3e-9, 14.3e-9, 103e-9, rising)
    assert found == pytest.approx(lag, abs=0.01e-12)


def test_lag_at_latch_rejects_the_other_direction():
    t, signal = sine_behind_lag(True)
    with pytest.raises(bench.BenchError):
        bench.lag_at_latch(t, signal, 104.3e-9, 14.3e-9, 103e-9, False)


def test_lag_at_latch_needs_its_window_in_the_record():
    t, signal = sine_behind_lag(True)
    with pytest.raises(bench.measure.MeasureError):
        bench.lag_at_latch(t, signal, 104.3e-9, 1e-9, 103e-9, True)
    with pytest.raises(bench.measure.MeasureError):
        bench.lag_at_latch(t[:2], signal[:2], 104.3e-9, 14.3e-9, 103e-9, True)
