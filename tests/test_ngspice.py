import pytest

from analysis.ngspice import SimulationError, figures, noise_split, read_table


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


NOISE_LOG = """No. of Data Rows : 1
inoise_total = 2.0e-09
inoise_total_n.xafe.xcore.xr1.nr1 = 1.0e-12
onoise_total = 5.0e-06
onoise_total_n.xafe.xcore.xr1.nr1 = 3.0e-06
onoise_total_n.xafe.xcore.xr1.nr1_body thermal noise = 3.0e-06
onoise_total_n.xafe.xcore.xconveyor.xsink_z.nsg13_hv_nmos = 4.0e-06
onoise_total_n.xafe.xcore.xconveyor.xsink_z.nsg13_hv_nmos_idid = 4.0e-06
onoise_total_rtransducer = 1.0e-09
onoise_total_rtransducer_thermal = 1.0e-09
"""


def test_noise_split_reads_each_device_once():
    devices, output, total = noise_split(NOISE_LOG)
    assert devices == {"xafe.xcore.xr1": 3.0e-06, "xafe.xcore.xconveyor.xsink_z": 4.0e-06, "rtransducer": 1.0e-09}
    assert (output, total) == (5.0e-06, 2.0e-09)


def test_noise_split_fails_on_a_lost_device_or_a_garbled_line():
    with pytest.raises(SimulationError):
        noise_split(NOISE_LOG.replace("onoise_total_n.xafe.xcore.xr1.nr1 = 3.0e-06\n", ""))
    with pytest.raises(SimulationError):
        noise_split(NOISE_LOG.replace("= 4.0e-06\n", "= 4.0e-0.6\n", 1))
    with pytest.raises(SimulationError):
        noise_split(NOISE_LOG.replace("onoise_total = 5.0e-06\n", ""))
    with pytest.raises(SimulationError):
        noise_split("")
