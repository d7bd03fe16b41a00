import copy
import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model.compare import centre_error_pct, largest_error_pct  # noqa: E402
from model.filter import Filter  # noqa: E402
from model.noise import input_referred  # noqa: E402
from model.parameters import CODES, CORE, HARMONICS, SURROUNDINGS, ParameterError, Parameters, encode, load  # noqa: E402, E501
from model.search import Search  # noqa: E402

BOLTZMANN = 1.380649e-23
TONE = 5e6


def ideal(gm=lambda code: 300e-6, r1=4.0e3, r2=6.0e3, c1=5e-12, c2=7e-12, tone=None, ca=0.0):
    """Parameters of an ideal biquad: ideal ota and dvcc, no port admittances, and around the core only ca at A
    and an ideal feed of vcm."""
    frequency = np.geomspace(1e6, 60e6, 120)
    shape = (CODES, frequency.size)
    core = {name: np.zeros(shape, dtype=complex) for name in CORE}
    for code in range(CODES):
        core["gm_plus"][code] = gm(code)
        core["gm_minus"][code] = gm(code)
    for name in ("alpha", "beta1", "beta2"):
        core[name][:] = 1.0
    zero = np.zeros(frequency.size)
    surroundings = {state: {name: encode(zero) for name in SURROUNDINGS} for state in ("search", "after")}
    for state in surroundings:
        surroundings[state]["y_aa"] = encode(2j * math.pi * frequency * ca)
        # a stiff feed with a little capacitance, which the state equations need at every node
        surroundings[state]["y_vv"] = encode(1e3 + 2j * math.pi * frequency * 1e-12)
    harmonics = np.zeros(HARMONICS, dtype=complex)
    # a pure tone that rises through zero at the phase b edge: cos(w t - 90 deg)
    harmonics[0] = 15e-6 * np.exp(-0.5j * math.pi) if tone is None else tone
    return {
        "corner": "typical",
        "frequency_hz": frequency.tolist(),
        "passives": {"r1": r1, "r2": r2, "rz": 1e3, "c1": c1, "c2": c2, "switch": 1e-6},
        "core": {name: encode(value) for name, value in core.items()},
        "surroundings": surroundings,
        "tone": {"frequency_hz": TONE, "positive": encode(harmonics), "negative": encode(-harmonics)},
        "latch_instant_s": 0.0,
        "compression": {"codes": [0, 63], "ratio": [1.0, 1.0]},
        "bp_level_v": [0.0] * CODES,
        "latch_offset_v": 0.0,
    }


def biquad(gm, r1, r2, c1, c2):
    # V_Z / J_A = 1 / (gm + jw C2 R1 / R2 + gm / (jw C1 R1)): w0^2 = gm / (R2 C1 C2), bandwidth gm R1 / (R2 C2)
    w0 = math.sqrt(gm / (r2 * c1 * c2))
    return w0 / (2 * math.pi), w0 / (gm * r1 / (r2 * c2))


# known answers
def test_ideal_biquad_centre_and_q():
    values = dict(r1=4.0e3, r2=6.0e3, c1=5e-12, c2=7e-12)
    model = Filter(Parameters(ideal(**values)))
    centre, q = biquad(300e-6, **values)
    response = model.response(10, "search")
    assert response["centre"] == pytest.approx(centre, rel=1e-3)
    assert response["q"] == pytest.approx(q, rel=5e-3)
    # the gain at the centre is 1 / gm
    assert response["gain"] == pytest.approx(1 / 300e-6, rel=5e-3)


def test_ideal_biquad_follows_gm_as_its_square_root():
    model = Filter(Parameters(ideal(gm=lambda code: 150e-6 * (1 + 0.05 * code))))
    ratio = model.centre(60, "search") / model.centre(0, "search")
    assert ratio == pytest.approx(math.sqrt(4.0), rel=1e-3)


def test_rz_in_circuit_brings_the_peak_to_the_centre():
    # Rz C2 = R1 CA puts the zero of C2 on node A's pole, which otherwise tilts the gain and lifts its peak
    model = Filter(Parameters(ideal(r1=4.8e3, r2=4.8e3, c1=6e-12, c2=6e-12, ca=1.25e-12)))
    shorted = model.response(10, "search")
    opened = model.response(10, "after")
    assert abs(opened["peak"] / opened["centre"] - 1) < 0.3 * abs(shorted["peak"] / shorted["centre"] - 1)
    assert opened["centre"] == pytest.approx(shorted["centre"], rel=0.01)


def test_search_ends_below_the_tone():
    # gm rises with code so that the centre passes 5 MHz between codes 20 and 21
    r, c = 4.8e3, 6e-12
    gm_at_tone = (2 * math.pi * TONE) ** 2 * r * c * c
    search = Search(Parameters(ideal(gm=lambda code: gm_at_tone * (1 + 0.03 * (code - 20.4)), r1=r, r2=r, c1=c,
                                     c2=c, ca=1e-12)))
    code, history = search.run(residues=False)
    assert code == 20
    assert len(history) == 6
    assert search.filter.centre(20, "search") < TONE < search.filter.centre(21, "search")


def test_search_with_residues_ends_on_the_same_code():
    r, c = 4.8e3, 6e-12
    gm_at_tone = (2 * math.pi * TONE) ** 2 * r * c * c
    search = Search(Parameters(ideal(gm=lambda code: gm_at_tone * (1 + 0.03 * (code - 20.4)), r1=r, r2=r, c1=c,
                                     c2=c, ca=1e-12)))
    assert search.run()[0] == 20


def test_offset_beyond_the_tone_ends_on_a_balance():
    data = ideal(ca=1e-12)
    data["latch_offset_v"] = 1.0
    code, history = Search(Parameters(data)).run()
    assert (code, len(history), history[0]["leads"]) == (32, 1, 2)


