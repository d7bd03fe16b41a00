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

Every figure below comes from a transistor-level schematic simulation in the whole `signoff run` of
`.ci/run` (no block is drawn yet). The value column is the typical corner (tt, 3.3 V, 27 C), and the worst
column is the worst of the four corners (typical, slow_cold, slow_hot, fast_cold) with the corner named. Rows
that are not met stand in `signoff/pending` with their best figures.

| figure | limit | typical | worst | run |
|---|---|---|---|---|
| centre after calibration | 4.8 to 5.2 MHz | 5.052 MHz | 5.068 MHz, slow_cold | frontend, schematic |
| centre after calibration, eight mismatch samples | 4.8 to 5.2 MHz | 5.038 to 5.093 MHz | 4.939 to 5.030 MHz, slow_hot | frontend, schematic |
| centre at code 22, before calibration | reported | 4.991 MHz | 4.222 to 5.916 MHz | frontend, schematic |
| calibrated code | | 24 | 4 at fast_cold, 60 at both slow corners | frontend, schematic |
| Q after calibration | 0.7 to 1.4 | 1.011 | 1.399, fast_cold | frontend, schematic |
| gain peak after calibration | 4.8 to 5.2 MHz (project row) | 5.584 MHz | 5.856 MHz, slow_cold (missed) | frontend, schematic |
| calibration time | at most 10 us | 4.11 us | 7.71 us, fast_cold | frontend, schematic |
| bandpass swing, 40 uA peak-to-peak echo | 150 to 250 mV at typical, 110 to 330 mV | 197.2 mV | 145.7 to 295.8 mV | frontend, schematic |
| THD of that swing | at most 2 % | 0.50 % | 0.69 %, fast_cold | frontend, schematic |
| supply current after calibration | at most 0.6 mA at typical | 0.516 mA | | frontend, schematic |
| input-referred noise at 5 MHz | at most 8 pA/rtHz | 10.18 pA/rtHz (missed) | 10.81 pA/rtHz, slow_hot (missed) | frontend, .noise, schematic |
| largest centre step between codes | at most 1.5 % | 1.167 % | 1.405 %, fast_cold | trim, schematic |
| centre at code 0 | at most 4.95 MHz | 4.146 MHz | 4.907 MHz, fast_cold | trim, schematic |
| centre at code 63 | at least 5.05 MHz | 6.164 MHz | 5.147 MHz, slow_hot | trim, schematic |
| X follower phase margin | at least 45 deg | 58.1 deg | 56.5 deg, slow_hot | dvcc, schematic |
| latch aperture plus injector delay | at most 0.5 ns | 0.378 ns | 0.703 ns, slow_hot (missed) | timing, schematic |
| offset at the latch input, code 63 | 2 mV (project row, slow corners) | | 3.61 mV, slow_hot (missed) | offset, schematic |
| calibration logic bench failures | 0 | 0 of 449 cases | | logic, Icarus |

The model, the flow of the logic and the layout are not built yet. Their rows are in `signoff/pending`, and the
findings of the design review are in `doc/design_review.rst`.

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
