import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from analysis import measure, ngspice  # noqa: E402

PERIOD = 200e-9
CLOCK = 25e-9
EDGE = 60e-9
# the tone is measured from the second phase b edge, and the third moved the injector delay by under 0.1 ps
TONE_EDGE = 1
RAMP_SPAN = 60e-3
RAMP_SLOPE = 2e6
# the strongarm fires behind the preamplifier, 8 to 10 ns after phase b
SETTLE = 20e-9
TRACK_END = 20e-9
RELEASE = 25e-9
ORDER = ("a", "b", "c")

# phase a lags phase b by one clock and phase c leads it by one
OFFSET = {"a": CLOCK, "b": 0.0, "c": -CLOCK}

STIMULUS = """
.include {cells}/sg13g2_stdcell.spice

* supplies and references
Vsupply supply 0 {{vdd}}
Rsupply supply vdd 1
Vlogic logic 0 {{vddd}}
Rlogic logic vddd 1
Vcommon common 0 1.8
Rcommon common vcm 20
Breference 0 iref I=10u*(temper+273.15)/300.15
Rreference iref 0 10meg
Xbias iref nbias idac iinj ilat vdd 0 bias
XMdac idac idac 0 0 sg13_hv_nmos w=2u l=2u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u

* phase lines from the 1.2 V side
.model threshold adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1e-12 fall_delay=1e-12)
.model driver dac_bridge(out_low=0 out_high={{vddd}} t_rise=0.1n t_fall=0.1n)
{phases}
* node A load and tone ammeter
Vtone out node_a 0
Rnode node_a vcm 4.8k
Cnode node_a vcm 1.3p
Xinjector phase_a phase_b phase_c {polarity} vdd iinj out vdd 0 injector

* latch and decision
* track is high at the start, as in reset, so the latch stores its offset with inp on vcm
* en is tied high, as it is from reset until done, and phase b first rises after track has fallen.
Vtrack tracking 0 PWL(0 {{vdd}} {track_end} {{vdd}} {track_fall} 0)
{source}
Xlatch inp vcm phase_b vdd tracking ilat decided vdd 0 latch
Xdecision decided decision vddd vdd 0 shifter_down
"""

PHASE = """Vpattern_{name} pattern_{name} 0 PULSE(0 1 {delay} 1p 1p {high} {period})
Abridge_{name} [pattern_{name}] [digital_{name}] threshold
Adriver_{name} [digital_{name}] [bridge_{name}] driver
Rdriver_{name} bridge_{name} drive_{name} 50
Xfirst_{name} buffer_{name} drive_{name} vddd 0 sg13g2_inv_1
Xsecond_{name} logic_{name} buffer_{name} vddd 0 sg13g2_inv_1
Xshift_{name} logic_{name} phase_{name} vddd vdd 0 shifter
"""

# bp seen from the latch: the filter's 4.8 kOhm with 7.3 pF to vcm, moved a little off vcm after the latch has
# stored its offset, so the decision is known
BANDPASS = """Voffset bp_offset vcm PWL(0 0 {release} 0 {moved} {offset})
Rbandpass bp_offset inp 4.8k
Cbandpass inp vcm 7.3p
"""

# a ramp through vcm with the slope of the tone at bp's zero crossing, about 70 mV at 5 MHz
# The preamplifier delays a ramp by its time constant but a step by only 0.69 of it, so a step would put the
# latch instant of the real tone about 0.3 time constants early. The ramp starts 30 ns before its crossing,
# several time constants of the two stages, so the preamplifier has reached the steady delay that the tone sees.
RAMP_SOURCE = """Vramp ramp 0 PWL(0 1.8 {release} 1.8 {moved} {low} {start} {low} {stop} {high})
Rramp ramp inp 20
"""

# the trapezoidal rule leaves a slow false current on the steering nodes with these models
CONTROL = """
.options method=gear reltol=1e-4
.tran {step} {stop} 0 {step}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata {table} {vectors}
.endc
.end
"""


class BenchError(RuntimeError):
    pass


