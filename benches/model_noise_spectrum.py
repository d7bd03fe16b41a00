import csv
import importlib.util
import json
import sys
import time
from pathlib import Path

import numpy as np

# the project's root goes first, so that the model package and not the model bench answers to the name model
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.append(str(Path(__file__).resolve().parent))

import frontend  # noqa: E402
import timing  # noqa: E402
from analysis import measure, ngspice  # noqa: E402
from model import noise as model_noise  # noqa: E402
from model.parameters import ParameterError, Parameters  # noqa: E402
from model.search import Search  # noqa: E402

SPEC = importlib.util.spec_from_file_location("model_bench", Path(__file__).resolve().parent / "model.py")
model_bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(model_bench)
BenchError = model_bench.BenchError

LOWEST_HZ = 1e6
HIGHEST_HZ = 20e6
POINTS = 12
# The transistors' sweep runs a little past 20 MHz, since a decade sweep from 1 MHz stops at 19.95 MHz.
SWEEP_POINTS_PER_DECADE = 100
SWEEP_STOP_HZ = 21e6
SPECTRUM_FILE = "spectrum.txt"


def frequencies(count=POINTS, lowest=LOWEST_HZ, highest=HIGHEST_HZ):
    """Logarithmically spaced frequencies, each rounded to a whole kHz."""
    return [1e3 * round(value / 1e3) for value in np.geomspace(lowest, highest, count)]


def name_of(frequency):
    return f"{round(frequency / 1e3)}khz"


def spectrum_deck(code):
    """The calibrated small-signal deck with its noise command widened to a sweep over 1 to 21 MHz."""
    deck = frontend.small_signal_deck(code, noise=True)
    narrow = (f"noise v(bp) Iecho lin 3 {frontend.NOISE_BAND[0]} {frontend.NOISE_BAND[1]} 1\n"
              "setplot noise2\nprint all")
    if deck.count(narrow) != 1:
        raise BenchError("the calibrated deck's noise command is not where it was")
    sweep = (f"noise v(bp) Iecho dec {SWEEP_POINTS_PER_DECADE} {LOWEST_HZ:g} {SWEEP_STOP_HZ:g}\n"
             f"setplot noise1\nwrdata {SPECTRUM_FILE} inoise_spectrum onoise_spectrum")
    return deck.replace(narrow, sweep)


def density_at(wanted, frequency, density):
    """A density spectrum at the wanted frequencies, linear between the sweep's points on log scales."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.size < 2 or frequency.shape != density.shape:
        raise BenchError("the noise sweep needs two equal columns of at least two points")
    if np.any(np.diff(frequency) <= 0) or not np.all(density > 0) or not np.all(np.isfinite(density)):
        raise BenchError("the noise sweep needs rising frequencies and positive densities")
    wanted = np.asarray(wanted, dtype=float)
    if wanted.min() < frequency[0] * (1 - 1e-9) or wanted.max() > frequency[-1] * (1 + 1e-9):
        raise BenchError(f"a frequency lies outside the sweep, {frequency[0]:g} to {frequency[-1]:g} Hz")
    return np.exp(np.interp(np.log(wanted), np.log(frequency), np.log(density)))


def differences_pct(model, transistors):
    """The model's density against the transistors', in % of the transistors', with its sign."""
    model = np.asarray(model, dtype=float)
    transistors = np.asarray(transistors, dtype=float)
    if model.shape != transistors.shape or not np.all(transistors > 0) or not np.all(model > 0):
        raise ValueError("needs two equal lists of positive densities")
    return 100 * (model / transistors - 1)


def largest(differences):
    """Index of the difference of largest magnitude."""
    return int(np.argmax(np.abs(differences)))


def spectrum_rows(points, model, transistors, blocks):
    """Rows of the spectra in pA/rtHz, the model's split by block after its total."""
    names = sorted(blocks[0])
    if any(sorted(split) != names for split in blocks):
        raise BenchError("the model's blocks differ between frequencies")
    differences = differences_pct(model, transistors)
    header = ["frequency_hz", "model_pa", "transistor_pa", "difference_pct"] + [f"model_{name}_pa" for name in names]
    rows = [header]
    for k, frequency in enumerate(points):
        rows.append([f"{frequency:.6g}", f"{model[k]:.6g}", f"{transistors[k]:.6g}", f"{differences[k]:.4f}"]
                    + [f"{blocks[k][name]:.6g}" for name in names])
    return rows


def transistor_spectrum(folder, code, points):
    ngspice.run(spectrum_deck(code), folder, "spectrum", timeout=1800)
    table = ngspice.read_table(folder / SPECTRUM_FILE, ["frequency", "inoise_spectrum"])
    return density_at(points, table["frequency"], table["inoise_spectrum"]) * 1e12


# The model bench integrates each block's noise over three points of a narrow band, where ngspice fits a power
# law between points. On a source at rounding level, such as the extracted core's shorted dummy capacitor units
# and resistor bars, that fit overflows to nan and voids the deck's totals, as it did at 1.724 and 8.835 MHz.
# One point leaves ngspice nothing to fit, and its densities match the band's within 1e-6.
def model_spectrum(folder, vdd, vddd, data, code, points):
    totals, splits = [], []
    for frequency in points:
        # each point's noise decks in a folder of their own, since their names repeat
        place = folder / f"noise_{name_of(frequency)}"
        place.mkdir(exist_ok=True)
        data["noise"] = model_bench.noise_runs(place, vdd, vddd, code, frequency)
        (place / "noise.json").write_text(json.dumps(data["noise"]))
        total, blocks = model_noise.input_referred(Parameters(data))
        totals.append(total * 1e12)
        splits.append({name: value * 1e12 for name, value in blocks.items()})
    return totals, splits


def main(arguments):
    began = time.monotonic()
    if arguments:
        raise BenchError(f"unknown arguments {arguments}")
    folder = ngspice.work_folder("model_noise_spectrum")
    vdd = ngspice.corner_value("vdd", 3.3)
    vddd = ngspice.corner_value("vddd", 1.2)
    data = model_bench.block_runs(folder, vdd, vddd)
    (folder / "parameters.json").write_text(json.dumps(data))
    code, _ = Search(Parameters(data)).run()
    points = frequencies()

    model, blocks = model_spectrum(folder, vdd, vddd, data, code, points)
    transistors = transistor_spectrum(folder, code, points)
    differences = differences_pct(model, transistors)

    rows = spectrum_rows(points, model, transistors, blocks)
    with open(folder / "noise_spectrum.csv", "w", newline="") as handle:
        csv.writer(handle).writerows(rows)

    figures = {"code": code}
    for k, frequency in enumerate(points):
        figures[f"model_{name_of(frequency)}_pa"] = model[k]
        figures[f"transistor_{name_of(frequency)}_pa"] = transistors[k]
        figures[f"difference_{name_of(frequency)}_pct"] = differences[k]
    worst = largest(differences)
    figures["largest_difference_pct"] = abs(differences[worst])
    figures["largest_difference_mhz"] = points[worst] / 1e6
    figures["runtime_s"] = time.monotonic() - began
    ngspice.print_figures(figures)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (BenchError, ParameterError, ValueError, timing.BenchError, measure.MeasureError,
            ngspice.SimulationError, OSError) as error:
        print(f"model noise spectrum bench failed: {error}", file=sys.stderr)
        sys.exit(1)
