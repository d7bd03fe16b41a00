import math
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from analysis import measure, ngspice  # noqa: E402

ROOT = ngspice.root()
COSIM = ROOT / "build/cosim/tune_cosim.so"

CLOCK_HZ = 40e6
TONE_HZ = CLOCK_HZ / 8
ECHO_HZ = 5.0e6
ECHO_PEAK = 20e-6
NOMINAL_CODE = 22
R2_NOMINAL = 4.8e3
RAMP = 1e-6
RESET_RELEASE = 2e-6
# a search of all six bits ends 7.72 us after reset release; the echo starts after an idle window
ECHO_START = RESET_RELEASE + 8.1e-6
SETTLE_PERIODS = 3
THD_PERIODS = 6
NOISE_BAND = (4.99e6, 5.01e6)
# the resistors of the core and the bench: R1, R2, Rz, Rs1, the transducer's Rs and the supply and vcm feeds
NOISE_BLOCKS = (("xafe.xcore.xtransconductor.", "ota"), ("xafe.xcore.xconveyor.", "dvcc"),
                ("xafe.xcore.xr", "resistors"), ("r", "resistors"))
STOP = ECHO_START + (SETTLE_PERIODS + THD_PERIODS) / ECHO_HZ + 5e-9

LOGIC_PORTS = ("clk rst_n decision code5 code4 code3 code2 code1 code0 ph2 ph1 ph0 pol inj_en latch_en done track"
               " vddd 0")
CODE_BITS = ("code5", "code4", "code3", "code2", "code1", "code0")
# lp and bp have no DC path but the filter's own loop through the dvcc and the ota, and Newton ran off on the
# drawn core without one. 1 GOhm to vcm moves centre, Q, peak and noise by under 0.05 % (make aid-check).
AID = """
* DC path for the filter's loop
Rdc_lp lp vcm 1G
Rdc_bp bp vcm 1G
"""


def supply(level, ramp):
    # a ramp's value at time zero is what .ac and .noise take as the operating point, so they get plain levels
    return f"PWL(0 0 {RAMP} {level})" if ramp else f"DC {level}"


def bench(logic, ramp, aid=True):
    return f"""
.include {ROOT}/cells/afe.spice
{logic}

* supplies
Vsupply supply_source 0 {supply('{vdd}', ramp)}
Rsupply supply_source vdd 1
Vlogic logic_source 0 {supply('{vddd}', ramp)}
Rlogic logic_source vddd 1
Vcommon common_source 0 {supply(1.8, ramp)}
Rcommon common_source vcm 20

* PTAT reference from a 10 MOhm source
Bref 0 iref I=10u*(temper+273.15)/300.15
Rref iref 0 10Meg

* transducer and load
Iecho vcm in DC 0 AC 1 SIN(0 {ECHO_PEAK} {ECHO_HZ} {ECHO_START})
Ctransducer in vcm 1p
Rtransducer in vcm 100k
Cload bp 0 1p
{AID if aid else ''}
Xafe in bp lp hp vcm iref code5 code4 code3 code2 code1 code0 ph2 ph1 ph0 pol inj_en latch_en track decision
+ vdd vddd 0 afe
Xlogic {LOGIC_PORTS} logic
"""


def static_logic(code, calibrating=False):
    # the logic's lines held at fixed levels, with its wire estimates, in its order
    levels = {name: (code >> (5 - k)) & 1 for k, name in enumerate(CODE_BITS)}
    levels.update(ph2=0, ph1=0, ph0=0, pol=0, inj_en=int(calibrating), latch_en=int(calibrating),
                  done=int(not calibrating), track=0)
    names = ("track", "done", "latch_en", "inj_en", "pol", "ph2", "ph1", "ph0") + CODE_BITS
    lines = [f".subckt logic {LOGIC_PORTS[:-2]} vss"]
    for name in names:
        source = "vddd" if levels[name] else "vss"
        lines.append(f"v{name} {name} {source} 0")
    lines += [f"c{name}_wire {name} vss 5f" for name in names]
    lines.append(".ends logic")
    return "\n".join(lines)