def deck(polarity, source, stop, step):
    cells = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice"
    phases = "".join(PHASE.format(name=name, delay=f"{EDGE + OFFSET[name]:.6g}", high=f"{PERIOD / 2:.6g}",
                                  period=f"{PERIOD:.6g}") for name in ORDER)
    vectors = "v(logic_b) v(phase_b) i(vtone) v(inp) v(vcm) v(decided) v(vdd) v(vddd)"
    body = STIMULUS.format(cells=cells, phases=phases, polarity="vdd" if polarity else "0", source=source,
                           track_end=f"{TRACK_END:.6g}", track_fall=f"{TRACK_END + 0.1e-9:.6g}")
    return ("* timing bench\n" + ngspice.header() + body
            + CONTROL.format(step=f"{step:.6g}", stop=f"{stop:.6g}", table="timing.txt", vectors=vectors))


def load(folder):
    columns = ("time", "v(logic_b)", "v(phase_b)", "i(vtone)", "v(inp)", "v(vcm)", "v(decided)", "v(vdd)", "v(vddd)")
    table = ngspice.read_table(Path(folder) / "timing.txt", columns)
    return distinct(table)


def distinct(table):
    """Drop repeated time points, which ngspice writes at breakpoints."""
    time = table["time"]
    keep = np.concatenate([np.diff(time) > 0, [True]])
    return {name: values[keep] for name, values in table.items()}


def nearest(times, target, window):
    close = [time for time in times if abs(time - target) < window]
    if len(close) != 1:
        raise BenchError(f"expected one edge near {target * 1e9:.3f} ns, found {len(close)}")
    return close[0]


def tone_crossing(t, current, period, start, offsets=16):
    """Rising zero crossing and peak of the fundamental over one period from start.

    The one-period transform resamples on a fixed grid of period/1024, which moves every step edge of the
    staircase to the middle of its grid cell, so the crossing is averaged over starts spread across one cell."""
    cell = period / 1024
    results = [measure.rising_crossing(t, current, period, start + cell * k / offsets) for k in range(offsets)]
    times = np.array([time for time, _ in results])
    if np.ptp(times) > period / 4:
        raise BenchError("tone crossing jumps between neighbouring starts")
    return float(np.mean(times)), float(np.mean([amplitude for _, amplitude in results]))


def tone(folder, polarity):
    edges = [EDGE + k * PERIOD for k in range(TONE_EDGE + 2)]
    stop = edges[TONE_EDGE] + PERIOD + 10e-9
    name = f"tone_{polarity}"
    offset = -2e-3 if polarity else 2e-3
    source = BANDPASS.format(offset=offset, release=f"{RELEASE:.6g}", moved=f"{RELEASE + 1e-9:.6g}")
    ngspice.run(deck(polarity, source, stop, 50e-12), folder, name)
    table = load(folder)
    os.replace(Path(folder) / "timing.txt", Path(folder) / f"{name}.txt")
    t = table["time"]
    vdd = float(np.median(table["v(vdd)"]))
    vddd = float(np.median(table["v(vddd)"]))

    # phase b edges at both sides of the shifter
    rising = measure.crossings(t, table["v(phase_b)"], vdd / 2, True)
    falling = measure.crossings(t, table["v(phase_b)"], vdd / 2, False)
    edge = nearest(rising, edges[TONE_EDGE], 20e-9)
    fall = nearest(falling, edges[TONE_EDGE] + PERIOD / 2, 20e-9)
    rise_in = nearest(measure.crossings(t, table["v(logic_b)"], vddd / 2, True), edges[TONE_EDGE], 20e-9)
    fall_in = nearest(measure.crossings(t, table["v(logic_b)"], vddd / 2, False), edges[TONE_EDGE] + PERIOD / 2, 20e-9)

    # fundamental of the current into node A
    current = table["i(vtone)"] if polarity == 0 else -table["i(vtone)"]
    crossing, amplitude = tone_crossing(t, current, PERIOD, edge)

    # kickback at inp
    kick = measure.peak_to_peak(t, table["v(inp)"] - table["v(vcm)"], edge - 0.5e-9, edge + SETTLE)

    # the decision must follow the sign of the offset
    after = t >= edge + SETTLE
    if not np.any(after):
        raise BenchError(f"{name}: record ends before the decision settles")
    decided = table["v(decided)"][after][0] > vdd / 2
    if decided != (offset > 0):
        raise BenchError(f"{name}: latch decided {int(decided)} for inp {offset * 1e3:+.0f} mV off vcm")

    return {
        "edge": edge,
        "injector": crossing - edge,
        "amplitude": amplitude,
        "dc": measure.mean_over(t, table["i(vtone)"], edge, edge + PERIOD),
        "kick": kick,
        "rise": edge - rise_in,
        "fall": fall - fall_in,
    }


