import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import model_latch  # noqa: E402
import model_mismatch_draws as draws  # noqa: E402
from model.parameters import CODES, Parameters  # noqa: E402
from test_model import ideal  # noqa: E402

COVARIANCE = np.array([[4.0, 1.2, -0.6], [1.2, 1.0, 0.0], [-0.6, 0.0, 0.25]])
MEAN = np.array([1.0, -2.0, 0.5])


def size():
    return sum(length for _, length in draws.TERMS)


# fit and draws
def test_fit_recovers_a_known_covariance():
    samples = np.random.default_rng(3).multivariate_normal(MEAN, COVARIANCE, 40000)
    mean, covariance = draws.fit(samples)
    assert mean == pytest.approx(MEAN, abs=0.03)
    assert covariance == pytest.approx(COVARIANCE, abs=0.05)


def test_draws_follow_the_covariance():
    rows = draws.draw(MEAN, COVARIANCE, 40000, 11)
    assert rows.mean(axis=0) == pytest.approx(MEAN, abs=0.03)
    assert np.cov(rows, rowvar=False) == pytest.approx(COVARIANCE, abs=0.05)


def test_draws_of_terms_on_unequal_scales():
    # a term in volts beside one in seconds keeps its own spread and correlation
    covariance = np.array([[1e-6, 0.8e-13], [0.8e-13, 1e-20]])
    rows = draws.draw(np.zeros(2), covariance, 40000, 5)
    assert rows.std(axis=0) == pytest.approx([1e-3, 1e-10], rel=0.03)
    assert np.corrcoef(rows, rowvar=False)[0, 1] == pytest.approx(0.8, abs=0.02)


def test_draws_from_fewer_samples_than_terms_stay_in_their_span():
    samples = np.random.default_rng(1).standard_normal((5, 12))
    mean, covariance = draws.fit(samples)
    rows = draws.draw(np.zeros(12), covariance, 200, 2)
    centred = samples - samples.mean(axis=0)
    coefficients, *_ = np.linalg.lstsq(centred.T, rows.T, rcond=None)
    assert centred.T @ coefficients == pytest.approx(rows.T, abs=1e-6)


def test_seed_fixes_the_draws():
    first = draws.draw(MEAN, COVARIANCE, 50, 7)
    again = draws.draw(MEAN, COVARIANCE, 50, 7)
    other = draws.draw(MEAN, COVARIANCE, 50, 8)
    assert np.array_equal(first, again)
    assert not np.allclose(first, other)


def test_fit_and_draw_refuse_bad_input():
    with pytest.raises(draws.DrawError):
        draws.fit(np.ones((2, 3)))
    with pytest.raises(draws.DrawError):
        draws.fit(np.array([[1.0, 2.0], [np.nan, 1.0], [0.0, 1.0]]))
    with pytest.raises(draws.DrawError):
        draws.draw(MEAN, COVARIANCE[:2, :2], 10, 1)
    with pytest.raises(draws.DrawError):
        draws.draw(np.zeros(2), np.array([[1.0, 0.0], [0.0, -1.0]]), 10, 1)


# parameter files
def write(path, data):
    path.write_text(json.dumps(data))
    return path


def test_missing_sample_file_fails(tmp_path):
    first = write(tmp_path / "first.json", ideal())
    with pytest.raises(draws.DrawError):
        draws.load_samples([first, tmp_path / "second.json"])
    with pytest.raises(draws.DrawError):
        draws.load_samples([])


def test_garbled_sample_file_fails(tmp_path):
    first = write(tmp_path / "first.json", ideal())
    broken = tmp_path / "broken.json"
    broken.write_text(json.dumps(ideal())[:-40])
    with pytest.raises(ValueError):
        draws.load_samples([first, broken])


def test_missing_nominal_file_fails(tmp_path):
    sample = write(tmp_path / "sample.json", ideal())
    with pytest.raises(draws.DrawError):
        draws.main([str(tmp_path / "nominal.json"), str(sample), str(sample), str(sample)])


# terms and their application
def test_zero_deviation_leaves_the_parameters():
    nominal = Parameters(ideal())
    moved = draws.apply(nominal, np.zeros(size()))
    assert np.array_equal(draws.terms(moved), draws.terms(nominal))
    assert moved.passives == nominal.passives