def transient_deck(step="0.5n", halt=None):
    # A mismatch sample stops when done has risen, since its rows judge only the calibrated centre.
    stop = f"stop when v(done) > {halt:.6g}" if halt else ""
    saved = " ".join(["v(bp)", "v(hp)", "v(vcm)", "v(done)", "v(xafe.phase_b)", "v(xafe.tail)", "i(vsupply)",
                      "i(vlogic)", "v(xafe.xlatch.clk)"] + [f"v({bit})" for bit in CODE_BITS])
    return f"""frontend calibration and echo
{ngspice.header()}
.include {ROOT}/benches/lib/logic.spice
.model tune_model d_cosim simulation="{COSIM}"
{bench('', ramp=True)}
* The clock is a digital oscillator, first rising edge at 12.5 ns. An analog clock's four corners a cycle
* cost a fifth of the transient's time points, and the logic only sees its edges.
aclock clock_control clk clock_model
.model clock_model d_osc cntl_array=[0 1] freq_array=[{CLOCK_HZ:.6g} {CLOCK_HZ:.6g}] duty_cycle=0.5 init_phase=0
+ rise_delay=1e-12 fall_delay=1e-12
Vclock_control clock_control 0 0.5
Vreset reset_source 0 PWL(0 0 {RESET_RELEASE} 0 {RESET_RELEASE + 0.1e-9} {{vddd}})
Rreset reset_source rst_n 50
* reltol 1e-4 gave the same code and figures within 1 % of these, in almost twice the time
* Two mismatch samples stopped near 0.64 us of the supply ramp with too small a time step, one with KLU
* and one with the sparse solver. A 1 TOhm shunt on every node carries them through.
.options method=gear reltol=1e-3 rshunt=1e12
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save {saved}
{stop}
tran 0.1n {STOP} 0 {step}
wrdata transient.txt {saved}
.endc
.end
"""


def small_signal_deck(code, calibrating=False, noise=False, aid=True):
    # While the tone runs, inj_en also shorts Rz. The injector's bias line is held at 0 V here, so the
    # enabled injector carries no current into node A and only the switch changes.
    quiet = "Vquiet xafe.iinj 0 0" if calibrating else ""
    band = f"""noise v(bp) Iecho lin 3 {NOISE_BAND[0]} {NOISE_BAND[1]} 1
setplot noise2
print all""" if noise else ""
    return f"""frontend small signal at code {code}
{ngspice.header()}
{bench(static_logic(code, calibrating), ramp=False, aid=aid)}
{quiet}
* The latch reference holds bp's level from the end of reset on a capacitor, which has no DC path of its
* own here. A high resistance to vcm puts it there, and the preamplifier stays balanced as in the transient.
Rheld xafe.reference vcm 1G
* The latch's second stage holds its inputs on capacitors with track low, so they get the same treatment,
* to the storage level that reset leaves them at. With latch_en low the storage branch is off and the level
* sits at vdd, which matters little, since the second stage is off as well.
Rstored_p xafe.xlatch.sp xafe.xlatch.level 1G
Rstored_n xafe.xlatch.sn xafe.xlatch.level 1G
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
ac dec 400 1e6 40e6
let response_real = real(v(bp))
let response_imag = imag(v(bp))
wrdata ac.txt response_real response_imag
{band}
.endc
.end
"""


def kickback(t, bp, strobes):
    """Largest step at bp across a strobe, from quadratic fits on either side."""
    # The fits run on an even 50 ps grid, since the solver's own points crowd round other edges and weight
    # the fit towards them.
    before = np.arange(-6e-9, -0.2e-9, 50e-12)
    after = np.arange(1.5e-9, 8e-9, 50e-12)
    worst = 0.0
    for edge in strobes:
        if np.count_nonzero((t > edge - 6e-9) & (t < edge - 0.2e-9)) < 4 or \
                np.count_nonzero((t > edge + 1.5e-9) & (t < edge + 8e-9)) < 4:
            raise measure.MeasureError(f"too few points around the strobe at {edge:g} s")
        early = np.polyfit(before, np.interp(edge + before, t, bp), 2)
        late = np.polyfit(after, np.interp(edge + after, t, bp), 2)
        worst = max(worst, abs(np.polyval(late, 0.5e-9) - np.polyval(early, 0.5e-9)))
    return worst


def mismatch_sample():
    """True in a mismatch sample's run, whose corner header selects the kit's mismatch sections."""
    header = os.environ.get("SIGNOFF_HEADER")
    if not header:
        return False
    return any(line.split()[0].lower() == ".lib" and line.split()[-1].endswith("_mismatch")
               for line in Path(header).read_text().splitlines() if line.strip())


