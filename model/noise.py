import math

import numpy as np

from .filter import Filter


def input_referred(parameters, code=None, state="after"):
    """Input-referred noise density at node A, in A/rtHz, in all and for each block.

    Each block's noise is a set of currents into A, B, Z and vcm with the cross spectra of its block run. Each
    reaches bp through the transimpedance from its node, and the sum is referred back through the echo's.
    The cross spectra are taken as real, as the block runs measure them from sums of port currents.
    """
    noise = parameters.noise
    if noise is None:
        raise ValueError("the parameters hold no noise")
    code = noise["code"] if code is None else code
    frequency = noise["frequency_hz"]
    model = Filter(parameters)
    gains = np.array([model.transfer(code, frequency, state, drive=np.eye(4)[node])[0] for node in range(4)])
    echo = abs(model.transfer(code, frequency, state)[0])
    weight = np.real(np.outer(gains, np.conj(gains)))
    blocks = {}
    for name, spectrum in noise["blocks"].items():
        output = float(np.sum(weight * spectrum))
        if output < 0:
            raise ValueError(f"noise of {name} is negative at bp: its cross spectra are not consistent")
        blocks[name] = math.sqrt(output) / echo
    total = math.sqrt(sum(value * value for value in blocks.values()))
    return total, blocks
