# Ultrasound receive front end

This IP is the receive front end of one channel of a wearable ultrasound patch on IHP SG13G2. A single-DVCCTA
trans-impedance-mode biquad turns the transducer's echo current into a bandpass voltage centred on 5.0 MHz at a
Q of 1. The filter's pole follows the transconductance of its ota, whose tail current comes from a 6-bit DAC.
At start-up a successive-approximation search in SystemVerilog injects a 5 MHz tone at the input, compares the
phase of the bandpass output with the tone in a latch, and sets the DAC code that places the pole on the
tone. The analog blocks use sg13_hv devices on one 3.0 to 3.6 V supply, and the logic runs at 1.2 V.

```
            iref (PTAT)                                  vcm 1.8 V
              |                                            |
        +-----+------+   tail    +---------------------------------------+
code -->| dac        |---------->| core                                  |
        +------------+           |  ota: in = bp, ref = vcm              |
                                 |       op -> lp, on -> in              |
 echo --+----------------------->|  dvcc: y1 = in, y2 = lp, x = hp,      |--> lp, hp
        |                        |        z = bp                         |
        |   +----------+  tone   |  R1 at in, C1 at lp, R2 at hp,        |
        +---| injector |<--------|  C2 at bp, all to vcm                 |--> bp --+-- 1 pF
            +----------+         +---------------------------------------+         |
                 ^ phase b, pol (3.3 V)                                            |
                 +---------> strobe --> +-------------------------------+ <--------+
 logic (1.2 V) <-- shifter <-- decision <-| latch: preamplifier,          | <-- hold <-- bp
 clk 40 MHz --> tune.sv --> shifters --> code, ph[2:0], pol, inj_en,      |
                                         latch_en, track                  |
```

## Results

Every figure below comes from the whole `signoff run` of `.ci/run` on a clean clone at this state of the design,
from a transistor-level schematic simulation except where the run column names the extracted core. The value column is the typical corner
(tt, 3.3 V, 27 C), and the worst column is the worst of the four corners (typical, slow_cold, slow_hot, fast_cold)
with the corner named, or the range over the mismatch samples where the row has them. Rows that are not met stand
in `signoff/pending` with their best figures.

| figure | limit | typical | worst | run |
|---|---|---|---|---|
| centre after calibration | 4.8 to 5.2 MHz | 5.015 MHz | 5.053 MHz, slow_hot | frontend, schematic |
| centre under mismatch, eight samples | 4.8 to 5.2 MHz, 4.9 to 5.1 MHz (stretch) | 4.979 to 5.048 MHz | 5.030 to 5.066 MHz, slow_hot | frontend, schematic |
| centre with Rz shorted, as the search sees it | reported | 5.002 MHz | 5.022 MHz, fast_cold | frontend, schematic |
| centre at code 22, before calibration | reported | 5.090 MHz | 4.351 to 5.964 MHz | frontend, schematic |
| calibrated code | | 20 | 3 at fast_cold, 52 at slow_hot | frontend, schematic |
| Q after calibration | 0.7 to 1.4 | 0.977 | 0.777 at slow_hot, 1.246 at fast_cold | frontend, schematic |
| gain peak after calibration | 4.8 to 5.2 MHz (project row) | 5.120 MHz | 5.143 MHz, fast_cold | frontend, schematic |
| calibration time | at most 10 us | 7.71 us | 7.71 us at every corner | frontend, schematic |
| bandpass swing, 40 uA peak-to-peak echo | 150 to 250 mV at typical, 110 to 330 mV | 172.3 mV | 127.3 to 243.0 mV | frontend, schematic |
| THD of that swing | at most 2 % | 0.54 % | 0.90 %, fast_cold | frontend, schematic |
| supply current after calibration | at most 0.6 mA at typical | 0.446 mA | | frontend, schematic |
| input-referred noise at 5 MHz | at most 8 pA/rtHz | 6.71 pA/rtHz | 7.20 pA/rtHz, slow_hot | frontend, .noise, schematic |
| step at bp across the StrongARM's decision | under 0.3 mV (budget) | 0.11 mV | 0.23 mV, fast_cold | frontend, schematic |
| largest centre step between codes | at most 1.5 % | 1.192 % | 1.416 %, fast_cold | trim, schematic |
| centre at code 0 | at most 4.95 MHz | 4.112 MHz | 4.816 MHz, fast_cold | trim, schematic |
| centre at code 63 | at least 5.05 MHz | 6.156 MHz | 5.214 MHz, slow_hot | trim, schematic |
| X follower phase margin, whole front end | at least 45 deg | 54.9 deg | 54.4 deg, slow_hot | dvcc, schematic |
| X follower phase margin, core alone | at least 45 deg | 63.8 deg | 62.9 deg, fast_cold | loop, extracted core |
| latch aperture plus injector delay, magnitudes | at most 0.5 ns | 0.260 ns | 0.319 ns, slow_cold | timing, schematic |
| latch instant against the tone's zero crossing | within 0.2 ns (project row) | -0.032 ns | +0.152 ns at slow_cold, -0.148 ns at fast_cold | timing, schematic |
| offset at the latch input, code 63, eight samples | 1.3 mV at typical, 0.7 mV at the slow corners (project rows) | 0.488 to 1.383 mV (missed) | 0.190 to 0.936 mV, slow_cold (missed) | offset, schematic |
| calibration logic bench failures | 0 | 0 of 449 cases | | logic, Icarus |

