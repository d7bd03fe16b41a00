import json
import math
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

# the project's root goes first, so that the model package and not this script answers to the name model
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.append(str(Path(__file__).resolve().parent))

import core_passives  # noqa: E402
import frontend  # noqa: E402
import model_latch  # noqa: E402
import timing  # noqa: E402
from analysis import measure, ngspice  # noqa: E402
from model import noise as model_noise  # noqa: E402
from model.compare import centre_error_pct, largest_error_pct  # noqa: E402
from model.filter import Filter  # noqa: E402
from model.parameters import CODES, CORE, HARMONICS, ParameterError, Parameters, encode  # noqa: E402
from model.search import NOMINAL_CODE, Search  # noqa: E402

ROOT = ngspice.root()
TONE_HZ = 5.0e6
SWEEP = "dec 25 1e6 60e6"
# codes of the compression runs, and periods of the tone before the one whose fundamental is taken
COMPRESSION_CODES = (0, NOMINAL_CODE, CODES - 1)
COMPRESSION_PERIODS = 4
TRIM_CODES = (0, NOMINAL_CODE, CODES - 1)
# A, B, Z and vcm, whose 20 Ohm feed moved the centre by 0.57 % at code 63
PORTS = ("a", "b", "z", "v")
NETS = {"a": "in", "b": "lp", "z": "bp", "v": "vcm"}
VCM = 1.8

SOURCES = """
* supplies and references, as in the frontend bench
Vsupply supply_source 0 {vdd}
Rsupply supply_source vdd 1
Vlogic logic_source 0 {vddd}
Rlogic logic_source vddd 1
Bref 0 iref I=10u*(temper+273.15)/300.15
Rref iref 0 10Meg
"""
COMMON = """Vcommon common_source 0 1.8
Rcommon common_source vcm 20
"""
SUPPLIES = SOURCES + COMMON

CONTROL_START = """.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite
option numdgt=12
"""
# every analysis keeps its plot, so hundreds of them on the extracted core need their plots destroyed
RELEASE = "destroy all"


class BenchError(RuntimeError):
    pass


def bit_levels(code, vdd):
    return [vdd if (code >> (5 - k)) & 1 else 0.0 for k in range(6)]


def read_rows(path, width):
    """Numeric rows of an appended wrdata file, whose name lines repeat with each analysis."""
    rows = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words or re.match(r"[A-Za-z]", words[0]):
            continue
        try:
            values = [float(word) for word in words]
        except ValueError as error:
            raise BenchError(f"{path}: unparsed line {line.strip()}") from error
        if len(values) != width:
            raise BenchError(f"{path}: {len(values)} columns where {width} were written")
        rows.append(values)
    if not rows:
        raise BenchError(f"{path}: no rows")
    return np.array(rows)


def echoed(log, name):
    """Values of every 'name = value' line, in order."""
    pattern = re.compile(rf"^\s*{name}\s*=\s*(\S+)\s*$")
    values = []
    for line in log.splitlines():
        match = pattern.match(line)
        if match:
            try:
                values.append(float(match.group(1)))
            except ValueError as error:
                raise BenchError(f"unparsed {name}: {line.strip()}") from error
    return values


# core with its ports held
def core_deck(vdd, cal, body, drive_z=f"DC {VCM} AC 0"):
    # vcm's feed belongs to the bench, so it is counted with the surroundings
    return f"""model core ports
{ngspice.header()}
{SOURCES.format(vdd=vdd, vddd=1.2)}
Xbias iref nbias idac iinj ilat vdd 0 bias
Xdac bit5 bit4 bit3 bit2 bit1 bit0 idac tail vdd 0 dac
Xcore in lp bp hp vcm nbias tail cal vdd 0 core
Vcal cal 0 {vdd if cal else 0}
{chr(10).join(f"Vbit{5 - k} bit{5 - k} 0 DC 0" for k in range(6))}
* ports held at vcm's level, each a source that can drive it
Vport_a in 0 DC {VCM} AC 0
Vport_b lp 0 DC {VCM} AC 0
Vport_z bp 0 {drive_z}
Vport_v vcm 0 DC {VCM} AC 0
{body}
.end
"""


def set_code(code, vdd):
    return "\n".join(f"alter vbit{5 - k} = {level:.6g}" for k, level in enumerate(bit_levels(code, vdd)))


