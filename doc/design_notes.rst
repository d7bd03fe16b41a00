Design notes
============

Each entry records a design failure met while building the front end, with its cause and the fix.

Calibration logic
-----------------

Decision read too late
   Reading the latch two clocks after each strobe pushed the next trial code one clock later, so the first decision of the next bit came only 14 clocks after its code change, short of the two tone periods less one clock that the search needs. Every case of the logic bench failed its spacing check. The decision is now read one clock after its strobe, on the same edge as the code update. The SR latch holds the result for a whole tone period, so 25 ns is ample.

Polarity one clock late
   Decoding pol from the registered period count swapped the tone one clock after the phase b edge, which moves the balance. pol is now decoded from the next count, so it changes on the edge that raises phase b. The planted fault tests/faults/pol_late.patch restores the slip and must be caught by the logic bench.

Filter core
-----------

Gain peak above the centre
   With the 1 pF transducer and the strays at node A, the gain peak sits near 5.46 MHz at code 22 while the zero-phase frequency is 5.01 MHz (trim deck, typical). A 1.3 pF capacitor across R2 would cancel the node A pole and align the two, but X is a common-source output, and the added pole at about 25 MHz took the phase margin of the X follower loop from 58 to 15.5 degrees and Q to 0.945. Compensation of 400 to 530 fF brought the margin back only to 29 to 40 degrees, so the capacitor was taken out. The peak is printed by the frontend bench and its row is still open.

Range short at slow_hot
   At slow_hot code 63 reaches only 4.902 MHz (trim deck). The ota's gm follows the tail current as I to the power 0.51 to 0.54 in these devices, not the 0.61 of the plan, and at code 63 the tail node falls to 0.392 V, below the 0.43 V of the headroom budget, so the pair leaves saturation. With the ota of the offset fix below, the 4.8 um pair and the 0.8 um pmos loads keep the devices saturated, and code 63 reaches 5.17 MHz at slow_hot (trim, whole sign-off run). The frontend bench calibrates there to code 60 with the tail at 0.41 V. The row is met at every corner.

Systematic offset of the ota
   The first run of the whole front end ended its search after the first trial with a two-two tie. bp sat 10.8 mV above vcm at code 32, because the node's only DC path is the ota's O+ output and its mirrors had a 2.6 uA systematic error. The nmos sink diodes sat 0.6 V below op and on, and the pmos copies into them 0.7 V below the copies into op and on. A fixed offset of that size is a 7 % dead zone, which a first trial at +5 % falls inside. The nmos mirrors are now wide-swing cascoded with their gates on vcm, and a pmos follower from each cascode source puts the drains of the pmos copies near vcm. The systematic offset is under 0.3 mV at code 22 and under 1.2 mV over a tail of 45 to 170 uA, in an operating-point sweep of the ota alone.

Random offset of the ota
   The offset bench (bp and the latch preamplifier at code 63, eight mismatch samples) gave a sigma of 8.2 mV at typical in the first cut, and a systematic -11.6 mV at slow_hot. A tie ends the search, so an offset of that size is a dead zone of several percent of centre. The mirrors of the O+ path, their 1 um wide degeneration resistors and the input pair each carried a few millivolts, and at slow_hot the 10u/0.4u pmos copies fell into triode at the top code. Three sizings were tried. Pair 36u/7.2u, pmos 80u/1.6u and nmos 32u/1.8u reached 1.8 mV but raised Q at code 22 to 1.98 (trim, typical), because the mirror poles came down. Pair 36u/7.2u, pmos 40u/0.8u and nmos 16u/0.9u gave 2.5 mV with Q at 1.25. Pair 24u/4.8u with the same mirrors and 4 um wide resistors gave 2.8 mV at typical and 2.0 mV at slow_hot, with the systematic part under 0.9 mV, and was kept. The offset row (2 mV in every sample at the slow corners) is still open.

Range short at slow_hot after the mirror change
   With the cascoded mirrors of the first cut, code 63 reached only 4.45 MHz at slow_hot (trim), and the frontend bench calibrated to 4.36 MHz with 4 % THD. The pmos copies into the nmos mirrors were in triode at 98 uA, which cut the share of the reference side in the output current and with it the ota's gm. The wider pmos devices of the offset fix keep them saturated, and code 63 now reaches 5.17 MHz at slow_hot (trim, whole sign-off run).

Sinks in triode at the top codes at slow_hot
   Operating points of the offset deck at codes 22 to 63 showed bp moving by up to 9.6 mV between code 22 and code 63 at slow_hot in the eight mismatch samples, against under 1 mV at typical and slow_cold. At slow_hot and code 60 the 4u/0.45u cascodes needed 1.2 V of gate voltage, which put the sink drains 0.1 V above their sources, deep in triode, and the mirror ratio then rested on the cascodes. The cascodes were widened to 12u/0.45u and the sinks to 24u/0.9u. The largest move from code 22 fell to 1.97 mV at code 63 and 1.55 mV at code 60 at slow_hot, code 63 still reaches 5.15 MHz there, and Q at code 22 stayed at 1.00 (trim, typical).