def aperture(folder):
    """Latch instant after the first phase b edge, by bisection on the time at which a ramp at inp crosses vcm."""
    runs = []

    def decide(crossing):
        ramp = RAMP_SPAN / RAMP_SLOPE
        source = RAMP_SOURCE.format(low=f"{1.8 - RAMP_SPAN:.6g}", high=f"{1.8 + RAMP_SPAN:.6g}",
                                    start=f"{crossing - ramp:.6g}", stop=f"{crossing + ramp:.6g}",
                                    release=f"{RELEASE:.6g}", moved=f"{RELEASE + 1e-9:.6g}")
        name = f"aperture_{len(runs)}"
        # a 10 ps largest step gave the same latch instant at typical, slow_cold and fast_cold, and one 1.5 ps
        # earlier at slow_hot, within the bisection's 2 ps
        ngspice.run(deck(0, source, EDGE + SETTLE, 50e-12), folder, name)
        table = load(folder)
        t = table["time"]
        vdd = float(np.median(table["v(vdd)"]))
        edge = nearest(measure.crossings(t, table["v(phase_b)"], vdd / 2, True), EDGE, 5e-9)
        final = table["v(decided)"][-1]
        if vdd * 0.1 < final < vdd * 0.9:
            raise BenchError(f"{name}: decision not settled at the end of the run")
        runs.append(edge)
        return edge, final > vdd / 2

    # a ramp after the end of the run leaves inp below vcm
    edge, decided = decide(EDGE + 1e-6)
    if decided:
        raise BenchError("latch decided 1 with inp below vcm")

    def missed(delay):
        moved, decided = decide(edge + delay)
        if abs(moved - edge) > 5e-12:
            raise BenchError("phase b edge moved between runs")
        return not decided

    return edge, measure.bisect(missed, -1e-9, 2e-9, 2e-12, steps=12)


def main():
    folder = ngspice.work_folder("timing")
    positive = tone(folder, 0)
    negative = tone(folder, 1)
    if abs(positive["edge"] - negative["edge"]) > 5e-12:
        raise BenchError("phase b edge differs between the two polarities")
    _, latch = aperture(folder)

    injector = 0.5 * (positive["injector"] + negative["injector"])
    delay, skew = measure.strobe_timing(injector, latch)
    values = {
        "delay_ns": delay * 1e9,
        "skew_ns": skew * 1e9,
        "injector_ns": injector * 1e9,
        "injector_positive_ns": positive["injector"] * 1e9,
        "injector_negative_ns": negative["injector"] * 1e9,
        "aperture_ns": latch * 1e9,
        "rise_ns": positive["rise"] * 1e9,
        "fall_ns": positive["fall"] * 1e9,
        "tone_ua": positive["amplitude"] * 1e6,
        "tone_negative_ua": negative["amplitude"] * 1e6,
        "tone_dc_ua": positive["dc"] * 1e6,
        "kickback_mv": max(positive["kick"], negative["kick"]) * 1e3,
    }
    for name, value in values.items():
        if not math.isfinite(value):
            raise BenchError(f"{name} is not a number")
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, measure.MeasureError, ngspice.SimulationError, OSError) as error:
        print(f"timing bench failed: {error}", file=sys.stderr)
        sys.exit(1)
