import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
FAILURES = ("error", "fatal", "timestep too small", "simulation interrupted", "doanalyses", "aborted")


class SimulationError(RuntimeError):
    pass


def root():
    return Path(__file__).resolve().parents[1]


def header():
    """Corner header and cell netlist from the sign-off run, or a typical header for work by hand."""
    if "SIGNOFF_HEADER" in os.environ:
        return Path(os.environ["SIGNOFF_HEADER"]).read_text() + "\n.include " + os.environ["SIGNOFF_NETLIST"] + "\n"
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
    lines = [f".lib {models}/cornerMOS{kind}.lib mos_tt" for kind in ("lv", "hv")]
    lines += [f".lib {models}/corner{kind}.lib {kind.lower()}_typ" for kind in ("RES", "CAP", "HBT")]
    lines += [f".lib {models}/cornerDIO.lib dio_tt", ".temp 27", ".param vdd=3.3", ".param vddd=1.2"]
    cells = sorted((root() / "cells").glob("*.spice"))
    lines += [f".include {path}" for path in cells if path.name != "afe.spice"]
    return "\n".join(lines) + "\n"


def corner_value(name, default):
    return float(os.environ.get("SIGNOFF_" + name.upper(), default))


def work_folder(name):
    base = Path(os.environ.get("SIGNOFF_DIR", root() / "build" / "work"))
    folder = base / name
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def start_up(folder):
    # the sign-off run points ngspice at its own start-up file; by hand, the kit's models are loaded here
    if "SPICE_USERINIT_DIR" in os.environ or (folder / ".spiceinit").exists():
        return
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {path}" for path in sorted(kit.glob("*.osdi"))]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def run(deck, folder, name, timeout=1800, halts=False):
    """Run one deck in batch mode and return its log; any sign of failure raises.

    With halts, a transient may end on the deck's own stop condition. ngspice then reports the analysis as
    interrupted, with the pause or with the step that it was trying when the condition held."""
    folder = Path(folder)
    start_up(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                              timeout=timeout)
    except subprocess.TimeoutExpired as expired:
        raise SimulationError(f"{name}: ngspice ran past {timeout} s") from expired
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    lines = log.splitlines()
    met = [index for index, line in enumerate(lines) if "condition met: stop" in line]
    if halts and met:
        lines = lines[:met[0]] + [line for line in lines[met[0]:] if not halt_report(line)]
    bad = [line for line in lines if any(word in line.lower() for word in FAILURES)
           and "warning" not in line.lower()]
    if done.returncode != 0 or bad:
        detail = "\n".join(bad[:8]) or log[-2000:]
        raise SimulationError(f"{name}: ngspice exit {done.returncode}\n{detail}")
    return log


def halt_report(line):
    line = line.strip().lower()
    return line.startswith("doanalyses:") or line == "tran simulation interrupted"