def test_terms_of_a_pure_tone_are_zero():
    r, c = 4.8e3, 6e-12
    gm_at_tone = (2 * math.pi * TONE) ** 2 * r * c * c
    search = Search(Parameters(ideal(gm=lambda code: gm_at_tone * (1 + 0.03 * (code - 20.4)), r1=r, r2=r, c1=c,
                                     c2=c, ca=1e-12)))
    terms = search.terms(20)
    assert terms["balance_mhz"] == pytest.approx(5.0, rel=1e-4)
    for name in ("harmonic", "skew", "compression"):
        assert abs(terms[name]) < 1e-3


def test_a_late_latch_reads_a_lower_balance():
    # sampled 0.5 ns after the crossing, bp must lag the tone by w t to read zero, so the balance falls by
    # about w t / (2 Q), 0.79 % at Q = 1
    r, c = 4.8e3, 6e-12
    gm_at_tone = (2 * math.pi * TONE) ** 2 * r * c * c
    data = ideal(gm=lambda code: gm_at_tone * (1 + 0.03 * (code - 20.4)), r1=r, r2=r, c1=c, c2=c, ca=1e-12)
    data["latch_instant_s"] = 0.5e-9
    assert -1.0 < Search(Parameters(data)).terms(20)["skew"] < -0.5


def test_resistor_noise_at_node_a_refers_to_itself():
    data = ideal()
    density = 4 * BOLTZMANN * 300.15 / 4.0e3
    data["noise"] = {"frequency_hz": TONE, "code": 10,
                     "blocks": {"r1": np.diag([density, 0, 0, 0]).tolist(), "r2": np.diag([0, 0, density, 0]).tolist()}}
    total, blocks = input_referred(Parameters(data))
    assert blocks["r1"] == pytest.approx(math.sqrt(density), rel=1e-9)
    # a current at Z reaches bp through its own impedance, not through that of A
    assert blocks["r2"] != pytest.approx(blocks["r1"], rel=1e-3)
    assert total == pytest.approx(math.hypot(blocks["r1"], blocks["r2"]), rel=1e-12)


# the worst of unequal figures, in both orders
@pytest.mark.parametrize("model, transistors, expected", [(5.15, 5.0, 3.0), (4.85, 5.0, 3.0), (5.0, 5.15, 2.9126)])
def test_centre_error_is_a_magnitude(model, transistors, expected):
    assert centre_error_pct(model, transistors) == pytest.approx(expected, rel=1e-4)


@pytest.mark.parametrize("order", [1, -1])
def test_largest_error_in_both_orders(order):
    model = [4.10, 5.00, 6.30][::order]
    transistors = [4.00, 5.00, 6.00][::order]
    worst, index = largest_error_pct(model, transistors)
    assert worst == pytest.approx(5.0)
    assert model[index] == 6.30


@pytest.mark.parametrize("order", [1, -1])
def test_swap_term_keeps_its_sign_in_both_orders(order):
    # terms() keeps the larger magnitude of two shifts with their sign
    shifts = [0.1, -0.4][::order]
    assert max(shifts, key=abs) == -0.4


def test_centre_error_refuses_a_zero():
    with pytest.raises(ValueError):
        centre_error_pct(5.0, 0.0)


# missing or garbled parameters
@pytest.mark.parametrize("path", [("passives", "r1"), ("core", "gm_plus"), ("surroundings", "after"), ("tone",),
                                  ("latch_instant_s",), ("bp_level_v",), ("compression",), ("latch_offset_v",)])
def test_missing_parameter_fails(path):
    data = ideal()
    target = data
    for key in path[:-1]:
        target = target[key]
    del target[path[-1]]
    with pytest.raises(ParameterError):
        Parameters(data)


def garble(data, kind):
    if kind == "text":
        data["passives"]["c1"] = "six picofarad"
    elif kind == "negative":
        data["passives"]["r2"] = -4.8e3
    elif kind == "nan":
        data["core"]["alpha"]["real"][3][5] = float("nan")
    elif kind == "short":
        data["core"]["gm_minus"]["imag"] = data["core"]["gm_minus"]["imag"][:10]
    elif kind == "codes":
        data["bp_level_v"] = data["bp_level_v"][:63]
    elif kind == "frequency":
        data["frequency_hz"] = data["frequency_hz"][::-1]
    elif kind == "ratio":
        data["compression"]["ratio"] = [1.0, 7.0]
    elif kind == "noise":
        data["noise"] = {"frequency_hz": TONE, "code": 10, "blocks": {"ota": [[1e-24, 2e-24], [2e-24, 1e-24]]}}
    return data


@pytest.mark.parametrize("kind", ["text", "negative", "nan", "short", "codes", "frequency", "ratio", "noise"])
def test_garbled_parameter_fails(kind):
    with pytest.raises(ParameterError):
        Parameters(garble(ideal(), kind))


def test_unreadable_file_fails(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(ideal())[:-40])
    with pytest.raises(ParameterError):
        load(path)


def test_file_round_trip(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(ideal()))
    assert load(path).passives == copy.deepcopy(ideal()["passives"])


def test_terms_bench_parameters_run_without_the_latch():
    r, c = 4.8e3, 6e-12
    gm_at_tone = (2 * math.pi * TONE) ** 2 * r * c * c
    data = ideal(gm=lambda code: gm_at_tone * (1 + 0.03 * (code - 20.4)), r1=r, r2=r, c1=c, c2=c, ca=1e-12)
    data["latch_instant_s"] = None
    data["latch_offset_v"] = None
    search = Search(Parameters(data))
    assert set(search.tone_terms()) >= {"harmonic", "compression", "swap"}
    with pytest.raises(ValueError):
        search.run()