def core_ports(folder, vdd, codes, cal, name, still_codes=None):
    """Admittance of the core's ports and its X gains at each code, and the ports' currents at vcm.

    The admittance at 10 Hz, for the DC loop, runs at still_codes only, all codes by default."""
    still_codes = codes if still_codes is None else still_codes
    # appended files must start empty
    for port in PORTS:
        for suffix in ("", "_dc"):
            (folder / f"{name}_{port}{suffix}.txt").unlink(missing_ok=True)
    lines = [CONTROL_START, "save " + " ".join(f"i(vport_{port})" for port in PORTS) + " v(hp)"]
    for code in codes:
        lines.append(set_code(code, vdd))
        lines.append("op")
        lines += [f"let current_{port} = i(vport_{port})" for port in PORTS]
        lines.append("echo \"port_currents = " + " ".join(f"$&current_{port}" for port in PORTS) + "\"")
        lines.append(RELEASE)
        for port in PORTS:
            lines.append(f"alter @vport_{port}[acmag] = 1")
            # a point at 10 Hz for the DC loop, then the band
            sweeps = (("lin 1 10 10", "_dc"),) if code in still_codes else ()
            for sweep, suffix in sweeps + ((SWEEP, ""),):
                lines.append(f"ac {sweep}")
                columns = [f"real(i(vport_{other}))" for other in PORTS] + [f"imag(i(vport_{other}))"
                                                                            for other in PORTS]
                lines.append("let x_real = real(v(hp))")
                lines.append("let x_imag = imag(v(hp))")
                lines.append(f"wrdata {name}_{port}{suffix}.txt {' '.join(columns)} x_real x_imag")
                lines.append(RELEASE)
            lines.append(f"alter @vport_{port}[acmag] = 0")
    lines.append(".endc")
    log = ngspice.run(core_deck(vdd, cal, "\n".join(lines)), folder, name, timeout=1800)
    dc = []
    for line in log.splitlines():
        if line.strip().startswith("port_currents ="):
            words = line.split("=")[1].split()
            if len(words) != len(PORTS):
                raise BenchError(f"unparsed port currents: {line.strip()}")
            dc.append([float(word) for word in words])
    if len(dc) != len(codes):
        raise BenchError(f"{name}: {len(dc)} operating points for {len(codes)} codes")
    band = {port: read_rows(folder / f"{name}_{port}.txt", 1 + 2 * len(PORTS) + 2) for port in PORTS}
    low = {port: read_rows(folder / f"{name}_{port}_dc.txt", 1 + 2 * len(PORTS) + 2) for port in PORTS}
    return np.array(dc), band, low


def split_core(tables, codes):
    """Per code and frequency: Y[i][j], the current into the core at port i for 1 V at port j, and V_X."""
    first = tables["a"]
    points = first.shape[0] // len(codes)
    if points * len(codes) != first.shape[0]:
        raise BenchError("core sweeps have uneven lengths")
    frequency = first[:points, 0]
    count = len(PORTS)
    y = np.zeros((len(codes), points, count, count), dtype=complex)
    gain = np.zeros((len(codes), points, count), dtype=complex)
    for j, port in enumerate(PORTS):
        table = tables[port]
        if table.shape[0] != first.shape[0] or not np.allclose(table[:, 0].reshape(len(codes), points),
                                                               frequency[None, :], rtol=1e-9):
            raise BenchError("core sweeps do not share one frequency grid")
        values = table[:, 1:].reshape(len(codes), points, -1)
        real, imag = values[..., :count], values[..., count:2 * count]
        x_real, x_imag = values[..., 2 * count], values[..., 2 * count + 1]
        # ngspice's current flows into the source's positive terminal, out of the core
        y[:, :, :, j] = -(real + 1j * imag)
        gain[:, :, j] = x_real + 1j * x_imag
    return frequency, y, gain


