"""Merge the parallel fingers of an extracted netlist's MOS devices, as LVS does before it compares.

Magic writes every finger of a drawn transistor as a device of its own. Eight separate 5 um fingers on one gate
made the operating point of the whole front end diverge where one device with ng=8 converges, so the benches
simulate this merge of Magic's netlist.

Capacitors under 0.1 fF are left out. They hold under 1 % of the core's extracted capacitance, and on the offset
bench's tight tolerance they made the transient more than twice as slow with the same figures to the printed digit.
"""

import re
import sys
from pathlib import Path

MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
SUMMED = ("w", "ad", "as", "pd", "ps")
SMALLEST_CAPACITOR = 1e-16
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class NetlistError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)([fpnum]?)", text.lower())
    if not match:
        raise NetlistError(f"cannot read the value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def spice(value):
    return f"{value:.6g}"


def parse_mos(line):
    words = line.split()
    if len(words) < 6 or words[5] not in MOS_MODELS:
        return None
    nets = words[1:5]
    parameters = {}
    for word in words[6:]:
        if "=" not in word:
            raise NetlistError(f"a MOS device has a bare word {word!r}: {line}")
        key, value = word.split("=", 1)
        parameters[key.lower()] = value
    for key in ("w", "l"):
        if key not in parameters:
            raise NetlistError(f"a MOS device has no {key}: {line}")
    if "m" in parameters and number(parameters["m"]) != 1:
        raise NetlistError(f"a MOS device carries m, which this merge does not handle: {line}")
    return words[0], nets, words[5], parameters


def merge(lines):
    """Return the netlist's lines with each group of parallel MOS fingers as one device."""
    groups = {}
    out = []
    for line in lines:
        device = parse_mos(line) if line[:1] in "Xx" else None
        if device is None:
            out.append(line)
            continue
        name, (drain, gate, source, bulk), model, parameters = device
        rest = tuple(sorted((key, value) for key, value in parameters.items() if key not in SUMMED + ("ng", "m")))
        # a finger drawn the other way round is the same device in parallel
        key = (min(drain, source), gate, max(drain, source), bulk, model, rest)
        if key not in groups:
            groups[key] = {"name": name, "nets": (drain, gate, source, bulk), "sums": {k: 0.0 for k in SUMMED},
                           "fingers": 0, "present": set()}
            out.append(key)
        group = groups[key]
        if drain != group["nets"][0]:
            for first, second in (("ad", "as"), ("pd", "ps")):
                if first in parameters or second in parameters:
                    parameters[first], parameters[second] = parameters.get(second, "0"), parameters.get(first, "0")
        for k in SUMMED:
            if k in parameters:
                group["sums"][k] += number(parameters[k])
                group["present"].add(k)
        group["fingers"] += int(number(parameters.get("ng", "1")))
    merged = []
    for item in out:
        if isinstance(item, str):
            merged.append(item)
            continue
        group = groups[item]
        model, rest = item[4], item[5]
        words = [group["name"], *group["nets"], model]
        words += [f"{k}={spice(group['sums'][k])}" for k in SUMMED if k in group["present"]]
        words.append(f"ng={group['fingers']}")
        words += [f"{k}={v}" for k, v in rest]
        merged.append(" ".join(words))
    return merged, len(groups)


def drop_small_capacitors(lines):
    """Return the lines without capacitors under SMALLEST_CAPACITOR, with the count and the share dropped."""
    kept = []
    dropped = 0
    total = small = 0.0
    for line in lines:
        words = line.split()
        if line[:1] in "Cc" and len(words) == 4:
            value = number(words[3])
            total += value
            if value < SMALLEST_CAPACITOR:
                dropped += 1
                small += value
                continue
        elif line[:1] in "Cc":
            raise NetlistError(f"cannot read the capacitor {line!r}")
        kept.append(line)
    return kept, dropped, small / total if total else 0.0


def main(arguments):
    if len(arguments) != 2:
        print("usage: merge_fingers.py EXTRACTED MERGED", file=sys.stderr)
        return 2
    source, target = (Path(argument) for argument in arguments)
    lines = source.read_text().splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise NetlistError(f"{source} holds no subcircuit")
    if any(line.startswith("+") for line in lines):
        raise NetlistError(f"{source} has continuation lines, which this merge does not read")
    fingers = sum(1 for line in lines if line[:1] in "Xx" and parse_mos(line))
    merged, devices = merge(lines)
    merged, dropped, share = drop_small_capacitors(merged)
    header = [f"* generated by layout/merge_fingers.py from {source.name}: {fingers} MOS fingers as {devices} devices,"
              f" {dropped} capacitors under 0.1 fF left out ({100 * share:.2f} % of the capacitance)"]
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join(header + merged) + "\n")
    print(header[0][2:])
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (NetlistError, OSError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        sys.exit(1)
