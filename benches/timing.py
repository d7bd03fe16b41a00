import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.append(str(Path(__file__).resolve().parent))

import core_passives  # noqa: E402
from analysis import measure, ngspice  # noqa: E402

PERIOD = 200e-9
CLOCK = 25e-9
EDGE = 60e-9
# the tone is measured from the second phase b edge, and the third moved the injector delay by under 0.1 ps
TONE_EDGE = 1
# the strongarm fires behind the preamplifier, 4 to 6 ns after phase b
SETTLE = 20e-9
TRACK_END = 20e-9
RELEASE = 25e-9

# latch instant runs
# The operating point already holds the stored offset, so track falls soon after it. bp then leaves vcm on a
# raised cosine to the sine's crest and follows the sine for a quarter period to the crossing that is placed, and
# phase b's first edge comes late enough for every crossing that the bisection tries.
INSTANT_TRACK = 2e-9
INSTANT_APPROACH = 20e-9
INSTANT_EDGE = 74e-9
INSTANT_SETTLE = 12e-9
# a 100 ps largest step gave the same instant as 50 ps at slow_cold to 0.01 ps, with half a period of sine, in a
# quarter less time
INSTANT_STEP = 100e-12
# crossings tried, after the pattern's edge on the 1.2 V side, which leads phase b at the latch by 0.5 to 1.3 ns
INSTANT_EARLY = 0.0
INSTANT_LATE = 2.5e-9
INSTANT_TOLERANCE = 10e-12
INSTANT_NEAR = 0.16e-9
# bp's load beyond C2: the 1 pF load, the latch, the hold and wires
BANDPASS_LOAD = 1.3e-12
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
Cwire_phase_a phase_a 0 15f
Cwire_phase_b phase_b 0 25f
Cwire_phase_c phase_c 0 15f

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
Xlatch inp {reference} phase_b vdd tracking ilat decided vdd 0 latch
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

# the tone at bp while the search runs, a sine through 100 Ohm with bp's load and wire, against the hold's
# reference as in the afe
SINE_SOURCE = """Bsine sine vcm V={sign}*(time < {start} ? 0 : time < {crest} ?
+ {amplitude}/2*(1 - cos(pi*(time - {start})/{approach})) : {amplitude}*cos({omega}*(time - {crest})))
Rsine sine inp 100
Cload inp 0 1p
Cwire_bp inp 0 40f
Xhold inp tracking reference vcm vdd 0 hold
"""

# the trapezoidal rule leaves a slow false current on the steering nodes with these models
# A 1 TOhm shunt on every node carries the operating point of a mismatch sample whose gmin stepping failed.
CONTROL = """
.options method=gear reltol=1e-4 rshunt=1e12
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


def deck(polarity, source, stop, step, edge=EDGE, track_end=TRACK_END, reference="vcm"):
    cells = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice"
    phases = "".join(PHASE.format(name=name, delay=f"{edge + OFFSET[name]:.6g}", high=f"{PERIOD / 2:.6g}",
                                  period=f"{PERIOD:.6g}") for name in ORDER)
    vectors = "v(logic_b) v(phase_b) i(vtone) v(inp) v(vcm) v(decided) v(vdd) v(vddd)"
    body = STIMULUS.format(cells=cells, phases=phases, polarity="vdd" if polarity else "0", source=source,
                           track_end=f"{track_end:.6g}", track_fall=f"{track_end + 0.1e-9:.6g}",
                           reference=reference)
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
    # a 100 ps largest step moved the injector delay by under 0.4 ps against 50 ps at slow_cold and fast_cold
    ngspice.run(deck(polarity, source, stop, 100e-12), folder, name)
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


def bandpass_amplitude(current, passives):
    """Peak of the tone at bp once the search balances, where the pole sits on the tone.

    There bp over the input current is 1/gm, and gm = w0^2 C1 (C2 + load) R2."""
    try:
        current = float(current)
        c1, c2, r2 = (float(passives[name]) for name in ("c1", "c2", "r2"))
    except (KeyError, TypeError, ValueError) as error:
        raise BenchError(f"tone amplitude needs the tone current and C1, C2 and R2: {error}") from error
    if not all(math.isfinite(value) and value > 0 for value in (current, c1, c2, r2)):
        raise BenchError("tone amplitude from a value that is not a positive number")
    gm = (2 * math.pi / PERIOD) ** 2 * c1 * (c2 + BANDPASS_LOAD) * r2
    return current / gm


def lag_at_latch(t, signal, placed, start, stop, rising):
    """Delay of the sine at the latch input behind the source's sine, from a fit over start to stop."""
    times, values = measure.window(t, signal, start, stop)
    angle = 2 * math.pi / PERIOD * (times - placed)
    basis = np.column_stack([np.sin(angle), np.cos(angle), np.ones_like(angle)])
    (in_phase, quadrature, _), *_ = np.linalg.lstsq(basis, values, rcond=None)
    sign = 1.0 if rising else -1.0
    if not sign * in_phase > 0:
        raise BenchError(f"the sine at the latch input does not follow its source ({in_phase:+.3g} V)")
    return math.atan2(-sign * quadrature, sign * in_phase) * PERIOD / (2 * math.pi)