def core_parameters(frequency, y, gain, passives, y_c2):
    """The named entries of the model's node equations, from the core's port admittances."""
    s = 2j * math.pi * frequency[None, :]
    beta1 = gain[:, :, 0]
    beta2 = -gain[:, :, 1]
    alpha = -y[:, :, 2, 0] * passives["r2"] / beta1
    return {
        "gm_plus": -y[:, :, 1, 2],
        "gm_minus": y[:, :, 0, 2],
        "alpha": alpha,
        "beta1": beta1,
        "beta2": beta2,
        "y_a": y[:, :, 0, 0] - 1 / passives["r1"],
        "y_b": y[:, :, 1, 1] - s * passives["c1"],
        "y_z": y[:, :, 2, 2] - y_c2[None, :],
        "y_ab": y[:, :, 0, 1],
        "y_ba": y[:, :, 1, 0],
        "y_zb": y[:, :, 2, 1] - alpha * beta2 / passives["r2"],
        # vcm's column and row, less R1, C1 and C2 with Rz, which join A, B and Z to it
        "y_av": y[:, :, 0, 3] + 1 / passives["r1"],
        "y_bv": y[:, :, 1, 3] + s * passives["c1"],
        "y_zv": y[:, :, 2, 3] + y_c2[None, :],
        "y_va": y[:, :, 3, 0] + 1 / passives["r1"],
        "y_vb": y[:, :, 3, 1] + s * passives["c1"],
        "y_vz": y[:, :, 3, 2] + y_c2[None, :],
        "y_vv": y[:, :, 3, 3] - 1 / passives["r1"] - s * passives["c1"] - y_c2[None, :],
    }


def switch_resistance(frequency, shorted, opened, passives):
    """The Rz switch's resistance at the tone, from the core's admittance at Z with cal high and low."""
    s = 2j * math.pi * frequency
    open_branch = s * passives["c2"] / (1 + s * passives["c2"] * passives["rz"])
    branch = shorted - opened + open_branch
    k = int(np.argmin(abs(frequency - TONE_HZ)))
    series = (1 / branch[k] - 1 / (s[k] * passives["c2"])).real
    if not 0 < series < passives["rz"]:
        raise BenchError(f"Rz with its switch reads {series:.4g} Ohm against Rz {passives['rz']:.4g} Ohm")
    return series * passives["rz"] / (passives["rz"] - series)


# the rest of the front end around the core
def surroundings_subcircuit():
    """The afe without its core, under the name surroundings, for the admittance that it adds at A and Z."""
    lines = []
    found = 0
    for line in (ROOT / "cells/afe.spice").read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == "xcore":
            found += 1
            continue
        if words[:2] == [".subckt", "afe"]:
            line = line.replace(".subckt afe", ".subckt surroundings", 1)
        if words[:2] == [".ends", "afe"]:
            line = ".ends surroundings"
        lines.append(line)
    if found != 1:
        raise BenchError(f"cells/afe.spice holds {found} core instances, expected one")
    return "\n".join(lines)


def surroundings_deck(vdd, vddd, state, body, logic=None):
    calibrating = state == "search"
    # the admittance runs hold the injector's bias line at 0 V, as the trim deck does, and the tone runs do not
    quiet = "Vquiet xsurroundings.iinj 0 0" if calibrating and logic is None else ""
    logic = frontend.static_logic(NOMINAL_CODE, calibrating) if logic is None else logic
    return f"""model surroundings, {state}
{ngspice.header()}
{surroundings_subcircuit()}
{logic}
{SUPPLIES.format(vdd=vdd, vddd=vddd)}
* transducer, load and the benches' DC path
Ctransducer in vcm 1p
Rtransducer in vcm 100k
Cload bp 0 1p
Rdc_lp lp vcm 1G
Rdc_bp bp vcm 1G
Xsurroundings in bp lp hp vcm iref code5 code4 code3 code2 code1 code0 ph2 ph1 ph0 pol inj_en latch_en track
+ decision vdd vddd 0 surroundings
Xlogic {frontend.LOGIC_PORTS} logic
{quiet}
* nets that only the core loads
Rhp hp vcm 1G
Rtail xsurroundings.tail 0 1Meg
Rheld xsurroundings.reference vcm 1G
Rstored_p xsurroundings.xlatch.sp xsurroundings.xlatch.level 1G
Rstored_n xsurroundings.xlatch.sn xsurroundings.xlatch.level 1G
Vport_a in 0 DC {VCM} AC 0
Vport_z bp 0 DC {VCM} AC 0
Vport_v vcm 0 DC {VCM} AC 0
{body}
.end
"""


