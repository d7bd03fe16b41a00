import argparse
import copy
import math
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import parameters as model_parameters  # noqa: E402
from model.parameters import CODES, HARMONICS, ParameterError  # noqa: E402
from model.search import NOMINAL_CODE, Search  # noqa: E402

TONE_HZ = 5.0e6
DRAWS = 1000
SEED = 20
LIMITS_PCT = (4.0, 2.0)
# the sizes of the terms, in the order of the deviation vector
TERMS = (("bp_level", CODES), ("latch_offset", 1), ("latch_instant", 1), ("gm_ratio_real", CODES),
         ("gm_ratio_imag", CODES), ("gm_real", CODES), ("gm_imag", CODES), ("passives", 4), ("beta_ratio_real", CODES),
         ("beta_ratio_imag", CODES), ("tone", 4 * HARMONICS))
# bp's level and the latch offset are held in mV, the latch instant in ps and the tone in uA, the rest as
# logarithms, since the tone's 3rd and 5th harmonics lie near zero
UNITS = {"bp_level": 1e-3, "latch_offset": 1e-3, "latch_instant": 1e-12, "tone": 1e-6}
POLARITIES = ("positive", "negative")


class DrawError(ValueError):
    pass


def tone_index(parameters):
    index = int(np.argmin(abs(parameters.frequency - TONE_HZ)))
    if abs(parameters.frequency[index] / TONE_HZ - 1) > 0.05:
        raise DrawError(f"no frequency of the block runs lies within 5 % of {TONE_HZ / 1e6:g} MHz")
    return index


def passives(parameters):
    """R1, R2, C1 and C2 as the node equations hold them at the tone and code 22.

    The core's own admittance at each port is added to its element, since a sample's passives deck draws
    other resistors and capacitors than its core, and only the sum is the core's."""
    k = tone_index(parameters)
    omega = 2 * math.pi * parameters.frequency[k]
    core = parameters.core
    p = parameters.passives
    r1 = 1 / (1 / p["r1"] + core["y_a"][NOMINAL_CODE, k].real)
    # alpha holds the core's R2 against the passives' r2, so r2 / alpha is the core's R2 over its current gain
    r2 = p["r2"] / abs(core["alpha"][NOMINAL_CODE, k])
    c1 = p["c1"] + core["y_b"][NOMINAL_CODE, k].imag / omega
    shorted = p["rz"] * p["switch"] / (p["rz"] + p["switch"])
    branch = 1j * omega * p["c2"] / (1 + 1j * omega * p["c2"] * shorted)
    c2 = (branch + core["y_z"][NOMINAL_CODE, k]).imag / omega
    if not (r1 > 0 and r2 > 0 and c1 > 0 and c2 > 0):
        raise DrawError(f"{parameters.corner}: a passive reads negative at the tone")
    return np.array([r1, r2, c1, c2])


def terms(parameters):
    """The terms of one parameter set that move the search, as one vector in the order of TERMS."""
    k = tone_index(parameters)
    gm_plus = parameters.core["gm_plus"][:, k]
    gm_minus = parameters.core["gm_minus"][:, k]
    if np.any(gm_plus == 0) or np.any(gm_minus == 0):
        raise DrawError(f"{parameters.corner}: a transconductance is zero at the tone")
    ratio = np.log(gm_minus / gm_plus)
    beta = np.log(parameters.core["beta2"][:, k] / parameters.core["beta1"][:, k])
    level = parameters.bp_level - parameters.bp_level[NOMINAL_CODE]
    parts = {
        "bp_level": level / UNITS["bp_level"],
        "latch_offset": [parameters.latch_offset / UNITS["latch_offset"]],
        "latch_instant": [parameters.latch_instant / UNITS["latch_instant"]],
        "gm_ratio_real": ratio.real,
        "gm_ratio_imag": ratio.imag,
        "gm_real": np.log(gm_plus).real,
        "gm_imag": np.log(gm_plus).imag,
        "passives": np.log(passives(parameters)),
        "beta_ratio_real": beta.real,
        "beta_ratio_imag": beta.imag,
        "tone": np.concatenate([np.concatenate([parameters.tone[polarity].real, parameters.tone[polarity].imag])
                                for polarity in POLARITIES]) / UNITS["tone"],
    }
    return np.concatenate([np.asarray(parts[name], dtype=float) for name, _ in TERMS])


