import importlib.util
import json
import math
import sys
import time
from pathlib import Path

import numpy as np

# the project's root goes first, so that the model package and not a script answers to the name model
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.append(str(Path(__file__).resolve().parent))

import frontend  # noqa: E402
import model_latch  # noqa: E402
import timing  # noqa: E402
from analysis import measure, ngspice  # noqa: E402
from model.distortion import CoreCurves, Distortion, DistortionError, Table  # noqa: E402
from model.filter import B, V, Z  # noqa: E402
from model.parameters import ParameterError, Parameters  # noqa: E402
from model.search import Search  # noqa: E402

# benches/model.py shares its name with the model package, so it is loaded from its path
_spec = importlib.util.spec_from_file_location("model_bench", Path(__file__).with_name("model.py"))
blocks = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(blocks)

ECHO_HZ = frontend.ECHO_HZ
ECHOES_PP = (10e-6, 20e-6, 40e-6, 60e-6, 80e-6)
COMPARED_PP = 2 * frontend.ECHO_PEAK
# Sweeps of the port voltages against vcm, start, stop and step. bp swings about the echo over gm, 0.25 V peak
# for 80 uA peak-to-peak at fast_cold, lp about Q times that, and A sits near the notch. A swing that leaves a
# table stops the bench.
BP_SWEEP = (-0.5, 0.5, 0.005)
A_SWEEP = (-0.2, 0.2, 0.01)
B_SWEEP = (-0.6, 0.6, 0.01)
# The nonlinear part of the port currents at a 10 uA echo is a few nA, below what ngspice's default tolerances
# leave in a 50 uA current.
CURVE_OPTIONS = "option reltol=1e-7 abstol=1e-15 vntol=1e-9"
COLUMNS = ("va", "vb", "vz", "ia", "ib", "iz", "iv", "vx")
CURRENTS = ("ia", "ib", "iz", "iv")
STOP = (frontend.SETTLE_PERIODS + frontend.THD_PERIODS) / ECHO_HZ + 5e-9


class BenchError(RuntimeError):
    pass


def points(sweep):
    start, stop, step = sweep
    return np.linspace(start, stop, int(round((stop - start) / step)) + 1)



# curves of the core with its ports held
def curve_lines(name):
    # currents into the core, against the holding sources' own direction
    return ["let va = v(in) - v(vcm)", "let vb = v(lp) - v(vcm)", "let vz = v(bp) - v(vcm)",
            "let ia = -i(vport_a)", "let ib = -i(vport_b)", "let iz = -i(vport_z)", "let iv = -i(vport_v)",
            "let vx = v(hp) - v(vcm)",
            f"wrdata {name}.txt {' '.join(COLUMNS)}", blocks.RELEASE]


def read_curve(folder, name, count):
    table = blocks.read_rows(folder / f"{name}.txt", 1 + len(COLUMNS))
    if table.shape[0] != count:
        raise BenchError(f"{name}: {table.shape[0]} points where {count} were swept")
    return {column: table[:, 1 + k] for k, column in enumerate(COLUMNS)}


def held(deck, port):
    """The line of the source that holds a port of benches/model.py's core deck, and the level it holds."""
    lines = [line for line in deck.splitlines() if line.lower().startswith(f"vport_{port} ")]
    words = lines[0].split() if len(lines) == 1 else []
    if "DC" not in words[:-1]:
        raise BenchError(f"no DC level on a single source holding port {port}")
    return lines[0], float(words[words.index("DC") + 1])


def around(level, sweep):
    start, stop, step = sweep
    return f"{level + start:.6g} {level + stop:.6g} {step:.6g}"