AROUND = ("a", "z", "v")


def surroundings(folder, vdd, vddd, state, name):
    for port in AROUND:
        for suffix in ("", "_dc"):
            (folder / f"{name}_{port}{suffix}.txt").unlink(missing_ok=True)
    columns = [f"real(i(vport_{port}))" for port in AROUND] + [f"imag(i(vport_{port}))" for port in AROUND]
    lines = [CONTROL_START]
    for port in AROUND:
        lines.append(f"alter @vport_{port}[acmag] = 1")
        for sweep, suffix in (("lin 1 10 10", "_dc"), (SWEEP, "")):
            lines.append(f"ac {sweep}")
            lines.append(f"wrdata {name}_{port}{suffix}.txt {' '.join(columns)}")
        lines.append(f"alter @vport_{port}[acmag] = 0")
    lines.append(".endc")
    deck = surroundings_deck(vdd, vddd, state, "\n".join(lines))
    ngspice.run(deck, folder, name, timeout=600)
    results = []
    for suffix in ("", "_dc"):
        entries = {}
        for j, port in enumerate(AROUND):
            table = read_rows(folder / f"{name}_{port}{suffix}.txt", 1 + 2 * len(AROUND))
            count = len(AROUND)
            for i, other in enumerate(AROUND):
                # current into the surroundings at each port
                entries[f"y_{other}{port}"] = -(table[:, 1 + i] + 1j * table[:, 1 + count + i])
            frequency = table[:, 0]
        results.append((frequency, entries))
    return results


# tone and latch instant
# The tone is read from the first phase b edge. Read from the second, it differed by under 0.02 degrees at
# every harmonic and 0.01 % in amplitude (typical, schematic core).
TONE_START = 60e-9
TONE_PERIODS = 0


def running_logic(vddd, polarity):
    """The logic's lines while the search runs, with the Johnson counter's three phases on the 1.2 V side."""
    period = 1 / TONE_HZ
    clock = period / 8
    levels = {name: (NOMINAL_CODE >> (5 - k)) & 1 for k, name in enumerate(frontend.CODE_BITS)}
    levels.update(pol=polarity, inj_en=1, latch_en=1, done=0, track=0)
    lines = [f".subckt logic {frontend.LOGIC_PORTS[:-2]} vss"]
    for name, level in levels.items():
        lines.append(f"v{name} {name} {'vddd' if level else 'vss'} 0")
    # ph0 leads ph1, phase b, by one clock and ph2 lags it by one, each high for half a period
    for name, delay in (("ph0", TONE_START - clock), ("ph1", TONE_START), ("ph2", TONE_START + clock)):
        lines.append(f"v{name} {name} vss PULSE(0 {vddd:.6g} {delay:.6g} 0.1n 0.1n {period / 2 - 0.1e-9:.6g}"
                     f" {period:.6g})")
    lines += [f"c{name}_wire {name} vss 5f" for name in list(levels) + ["ph0", "ph1", "ph2"]]
    lines.append(".ends logic")
    return "\n".join(lines)


def tone_phasors(folder, vdd, vddd, polarity):
    """Harmonics 1 to 9 of the tone's current into node A, held at vcm's level, over one period from the
    phase b edge, as phasors; the afe without its core makes the tone, so its phase lines are the front end's."""
    period = 1 / TONE_HZ
    stop = TONE_START + (TONE_PERIODS + 1) * period + 10e-9
    name = f"tone_{polarity}"
    (folder / f"{name}.txt").unlink(missing_ok=True)
    body = f"""{CONTROL_START}
tran 20p {stop:.6g} 0 50p
wrdata {name}.txt i(vport_a) v(xsurroundings.phase_b)
.endc"""
    deck = surroundings_deck(vdd, vddd, "search", body, running_logic(vddd, polarity))
    # the trapezoidal rule leaves a slow false current on the steering nodes, as in the timing bench
    deck = deck.replace(".control", ".options method=gear reltol=1e-4\n.control", 1)
    ngspice.run(deck, folder, name, timeout=900)
    table = read_rows(folder / f"{name}.txt", 3)
    t, current, phase_b = timing.distinct({"time": table[:, 0], "current": table[:, 1],
                                           "phase": table[:, 2]}).values()
    edges = measure.crossings(t, phase_b, vdd / 2)
    wanted = TONE_START + TONE_PERIODS * period
    edge = timing.nearest(edges, wanted, 20e-9)
    # the current that flows from node A into its holding source is the tone that the injector drives in
    times, values = measure.window(t, current, edge, edge + period)
    grid = edge + period * np.arange(4096) / 4096
    samples = np.interp(grid, times, values)
    spectrum = np.fft.fft(samples) * 2 / samples.size
    return spectrum[1:HARMONICS + 1]