def transient(folder, vdd, vddd, sample=False):
    # Newton failed at every step after one long step across the strobe replica's first inverter, so the
    # largest step is 0.5 ns. If ngspice still stops, the run is repeated once at half that, which is no
    # less accurate. The stop for a sample comes when done is near its top, where every code bit that
    # changed on the same edge has passed its threshold too.
    halt = 0.9 * vddd if sample else None
    try:
        ngspice.run(transient_deck(halt=halt), folder, "transient", timeout=1800, halts=sample)
        retried = 0
    except ngspice.SimulationError as error:
        if "timestep too small" not in str(error).lower():
            raise
        (folder / "transient.txt").unlink(missing_ok=True)
        ngspice.run(transient_deck("0.25n", halt), folder, "transient_retry", timeout=1800, halts=sample)
        retried = 1
    table = ngspice.read_table(folder / "transient.txt", ["time", "v(bp)", "v(hp)", "v(vcm)", "v(done)",
                                                          "v(xafe.phase_b)", "v(xafe.tail)", "i(vsupply)",
                                                          "i(vlogic)", "v(xafe.xlatch.clk)"]
                              + [f"v({bit})" for bit in CODE_BITS])
    t = table["time"]
    if sample and table["v(done)"][-1] < halt:
        raise measure.MeasureError("the sample's transient ended before done had risen")
    done = measure.crossings(t, table["v(done)"], vddd / 2)
    if done.size == 0 or done[0] > ECHO_START:
        raise measure.MeasureError("done did not rise before the echo started")
    t_done = done[0]
    results = {"done_us": (t_done - RESET_RELEASE) * 1e6}
    results["transient_retried"] = retried

    read = t.size - 1 if sample else np.searchsorted(t, ECHO_START)
    code = 0
    for bit in CODE_BITS:
        code = 2 * code + int(table[f"v({bit})"][read] > vddd / 2)
    results["code"] = code
    results["kickback_mv"] = kickback_during(t, table, vdd, t_done) * 1e3
    if sample:
        return results

    idle = (t_done + 0.2e-6, ECHO_START - 0.02e-6)
    if idle[1] - idle[0] < 0.1e-6:
        raise measure.MeasureError("no settled window between done and the echo")
    supply = -(table["i(vsupply)"] + table["i(vlogic)"])
    results["idd_ma"] = measure.mean_over(t, supply, *idle) * 1e3
    results["tail_v"] = measure.mean_over(t, table["v(xafe.tail)"], *idle)

    start = ECHO_START + SETTLE_PERIODS / ECHO_HZ
    stop = start + THD_PERIODS / ECHO_HZ
    bp = table["v(bp)"]
    results["thd_pct"] = measure.thd_percent(t, bp, ECHO_HZ, THD_PERIODS, start)
    results["echo_mvpp"] = measure.peak_to_peak(t, bp, start, stop) * 1e3
    hp = table["v(hp)"] - table["v(vcm)"]
    results["ix_peak_ua"] = measure.peak_to_peak(t, hp, start, stop) / 2 / R2_NOMINAL * 1e6
    return results


def kickback_during(t, table, vdd, t_done):
    strobes = measure.crossings(t, table["v(xafe.phase_b)"], vdd / 2)
    strobes = strobes[(strobes > RESET_RELEASE + 0.4e-6) & (strobes < t_done)]
    # a balance ends the search early, so only one bit's six decisions are certain
    if strobes.size < 6:
        raise measure.MeasureError(f"only {strobes.size} strobes seen during calibration")
    # The strongarm fires several ns after phase b, behind the preamplifier's delay, so the step is taken
    # across its own clock edge.
    fired = measure.crossings(t, table["v(xafe.xlatch.clk)"], vdd / 2)
    fired = fired[(fired > strobes[0]) & (fired < t_done)]
    return kickback(t, table["v(bp)"], fired)


def small_signal(folder, code, name, calibrating=False, noise=False, aid=True):
    log = ngspice.run(small_signal_deck(code, calibrating, noise, aid), folder, name, timeout=900)
    ac = ngspice.read_table(folder / "ac.txt", ["frequency", "response_real", "response_imag"])
    (folder / "ac.txt").rename(folder / f"{name}_ac.txt")
    freq = ac["frequency"]
    response = ac["response_real"] + 1j * ac["response_imag"]
    centre = measure.zero_phase_frequency(freq, response)
    peak, low, high = measure.passband(freq, response)
    results = {"centre_mhz": centre / 1e6, "peak_mhz": peak / 1e6, "q": measure.quality_factor(centre, low, high),
               "low_mhz": low / 1e6, "high_mhz": high / 1e6}
    if noise:
        results.update(noise_split(log))
    return results


