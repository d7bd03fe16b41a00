import pytest

from analysis.ngspice import SimulationError, figures, read_table


def test_figures_reads_named_lines():
    log = "noise\ncentre_mhz = 5.012\n q = 1.08e+00 \nother = 3\n"
    assert figures(log, ["centre_mhz", "q"]) == {"centre_mhz": 5.012, "q": 1.08}


def test_figures_fails_on_missing_garbled_or_repeated():
    with pytest.raises(SimulationError):
        figures("centre_mhz = 5.0\n", ["centre_mhz", "q"])
    with pytest.raises(SimulationError):
        figures("q = 1.0.3\n", ["q"])
    with pytest.raises(SimulationError):
        figures("q = 1\nq = 2\n", ["q"])


def test_read_table(tmp_path):
    path = tmp_path / "data.txt"
    path.write_text(" time v(bp) v(in)\n 0 1.8 1.8\n 1e-9 1.81 1.79\n 2e-9 1.82 1.78\n")
    table = read_table(path, ["time", "v(bp)"])
    assert list(table["v(bp)"]) == [1.8, 1.81, 1.82]
    with pytest.raises(SimulationError):
        read_table(path, ["v(lp)"])
    path.write_text(" time v(bp)\n 0 1.8\n 1e-9 x\n 2e-9 1.8\n")
    with pytest.raises(SimulationError):
        read_table(path, ["time"])
    with pytest.raises(SimulationError):
        read_table(tmp_path / "none.txt", ["time"])