def compression(folder, vdd, gm_small, tone_amplitude):
    """Fundamental of the ota's output current against its small-signal gm, with the tone's swing at bp."""
    ratios = []
    period = 1 / TONE_HZ
    for code in COMPRESSION_CODES:
        gm = abs(gm_small[code])
        swing = tone_amplitude / gm
        stop = (COMPRESSION_PERIODS + 1) * period
        body = f"""{CONTROL_START}
{set_code(code, vdd)}
tran {period / 400:.6g} {stop:.6g} 0 {period / 400:.6g}
wrdata compression_{code}.txt i(vport_b)
.endc
"""
        deck = core_deck(vdd, True, body, f"DC {VCM} SIN({VCM} {swing:.6g} {TONE_HZ:.6g})")
        (folder / f"compression_{code}.txt").unlink(missing_ok=True)
        ngspice.run(deck, folder, f"compression_{code}", timeout=600)
        table = read_rows(folder / f"compression_{code}.txt", 2)
        t, current = timing.distinct({"time": table[:, 0], "i": table[:, 1]}).values()
        amplitude = measure.harmonics(t, current, TONE_HZ, 1, COMPRESSION_PERIODS * period, count=1)[0]
        ratios.append(amplitude / swing / gm)
    return ratios


def interpolate_codes(values, known, code):
    """A 3 by 3 matrix at one code, linear between the codes where it was run."""
    flat = values.reshape(len(known), -1)
    return np.array([np.interp(code, known, flat[:, k].real) + 1j * np.interp(code, known, flat[:, k].imag)
                     for k in range(flat.shape[1])]).reshape(values.shape[1:])


def bp_levels(dc, y_low, surroundings_low):
    """bp's level at each code against vcm, where the filter's DC loop settles.

    With the ports held at vcm's level the core draws dc; the loop moves A, B and Z until no current flows into
    B or Z, whose only DC paths are the benches' 1 GOhm, A until R1 and the transducer carry A's current, and
    vcm by its feed."""
    index = {port: k for k, port in enumerate(PORTS)}
    levels = []
    for currents, y in zip(dc, y_low):
        total = y.real.copy()
        for name, value in surroundings_low.items():
            total[index[name[2]], index[name[3]]] += value.real
        # the printed currents flow out of the core into the holding sources
        moved = np.linalg.solve(total, np.asarray(currents))
        levels.append(moved[index["z"]] - moved[index["v"]])
    return np.array(levels)