def figures(log, names):
    """Read 'name = number' lines; every name asked for must be there exactly once and parse."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise SimulationError(f"figure {match.group(1)} printed twice")
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError as error:
                raise SimulationError(f"unparsed figure line: {line.strip()}") from error
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError("missing figures: " + ", ".join(missing))
    return found


def read_table(path, columns):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"no data file {path.name}")
    lines = path.read_text().splitlines()
    if len(lines) < 4:
        raise SimulationError(f"{path.name} holds no data")
    names = lines[0].split()
    try:
        data = np.array([[float(value) for value in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise SimulationError(f"{path.name}: unparsed line") from error
    if data.ndim != 2 or data.shape[1] != len(names):
        raise SimulationError(f"{path.name}: ragged table")
    table = {}
    for column in columns:
        if column not in names:
            raise SimulationError(f"{path.name} lacks column {column}")
        table[column] = data[:, names.index(column)]
    return table


# a device's total line: a kit MOS or rppd inside a subcircuit, or a bench element at the top
NOISE_TOTAL = re.compile(r"^onoise_total_(?:n\.(?P<path>\S+)\.n(?:sg13_(?:hv|lv)_[np]mos|r1)|(?P<top>[a-z][a-z0-9]*))"
                         r"\s*=\s*(?P<value>\S+)\s*$")
# one noise source of a kit device, such as idid of a MOSFET or the body thermal noise of a resistor
NOISE_SOURCE = re.compile(r"^onoise_total_n\.(?P<path>\S+)\.n(?:sg13_(?:hv|lv)_[np]mos|r1)_(?P<source>[^=]*?)"
                          r"\s*=\s*(?P<value>\S+)\s*$")
NOISE_SUM = re.compile(r"^(?P<kind>[io])noise_total\s*=\s*(?P<value>\S+)\s*$")
# the same lines of a spectral plot at one frequency, in V/rtHz
NOISE_DENSITY = re.compile(r"^onoise_(?:n\.(?P<path>\S+)\.n(?:sg13_(?:hv|lv)_[np]mos|r1)|(?P<top>[a-z][a-z0-9]*))"
                           r"\s*=\s*(?P<value>\S+)\s*$")


def noise_split(log, tolerance=0.02):
    """Output noise of each device from 'print all' of an integrated noise plot, with the two totals.

    A kit device's own total line carries a part that ngspice's output total leaves out, up to the device's
    whole noise where little of it reaches the output, so a kit device's noise is the sum of its sources.
    The devices' squares must add up to the output total within tolerance, so a lost or unparsed line fails.
    """
    devices = {}
    sources = {}
    totals = {}
    for line in log.splitlines():
        try:
            match = NOISE_SUM.match(line)
            if match:
                if match.group("kind") in totals:
                    raise SimulationError(f"noise total printed twice: {line.strip()}")
                totals[match.group("kind")] = float(match.group("value"))
                continue
            match = NOISE_TOTAL.match(line)
            if match:
                name = match.group("path") or match.group("top")
                if name in devices:
                    raise SimulationError(f"noise of {name} printed twice")
                devices[name] = float(match.group("value"))
                continue
            match = NOISE_SOURCE.match(line)
            if match:
                value = float(match.group("value"))
                sources.setdefault(match.group("path"), []).append(value * value)
        except ValueError as error:
            raise SimulationError(f"unparsed noise line: {line.strip()}") from error
    if set(totals) != {"i", "o"} or not devices:
        raise SimulationError("no integrated noise totals in the log")
    if set(sources) - set(devices):
        raise SimulationError(f"noise sources of devices without a total: {sorted(set(sources) - set(devices))}")
    for name in sources:
        devices[name] = math.sqrt(sum(sources[name]))
    output = totals["o"]
    if not output > 0 or not totals["i"] > 0:
        raise SimulationError("integrated noise total is not positive")
    square_sum = sum(value * value for value in devices.values())
    if abs(math.sqrt(square_sum) / output - 1) > tolerance:
        raise SimulationError(f"device noise adds to {math.sqrt(square_sum):.4g} against a total of {output:.4g}")
    return devices, output, totals["i"]


def noise_densities(log, tolerance=0.02):
    """Output noise density of each device from 'print all' of a spectral noise plot at one frequency.

    Over a band, ngspice fits a power law between points, which overflowed on the densities at rounding level
    of the drawn core's dummy devices and read nan. At one frequency there is no fit. The devices' squares must
    add up to the output density within tolerance, so a lost or unparsed line fails.
    """
    devices = {}
    output = None
    for line in log.splitlines():
        match = NOISE_DENSITY.match(line)
        if not match:
            continue
        name = match.group("path") or match.group("top")
        try:
            value = float(match.group("value"))
        except ValueError as error:
            raise SimulationError(f"unparsed noise line: {line.strip()}") from error
        if not math.isfinite(value) or value < 0:
            raise SimulationError(f"noise density of {name} reads {value}")
        if name == "spectrum":
            if output is not None:
                raise SimulationError("output noise density printed twice")
            output = value
        elif name in devices:
            raise SimulationError(f"noise density of {name} printed twice")
        else:
            devices[name] = value
    if output is None or not devices:
        raise SimulationError("no noise densities in the log")
    if not output > 0:
        raise SimulationError("output noise density is not positive")
    square_sum = sum(value * value for value in devices.values())
    if abs(math.sqrt(square_sum) / output - 1) > tolerance:
        raise SimulationError(f"device noise adds to {math.sqrt(square_sum):.4g} against a density of {output:.4g}")
    return devices, output


def print_figures(figures):
    """Print a bench's figures as 'name = value' lines; a figure that is not a finite number fails."""
    for name, value in figures.items():
        if not math.isfinite(float(value)):
            raise SimulationError(f"{name} is not a number")
    for name, value in figures.items():
        print(f"{name} = {float(value):.6g}")