def split(vector):
    vector = np.asarray(vector, dtype=float)
    if vector.shape != (sum(size for _, size in TERMS),):
        raise DrawError(f"a deviation of {vector.shape} where {sum(size for _, size in TERMS)} terms are held")
    parts = {}
    start = 0
    for name, size in TERMS:
        parts[name] = vector[start:start + size]
        start += size
    return parts


def fit(samples):
    """Mean and covariance of the rows of samples."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 2 or samples.shape[0] < 3:
        raise DrawError("the fit needs at least three samples of one vector")
    if not np.all(np.isfinite(samples)):
        raise DrawError("a sample holds a nan or an infinity")
    return samples.mean(axis=0), np.cov(samples, rowvar=False, ddof=1)


def draw(mean, covariance, count, seed):
    """Rows drawn from the normal distribution of mean and covariance, fixed by seed.

    With fewer samples than terms the covariance is singular, so it is factored through its eigenvalues
    rather than by Cholesky, on the correlation matrix so that small terms keep their own scale."""
    mean = np.asarray(mean, dtype=float)
    covariance = np.atleast_2d(np.asarray(covariance, dtype=float))
    if covariance.shape != (mean.size, mean.size):
        raise DrawError("mean and covariance do not match")
    if not np.allclose(covariance, covariance.T, rtol=1e-9, atol=0):
        raise DrawError("the covariance is not symmetric")
    sigma = np.sqrt(np.clip(np.diag(covariance), 0, None))
    scale = np.where(sigma > 0, sigma, 1.0)
    correlation = covariance / np.outer(scale, scale)
    values, vectors = np.linalg.eigh(correlation)
    if values.min() < -1e-8 * max(values.max(), 1.0):
        raise DrawError(f"the covariance is not positive semidefinite (eigenvalue {values.min():.3g})")
    factor = (vectors * np.sqrt(np.clip(values, 0, None))) * scale[:, None]
    rng = np.random.default_rng(seed)
    return mean + rng.standard_normal((count, mean.size)) @ factor.T


def apply(nominal, deviation):
    """A copy of the nominal parameters with one deviation in the terms added."""
    parts = split(deviation)
    moved = copy.copy(nominal)
    moved.bp_level = nominal.bp_level + parts["bp_level"] * UNITS["bp_level"]
    moved.latch_offset = nominal.latch_offset + parts["latch_offset"][0] * UNITS["latch_offset"]
    moved.latch_instant = nominal.latch_instant + parts["latch_instant"][0] * UNITS["latch_instant"]
    gm = np.exp(parts["gm_real"] + 1j * parts["gm_imag"])[:, None]
    ratio = np.exp(parts["gm_ratio_real"] + 1j * parts["gm_ratio_imag"])[:, None]
    moved.core = dict(nominal.core)
    moved.core["gm_plus"] = nominal.core["gm_plus"] * gm
    moved.core["gm_minus"] = nominal.core["gm_minus"] * gm * ratio
    beta = np.exp(parts["beta_ratio_real"] + 1j * parts["beta_ratio_imag"])[:, None]
    moved.core["beta2"] = nominal.core["beta2"] * beta
    tone = parts["tone"].reshape(len(POLARITIES), 2, HARMONICS) * UNITS["tone"]
    moved.tone = {polarity: nominal.tone[polarity] + tone[k, 0] + 1j * tone[k, 1]
                  for k, polarity in enumerate(POLARITIES)}
    # each element is moved so that its part of the node equations takes the deviation, and the rest stays
    r1, _, c1, c2 = passives(nominal)
    factor = np.exp(parts["passives"])
    moved.passives = dict(nominal.passives)
    moved.passives["r1"] = 1 / (1 / nominal.passives["r1"] + (1 / factor[0] - 1) / r1)
    moved.passives["r2"] = nominal.passives["r2"] * factor[1]
    moved.passives["c1"] = nominal.passives["c1"] + c1 * (factor[2] - 1)
    moved.passives["c2"] = nominal.passives["c2"] + c2 * (factor[3] - 1)
    return moved


def load_samples(paths):
    """Parameter sets of the mismatch samples; every file must load, and all must share one corner and grid."""
    if not paths:
        raise DrawError("no parameter files of samples")
    samples = []
    for path in paths:
        if not Path(path).is_file():
            raise DrawError(f"no parameter file {path}")
        samples.append(model_parameters.load(path))
    for sample in samples[1:]:
        if sample.corner != samples[0].corner:
            raise DrawError(f"samples of corners {samples[0].corner} and {sample.corner}")
        if sample.frequency.shape != samples[0].frequency.shape or not np.allclose(sample.frequency,
                                                                                    samples[0].frequency):
            raise DrawError("the samples' block runs use different frequency grids")
    return samples


def calibrated_centre(parameters):
    search = Search(parameters)
    code, _ = search.run()
    return code, search.filter.response(code, "after")["centre"]


def statistics(centres, target=TONE_HZ):
    centres = np.asarray(centres, dtype=float)
    error = 100 * abs(centres / target - 1)
    figures = {
        "centre_mean_mhz": centres.mean() / 1e6,
        "centre_sigma_mhz": centres.std(ddof=1) / 1e6,
        "centre_min_mhz": centres.min() / 1e6,
        "centre_max_mhz": centres.max() / 1e6,
    }
    figures["centre_sigma_pct"] = 100 * centres.std(ddof=1) / target
    for limit in LIMITS_PCT:
        figures[f"outside_{limit:g}_pct_share"] = 100 * float(np.mean(error > limit))
    return figures


def main(arguments):
    parser = argparse.ArgumentParser(description="calibrated centre of the model over drawn mismatch")
    parser.add_argument("nominal", help="parameter file of the corner without mismatch")
    parser.add_argument("samples", nargs="+", help="parameter files of the mismatch samples")
    parser.add_argument("--draws", type=int, default=DRAWS)
    parser.add_argument("--seed", type=int, default=SEED)
    options = parser.parse_args(arguments)
    began = time.monotonic()

    if not Path(options.nominal).is_file():
        raise DrawError(f"no parameter file {options.nominal}")
    nominal = model_parameters.load(options.nominal)
    samples = load_samples(options.samples)
    if samples[0].corner != nominal.corner or not np.allclose(samples[0].frequency, nominal.frequency):
        raise DrawError("the nominal file and the samples differ in corner or frequency grid")
    vectors = np.array([terms(sample) for sample in samples])
    mean, covariance = fit(vectors)
    deviations = draw(np.zeros_like(mean), covariance, options.draws, options.seed)

    figures = {"samples": len(samples), "draws": options.draws, "seed": options.seed}
    code, centre = calibrated_centre(nominal)
    figures["nominal_code"] = code
    figures["nominal_centre_mhz"] = centre / 1e6
    # each sample's own parameter file, for the spread that the draws should reproduce
    own = [calibrated_centre(sample) for sample in samples]
    figures.update({f"sample_{name}": value for name, value in statistics([c for _, c in own]).items()})
    figures["sample_code_min"] = min(c for c, _ in own)
    figures["sample_code_max"] = max(c for c, _ in own)

    # Each sample's terms on the nominal file against its own file show what the terms leave out. A search
    # that ends near a balance can end a code away on a small difference, so the centre at code 22 is
    # compared as well.
    base = terms(nominal)
    replays = [apply(nominal, vector - base) for vector in vectors]
    replayed = [calibrated_centre(replay) for replay in replays]
    differences = [100 * (moved / centre - 1) for (_, moved), (_, centre) in zip(replayed, own)]
    figures["replay_error_max_pct"] = max(differences, key=abs)
    figures["replay_code_differences"] = sum(moved != code for (moved, _), (code, _) in zip(replayed, own))
    fixed = [100 * (Search(replay).filter.centre(NOMINAL_CODE, "after")
                    / Search(sample).filter.centre(NOMINAL_CODE, "after") - 1)
             for replay, sample in zip(replays, samples)]
    figures["replay_code_22_error_max_pct"] = max(fixed, key=abs)

    results = [calibrated_centre(apply(nominal, deviation)) for deviation in deviations]
    centres = [centre for _, centre in results]
    figures.update(statistics(centres))
    figures["code_min"] = min(code for code, _ in results)
    figures["code_max"] = max(code for code, _ in results)
    figures["runtime_s"] = time.monotonic() - began
    for name, value in figures.items():
        if not math.isfinite(float(value)):
            raise DrawError(f"{name} is not a number")
        print(f"{name} = {float(value):.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (DrawError, ParameterError, ValueError, OSError) as error:
        print(f"mismatch draws failed: {error}", file=sys.stderr)
        sys.exit(1)
