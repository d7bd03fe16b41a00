import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import frontend  # noqa: E402
from frontend import measure, ngspice  # noqa: E402

CODES = (0, 22, 63)
FIGURES = {"centre_mhz": "centre", "peak_mhz": "peak", "q": "q", "noise_pa": "noise"}


def main():
    folder = ngspice.work_folder("aid")
    worst = dict.fromkeys(FIGURES, 0.0)
    for code in CODES:
        aided = frontend.small_signal(folder, code, f"aided_{code}", noise=True)
        plain = frontend.small_signal(folder, code, f"plain_{code}", noise=True, aid=False)
        for name in FIGURES:
            change = 100 * (aided[name] / plain[name] - 1)
            print(f"{name}_{code} = {plain[name]:.6g}")
            if abs(change) > abs(worst[name]):
                worst[name] = change
    for name in FIGURES:
        print(f"{FIGURES[name]}_change_pct = {worst[name]:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, measure.MeasureError, OSError) as error:
        print(f"aid failed: {error}", file=sys.stderr)
        sys.exit(1)
