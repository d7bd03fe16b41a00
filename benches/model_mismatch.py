import importlib.util
import json
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.append(str(ROOT / "benches"))

import model_latch  # noqa: E402
import timing  # noqa: E402
from analysis import measure, ngspice  # noqa: E402
from model.parameters import ParameterError, Parameters  # noqa: E402
from model.search import NOMINAL_CODE  # noqa: E402

# benches/model.py would answer to the model package's name, so it is loaded under a name of its own
SPEC = importlib.util.spec_from_file_location("model_bench", ROOT / "benches/model.py")
model_bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(model_bench)

PARAMETER_FILE = "parameters.json"


def main():
    began = time.monotonic()
    folder = ngspice.work_folder("model_mismatch")
    vdd = ngspice.corner_value("vdd", 3.3)
    vddd = ngspice.corner_value("vddd", 1.2)
    data = model_bench.block_runs(folder, vdd, vddd, latch=True)
    parameters = Parameters(data)
    (folder / PARAMETER_FILE).write_text(json.dumps(data))

    k = int(np.argmin(abs(parameters.frequency - model_bench.TONE_HZ)))
    figures = {
        "latch_offset_mv": parameters.latch_offset * 1e3,
        "latch_instant_ns": parameters.latch_instant * 1e9,
        "bp_level_0_mv": (parameters.bp_level[0] - parameters.bp_level[NOMINAL_CODE]) * 1e3,
        "bp_level_63_mv": (parameters.bp_level[-1] - parameters.bp_level[NOMINAL_CODE]) * 1e3,
        "gm22_us": abs(parameters.core["gm_plus"][NOMINAL_CODE, k]) * 1e6,
        "gm_ratio_22": abs(parameters.core["gm_minus"][NOMINAL_CODE, k] / parameters.core["gm_plus"][NOMINAL_CODE, k]),
        "r1_over_r2": parameters.passives["r1"] / parameters.passives["r2"],
        "c1_over_c2": parameters.passives["c1"] / parameters.passives["c2"],
        "runtime_s": time.monotonic() - began,
    }
    ngspice.print_figures(figures)
    print(f"parameter_file = {folder / PARAMETER_FILE}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (model_bench.BenchError, model_latch.BenchError, ParameterError, ValueError, timing.BenchError,
            measure.MeasureError, ngspice.SimulationError, OSError) as error:
        print(f"model mismatch bench failed: {error}", file=sys.stderr)
        sys.exit(1)