def sine_source(amplitude, placed, rising):
    """bp's source for a crossing placed at a time, reached from the sine's crest a quarter period before."""
    crest = placed - PERIOD / 4
    return SINE_SOURCE.format(sign=-1 if rising else 1, amplitude=f"{amplitude:.6g}",
                              start=f"{crest - INSTANT_APPROACH:.9g}", crest=f"{crest:.9g}",
                              approach=f"{INSTANT_APPROACH:.6g}", omega=f"{2 * math.pi / PERIOD:.9g}")


def sine_lag(folder, amplitude):
    """Delay of the sine at the latch input behind its source, from a run with the phase lines held low.

    The fit runs over half a period about the crossing, where no edge moves vcm."""
    crest = INSTANT_EDGE - PERIOD / 4
    # a pattern that starts after the run holds every phase line low
    ngspice.run(deck(0, sine_source(amplitude, INSTANT_EDGE, True), crest + PERIOD / 2 + 2e-9, INSTANT_STEP,
                     edge=1.0, track_end=INSTANT_TRACK, reference="reference"), folder, "instant_lag")
    table = load(folder)
    return lag_at_latch(table["time"], table["v(inp)"] - table["v(vcm)"], INSTANT_EDGE, crest + 5e-9,
                        crest + PERIOD / 2, True)


def latch_instant(folder, amplitude, lag, rising, early=INSTANT_EARLY, late_end=INSTANT_LATE):
    """Latch instant after phase b's edge for the tone's sine at bp, by bisection on the time of its crossing
    between early and late_end, and that time.

    The residual offset of the latch moves the instant found with a rising sine and a falling one by the same
    time in opposite directions."""
    direction = "rising" if rising else "falling"
    edges = []

    def late(crossing):
        name = f"instant_{direction}_{len(edges)}"
        ngspice.run(deck(0, sine_source(amplitude, INSTANT_EDGE + crossing, rising), INSTANT_EDGE + INSTANT_SETTLE,
                         INSTANT_STEP, edge=INSTANT_EDGE, track_end=INSTANT_TRACK, reference="reference"),
                    folder, name)
        table = load(folder)
        vdd = float(np.median(table["v(vdd)"]))
        edges.append(nearest(measure.crossings(table["time"], table["v(phase_b)"], vdd / 2, True), INSTANT_EDGE,
                             5e-9))
        final = table["v(decided)"][-1]
        if vdd * 0.1 < final < vdd * 0.9:
            raise BenchError(f"{name}: decision not settled at the end of the run")
        # a sine that crosses after the latch instant is still on its first side there
        return (final > vdd / 2) != rising

    crossing = measure.bisect(late, early, late_end, INSTANT_TOLERANCE, steps=12)
    if np.ptp(edges) > 5e-12:
        raise BenchError(f"{direction} sine: phase b edge moved between runs")
    return INSTANT_EDGE + crossing + lag - float(np.mean(edges)), crossing


def aperture(folder, amplitude):
    """Latch instant after phase b's edge, the mean of those for a rising and a falling sine, and both."""
    lag = sine_lag(folder, amplitude)
    rising, crossing = latch_instant(folder, amplitude, lag, True)
    # The offset parts the two by tens of picoseconds, so the falling sine is first sought near the rising one's
    # crossing, and over the whole span if the flip lies outside.
    try:
        falling, _ = latch_instant(folder, amplitude, lag, False, crossing - INSTANT_NEAR, crossing + INSTANT_NEAR)
    except measure.MeasureError:
        falling, _ = latch_instant(folder, amplitude, lag, False)
    return 0.5 * (rising + falling), rising, falling


def main():
    folder = ngspice.work_folder("timing")
    positive = tone(folder, 0)
    negative = tone(folder, 1)
    if abs(positive["edge"] - negative["edge"]) > 5e-12:
        raise BenchError("phase b edge differs between the two polarities")
    passives = core_passives.measure(folder, "Vcommon vcm 0 1.8")
    amplitude = bandpass_amplitude(0.5 * (positive["amplitude"] + negative["amplitude"]), passives)
    latch, rising, falling = aperture(folder, amplitude)

    injector = 0.5 * (positive["injector"] + negative["injector"])
    delay, skew = measure.strobe_timing(injector, latch)
    values = {
        "delay_ns": delay * 1e9,
        "skew_ns": skew * 1e9,
        "injector_ns": injector * 1e9,
        "injector_positive_ns": positive["injector"] * 1e9,
        "injector_negative_ns": negative["injector"] * 1e9,
        "aperture_ns": latch * 1e9,
        "aperture_rising_ns": rising * 1e9,
        "aperture_falling_ns": falling * 1e9,
        "bandpass_tone_mv": amplitude * 1e3,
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
    except (BenchError, core_passives.PassivesError, measure.MeasureError, ngspice.SimulationError,
            OSError) as error:
        print(f"timing bench failed: {error}", file=sys.stderr)
        sys.exit(1)
