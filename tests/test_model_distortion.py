import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from model.distortion import (CoreCurves, Distortion, DistortionError, Table, periodic_state,  # noqa: E402
                              thd_percent)
from model.parameters import HARMONICS, Parameters  # noqa: E402
from test_model import ideal  # noqa: E402

TONE = 5e6
G = 1 / 4.8e3


def resistive(count, matrix):
    """The same real admittance at every harmonic."""
    return np.repeat(np.asarray(matrix, dtype=float)[None], count, axis=0)


def drive_at(node, amplitude, nodes):
    drive = np.zeros((HARMONICS, nodes), dtype=complex)
    drive[0, node] = amplitude
    return drive


def linear_table(slopes, name="linear"):
    axes = [np.linspace(-0.5, 0.5, 41)] * len(slopes)
    grids = np.meshgrid(*axes, indexing="ij")
    return Table(axes, sum(slope * grid for slope, grid in zip(slopes, grids)) + 1e-6, name)


# harmonics counted as measure.thd_percent counts them
def test_thd_of_known_harmonics():
    phasors = np.zeros(HARMONICS, dtype=complex)
    phasors[0], phasors[2], phasors[4] = 1.0, 0.03j, -0.04
    assert thd_percent(phasors, TONE) == pytest.approx(5.0, rel=1e-9)


def test_thd_counts_the_ninth_harmonic():
    phasors = np.zeros(HARMONICS, dtype=complex)
    phasors[0], phasors[8] = 1.0, 0.02
    assert thd_percent(phasors, TONE) == pytest.approx(2.0, rel=1e-9)


# known answers
@pytest.mark.parametrize("g3", [2e-3, -5e-3])
def test_cubic_transconductance_into_a_transimpedance(g3):
    # v0 = V cos(w t) drives g1 v0 + g3 v0^3 into G at node 1, so that
    # v1 = -(g1 V cos + g3 V^3 (3 cos + cos 3) / 4) / G exactly
    amplitude = 0.2
    g1 = 2e-4
    admittance = resistive(HARMONICS, [[G, 0], [g1, G]])
    phasors = periodic_state(admittance, drive_at(0, amplitude * G, 2),
                             lambda v: np.array([0 * v[0], g3 * v[0] ** 3]))
    first = -(g1 * amplitude + 0.75 * g3 * amplitude ** 3) / G
    third = -g3 * amplitude ** 3 / 4 / G
    assert phasors[0, 1].real == pytest.approx(first, rel=1e-9)
    assert phasors[2, 1].real == pytest.approx(third, rel=1e-9)
    assert thd_percent(phasors[:, 1], TONE) == pytest.approx(100 * abs(third / first), rel=1e-9)


def test_square_law_gives_a_second_harmonic_and_no_third():
    amplitude, g1, g2 = 0.1, 2e-4, 3e-4
    admittance = resistive(HARMONICS, [[G, 0], [g1, G]])
    phasors = periodic_state(admittance, drive_at(0, amplitude * G, 2),
                             lambda v: np.array([0 * v[0], g2 * v[0] ** 2]))
    assert thd_percent(phasors[:, 1], TONE) == pytest.approx(100 * g2 * amplitude / (2 * g1), rel=1e-9)
    assert abs(phasors[2, 1]) < 1e-12


def test_cubic_conductance_in_its_own_loop_follows_each_instant():
    # G v + g3 v^3 = J cos(w t) has no memory, so each sample of the periodic state is the root at that instant.
    # The 11th harmonic and above, which the balance leaves out, stay under 1e-9 of the fundamental here.
    peak, g3 = 40e-6, 2e-4
    phasors = periodic_state(resistive(HARMONICS, [[G]]), drive_at(0, peak, 1),
                             lambda v: g3 * v ** 3)
    angle = 2 * math.pi * np.arange(4096) / 4096
    roots = np.array([np.real([r for r in np.roots([g3, 0, G, -peak * math.cos(a)]) if abs(r.imag) < 1e-12][0])
                      for a in angle])
    spectrum = np.fft.fft(roots) * 2 / roots.size
    assert np.allclose(phasors[:, 0], spectrum[1:HARMONICS + 1], rtol=0, atol=1e-9 * abs(spectrum[1]))
    assert thd_percent(phasors[:, 0], TONE) > 0.5


def test_linear_core_gives_no_thd():
    parameters = Parameters(ideal(r1=4.8e3, r2=4.8e3, c1=6e-12, c2=6e-12))
    curves = CoreCurves([linear_table([3e-4], f"bp {k}") for k in range(4)],
                        [linear_table([1e-4, -2e-4], f"a_b {k}") for k in range(4)])
    thd, swing = Distortion(parameters, curves, 10).bandpass(40e-6 / 2, TONE)
    assert thd < 1e-9
    assert swing > 0


def test_residual_of_linear_curves_is_zero():
    curves = CoreCurves([linear_table([3e-4])] * 4, [linear_table([1e-4, -2e-4])] * 4)
    v = np.random.default_rng(3).uniform(-0.2, 0.2, (4, 50)) + 1.8
    assert np.max(np.abs(curves.residual(v))) < 1e-15
    assert curves.conductance[0] == pytest.approx([1e-4, -2e-4, 3e-4], rel=1e-9)


def test_curves_follow_the_ports_from_vcm():
    # a cubic against bp counts bp from vcm, so moving every node together changes nothing
    axis = np.linspace(-0.5, 0.5, 41)
    cubic = Table([axis], 2e-4 * axis + 1e-3 * axis ** 3)
    curves = CoreCurves([cubic] * 4, [linear_table([0.0, 0.0])] * 4)
    v = np.zeros((4, 3))
    v[2] = [-0.2, 0.0, 0.3]
    moved = v + 1.8
    assert np.allclose(curves.residual(v), curves.residual(moved), rtol=0, atol=1e-18)
    assert curves.residual(v)[1] == pytest.approx(1e-3 * v[2] ** 3, rel=1e-9)


# tables
def test_table_is_exact_for_cubics_in_each_voltage():
    axes = [np.linspace(-0.2, 0.2, 9), np.linspace(-0.6, 0.6, 13)]

    def surface(a, b):
        return 1e-6 + 2e-4 * a - 3e-4 * b + 5e-4 * a * a * b - 7e-4 * a ** 3 + 4e-4 * a * b ** 3

    table = Table(axes, surface(*np.meshgrid(*axes, indexing="ij")))
    a, b = np.random.default_rng(5).uniform([-0.2, -0.6], [0.2, 0.6], (200, 2)).T
    assert np.allclose(table(a, b), surface(a, b), rtol=0, atol=1e-15)
    assert table.slope(1) == pytest.approx(-3e-4, rel=1e-6)


def test_table_refuses_a_swing_beyond_its_ends():
    table = linear_table([1e-4])
    with pytest.raises(DistortionError):
        table(np.array([0.1, 0.51]))


@pytest.mark.parametrize("axis", [np.array([0.0, 0.1, 0.2]), np.array([0.0, 0.1, 0.3, 0.4]),
                                  np.array([0.3, 0.2, 0.1, 0.0])])
def test_table_refuses_an_uneven_or_short_axis(axis):
    with pytest.raises(DistortionError):
        Table([axis], np.zeros(axis.size))


def test_table_refuses_a_nan():
    values = np.zeros(5)
    values[2] = float("nan")
    with pytest.raises(DistortionError):
        Table([np.linspace(0, 1, 5)], values)
