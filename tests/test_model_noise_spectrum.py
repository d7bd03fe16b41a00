import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("model_noise_spectrum", ROOT / "benches/model_noise_spectrum.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)


def test_frequencies_span_the_record_logarithmically():
    points = bench.frequencies()
    assert len(points) == 12
    assert points[0] == 1e6 and points[-1] == 20e6
    assert points[6] == 5125e3
    ratios = np.array(points[1:]) / np.array(points[:-1])
    assert ratios == pytest.approx(20 ** (1 / 11), rel=1e-3)
    assert bench.name_of(points[1]) == "1313khz"


def test_density_follows_a_power_law_exactly():
    # log scales make a power law a straight line, so points between the sweep's land on it
    frequency = np.geomspace(1e6, 21e6, 30)
    density = 3e-12 * (frequency / 1e6) ** -0.5
    wanted = [1e6, 2.5e6, 20e6]
    expected = [3e-12 * (f / 1e6) ** -0.5 for f in wanted]
    assert bench.density_at(wanted, frequency, density) == pytest.approx(expected, rel=1e-12)


def test_density_outside_the_sweep_fails():
    frequency = np.geomspace(1e6, 19.95e6, 30)
    with pytest.raises(bench.BenchError):
        bench.density_at([20e6], frequency, np.ones(30))
    with pytest.raises(bench.BenchError):
        bench.density_at([2e6], frequency, np.zeros(30))


def test_differences_carry_their_sign():
    differences = bench.differences_pct([6.6, 7.7, 5.0], [6.0, 7.0, 5.5])
    assert differences == pytest.approx([10.0, 10.0, -100 / 11])
    assert bench.largest(bench.differences_pct([6.0, 5.0], [6.1, 5.5])) == 1
    with pytest.raises(ValueError):
        bench.differences_pct([6.0], [0.0])


def test_rows_hold_the_split_by_block():
    rows = bench.spectrum_rows([1e6, 2e6], [8.0, 5.0], [8.0, 4.0], [{"ota": 6.0, "dvcc": 2.0},
                                                                   {"ota": 4.0, "dvcc": 3.0}])
    assert rows[0] == ["frequency_hz", "model_pa", "transistor_pa", "difference_pct", "model_dvcc_pa",
                       "model_ota_pa"]
    assert rows[2] == ["2e+06", "5", "4", "25.0000", "3", "4"]
    with pytest.raises(bench.BenchError):
        bench.spectrum_rows([1e6, 2e6], [8.0, 5.0], [8.0, 4.0], [{"ota": 6.0}, {"dvcc": 3.0}])


def test_spectrum_deck_sweeps_the_whole_record():
    deck = bench.spectrum_deck(24)
    assert "noise v(bp) Iecho dec 100 1e+06 2.1e+07" in deck
    assert "setplot noise1\nwrdata spectrum.txt inoise_spectrum onoise_spectrum" in deck
    assert "lin 3" not in deck and "setplot noise2" not in deck