def transfer_curves(folder, vdd, code):
    """The core's port currents against bp with A and B held, and against A and B with bp held."""
    levels = {port: held(blocks.core_deck(vdd, False, ""), port)[1] for port in ("a", "b", "z")}
    lines = [blocks.CONTROL_START, CURVE_OPTIONS, blocks.set_code(code, vdd),
             f"dc vport_z {around(levels['z'], BP_SWEEP)}"] + curve_lines("against_bp")
    # ngspice steps the first source fastest
    lines += [f"dc vport_a {around(levels['a'], A_SWEEP)} vport_b {around(levels['b'], B_SWEEP)}"]
    lines += curve_lines("against_a_b") + [".endc"]
    for name in ("against_bp", "against_a_b"):
        (folder / f"{name}.txt").unlink(missing_ok=True)
    ngspice.run(blocks.core_deck(vdd, False, "\n".join(lines)), folder, "curves", timeout=1800)

    bp = points(BP_SWEEP)
    along = read_curve(folder, "against_bp", bp.size)
    if not np.allclose(along["vz"], bp, rtol=0, atol=1e-9):
        raise BenchError("against_bp: bp does not follow its sweep")
    against_bp = [Table([bp], along[column], f"{column} against bp") for column in CURRENTS]

    a, b = points(A_SWEEP), points(B_SWEEP)
    across = read_curve(folder, "against_a_b", a.size * b.size)
    shape = (b.size, a.size)
    if not (np.allclose(across["va"].reshape(shape), a[None, :], rtol=0, atol=1e-9)
            and np.allclose(across["vb"].reshape(shape), b[:, None], rtol=0, atol=1e-9)):
        raise BenchError("against_a_b: A and B do not follow their grid")
    against_a_b = [Table([a, b], across[column].reshape(shape).T, f"{column} against A and B")
                   for column in CURRENTS]
    return CoreCurves(against_bp, against_a_b)


# The curves hold the ports still, and the dvcc's X follower loop has far more gain at DC than at 5 MHz to
# straighten its output stage. A sine on one port at the echo's swing shows what that leaves out.
def sine_drive(folder, vdd, code, port, amplitude, curves):
    """Harmonics 2 and 3 of the current into B for a sine on bp, or into Z for one on lp, in A, from a
    transient of the core and from the curves."""
    measured, node = {"z": ("b", B), "b": ("z", Z)}[port]
    period = 1 / ECHO_HZ
    body = "\n".join([blocks.CONTROL_START, CURVE_OPTIONS, blocks.set_code(code, vdd),
                      f"tran {period / 1000:.6g} {6 * period:.6g} 0 {period / 1000:.6g}",
                      f"let current = -i(vport_{measured})", f"wrdata sine_{port}.txt current", ".endc"])
    deck = blocks.core_deck(vdd, False, body)
    line, level = held(deck, port)
    words = line.split()
    deck = deck.replace(line, f"{' '.join(words[:3])} DC {level:.6g} SIN({level:.6g} {amplitude:.6g} {ECHO_HZ:.6g})")
    (folder / f"sine_{port}.txt").unlink(missing_ok=True)
    ngspice.run(deck, folder, f"sine_{port}", timeout=900)
    table = blocks.read_rows(folder / f"sine_{port}.txt", 2)
    t, current = timing.distinct({"time": table[:, 0], "current": table[:, 1]}).values()
    sine = measure.harmonics(t, current, ECHO_HZ, 4, 2 * period, count=3)[1:]

    t = np.arange(1025) / 1024 * period
    v = np.zeros((len(CURRENTS), t.size))
    v[{"z": Z, "b": B}[port]] = amplitude * np.sin(2 * math.pi * ECHO_HZ * t)
    curve = measure.harmonics(t, curves.residual(v)[node], ECHO_HZ, 1, 0, count=3)[1:]
    return sine, curve


# the transistors' echo at the calibrated state
def echo_deck(code, peak):
    """frontend.small_signal_deck's calibrated state in a transient, the echo starting at time zero."""
    text = frontend.bench(frontend.static_logic(code), ramp=False)
    delayed = f"SIN(0 {frontend.ECHO_PEAK} {frontend.ECHO_HZ} {frontend.ECHO_START})"
    if text.count(delayed) != 1:
        raise BenchError("the frontend bench's echo source has changed")
    text = text.replace(delayed, f"SIN(0 {peak:.6g} {ECHO_HZ:.6g} 0)")
    return f"""frontend echo at code {code}
{ngspice.header()}
{text}
* the latch's held and stored nodes, given DC paths as in the small-signal deck
Rheld xafe.reference vcm 1G
Rstored_p xafe.xlatch.sp xafe.xlatch.level 1G
Rstored_n xafe.xlatch.sn xafe.xlatch.level 1G
.options method=gear reltol=1e-3
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(bp) v(hp) v(vcm)
tran 0.1n {STOP:.6g} 0 0.5n
wrdata echo.txt v(bp) v(hp) v(vcm)
.endc
.end
"""


