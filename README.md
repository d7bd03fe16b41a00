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

## Pins

The analog top is `afe` in `cells/afe.spice`, and the calibration logic `tune` in `rtl/tune.sv` drives its
1.2 V lines. iref is 10 uA at 27 C, proportional to absolute temperature.

| pin | direction | level | use |
|---|---|---|---|
| in | input | current | echo current from the transducer, node A of the filter |
| bp, lp, hp | output | analog, about vcm | bandpass, lowpass and highpass outputs, bp loaded by 1 pF in every bench |
| vcm | input | 1.8 V | common-mode level, fed through 20 Ohm in the benches |
| iref | input | 10 uA at 27 C, PTAT | reference current sourced into the afe, from a 10 MOhm source in the benches |
| code5 to code0, ph2 to ph0, pol, inj_en, latch_en, track | input | 1.2 V logic | DAC code, injector phases and polarity, tone enable, latch enable and hold tracking, from `tune` |
| decision | output | 1.2 V logic | the latch's decision, to `tune` |
| vdd, vddd, vss | supply | 3.0 to 3.6 V, 1.2 V, 0 V | analog and logic supplies |

| tune port | direction | use |
|---|---|---|
| clk | input | 40 MHz clock |
| rst_n | input | low-active reset, whose release starts the search |
| decision | input | from the afe |
| code[5:0], ph[2:0], pol, inj_en, latch_en, track | output | to the afe |
| done | output | high once the code is set |

## Results

Every figure is for a transducer of 1 pF and 100 kOhm from in to vcm, pad included. More capacitance at in
raises the gain peak and the -3 dB band, which the calibration does not correct: with 2 pF the gain peak lies
above 5.2 MHz at every corner, 5.44 to 5.67 MHz, while the centre stays at 4.996 to 5.019 MHz and Q falls by 1.2 to
2.5 % (the frontend bench's calibrated .ac deck with 2 pF, at the code that the whole run calibrated with 1 pF at
each corner, extracted core, single runs outside CI).