def extracted_blocks():
    """Block of each device of an extracted core, since extraction flattens the core.

    Nets named after the dvcc's and the ota's inner nets mark their devices, and the mark spreads over the
    unnamed nets between resistor bars. What is left of the core's own devices is R1, R2, Rz, the capacitors and
    the switch.
    """
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        return {}
    ports = {"in", "lp", "bp", "hp", "vcm", "nbias", "tail", "cal", "vdd", "vss"}
    devices = {}
    inside = False
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", "core"]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            break
        elif inside and words and re.fullmatch(r"[Xx]\d+", words[0]):
            # the extractor numbers the devices, while the schematic core names its blocks
            terminals = [word for word in words[1:] if "=" not in word]
            devices[words[0].lower()] = (terminals[:-1], terminals[-1])
    marks = {}
    for nets, _ in devices.values():
        for net in nets:
            if net.startswith("xconveyor_"):
                marks[net] = "dvcc"
            elif net.startswith("xtransconductor_"):
                marks[net] = "ota"
    changed = True
    while changed:
        changed = False
        for nets, _ in devices.values():
            found = {marks[net] for net in nets if net in marks}
            if len(found) == 1:
                for net in nets:
                    if net not in ports and net not in marks:
                        marks[net] = next(iter(found))
                        changed = True
    blocks = {}
    for name, (nets, model) in devices.items():
        found = [marks[net] for net in nets if net in marks]
        blocks["xafe.xcore." + name] = found[0] if found else ("resistors" if model == "rppd" else "other")
    return blocks


EXTRACTED = extracted_blocks()


def block(device):
    if device in EXTRACTED:
        return EXTRACTED[device]
    for prefix, name in NOISE_BLOCKS:
        if device.startswith(prefix):
            return name
    return "other"


def label(device):
    if device in EXTRACTED:
        return EXTRACTED[device] + "_" + device.split(".")[-1]
    for prefix, name in NOISE_BLOCKS:
        if device.startswith(prefix) and name in ("ota", "dvcc"):
            device = name + device[len(prefix) - 1:]
            break
    parts = [part[1:] if part.startswith("x") else part for part in device.split(".") if part != "xafe"]
    return "_".join(parts)


def noise_split(log):
    """Input-referred noise density in all, by block and for the largest devices, in pA/rtHz."""
    devices, output, total = ngspice.noise_split(log)
    width = math.sqrt(NOISE_BAND[1] - NOISE_BAND[0])
    scale = total / output / width * 1e12
    results = {"noise_pa": total / width * 1e12}
    squares = {}
    for device, value in devices.items():
        squares[block(device)] = squares.get(block(device), 0.0) + value * value
    for name in ("ota", "dvcc", "resistors", "other"):
        results[f"noise_{name}_pa"] = math.sqrt(squares.get(name, 0.0)) * scale
    for device, value in sorted(devices.items(), key=lambda item: -item[1])[:5]:
        results[f"noise_device_{label(device)}_pa"] = value * scale
    return results


def main():
    began = time.monotonic()
    folder = ngspice.work_folder("frontend")
    vdd = ngspice.corner_value("vdd", 3.3)
    vddd = ngspice.corner_value("vddd", 1.2)
    if not COSIM.exists():
        raise ngspice.SimulationError(f"{COSIM} is missing: run make cosim first")
    results = transient(folder, vdd, vddd, mismatch_sample())
    calibrated = small_signal(folder, results["code"], "calibrated", noise=True)
    shorted = small_signal(folder, results["code"], "shorted", calibrating=True)
    nominal = small_signal(folder, NOMINAL_CODE, "nominal")
    results.update(calibrated)
    results["shorted_centre_mhz"] = shorted["centre_mhz"]
    results["shorted_peak_mhz"] = shorted["peak_mhz"]
    results["shorted_q"] = shorted["q"]
    results["precal_mhz"] = nominal["centre_mhz"]
    results["precal_error_pct"] = (nominal["centre_mhz"] / 5.0 - 1) * 100
    results["centre_error_pct"] = (calibrated["centre_mhz"] / 5.0 - 1) * 100
    results["geometric_mhz"] = math.sqrt(calibrated["low_mhz"] * calibrated["high_mhz"])
    results["runtime_s"] = time.monotonic() - began
    for name, value in results.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, measure.MeasureError, OSError) as error:
        print(f"frontend failed: {error}", file=sys.stderr)
        sys.exit(1)