def echo(folder, code, peak):
    (folder / "echo.txt").unlink(missing_ok=True)
    ngspice.run(echo_deck(code, peak), folder, "echo", timeout=1800)
    table = ngspice.read_table(folder / "echo.txt", ["time", "v(bp)", "v(hp)", "v(vcm)"])
    t = table["time"]
    start = frontend.SETTLE_PERIODS / ECHO_HZ
    stop = start + frontend.THD_PERIODS / ECHO_HZ
    hp = table["v(hp)"] - table["v(vcm)"]
    return {"thd_pct": measure.thd_percent(t, table["v(bp)"], ECHO_HZ, frontend.THD_PERIODS, start),
            "echo_mvpp": measure.peak_to_peak(t, table["v(bp)"], start, stop) * 1e3,
            "ix_peak_ua": measure.peak_to_peak(t, hp, start, stop) / 2 / frontend.R2_NOMINAL * 1e6}


def label(peak_to_peak):
    return f"{peak_to_peak * 1e6:.0f}"


def main():
    began = time.monotonic()
    folder = ngspice.work_folder("model_thd")
    vdd = ngspice.corner_value("vdd", 3.3)
    vddd = ngspice.corner_value("vddd", 1.2)
    # the search needs the latch's instant and offset, so the block runs include the latch
    data = blocks.block_runs(folder, vdd, vddd, latch=True)
    (folder / "parameters.json").write_text(json.dumps(data))
    parameters = Parameters(data)
    code, _ = Search(parameters).run()
    figures = {"model_code": code, "block_runs_s": time.monotonic() - began}

    curves = transfer_curves(folder, vdd, code)
    tone = int(np.argmin(abs(parameters.frequency - ECHO_HZ)))
    figures["gm_curve_us"] = curves.conductance[B, 2] * -1e6
    figures["gm_block_us"] = abs(parameters.core["gm_plus"][code, tone]) * 1e6
    distortion = Distortion(parameters, curves, code)
    for peak_to_peak in ECHOES_PP:
        thd, swing = distortion.bandpass(peak_to_peak / 2, ECHO_HZ)
        figures[f"model_thd_{label(peak_to_peak)}_pct"] = thd
        figures[f"model_echo_{label(peak_to_peak)}_mvpp"] = swing * 1e3
    # each part of the curves alone, the bp curves mostly the ota and the A and B surface mostly the dvcc
    for part in CoreCurves.PARTS:
        thd, _ = distortion.bandpass(COMPARED_PP / 2, ECHO_HZ, parts=(part,))
        figures[f"model_thd_{label(COMPARED_PP)}_{part}_pct"] = thd

    # the same currents for a sine on bp and on lp at their swings for the compared echo
    fundamental = distortion.periodic(COMPARED_PP / 2, ECHO_HZ)[0]
    for port, node, block in (("z", Z, "ota"), ("b", B, "dvcc")):
        swing = abs(fundamental[node] - fundamental[V])
        sine, curve = sine_drive(folder, vdd, code, port, swing, curves)
        for n in (2, 3):
            figures[f"{block}_h{n}_sine_na"] = sine[n - 2] * 1e9
            figures[f"{block}_h{n}_curve_na"] = curve[n - 2] * 1e9

    started = time.monotonic()
    measured = echo(folder, code, COMPARED_PP / 2)
    figures["echo_transient_s"] = time.monotonic() - started
    compared = label(COMPARED_PP)
    figures[f"transistor_thd_{compared}_pct"] = measured["thd_pct"]
    figures[f"transistor_echo_{compared}_mvpp"] = measured["echo_mvpp"]
    figures[f"transistor_ix_{compared}_ua"] = measured["ix_peak_ua"]
    figures[f"thd_difference_{compared}_pct"] = figures[f"model_thd_{compared}_pct"] - measured["thd_pct"]
    figures["runtime_s"] = time.monotonic() - began
    ngspice.print_figures(figures)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, blocks.BenchError, model_latch.BenchError, timing.BenchError, ParameterError,
            DistortionError, ValueError, measure.MeasureError, ngspice.SimulationError, OSError) as error:
        print(f"model_thd bench failed: {error}", file=sys.stderr)
        sys.exit(1)