The specification's crossings outside the four corners are recorded in `doc/crossings.rst`. The model and the
flow of the logic are not built yet. Their rows are in `signoff/pending`, and the findings of the design review are
in `doc/design_review.rst`.

## Layout

The filter core is drawn by `layout/core.py`, which places the kit's own PCells and wires them, and `make layout`
writes it to `build/gds/core.gds`. The dvcc, the ota, the capacitor array, the resistor array and the switch
across Rz are drawn as blocks and joined by Metal3 and Metal4 lanes on the core's left side. The core is 292 by
250 um, 72,967 um2 as the sign-off measures its area.

![core layout](doc/core_layout.png)

| part | arrangement |
|---|---|
| C1, C2 | eight cap_cmim units of 22.31 um each in rows C1, C2, C2, C1, inside a ring of twenty shorted dummy units on vcm, top plates joined on TopMetal1 and brought out on TopMetal2 |
| R1, R2, Rz | 2 um rppd bars, R1 and R2 four bars of 9.02 um each interdigitated about Rz, with a dummy bar on vcm at each end |
| ota | the four tail devices in one common-centroid row with dummies and a guard ring, the level devices beside it, the four pmos in one common-centroid row in one well, their degeneration resistors as interdigitated bars |
| dvcc | each input pair interdigitated on shared diffusion with dummies, both pairs in one guard ring, the cascodes, mirror and output stages as matched rows beside them, long resistors as bars in series |
| switch | the nmos and the inverter between tie bars, the switch's pmos in a well on vcm, the inverter's pmos in a well on vdd |

`signoff/core.toml` judges the drawn core alone: the kit's DRC deck, LVS against `cells/core.spice`, extraction of
its capacitance, and the dvcc's X follower loop on the extracted core (`benches/loop.sp`), which gives 62.9 to
65.3 degrees over the four corners (core, extracted). `signoff/frontend.toml` still simulates the core's schematic,
with the wire estimates of the core's ports in the afe, because operating points on the extracted core failed in the
trim deck and in the frontend bench at fast_cold. That step stands in `signoff/pending`. `layout/kit_rules.py` measures the latch-up
tie distance (LU.b) and the wide-metal spacing rules on the core's GDS, which `make kit-rules` and `.ci/run` run,
since the kit's deck runs LU.b only on the N+ shapes that no tie reaches at all and passed two gaps between wide
lines in short tests. `layout/plot.py` draws `doc/core_layout.png` from the GDS.

## Blocks

