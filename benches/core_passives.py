import re
from pathlib import Path

from analysis import ngspice

ROOT = Path(__file__).resolve().parents[1]
TONE_HZ = 5.0e6
NAMES = ("r1", "r2", "rz", "c1", "c2")


class PassivesError(RuntimeError):
    pass


def lines():
    """R1, R2, Rz, C1 and C2 as cells/core.spice draws them, each on its own nets."""
    found = {key: [] for key in NAMES}
    for line in (ROOT / "cells/core.spice").read_text().splitlines():
        words = line.split(";")[0].split()
        if not words:
            continue
        name = words[0].lower()
        for key in found:
            if re.fullmatch(rf"x{key}[a-z]?", name):
                found[key].append(words)
    counts = {key: len(parts) for key, parts in found.items()}
    if counts["r1"] < 1 or counts["r2"] < 1 or counts["rz"] != 1 or counts["c1"] != 1 or counts["c2"] != 1:
        raise PassivesError(f"cells/core.spice: passives not found as expected: {counts}")
    deck = []
    for key, parts in found.items():
        # series bars between the key's own top node and vcm, with the core's instance parameters
        for index, words in enumerate(parts):
            first = f"{key}_top" if index == 0 else f"{key}_{index}"
            second = "vcm" if index == len(parts) - 1 else f"{key}_{index + 1}"
            model = words[4] if key.startswith("r") else words[3]
            params = [word for word in words if "=" in word]
            if key.startswith("r"):
                deck.append(f"X{key}_{index} {first} {second} 0 {model} {' '.join(params)}")
            else:
                deck.append(f"X{key}_{index} {first} {second} {model} {' '.join(params)}")
        deck.append(f"V{key} {key}_source {key}_top DC 0")
        deck.append(f"V{key}_drive {key}_source vcm DC 0 AC 1")
    return "\n".join(deck)


def measure(folder, sources):
    """Each passive at the run's corner, the resistors at 1 kHz and the capacitors at the tone's frequency.

    sources holds the supplies and the vcm node that the bars sit on."""
    deck = f"""core passives
{ngspice.header()}
{sources}
{lines()}
.control
set num_threads=1
option numdgt=12
ac lin 1 1e3 1e3
let r1 = real(1 / i(vr1))
let r2 = real(1 / i(vr2))
let rz = real(1 / i(vrz))
ac lin 1 {TONE_HZ} {TONE_HZ}
let c1 = imag(i(vc1)) / (2 * pi * {TONE_HZ})
let c2 = imag(i(vc2)) / (2 * pi * {TONE_HZ})
echo "r1 = $&ac1.r1"
echo "r2 = $&ac1.r2"
echo "rz = $&ac1.rz"
echo "c1 = $&c1"
echo "c2 = $&c2"
.endc
.end
"""
    log = ngspice.run(deck, folder, "passives", timeout=300)
    values = {}
    for name in NAMES:
        found = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", log, flags=re.MULTILINE)
        try:
            numbers = [float(text) for text in found]
        except ValueError as error:
            raise PassivesError(f"passives: unparsed {name}: {found}") from error
        if len(numbers) != 1 or not numbers[0] > 0:
            raise PassivesError(f"passives: {name} read as {numbers}")
        values[name] = numbers[0]
    return values
