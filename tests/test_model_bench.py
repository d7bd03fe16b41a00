import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("model_bench", ROOT / "benches/model.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)


def test_cross_spectrum_from_sums():
    # two ports fed by one source with gains 1 and -2, and an own part at b
    source, own = 3e-24, 1e-24
    values = {"a": source, "b": 4 * source + own, "ab": (1 - 2) ** 2 * source + own}
    matrix = np.array(bench.cross_spectra({"ota": values}, ("a", "b"))["ota"])
    assert matrix[0, 0] == pytest.approx(source)
    assert matrix[1, 1] == pytest.approx(4 * source + own)
    assert matrix[0, 1] == pytest.approx(-2 * source)
    assert matrix[1, 0] == matrix[0, 1]
    assert np.all(matrix[2] == 0)


def test_sense_lines_add_port_currents():
    lines = bench.sense_lines({"ab": ("a", "b")}).splitlines()
    assert lines == ["Esense_ab_0 sense_ab_0 0 in in_held 1", "Esense_ab_1 sense_ab sense_ab_0 lp lp_held 1"]


def test_ports_held_through_sense():
    deck = "Vport_a in 0 DC 1.8 AC 0\nVport_z bp 0 DC 1.8 AC 0\n"
    held = bench.held_through_sense(deck, ("a", "z"))
    assert "Rsense_a in_held in 1 noisy=0" in held and "Vport_z bp_held 0 DC 1.8 AC 1" in held
    with pytest.raises(bench.BenchError):
        bench.held_through_sense(deck, ("b",))


def test_rows_of_appended_files(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("frequency real(i(vport_a))\n1e6 2.0\n2e6 3.0\nfrequency real(i(vport_a))\n1e6 4.0\n")
    assert bench.read_rows(path, 2).tolist() == [[1e6, 2.0], [2e6, 3.0], [1e6, 4.0]]
    path.write_text("1e6 2.0 7\n")
    with pytest.raises(bench.BenchError):
        bench.read_rows(path, 2)
    path.write_text("1e6 two\n")
    with pytest.raises(bench.BenchError):
        bench.read_rows(path, 2)


def test_core_admittance_signs():
    # a table of one code, one frequency: ngspice's source currents flow out of the core
    codes = [0]
    tables = {}
    for j, port in enumerate(bench.PORTS):
        currents = np.zeros(4, dtype=complex)
        currents[j] = -1e-3
        row = [5e6] + list(currents.real) + list(currents.imag) + [0.5, 0.0]
        tables[port] = np.array([row])
    frequency, y, gain = bench.split_core(tables, codes)
    assert frequency.tolist() == [5e6]
    assert np.allclose(y[0, 0], np.eye(4) * 1e-3)
    assert np.allclose(gain[0, 0], 0.5)


def test_named_entries_rebuild_the_measured_matrix():
    frequency = np.array([5e6])
    rng = np.random.default_rng(7)
    y = (rng.normal(size=(1, 1, 4, 4)) + 1j * rng.normal(size=(1, 1, 4, 4))) * 1e-4
    gain = np.array([[[0.99 - 0.03j, -0.98 + 0.02j, 0.0, 0.0]]])
    passives = {"r1": 4.8e3, "r2": 4.7e3, "c1": 6e-12}
    y_c2 = np.array([2j * math.pi * 5e6 * 6e-12])
    entries = bench.core_parameters(frequency, y, gain, passives, y_c2)
    s = 2j * math.pi * 5e6
    g1, c1 = 1 / passives["r1"], s * passives["c1"]
    rebuilt = np.array([
        [g1 + entries["y_a"], entries["y_ab"], entries["gm_minus"], -g1 + entries["y_av"]],
        [entries["y_ba"], c1 + entries["y_b"], -entries["gm_plus"], -c1 + entries["y_bv"]],
        [-entries["alpha"] * entries["beta1"] / passives["r2"],
         entries["alpha"] * entries["beta2"] / passives["r2"] + entries["y_zb"], y_c2 + entries["y_z"],
         -y_c2 + entries["y_zv"]],
        [-g1 + entries["y_va"], -c1 + entries["y_vb"], -y_c2 + entries["y_vz"],
         g1 + c1 + y_c2 + entries["y_vv"]],
    ])[..., 0, 0]
    assert np.allclose(rebuilt, y[0, 0])


def test_switch_resistance_of_a_known_branch():
    frequency = np.array([4e6, 5e6, 6e6])
    s = 2j * math.pi * frequency
    passives = {"c2": 6e-12, "rz": 1.1e3}
    switch = 40.0
    parallel = passives["rz"] * switch / (passives["rz"] + switch)
    shorted = s * passives["c2"] / (1 + s * passives["c2"] * parallel)
    opened = s * passives["c2"] / (1 + s * passives["c2"] * passives["rz"])
    assert bench.switch_resistance(frequency, shorted + 1e-6, opened + 1e-6, passives) == pytest.approx(switch)


def test_passives_found_in_the_core():
    lines = bench.core_passives.lines().splitlines()
    assert sum(line.startswith("Xr1_") for line in lines) == 4
    assert sum(line.startswith("Xr2_") for line in lines) == 4
    assert sum(line.startswith("Xrz_") for line in lines) == 1
    assert any(line.startswith("Xc1_0 c1_top vcm cap_cmim") for line in lines)


def test_surroundings_leave_out_the_core():
    text = bench.surroundings_subcircuit()
    assert ".subckt surroundings" in text and ".ends surroundings" in text
    assert not any(line.split()[:1] == ["Xcore"] for line in text.splitlines())


def test_noise_control_asks_for_one_point_with_its_devices():
    control = bench.noise_control("ab", 1313e3)
    assert "noise v(sense_ab) vport_a lin 1 1313000 1313000 1\nsetplot noise1\nprint all\n.endc" in control


def test_noise_spectra_in_amperes_squared_per_hertz():
    logs = {"a": "onoise_spectrum = 5.0e-12\nonoise_n.xcore.x1.nsg13_hv_nmos = 3.0e-12\nonoise_rcommon = 4.0e-12\n"}
    blocks = {"xcore.x1": "ota", "rcommon": "bench"}
    spectra = bench.noise_spectra(logs.__getitem__, ["a"], blocks.__getitem__)
    assert spectra["ota"]["a"] == pytest.approx(9e-24)
    assert spectra["bench"]["a"] == pytest.approx(16e-24)
