import pytest

from analysis.ngspice import SimulationError, figures, noise_densities, noise_split, read_table, run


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


def test_noise_split_adds_the_sources_of_a_kit_device():
    # a device total line with an extra part, as ngspice prints it where little of a device reaches the output
    log = NOISE_LOG.replace("onoise_total_n.xafe.xcore.xr1.nr1 = 3.0e-06", "onoise_total_n.xafe.xcore.xr1.nr1 = 6.0e-04")
    log = log.replace("nr1_body thermal noise = 3.0e-06\n", "nr1_body thermal noise = 1.8e-06\n"
                      "onoise_total_n.xafe.xcore.xr1.nr1_end 1 resistance thermal noise = 2.4e-06\n")
    devices, output, _ = noise_split(log)
    assert devices["xafe.xcore.xr1"] == pytest.approx(3.0e-06)
    with pytest.raises(SimulationError):
        noise_split(log.replace("onoise_total_n.xafe.xcore.xr1.nr1_end 1 resistance thermal noise = 2.4e-06\n", ""))


def test_noise_split_fails_on_a_lost_device_or_a_garbled_line():
    with pytest.raises(SimulationError):
        noise_split(NOISE_LOG.replace("onoise_total_n.xafe.xcore.xr1.nr1 = 3.0e-06\n", ""))
    with pytest.raises(SimulationError):
        noise_split(NOISE_LOG.replace("= 4.0e-06\n", "= 4.0e-0.6\n", 1))
    with pytest.raises(SimulationError):
        noise_split(NOISE_LOG.replace("onoise_total = 5.0e-06\n", ""))
    with pytest.raises(SimulationError):
        noise_split("")


HALTING_DECK = """halting transient
Vramp ramp 0 PWL(0 0 1u 1)
Rload ramp out 1k
Cload out 0 1p
.control
set wr_singlescale
set wr_vecnames
stop when v(out) > 0.5
tran 1n 2u
wrdata out.txt v(out)
{extra}
quit 0
.endc
.end
"""


def test_run_accepts_a_halt_only_where_the_deck_asks_for_one(tmp_path):
    log = run(HALTING_DECK.format(extra=""), tmp_path, "halt", halts=True)
    assert "condition met" in log
    last = read_table(tmp_path / "out.txt", ["time", "v(out)"])["time"][-1]
    assert 0.49e-6 < last < 0.52e-6
    with pytest.raises(SimulationError):
        run(HALTING_DECK.format(extra=""), tmp_path, "unasked")


def test_run_still_fails_on_an_error_in_a_halting_deck(tmp_path):
    with pytest.raises(SimulationError):
        run(HALTING_DECK.format(extra="let broken = missing_vector + 1"), tmp_path, "broken", halts=True)


SPOT_LOG = """Circuit: model core ports
inoise_spectrum = 1.0e-20
onoise_spectrum = 5.000000000000e+00
onoise_n.xcore.x71.nsg13_hv_nmos = 3.000000000000e+00
onoise_n.xcore.x71.nsg13_hv_nmos_idid = 2.900000000000e+00
onoise_n.xcore.x95.nr1 = 0.000000000000e+00
onoise_n.xcore.x95.nr1_body thermal noise = 0.000000000000e+00
onoise_r.xcore.x4.r1 = 1.0e-30
onoise_rcommon = 4.000000000000e+00
"""


def test_noise_densities_of_devices():
    devices, output = noise_densities(SPOT_LOG)
    assert output == 5.0
    assert devices == {"xcore.x71": 3.0, "xcore.x95": 0.0, "rcommon": 4.0}


def test_noise_densities_that_do_not_add_up_fail():
    with pytest.raises(SimulationError):
        noise_densities(SPOT_LOG.replace("onoise_rcommon = 4.0", "onoise_rcommon = 1.0"))
    with pytest.raises(SimulationError):
        noise_densities(SPOT_LOG.replace("onoise_rcommon = 4.000000000000e+00", "onoise_rcommon = -nan"))
    with pytest.raises(SimulationError):
        noise_densities(SPOT_LOG + "onoise_spectrum = 5.0\n")
    with pytest.raises(SimulationError):
        noise_densities("")


def test_figures_print_only_when_all_are_numbers(capsys):
    from analysis.ngspice import print_figures
    print_figures({"code": 23, "centre_mhz": 5.02779})
    assert capsys.readouterr().out == "code = 23\ncentre_mhz = 5.02779\n"
    with pytest.raises(SimulationError):
        print_figures({"code": 23, "centre_mhz": float("nan")})
    assert capsys.readouterr().out == ""
