import json
import math
from pathlib import Path

import numpy as np


class ParameterError(ValueError):
    pass


CODES = 64
HARMONICS = 9
STATES = ("search", "after")
PASSIVES = ("r1", "r2", "rz", "c1", "c2", "switch")
# entries of the core's admittance with its ports A, B, Z and vcm held, each against code and frequency
CORE = ("gm_plus", "gm_minus", "alpha", "beta1", "beta2", "y_a", "y_b", "y_z", "y_ab", "y_ba", "y_zb",
        "y_av", "y_bv", "y_zv", "y_va", "y_vb", "y_vz", "y_vv")
# entries of the admittance that the rest of the front end and the bench add at A, Z and vcm
SURROUNDINGS = ("y_aa", "y_az", "y_av", "y_za", "y_zz", "y_zv", "y_va", "y_vz", "y_vv")
NOISE_PORTS = ("a", "b", "z", "v")


def _complex(entry, shape, name):
    try:
        real = np.asarray(entry["real"], dtype=float)
        imag = np.asarray(entry["imag"], dtype=float)
    except (KeyError, TypeError, ValueError) as error:
        raise ParameterError(f"{name}: needs real and imag arrays of numbers ({error})") from error
    if real.shape != shape or imag.shape != shape:
        raise ParameterError(f"{name}: shape {real.shape} and {imag.shape}, expected {shape}")
    value = real + 1j * imag
    if not np.all(np.isfinite(value)):
        raise ParameterError(f"{name}: holds a nan or an infinity")
    return value


def _number(entry, name, positive=True):
    try:
        value = float(entry)
    except (TypeError, ValueError) as error:
        raise ParameterError(f"{name}: not a number") from error
    if not math.isfinite(value) or (positive and not value > 0):
        raise ParameterError(f"{name}: {value} is not a positive finite number")
    return value


def _section(data, name):
    if not isinstance(data, dict) or name not in data:
        raise ParameterError(f"missing section {name}")
    return data[name]


def encode(value):
    value = np.asarray(value)
    return {"real": np.real(value).tolist(), "imag": np.imag(value).tolist()}


class Parameters:
    """Block-run results of one corner, checked for completeness and shape."""

    def __init__(self, data):
        self.corner = str(_section(data, "corner"))
        frequency = np.asarray(_section(data, "frequency_hz"), dtype=float)
        if frequency.ndim != 1 or frequency.size < 10 or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
            raise ParameterError("frequency_hz: needs at least 10 rising positive frequencies")
        self.frequency = frequency
        shape = (CODES, frequency.size)

        passives = _section(data, "passives")
        self.passives = {name: _number(_section(passives, name), f"passives.{name}") for name in PASSIVES}

        core = _section(data, "core")
        self.core = {name: _complex(_section(core, name), shape, f"core.{name}") for name in CORE}

        surroundings = _section(data, "surroundings")
        self.surroundings = {}
        for state in STATES:
            block = _section(surroundings, state)
            self.surroundings[state] = {name: _complex(_section(block, name), frequency.shape,
                                                       f"surroundings.{state}.{name}") for name in SURROUNDINGS}

        tone = _section(data, "tone")
        self.tone_hz = _number(_section(tone, "frequency_hz"), "tone.frequency_hz")
        self.tone = {polarity: _complex(_section(tone, polarity), (HARMONICS,), f"tone.{polarity}")
                     for polarity in ("positive", "negative")}
        # the latch's instant and offset are left out of the terms bench's short block runs
        self.latch_instant = self._optional(data, "latch_instant_s")

        compression = _section(data, "compression")
        codes = np.asarray(_section(compression, "codes"), dtype=float)
        ratio = np.asarray(_section(compression, "ratio"), dtype=float)
        if codes.ndim != 1 or codes.size < 2 or ratio.shape != codes.shape or np.any(np.diff(codes) <= 0):
            raise ParameterError("compression: needs rising codes and one ratio each")
        if not np.all((ratio > 0.5) & (ratio < 1.5)):
            raise ParameterError("compression: a ratio lies outside 0.5 to 1.5")
        self.compression_codes, self.compression_ratio = codes, ratio

        level = np.asarray(_section(data, "bp_level_v"), dtype=float)
        if level.shape != (CODES,) or not np.all(np.isfinite(level)):
            raise ParameterError("bp_level_v: needs 64 finite levels")
        self.bp_level = level
        self.latch_offset = self._optional(data, "latch_offset_v")

        noise = data.get("noise")
        self.noise = None if noise is None else self._noise(noise)

    @staticmethod
    def _optional(data, name):
        if name not in data:
            raise ParameterError(f"missing section {name}")
        return None if data[name] is None else _number(data[name], name, positive=False)

    def _noise(self, noise):
        blocks = {}
        for name, block in _section(noise, "blocks").items():
            matrix = np.asarray(block, dtype=float)
            if matrix.shape != (len(NOISE_PORTS), len(NOISE_PORTS)) or not np.all(np.isfinite(matrix)):
                raise ParameterError(f"noise.blocks.{name}: needs a finite 4 by 4 matrix")
            if np.any(np.diag(matrix) < 0) or not np.allclose(matrix, matrix.T, rtol=1e-6, atol=0):
                raise ParameterError(f"noise.blocks.{name}: needs a symmetric matrix with a positive diagonal")
            blocks[name] = matrix
        if not blocks:
            raise ParameterError("noise.blocks: empty")
        code = _number(_section(noise, "code"), "noise.code", positive=False)
        if code != int(code) or not 0 <= code < CODES:
            raise ParameterError(f"noise.code: {code} is not a code")
        return {"frequency_hz": _number(_section(noise, "frequency_hz"), "noise.frequency_hz"),
                "code": int(code), "blocks": blocks}


def load(path):
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ParameterError(f"{path}: {error}") from error
    return Parameters(data)
