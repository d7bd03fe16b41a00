import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.append(str(Path(__file__).resolve().parent))

import timing  # noqa: E402
from analysis import measure, ngspice  # noqa: E402

PERIOD = timing.PERIOD
EDGE = timing.EDGE
# track falls on the 1.2 V side one clock before the first phase b edge, as the logic leaves reset
TRACK_FALL = EDGE - timing.CLOCK
# the probe starts after the first strobe, which decides on the held level alone
RAMP_START = EDGE + 0.5 * PERIOD
# the offset bench's steps, 0.15 mV a strobe within 1.5 mV of zero and 0.6 mV a strobe out to 4.5 mV, which
# keeps the run under a minute
FINE = 1.5e-3
COARSE = 4.5e-3
FINE_STEP = 0.15e-3
COARSE_STEP = 0.6e-3
# the decision is read late in each period, long after the strongarm and the set-reset latch have settled
READ_AFTER = 150e-9
STEP = 1e-9

DECK = """latch offset against the held reference
{header}
.include {cells}/sg13g2_stdcell.spice

* supplies and references
Vsupply supply_source 0 {vdd}
Rsupply supply_source vdd 1
Vlogic logic_source 0 {vddd}
Rlogic logic_source vddd 1
Vcommon common_source 0 1.8
Rcommon common_source vcm 20
Breference 0 iref I=10u*(temper+273.15)/300.15
Rreference iref 0 10meg
Xbias iref nbias idac iinj ilat vdd 0 bias
XMdac idac idac 0 0 sg13_hv_nmos w=2u l=2u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMinjector iinj iinj 0 0 sg13_hv_nmos w=2u l=2u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u

* phase b and track from the 1.2 V side
.model threshold adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1e-12 fall_delay=1e-12)
.model driver dac_bridge(out_low=0 out_high={vddd} t_rise=0.1n t_fall=0.1n)
{phase}
Vpattern_track pattern_track 0 PWL(0 1 {track_fall} 1 {track_fall_end} 0)
Abridge_track [pattern_track] [digital_track] threshold
Adriver_track [digital_track] [bridge_track] driver
Rdriver_track bridge_track drive_track 50
Xfirst_track buffer_track drive_track vddd 0 sg13g2_inv_1
Xsecond_track logic_track buffer_track vddd 0 sg13g2_inv_1
Xshift_track logic_track tracking vddd vdd 0 shifter
* The operating point failed with the hold on this shifter's output while its input is high, and passed
* with track from a plain source, so track starts from its level and the shifter settles around it.
.ic v(tracking)={vdd}

* bp as the latch and the hold see it, 4.8 kOhm with 7.3 pF to vcm
Rbandpass vcm bp 4.8k
Cbandpass bp vcm 7.3p
Xhold bp tracking reference vcm vdd 0 hold

* The probe carries no current, so it moves the latch input and neither bp nor the held reference. The
* decision flips where the probe cancels the offset of the latch after its own storage, with the hold's.
Vprobe bp probe_in PWL({ramp})
{series}
Xlatch latch_in reference phase_b vdd tracking ilat decided vdd 0 latch
Xdecision decided decision vddd vdd 0 shifter_down

.options method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {step} {stop} 0 {step}
let ramp = v(bp) - v(probe_in)
wrdata latch_offset.txt v(phase_b) v(decided) ramp v(vdd)
.endc
.end
"""


class BenchError(RuntimeError):
    pass


def ramp_points(start):
    """Corners of the probe's ramp, finer near zero."""
    levels = [-COARSE, -FINE, FINE, COARSE]
    steps = [COARSE_STEP, FINE_STEP, COARSE_STEP]
    points = [(0.0, 0.0), (start, 0.0), (start + 1e-9, levels[0])]
    time = start + 1e-9
    for low, high, step in zip(levels, levels[1:], steps):
        time += (high - low) / step * PERIOD
        points.append((time, high))
    return points


def stop_time():
    return ramp_points(RAMP_START)[-1][0] + PERIOD


def deck(vdd, vddd, series=None):
    """The latch deck; series replaces the wire from the probe to the latch input, for a source of its own."""
    cells = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice"
    phase = timing.PHASE.format(name="b", delay=f"{EDGE:.6g}", high=f"{PERIOD / 2:.6g}", period=f"{PERIOD:.6g}")
    points = ramp_points(RAMP_START)
    series = series or "Vseries probe_in latch_in 0"
    return DECK.format(header=ngspice.header(), cells=cells, vdd=f"{vdd:.6g}", vddd=f"{vddd:.6g}", phase=phase,
                       track_fall=f"{TRACK_FALL:.6g}", track_fall_end=f"{TRACK_FALL + 0.1e-9:.6g}",
                       ramp=" ".join(f"{t:.9g} {v:.6g}" for t, v in points), series=series,
                       step=f"{STEP:.6g}", stop=f"{stop_time():.6g}")


def flip(edges, decisions, ramp):
    """Offset from the decision at each strobe: the middle of the ramp between the last high and the low after it.

    Near the turning point the set-reset latch can see both of its inputs in one strobe, so the decision is
    taken as its last change, and it must hold low to the end of the ramp."""
    edges = np.asarray(edges, dtype=float)
    decisions = np.asarray(decisions, dtype=bool)
    ramp = np.asarray(ramp, dtype=float)
    if not (edges.size == decisions.size == ramp.size) or edges.size < 3:
        raise BenchError("strobes, decisions and ramp levels do not match")
    if decisions[-1]:
        raise BenchError(f"the decision did not flip within {COARSE * 1e3:g} mV")
    high = np.flatnonzero(decisions)
    if high.size == 0:
        raise BenchError(f"the decision was low at every strobe from {ramp[0] * 1e3:+.2f} mV")
    last = high[-1]
    return 0.5 * (ramp[last] + ramp[last + 1])


def latch_offset(folder, vdd, vddd, series=None, name="latch_offset"):
    """Input-referred offset of the latch against the hold, in V, with the sign that adds to bp's level."""
    folder = Path(folder)
    (folder / "latch_offset.txt").unlink(missing_ok=True)
    ngspice.run(deck(vdd, vddd, series), folder, name, timeout=600)
    table = timing.distinct(ngspice.read_table(folder / "latch_offset.txt",
                                               ("time", "v(phase_b)", "v(decided)", "ramp", "v(vdd)")))
    (folder / "latch_offset.txt").replace(folder / f"{name}.txt")
    t = table["time"]
    supply = float(np.median(table["v(vdd)"]))
    edges = measure.crossings(t, table["v(phase_b)"], supply / 2, True)
    expected = int(np.ceil((stop_time() - EDGE) / PERIOD))
    if len(edges) != expected:
        raise BenchError(f"{name}: {len(edges)} phase b edges where {expected} were driven")
    edges = np.asarray(edges)
    strobes = edges[edges > RAMP_START]
    decisions = np.interp(strobes + READ_AFTER, t, table["v(decided)"])
    if np.any((decisions > 0.1 * supply) & (decisions < 0.9 * supply)):
        raise BenchError(f"{name}: a decision had not settled {READ_AFTER * 1e9:.0f} ns after its strobe")
    return flip(strobes, decisions > supply / 2, np.interp(strobes, t, table["ramp"]))