def block_runs(folder, vdd, vddd, latch=True):
    """Every input of the model at this corner, from runs of the blocks."""
    codes = list(range(CODES))
    values = core_passives.measure(folder, SUPPLIES.format(vdd=vdd, vddd=1.2))
    # the DC loop's admittance changes little with code, so it runs at every eighth code
    still = list(range(0, CODES, 8)) + [CODES - 1]
    dc, tables, low = core_ports(folder, vdd, codes, True, "core_search", still)
    frequency, y, gain = split_core(tables, codes)
    _, y_still, _ = split_core(low, still)
    y_dc = np.array([interpolate_codes(y_still[:, 0], still, code) for code in codes])
    _, opened, _ = core_ports(folder, vdd, [NOMINAL_CODE], False, "core_after")
    _, y_opened, _ = split_core(opened, [NOMINAL_CODE])
    s = 2j * math.pi * frequency
    values["switch"] = switch_resistance(frequency, y[NOMINAL_CODE, :, 2, 2], y_opened[0, :, 2, 2], values)
    shorted_rz = values["rz"] * values["switch"] / (values["rz"] + values["switch"])
    y_c2 = s * values["c2"] / (1 + s * values["c2"] * shorted_rz)
    core = core_parameters(frequency, y, gain, values, y_c2)

    around = {}
    for state in ("search", "after"):
        (grid, around[state]), (_, resting) = surroundings(folder, vdd, vddd, state, f"surroundings_{state}")
        if not np.allclose(grid, frequency, rtol=1e-9):
            raise BenchError("the surroundings' sweep differs from the core's")
        if state == "search":
            around_dc = {name: value[0] for name, value in resting.items()}

    positive = tone_phasors(folder, vdd, vddd, 0)
    negative = tone_phasors(folder, vdd, vddd, 1)
    data = {
        "corner": os.environ.get("SIGNOFF_CORNER", "typical"),
        "frequency_hz": frequency.tolist(),
        "passives": values,
        "core": {name: encode(core[name]) for name in CORE},
        "surroundings": {state: {name: encode(value) for name, value in around[state].items()}
                         for state in around},
        "tone": {"frequency_hz": TONE_HZ, "positive": encode(positive), "negative": encode(negative)},
    }
    data["bp_level_v"] = bp_levels(dc, y_dc, around_dc).tolist()
    gm_tone = core["gm_plus"][:, int(np.argmin(abs(frequency - TONE_HZ)))]
    ratios = compression(folder, vdd, gm_tone, abs(positive[0]))
    data["compression"] = {"codes": list(COMPRESSION_CODES), "ratio": ratios}
    # the terms bench leaves out the latch's instant and offset, which only the search needs
    amplitude = timing.bandpass_amplitude(abs(positive[0]), values)
    data["latch_instant_s"] = timing.aperture(folder, amplitude)[0] if latch else None
    data["latch_offset_v"] = model_latch.latch_offset(folder, vdd, vddd) if latch else None
    return data


# noise
# Each block's port currents with A, B and Z held, and their sums two by two, whose excess over the parts
# gives the real part of each cross spectrum.
NOISE_OUTPUTS = {first + second: (first, second) if second else (first,)
                 for k, first in enumerate(PORTS) for second in ("",) + PORTS[k + 1:]}
# the feeds that both decks hold are counted once, with the core, whose ports they reach
FEEDS = ("rsupply", "rlogic", "rref")




def sense_lines(outputs):
    """Sums of port currents as voltages: each port is held through 1 Ohm without noise, and VCVS add them."""
    lines = []
    for name, ports in outputs.items():
        node = "0"
        for k, port in enumerate(ports):
            top = f"sense_{name}" if k == len(ports) - 1 else f"sense_{name}_{k}"
            lines.append(f"Esense_{name}_{k} {top} {node} {NETS[port]} {NETS[port]}_held 1")
            node = top
    return "\n".join(lines)


def held_through_sense(deck, ports):
    for port in ports:
        net = NETS[port]
        line = next((line for line in deck.splitlines() if line.startswith(f"Vport_{port} {net} 0 ")), None)
        if line is None:
            raise BenchError(f"no holding source for port {port}")
        # the input that .noise refers to needs an AC value, which no other analysis here uses
        deck = deck.replace(line, f"Vport_{port} {net}_held 0 DC {VCM} AC 1\nRsense_{port} {net}_held {net} 1 noisy=0")
    return deck


def noise_control(output, frequency):
    return f"""{CONTROL_START}
noise v(sense_{output}) vport_a lin 1 {frequency:.9g} {frequency:.9g} 1
setplot noise1
print all
.endc"""


def noise_spectra(run, outputs, block_of):
    """Spectral density of each block's current at each output, in A^2/Hz, from one deck an output.

    ngspice does not keep its echo and print lines in order, so each output has a run of its own."""
    spectra = {}
    for name in outputs:
        devices, _ = ngspice.noise_densities(run(name))
        for device, value in devices.items():
            block = block_of(device)
            if block is None:
                continue
            spectra.setdefault(block, {}).setdefault(name, 0.0)
            spectra[block][name] += value * value
    return spectra


def cross_spectra(spectra, ports):
    """Matrices over A, B, Z and vcm from the parts and the pairwise sums."""
    index = {port: k for k, port in enumerate(PORTS)}
    blocks = {}
    for block, values in spectra.items():
        matrix = np.zeros((len(PORTS), len(PORTS)))
        for port in ports:
            matrix[index[port], index[port]] = values.get(port, 0.0)
        for first in ports:
            for second in ports:
                if index[first] < index[second]:
                    both = values.get(first + second, 0.0)
                    cross = 0.5 * (both - values.get(first, 0.0) - values.get(second, 0.0))
                    matrix[index[first], index[second]] = matrix[index[second], index[first]] = cross
        blocks[block] = matrix.tolist()
    return blocks


