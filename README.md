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

Every figure below comes from a transistor-level schematic simulation (no block is drawn yet) at the typical
corner (tt, 3.3 V, 27 C) unless the table says otherwise. The bench that produced it is named beside it.
Rows that are not met stand in `signoff/pending` with their best figures.

| figure | limit | value | run |
|---|---|---|---|
| centre after calibration | 4.8 to 5.2 MHz | RESULT_CENTRE MHz | frontend, schematic |
| centre at code 22, before calibration | reported | RESULT_PRECAL MHz | frontend, schematic |
| calibrated code | | RESULT_CODE | frontend, schematic |
| Q after calibration | 0.7 to 1.4 | RESULT_Q | frontend, schematic |
| gain peak after calibration | reported | RESULT_PEAK MHz | frontend, schematic |
| calibration time | at most 10 us | RESULT_DONE us | frontend, schematic |
| bandpass swing, 40 uA peak-to-peak echo | 150 to 250 mV | RESULT_ECHO mV | frontend, schematic |
| THD of that swing | at most 2 % | RESULT_THD % | frontend, schematic |
| supply current after calibration | at most 0.6 mA | RESULT_IDD mA | frontend, schematic |
| input-referred noise at 5 MHz | at most 8 pA/rtHz | RESULT_NOISE pA/rtHz | frontend, schematic |
| largest centre step between codes | at most 1.5 % | RESULT_STEP % | trim, schematic |
| centre at code 0 and code 63 | at most 4.95, at least 5.05 MHz | RESULT_RANGE MHz | trim, schematic |
| X follower phase margin | at least 45 deg | RESULT_PM deg | dvcc, schematic |
| latch aperture plus injector delay | at most 0.5 ns | RESULT_DELAY ns | timing, schematic |
| calibration logic bench failures | 0 | 0 of 449 cases | logic, Icarus |

The other corners, mismatch, the model and the layout are not closed yet. Their rows and the figures seen so
far are in `signoff/pending`, and the findings of the design review are in `doc/design_review.rst`.

## Blocks

| cell | file | contents |
|---|---|---|
| dvcc | cells/dvcc.spice | two NMOS pairs with a PMOS cascode mirror, class A X and Z outputs for 35 uA peak |
| ota | cells/ota.spice | NMOS pair with degenerated PMOS loads, cascoded NMOS mirrors, sized for offset, O+ and O- outputs |
| core | cells/core.spice | dvcc, ota, R1 = R2 = 4.8 kOhm (rppd), C1 = C2 = 6.0 pF (cap_cmim), all to vcm, 600 Ohm in series with C1 |
| dac | cells/dac.spice | 6-bit binary NMOS sink, I0 = 42.7 uA, 0.045 I0 a step, widths set the weights |
| bias | cells/bias.spice | reference diode and PMOS cascode mirrors for the dac, injector and latch |
| injector | cells/injector.spice | three steering cells, 1 : sqrt 2 : 1, with polarity swap and enable |
| latch | cells/latch.spice | preamplifier biased in every mode, StrongARM latch and SR latch |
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

`.ci/run` installs what it needs, builds the cosimulation library, runs the tests, prints
`signoff/pending`, and runs `signoff run` on each configuration in `signoff/`.

| bench | kind | figures |
|---|---|---|
| frontend | command, `benches/frontend.py` | done_us, code, centre_mhz, precal_mhz, q, peak_mhz, thd_pct, echo_mvpp, idd_ma, noise_pa, tail_v, ix_peak_ua, kickback_mv, runtime_s |
| trim | deck, `benches/trim.sp` | step_pct, low_mhz, high_mhz |
| dvcc | deck, `benches/dvcc.sp` | phase_margin_deg |
| offset | deck, `benches/offset.sp` | offset_mv, bp_offset_mv |
| timing | command, `benches/timing.py` | delay_ns, with the injector delay, the latch aperture and the edges of phase b |
| logic | command, `benches/logic.py` | failures, unknown_outputs |

Design failures met on the way, with their causes and fixes, are in `doc/design_notes.rst`.