Excess phase of the larger mirrors
   The larger ota mirrors lag the lp integrator and raised Q at code 22 from 1.05 to 1.25 at typical. A 600 Ohm rppd in series with C1 puts a zero near 44 MHz that takes the lag back, and Q at code 22 is 0.95 to 1.08 over slow_hot, typical and fast_cold (trim).

Latch
-----

Offset of the StrongARM through a low preamplifier gain
   With the ota resized, the offset bench was extended from the DC level of bp to the whole latch, with a slow ramp in series with its input and the decision read at each strobe. At typical and code 63 the eight mismatch samples gave a sigma of 6.2 mV and a worst sample of 15.3 mV, against 2.8 mV for bp alone. The preamplifier had a gain of about 3.5, and the 4u/0.45u StrongARM inputs carried a sigma of several millivolts that it divided only by that much. The preamplifier tail was raised from 15 to 30 uA with loads of 30 kOhm, and the StrongARM inputs were widened to 8u/0.9u. The sigma came down to 3.0 mV (offset bench, typical, eight samples), and the latch instant moved by less than 0.1 ns (timing, typical, delay_ns 0.378). The kickback at the latch input rose from 0.06 to 0.92 mV with the larger StrongARM devices.

False balance at the first trial
   With the resized ota and latch, two of eight typical mismatch samples of the frontend bench still ended their search at the first trial code 32 with a two-two tie, at 5.24 and 5.27 MHz. In one of them bp sat 4.5 mV below vcm on average over a tone period, while the tone moved bp by only 4.4 mV at the latch instant at code 32. Sizing alone had brought the offset sigma down to about 3 mV, and each further step cost Q or range. The latch now compares bp with its own level, sampled on a 2 pF capacitor while the logic is in reset and held from one clock before the injector starts. The hold takes out the DC offset of bp at code 22, and what remains is the change of that offset with code and the offset of the latch itself. With the hold, the eight typical mismatch samples calibrated to codes 22 to 26 and centres of 5.038 to 5.093 MHz, and the eight slow_hot samples to codes 56 to 63 and 4.939 to 5.030 MHz, with no search ended at the first trial (frontend bench, schematic). The offset bench at slow_hot still gave -1.4 to 3.6 mV over eight samples, now set by the latch itself.

Run time of a full search at fast_cold
   At fast_cold the search runs through all six bits and ends 7.71 us after reset release, and the frontend bench took 331 and 451 s in two whole sign-off runs and 423 s in a run of its own, against the 5 minutes allowed. The transient takes about 41000 time points, 33000 of them during the search, at about 10 ms each. ngspice lowers trtol from 7 to 1 in any deck with XSPICE devices. Four variants of the fast_cold transient deck were run side by side. A 2 ns step limit took 410 s, looser abstol and vntol 382 s, trapezoidal integration 354 s and trapezoidal integration with KLU 344 s, each with the same code, done time and echo swing as the 445 s of the deck as it stands. trtol 7 (set xtrtol) with trapezoidal integration took 150 s but ended the search at code 32 with a false balance, and with gear it stopped with too small a time step. The deck is unchanged and the run time stays open.

Tone injector
-------------

Charge injection of the steering switches
   The timing bench measured an injector delay of 0.42 ns and a total delay_ns of 0.65 ns against the 0.5 ns row. Each edge of a steering pair dumped 2.5 to 3.5 fC of channel and overlap charge into node A, which moves the fundamental's zero crossing by 0.2 to 0.3 ns. The steering switches were narrowed from 1.0 um to 0.6 um, and a half-size dummy driven by the opposite phase was added on each commutated drain, which brought the charge to about 1 fC and the injector delay to 0.24 ns.

Benches
-------

Early end of the search rejected
   The frontend bench required 20 strobes during calibration as a sign that the search ran. With the resized ota the search met a balance at code 24 after three bits and ended at 4.1 us, as the architecture intends, and the bench failed. It now requires the six strobes of one bit.

Operating point of the small-signal decks
   The .ac and .noise decks of the frontend bench first used the same ramped supplies as the transient, and a ramp's value at time zero is what the operating point takes. Every device was off, and the bandpass response was a rising curve with its peak at the top of the sweep, which the measurement rejected. The small-signal decks now use plain levels for the supplies and vcm.

Run time and convergence of the frontend transient
   At reltol 1e-4 the transient took about 550 s, against the 5 minutes allowed. At reltol 1e-3 it gave the same code and figures within 1 % in about 340 s with other runs sharing the machine, and in 244 s in a run of its own at typical. With the KLU solver the ramp of typical mismatch sample 2 stopped at 0.63 us with too small a time step. The default sparse solver ran the same sample through in 135 s, and is kept. In the next whole sign-off run, typical mismatch sample 6 stopped the same way at 0.64 us with the sparse solver. A shunt of 1 TOhm on every node (rshunt) carried it through, and left the figures of the typical corner unchanged to the last printed digit.