def core_block(device):
    if device.startswith("xcore."):
        block = frontend.block("xafe." + device)
        return "switch" if block == "other" else block
    if device.startswith(("xbias.", "xdac.")) or device == "rref":
        return "bias"
    if device in FEEDS:
        return "bench"
    raise BenchError(f"noise of an unknown device {device}")


def surroundings_block(device):
    if device.startswith(("xsurroundings.xbias.", "xsurroundings.xdac.")) or device in FEEDS:
        return None
    if device == "rcommon":
        return "vcm_feed"
    for name in ("latch", "hold", "injector"):
        if device.startswith(f"xsurroundings.x{name}."):
            return name
    if device.startswith("xsurroundings."):
        return "around"
    if device == "rtransducer":
        return "transducer"
    if device in ("rdc_lp", "rdc_bp", "rhp", "rtail", "rheld", "rstored_p", "rstored_n"):
        return "dc_paths"
    raise BenchError(f"noise of an unknown device {device}")


def noise_runs(folder, vdd, vddd, code, frequency=TONE_HZ):
    """Noise of each block as currents into A, B and Z, after done at one code and one frequency."""
    def core_run(output):
        body = sense_lines({output: NOISE_OUTPUTS[output]}) + "\n" + noise_control(output, frequency)
        deck = core_deck(vdd, False, body)
        for k, level in enumerate(bit_levels(code, vdd)):
            deck = deck.replace(f"Vbit{5 - k} bit{5 - k} 0 DC 0", f"Vbit{5 - k} bit{5 - k} 0 DC {level:.6g}")
        return ngspice.run(held_through_sense(deck, PORTS), folder, f"noise_core_{output}", timeout=900)

    def surroundings_run(output):
        body = sense_lines({output: NOISE_OUTPUTS[output]}) + "\n" + noise_control(output, frequency)
        deck = held_through_sense(surroundings_deck(vdd, vddd, "after", body), AROUND)
        return ngspice.run(deck, folder, f"noise_surroundings_{output}", timeout=900)

    blocks = cross_spectra(noise_spectra(core_run, NOISE_OUTPUTS, core_block), PORTS)
    outer = [name for name, ports in NOISE_OUTPUTS.items() if "b" not in ports]
    for name, matrix in cross_spectra(noise_spectra(surroundings_run, outer, surroundings_block), AROUND).items():
        if name in blocks:
            raise BenchError(f"noise block {name} found in both decks")
        blocks[name] = matrix
    return {"frequency_hz": frequency, "code": code, "blocks": blocks}


# the transistors' own figures
def transistors(folder, vdd, vddd):
    """Final code of a calibration-only transient, its calibrated deck, and the search-state centres."""
    searched = frontend.transient(folder, vdd, vddd, sample=True)
    calibrated = frontend.small_signal(folder, searched["code"], "calibrated", noise=True)
    results = {"code": searched["code"], "centre_mhz": calibrated["centre_mhz"], "q": calibrated["q"],
               "noise_pa": calibrated["noise_pa"], "done_us": searched["done_us"]}
    for code in TRIM_CODES:
        shorted = frontend.small_signal(folder, code, f"trim_{code}", calibrating=True)
        results[f"trim_{code}_mhz"] = shorted["centre_mhz"]
    return results