| cell | file | contents |
|---|---|---|
| dvcc | cells/dvcc.spice | two cascoded NMOS pairs with a degenerated PMOS cascode mirror, degenerated class A X and Z outputs for 35 uA peak, RC compensation |
| ota | cells/ota.spice | four NMOS devices on one tail, a sensing pair into degenerated PMOS mirrors and an output pair that sinks from O+ and O- directly, so each output sees one mirror |
| core | cells/core.spice | dvcc, ota, R1 = R2 = 4.8 kOhm (rppd, four bars each), C1 = C2 = 6.0 pF (cap_cmim), all to vcm, Rz = 1.1 kOhm in series with C2, shorted by a CMOS switch while `cal` is high; drawn in `layout/core.py` |
| dac | cells/dac.spice | 6-bit binary NMOS sink, I0 = 76 uA at typical, 0.045 I0 a step, widths set the weights |
| bias | cells/bias.spice | reference diode and PMOS cascode mirrors for the dac, injector and latch |
| injector | cells/injector.spice | three steering cells, 1 : sqrt 2 : 1, with full-width dummies, polarity swap and enable |
| latch | cells/latch.spice | two-stage preamplifier that stores its own offset while `track` is high, a strobe delayed by a replica of its output node, StrongARM latch and SR latch. The first stage and its cascode bias stay on in every mode, so the load on bp does not change at done. The second stage and the storage level (25 uA at typical) are on only while `latch_en` is high, from reset until done, and after done the latch draws 52.5 uA: 40 uA in the first stage, 2.5 uA of cascode bias and its 10 uA reference |
| hold | cells/hold.spice | latch reference, bp sampled on 2 pF during reset and held through the search |
| shifter | cells/shifter.spice | 1.2 V to 3.3 V shifter with matched edges |
| shifter_down | cells/shifter_down.spice | 3.3 V to 1.2 V shifter for the decision |
| afe | cells/afe.spice | the analog top that joins the blocks |

The calibration logic is `rtl/tune.sv`, with `rtl/tune_cosim.sv` as the wrapper that ngspice's d_cosim loads
through Verilator.

## Running

The project needs ngspice 45 with d_cosim, Verilator, Icarus Verilog, Python 3 with NumPy and pytest, the
IHP SG13G2 kit under `PDK_ROOT`, and `signoff`, the sign-off command installed on the machine. `signoff run`
judges every row of `signoff/frontend.toml` at all corners. Only a run whose last line reads `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that every failure is on the pending list.

Run the main job, the frontend bench at the typical corner, which prints its figures:

    make frontend

Run the tests, which is what `.ci/run` calls:

    make test

Draw the core and measure the kit's rules of our own on it (the layout needs a Python with the klayout module,
`PYTHON_EXE`, which defaults to `python3` with the klayout package of `requirements.txt`):

    make layout kit-rules

`.ci/run` installs what it needs, builds the cosimulation library and the layout, runs the tests and the kit's
rules of our own, prints `signoff/pending`, and runs `signoff run` on each configuration in `signoff/`.

| bench | kind | figures |
|---|---|---|
| frontend | command, `benches/frontend.py` | done_us, code, centre_mhz, shorted_centre_mhz, precal_mhz, q, peak_mhz, thd_pct, echo_mvpp, idd_ma, noise_pa with its split by block and its five largest devices, tail_v, ix_peak_ua, kickback_mv, runtime_s, and transient_retried, which is 1 when the transient had to be run again with a smaller largest step |
| trim | deck, `benches/trim.sp` | step_pct, low_mhz, high_mhz |
| dvcc | deck, `benches/dvcc.sp` | phase_margin_deg |
| loop | deck, `benches/loop.sp`, in `signoff/core.toml` | phase_margin_deg of the X follower loop in the drawn core alone, on its extracted netlist, and unity_mhz |
| offset | deck, `benches/offset.sp` | offset_mv, bp_offset_mv, and decision_end, the decision at the end of the ramp |
| timing | command, `benches/timing.py` | delay_ns (the magnitudes of the injector delay and the latch aperture added), skew_ns, and the edges of phase b |
| logic | command, `benches/logic.py` | failures, unknown_outputs |

Design failures met on the way, with their causes and fixes, are in `doc/design_notes.rst`.