def test_terms_read_back_what_was_applied():
    nominal = Parameters(ideal(r1=4.8e3, r2=4.8e3, c1=6e-12, c2=6e-12))
    deviation = np.zeros(size())
    parts = draws.split(deviation)
    parts["bp_level"][:] = np.linspace(-0.5, 0.5, CODES)
    parts["latch_offset"][0] = 0.3
    parts["latch_instant"][0] = -40.0
    parts["gm_ratio_real"][:] = 0.01
    parts["gm_ratio_imag"][:] = -0.02
    parts["gm_real"][:] = 0.03
    parts["gm_imag"][:] = -0.01
    parts["passives"][:] = [0.02, -0.01, 0.005, -0.015]
    parts["beta_ratio_real"][:] = 0.02
    parts["beta_ratio_imag"][:] = 0.005
    parts["tone"][:] = 0.2
    moved = draws.apply(nominal, deviation)
    change = draws.split(draws.terms(moved) - draws.terms(nominal))
    level = parts["bp_level"] - parts["bp_level"][22]
    assert change["bp_level"] == pytest.approx(level, abs=1e-9)
    assert moved.latch_offset == pytest.approx(0.3e-3)
    assert moved.latch_instant == pytest.approx(-40e-12)
    assert change["gm_real"] == pytest.approx(0.03)
    assert change["gm_imag"] == pytest.approx(-0.01)
    assert change["gm_ratio_real"] == pytest.approx(0.01)
    assert change["gm_ratio_imag"] == pytest.approx(-0.02)
    assert change["passives"] == pytest.approx([0.02, -0.01, 0.005, -0.015], rel=1e-3)
    assert change["beta_ratio_real"] == pytest.approx(0.02)
    assert change["beta_ratio_imag"] == pytest.approx(0.005)
    assert change["tone"] == pytest.approx(0.2)
    assert moved.tone["negative"][0] - nominal.tone["negative"][0] == pytest.approx(0.2e-6 + 0.2e-6j)
    assert moved.passives["r1"] == pytest.approx(4.8e3 * math.exp(0.02))


def test_search_follows_a_gm_deviation():
    # gm rises 3 % a code, so 9 % more gm at every code moves the search three codes down
    r, c = 4.8e3, 6e-12
    gm_at_tone = (2 * math.pi * draws.TONE_HZ) ** 2 * r * c * c
    nominal = Parameters(ideal(gm=lambda code: gm_at_tone * (1 + 0.03 * (code - 20.4)), r1=r, r2=r, c1=c, c2=c,
                               ca=1e-12))
    deviation = np.zeros(size())
    draws.split(deviation)["gm_real"][:] = math.log(1.09)
    code, centre = draws.calibrated_centre(nominal)
    moved_code, moved_centre = draws.calibrated_centre(draws.apply(nominal, deviation))
    assert code == 20
    assert moved_code == 17
    assert moved_centre == pytest.approx(centre, rel=0.02)


def test_statistics_of_known_centres():
    centres = [4.7e6, 4.85e6, 5.0e6, 5.15e6, 5.3e6]
    figures = draws.statistics(centres)
    assert figures["centre_mean_mhz"] == pytest.approx(5.0)
    assert figures["centre_min_mhz"] == pytest.approx(4.7)
    assert figures["centre_max_mhz"] == pytest.approx(5.3)
    assert figures["centre_sigma_mhz"] == pytest.approx(np.std(centres, ddof=1) / 1e6)
    assert figures["outside_4_pct_share"] == pytest.approx(40.0)
    assert figures["outside_2_pct_share"] == pytest.approx(80.0)


# the latch's offset from its strobes
def test_offset_is_the_middle_of_the_last_turn():
    ramp = np.arange(-6, 7) * 0.15e-3
    decisions = ramp < 0.2e-3
    assert model_latch.flip(np.arange(ramp.size), decisions, ramp) == pytest.approx(0.225e-3)
    # a lone low strobe before the turn is passed over, as the last crossing is taken
    decisions[2] = False
    assert model_latch.flip(np.arange(ramp.size), decisions, ramp) == pytest.approx(0.225e-3)


def test_offset_without_a_turn_fails():
    ramp = np.arange(-6, 7) * 0.15e-3
    with pytest.raises(model_latch.BenchError):
        model_latch.flip(np.arange(ramp.size), np.ones(ramp.size, dtype=bool), ramp)
    with pytest.raises(model_latch.BenchError):
        model_latch.flip(np.arange(ramp.size), np.zeros(ramp.size, dtype=bool), ramp)
    with pytest.raises(model_latch.BenchError):
        model_latch.flip(np.arange(3), np.array([True, False]), ramp[:3])


def test_ramp_is_finer_near_zero():
    points = model_latch.ramp_points(model_latch.RAMP_START)
    times = np.array([t for t, _ in points])
    levels = np.array([v for _, v in points])
    assert np.all(np.diff(times) > 0)
    slopes = np.diff(levels[2:]) / np.diff(times[2:]) * model_latch.PERIOD
    assert slopes == pytest.approx([0.6e-3, 0.15e-3, 0.6e-3])
    assert levels[2] == -levels[-1]