def model_figures(parameters, search_too=True):
    """The model's search, its terms and its open-loop figures, from block runs alone."""
    search = Search(parameters)
    figures = {}
    if search_too:
        code, history = search.run()
        figures["model_code"] = code
        figures["model_trials"] = len(history)
        calibrated = search.filter.response(code, "after")
        figures["model_centre_mhz"] = calibrated["centre"] / 1e6
        figures["model_q"] = calibrated["q"]
        figures["model_peak_mhz"] = calibrated["peak"] / 1e6
        terms = search.terms(code)
        figures["vos_final_mv"] = search.offset(code) * 1e3
        figures["latch_instant_ns"] = parameters.latch_instant * 1e9
        figures["latch_offset_mv"] = parameters.latch_offset * 1e3
    else:
        terms = search.tone_terms()
    for name, value in terms.items():
        figures[name if name.startswith("balance") else f"{name}_term_pct"] = value
    centres = [search.filter.centre(c, "search") for c in range(CODES)]
    figures["model_low_mhz"] = centres[0] / 1e6
    figures["model_high_mhz"] = centres[-1] / 1e6
    figures["model_nominal_mhz"] = centres[NOMINAL_CODE] / 1e6
    # in % of 5.0 MHz, as the dac_step row counts it
    figures["model_step_pct"] = 100 * max(b - a for a, b in zip(centres, centres[1:])) / TONE_HZ
    figures["tone_ua"] = abs(parameters.tone["positive"][0]) * 1e6
    for n in (3, 5, 7, 9):
        figures[f"tone_h{n}_pct"] = 100 * abs(parameters.tone["positive"][n - 1]) / abs(parameters.tone["positive"][0])
    k = int(np.argmin(abs(parameters.frequency - TONE_HZ)))
    figures["gm22_us"] = abs(parameters.core["gm_plus"][NOMINAL_CODE, k]) * 1e6
    figures["gm_phase_deg"] = math.degrees(np.angle(parameters.core["gm_plus"][NOMINAL_CODE, k]))
    for name in ("alpha", "beta1", "beta2"):
        value = parameters.core[name][NOMINAL_CODE, k]
        figures[f"{name}_magnitude"] = abs(value)
        figures[f"{name}_phase_deg"] = math.degrees(np.angle(value))
    figures["switch_ohm"] = parameters.passives["switch"]
    figures["bp_level_63_mv"] = (parameters.bp_level[-1] - parameters.bp_level[NOMINAL_CODE]) * 1e3
    figures["compression_22"] = float(np.interp(NOMINAL_CODE, parameters.compression_codes,
                                                parameters.compression_ratio))
    return figures


def main(arguments):
    began = time.monotonic()
    terms_only = arguments == ["terms"]
    if arguments and not terms_only:
        raise BenchError(f"unknown arguments {arguments}")
    folder = ngspice.work_folder("model")
    vdd = ngspice.corner_value("vdd", 3.3)
    vddd = ngspice.corner_value("vddd", 1.2)
    data = block_runs(folder, vdd, vddd, latch=not terms_only)
    (folder / "parameters.json").write_text(json.dumps(data))
    parameters = Parameters(data)
    figures = model_figures(parameters, search_too=not terms_only)
    if not terms_only:
        measured = transistors(folder, vdd, vddd)
        figures.update({f"transistor_{name}": value for name, value in measured.items()})
        figures["centre_error_pct"] = centre_error_pct(figures["model_centre_mhz"], measured["centre_mhz"])
        figures["code_error"] = abs(figures["model_code"] - measured["code"])
        model = Filter(parameters)
        at_code = model.response(measured["code"], "after")
        figures["model_q_at_transistor_code"] = at_code["q"]
        figures["q_error_pct"] = centre_error_pct(at_code["q"], measured["q"])
        centres = [model.centre(code, "search") / 1e6 for code in TRIM_CODES]
        for code, centre in zip(TRIM_CODES, centres):
            figures[f"model_trim_{code}_mhz"] = centre
        worst, index = largest_error_pct(centres, [measured[f"trim_{code}_mhz"] for code in TRIM_CODES])
        figures["range_error_pct"] = worst
        figures["range_error_code"] = TRIM_CODES[index]

        # noise at the transistors' final code, where their calibrated deck's .noise ran
        data["noise"] = noise_runs(folder, vdd, vddd, measured["code"])
        (folder / "parameters.json").write_text(json.dumps(data))
        total, blocks = model_noise.input_referred(Parameters(data))
        figures["model_noise_pa"] = total * 1e12
        for name, value in sorted(blocks.items()):
            figures[f"model_noise_{name}_pa"] = value * 1e12
        figures["noise_error_pct"] = centre_error_pct(total * 1e12, measured["noise_pa"])
    figures["runtime_s"] = time.monotonic() - began
    ngspice.print_figures(figures)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (BenchError, ParameterError, ValueError, timing.BenchError, core_passives.PassivesError,
            measure.MeasureError, ngspice.SimulationError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