The table's figures come from the whole `signoff run` of `.ci/run` on a clean clone of this state of the design. The filter core is the drawn core's extracted netlist in every run, with its parallel
fingers merged, and the other blocks are schematics with wire estimates. The value column is the typical corner
(tt, 3.3 V, 27 C), and the worst column is the worst of the four corners (typical, slow_cold, slow_hot, fast_cold)
with the corner named, or the range over the mismatch samples where the row has them. Rows that are not met stand
in `signoff/pending` with their best figures. The sign-off's own table marks every row of the whole front end
'on the schematic', since the blocks around the core are schematics, while the netlist of each of its runs
(`cells.spice` in the run's folder) holds the core as extracted by the project. `doc/extracted_core.rst` sets each figure of the four corners on the
core's schematic beside the extracted one.

The centre is the pole frequency, where V(bp)/I(in) crosses zero phase, and Q is the centre over the -3 dB
bandwidth. The geometric mean of the -3 dB edges lies above the centre and exceeds 5.2 MHz at slow_cold and
slow_hot, as the table's row for it shows.

| figure | limit | typical | worst | run |
|---|---|---|---|---|
| centre after calibration | 4.8 to 5.2 MHz | 5.028 MHz | 5.071 MHz, slow_hot | frontend, extracted core |
| centre under mismatch, eight samples | 4.8 to 5.2 MHz, 4.9 to 5.1 MHz (stretch) | 4.986 to 5.086 MHz | 5.050 to 5.108 MHz, slow_hot, three samples over the stretch row's 5.1 MHz | frontend, extracted core |
| centre with Rz shorted, as the search sees it | reported | 5.014 MHz | 5.035 MHz, slow_hot | frontend, extracted core |
| centre at code 22, before calibration | reported | 4.992 MHz | 4.276 to 5.839 MHz | frontend, extracted core |
| calibrated code | | 23 | 5 at fast_cold, 58 at slow_hot | frontend, extracted core |
| Q after calibration | 0.7 to 1.4 | 0.964 | 0.768 at slow_hot, 1.226 at fast_cold | frontend, extracted core |
| geometric mean of the -3 dB edges after calibration | reported | 5.176 MHz | 5.217 MHz at slow_cold, 5.235 MHz at slow_hot | frontend, extracted core |
| gain peak after calibration | 4.8 to 5.2 MHz (project row) | 5.150 MHz | 5.168 MHz, fast_cold | frontend, extracted core |
| calibration time | at most 10 us | 7.71 us | 7.71 us, and 4.11 us at slow_cold where a balance ended the search | frontend, extracted core |
| bandpass swing, 40 uA peak-to-peak echo | 150 to 250 mV at typical, 110 to 330 mV | 168.1 mV | 124.8 to 235.1 mV | frontend, extracted core |
| THD of that swing | at most 2 % | 0.60 % | 1.02 %, fast_cold | frontend, extracted core |
| supply current after done | at most 0.6 mA at typical | 0.432 mA | | frontend, extracted core |
| input-referred noise at 5 MHz | at most 8 pA/rtHz | 6.67 pA/rtHz | 7.19 pA/rtHz, slow_hot | frontend, .noise, extracted core |
| step at bp across the StrongARM's decision | under 0.3 mV (budget) | 0.087 mV | 0.160 mV, fast_cold | frontend, extracted core |
| largest centre step between codes, in % of 5.0 MHz | at most 1.5 % | 1.169 % | 1.387 %, fast_cold | trim, extracted core |
| centre at code 0 | at most 4.95 MHz | 4.032 MHz | 4.714 MHz, fast_cold | trim, extracted core |
| centre at code 63 | at least 5.05 MHz | 6.041 MHz | 5.120 MHz, slow_hot | trim, extracted core |
| X follower phase margin, whole front end | at least 45 deg | 64.0 deg | 63.2 deg, fast_cold | dvcc, extracted core |
| X follower phase margin, core alone | at least 45 deg | 63.8 deg | 62.9 deg, fast_cold | loop, extracted core without the merge |
| latch aperture plus injector delay, magnitudes | at most 0.5 ns | 0.310 ns | 0.397 ns, fast_cold | timing, schematic |
| latch instant against the tone's zero crossing | within 0.2 ns (project row) | +0.054 ns | -0.044 ns at slow_hot, +0.057 ns at fast_cold | timing, schematic |
| offset at the latch input, code 63, eight samples | 1.3 mV at typical, 0.7 mV at the slow corners (project rows) | -0.071 to 1.429 mV (missed) | -0.220 to 1.130 mV, slow_cold (missed), -0.520 to 0.830 mV, slow_hot (missed) | offset, extracted core |
| calibration logic bench failures | 0 | 0 of 449 cases | | logic, Icarus |
| calibrated centre, model against transistors | within 3 % | 0.06 % | 0.26 %, slow_hot | model, extracted core |
| model's centre at codes 0, 22 and 63 against the transistors' | within 1 % (project row) | 0.022 % | 0.047 %, fast_cold | model, extracted core |
| model's final code against the transistors' | within one code (project row) | 23 against 23 | one code at slow_hot | model, extracted core |
| model's Q at the transistors' code | within 5 % (project row) | 0.44 % | 0.79 %, slow_hot | model, extracted core |
| model's noise at 5 MHz | within 10 % (project row) | 0.16 % | 0.20 %, slow_cold | model, extracted core |
| shift of the search's balance by the tone's harmonics | 0 to 1.1 % (project row) | +0.33 % | +0.24 % at fast_cold, +0.46 % at slow_hot | terms, model from block runs |

After done the latch's first stage stays biased, so that the load on bp does not change, and its second stage and
storage level are off. The supply current after done fell by 23 uA at typical with that change (0.446 to
0.423 mA, frontend, schematic, single-corner runs before and after).

The specification's crossings outside the four corners are recorded in `doc/crossings.rst`, and the model with its
records in `doc/model.rst`. The flow of the logic is not built yet. Its rows are in `signoff/pending`, and the
findings of the design review are in `doc/design_review.rst`.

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
65.3 degrees over the four corners (core, extracted). `signoff/frontend.toml` simulates the extracted core in every bench of the whole front end, as the next
section describes. `layout/kit_rules.py` measures the latch-up
tie distance (LU.b) and the wide-metal spacing rules on the core's GDS, which `make kit-rules` and `.ci/run` run,
since the kit's deck runs LU.b only on the N+ shapes that no tie reaches at all and passed two gaps between wide
lines in short tests. `layout/plot.py` draws `doc/core_layout.png` from the GDS.

## The extracted core in a top level

Every bench of the whole front end simulates the drawn core's extracted netlist with its capacitance. `make
extract` writes Magic's netlist of the core with `signoff extract` and then merges each group of parallel fingers
into one device, with the finger count in `ng` and the widths, areas and perimeters summed, as LVS merges them
before it compares (`layout/merge_fingers.py`). It leaves out the capacitors under 0.1 fF, 0.68 % of the core's extracted
capacitance, which held the offset bench's time step down and more than doubled its run time with the same figures. `signoff/frontend.toml` hands that netlist to the sign-off through
the core's `extracted` key, and the sign-off checks that it matches the schematic. Magic's own netlist writes the
dvcc's X and Z output devices as sixteen separate 5 um fingers on one gate, and with it the operating point ran
off at fast_cold in the trim and frontend benches.

A top level that runs an operating point (`.op`, `.ac`, `.noise`, or a transient from DC supplies) needs the
following to reach it on the extracted core.

| item | reason |
|---|---|
| the merged netlist of `make extract`, not Magic's own | Newton runs off with the separate fingers of the output devices |
| 1 GOhm from lp to vcm and from bp to vcm | lp and bp have no DC path but the filter's own loop through the dvcc and the ota. The path moves centre, peak, Q and noise by at most 0.0016 % at codes 0, 22 and 63 at every corner (`make aid-check`, schematic) |
| 1 GOhm from the latch reference to vcm, and from the latch's stored inputs (`sp`, `sn`) to their level, in small-signal decks only | these nodes sit on capacitors behind open switches once track is low |

Every bench of the whole front end carries the two paths on lp and bp, the transient included, so that its .ac
and .noise decks hold the same netlist. The frontend transient ramps its supplies from zero, so its own
operating point is the trivial one. In the runs of this state no bench of `signoff/frontend.toml` needed
ngspice's transient fallback for an operating point. The drawn core's own loop bench (`benches/loop.sp`) runs
Magic's netlist without the merge and reaches its operating point by a transient from ramped supplies, as its
comment says.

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

Make the records that use the model, outside CI (`doc/model.rst` holds their results):

    make model-noise model-thd model-mismatch

Write the drawn core's netlist with its fingers merged, which every bench of the whole front end simulates, and
compare the DC path on lp and bp with none on the core's schematic at the four corners (outside CI):

    make extract
    make aid-check

`.ci/run` installs what it needs, builds the cosimulation library, the layout and the merged netlist, runs the tests and the kit's
rules of our own, prints `signoff/pending`, runs `signoff run` on each configuration in `signoff/`, and prints its
own run time. On a clean clone of this state it took 2320 s on a machine with eight cores, over its 30 minutes,
which stands in `signoff/pending`. Each frontend run in it took 199 to 413 s, eleven of them over the design
review's 5 minute cap, and each model run 655 to 742 s (`runtime_s`).

| bench | kind | figures |
|---|---|---|
| frontend | command, `benches/frontend.py` | done_us, code, centre_mhz, shorted_centre_mhz, precal_mhz, q, peak_mhz, thd_pct, echo_mvpp, idd_ma, noise_pa with its split by block and its five largest devices, tail_v, ix_peak_ua, kickback_mv, runtime_s, and transient_retried, which is 1 when the transient had to be run again with a smaller largest step. A mismatch sample, whose rows judge only the calibrated centre, stops its transient when done has risen and prints no echo, idle current or THD |
| trim | deck, `benches/trim.sp` | step_pct, low_mhz, high_mhz |
| dvcc | deck, `benches/dvcc.sp` | phase_margin_deg |
| loop | deck, `benches/loop.sp`, in `signoff/core.toml` | phase_margin_deg of the X follower loop in the drawn core alone, on its extracted netlist, and unity_mhz |
| offset | deck, `benches/offset.sp` | offset_mv, in steps of 0.15 mV within 2 mV of zero and of 0.6 mV outside, bp_offset_mv, and decision_end, the decision at the end of the ramp |
| timing | command, `benches/timing.py` | delay_ns (the magnitudes of the injector delay and the latch aperture added), skew_ns, the aperture as the mean of the latch instants for a rising and a falling sine at bp with the tone's amplitude once the search balances (bandpass_tone_mv), each of the two, and the edges of phase b |
| logic | command, `benches/logic.py` | failures, unknown_outputs |
| model | command, `benches/model.py` | the model's block runs, its search and terms, a calibration-only transient of the whole front end, the calibrated deck and the Rz-shorted decks at codes 0, 22 and 63: centre_error_pct, code_error, q_error_pct, range_error_pct, noise_error_pct, with both sides' codes, centres, Q and noise, each term in %, and the inputs |
| terms | command, `benches/model.py terms` | the block runs without the latch and the terms that the tone and the filter set (harmonic, compression, swap), the range ends and the largest step, in about two minutes a corner |
| records | commands in `benches/records.toml`, outside CI | the model's noise spectrum from 1 to 20 MHz, THD against echo amplitude, and the parameter files of mismatch samples for `benches/model_mismatch_draws.py` |
| aid | command, `benches/aid.py`, in `benches/aid.toml` outside CI | the change of centre, peak, Q and noise that the DC path on lp and bp makes at codes 0, 22 and 63, in % |

Design failures met on the way, with their causes and fixes, are in `doc/design_notes.rst`.
