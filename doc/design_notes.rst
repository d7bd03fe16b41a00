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

Noise of the ota mirrors
   The first cut's .noise split gave 10.18 pA/rtHz at typical against 8, with 6.3 of the ota's 7.5 in ten mirror devices degenerated by only 0.14 V. Half of each output's signal passed a pmos mirror and then an nmos mirror, whose sinks had no room for more degeneration at slow_hot. The pair is now split into a sensing pair that drives one pmos mirror for each output and an output pair that sinks from op and on directly, so each output sees one mirror. The ota gives 4.7 pA/rtHz and the front end 6.72 at typical (frontend, schematic), and the ota draws about 150 uA instead of 255.

Drain level of the split pair
   In the first version of the split pair bp moved 5.6 mV from code 22 to code 63 at slow_hot. The sensing drains sat 0.8 V below op and on, so the output devices carried 1.5 % more current than their sensing partners. A small nmos in series with each output device, with its gate one pmos gate voltage above the sensing drain, makes the output drain follow the sensing drain. At 4 um it also balances the pmos copy's own error, and the move is now 0.1 to 0.7 mV at the slow corners (offset bench, eight samples).

Range short with the split pair
   With the first cut's 24u/4.8u devices and 40u/0.8u loads the split pair reached only 4.69 MHz at code 63 at slow_hot (trim). The sensing pair sat within 0.1 V of triode, and the second input gate adds about 0.34 pF on bp. The loads became 60u/0.6u, the pair W/L 7.5 at the same area, and I0 was re-centred at 76 uA for the four devices. A step of 0.05 I0 would give 1.61 % at fast_cold, and a W/L 10 pair would leave the fast_cold tail under the 38 uA that THD needs, so the step stays at 0.045 I0.

Input pairs of the dvcc in triode at slow_hot
   Degenerating the dvcc's pmos mirror and outputs by 0.44 V left the input pairs with 0.19 V across them at slow_hot, and the centre at code 63 fell to 4.22 MHz. The mirror's drop and 1.36 V of source-gate voltage held the pair drains near 1.03 V. The mirror now drops 0.15 V on wider devices, the X and Z sources 0.30 V, and the nmos sinks, which have the room, 0.68 V.

Gain of the X follower
   With degenerated outputs the bare pair drains loaded the summing node, the X follower's loop gain fell to 13 and its gain to 0.93, and the centre at a fixed code fell by over 3 %. Nmos cascodes on the pair drains, with their gate 0.36 V above vcm from an rppd, bring the follower's gain to 0.997.

Compensation of the dvcc
   The higher loop gain moved the X follower's crossing to 206 MHz with 15 degrees of margin. A plain capacitor large enough for 56 degrees left 2.9 degrees of lag at 5 MHz, which moves the zero-phase centre about 2.5 % down. 96 fF with 10.4 kOhm in series gives 54.7 degrees at 132 MHz and 2.0 degrees of lag at 5 MHz (dvcc, typical), and at least 51.3 degrees at every corner and crossing.

Cascode headroom at ff, 85 C and 3.0 V
   With a 1 um weak diode for the dvcc's pmos cascode bias, the input-side cascode sat 46 mV inside triode at ff, 85 C and 3.0 V. A 1.25 um diode leaves every mirror device and cascode 0.06 V or more there.

Rz against the centre
   Rz in series with C2 cancels node A's pole and brings the gain peak from 10 % above the centre to within 2.5 %, but the 1 pF load and the latch on bp in parallel with the Rz and C2 branch move the zero-phase frequency. The search runs with Rz shorted, so the difference between the open and shorted centres adds to the calibrated centre. At slow_hot it is 0.44 % for 1.0 kOhm, 0.72 % for 1.1 kOhm and 1.04 % for 1.2 kOhm, while the peak lies 2.3 to 2.9 %, 1.3 to 2.4 % and 0.3 to 2.0 % above the open centre over slow_hot, typical and fast_cold (afe small-signal deck at codes 56, 22 and 4). Rz is 1.1 kOhm. Rz also lowers Q, so Rs1, which the first cut's ota needed to take back its excess phase, is now left out.

Latch
-----

Offset of the StrongARM through a low preamplifier gain
   With the ota resized, the offset bench was extended from the DC level of bp to the whole latch, with a slow ramp in series with its input and the decision read at each strobe. At typical and code 63 the eight mismatch samples gave a sigma of 6.2 mV and a worst sample of 15.3 mV, against 2.8 mV for bp alone. The preamplifier had a gain of about 3.5, and the 4u/0.45u StrongARM inputs carried a sigma of several millivolts that it divided only by that much. The preamplifier tail was raised from 15 to 30 uA with loads of 30 kOhm, and the StrongARM inputs were widened to 8u/0.9u. The sigma came down to 3.0 mV (offset bench, typical, eight samples), and the latch instant moved by less than 0.1 ns (timing, typical, delay_ns 0.378). The kickback at the latch input rose from 0.06 to 0.92 mV with the larger StrongARM devices.

False balance at the first trial
   With the resized ota and latch, two of eight typical mismatch samples of the frontend bench still ended their search at the first trial code 32 with a two-two tie, at 5.24 and 5.27 MHz. In one of them bp sat 4.5 mV below vcm on average over a tone period, while the tone moved bp by only 4.4 mV at the latch instant at code 32. Sizing alone had brought the offset sigma down to about 3 mV, and each further step cost Q or range. The latch now compares bp with its own level, sampled on a 2 pF capacitor while the logic is in reset and held from one clock before the injector starts. The hold takes out the DC offset of bp at code 22, and what remains is the change of that offset with code and the offset of the latch itself. With the hold, the eight typical mismatch samples calibrated to codes 22 to 26 and centres of 5.038 to 5.093 MHz, and the eight slow_hot samples to codes 56 to 63 and 4.939 to 5.030 MHz, with no search ended at the first trial (frontend bench, schematic). The offset bench at slow_hot still gave -1.4 to 3.6 mV over eight samples, now set by the latch itself.

Stored offset crept at the StrongARM inputs
   The first form of offset storage put the StrongARM's inputs on the coupling capacitors after the preamplifier. Each strobe kicked those gates by 0.4 to 0.5 V, and the stored difference crept by 0.08 to 0.3 mV a strobe while the common level fell by 10 mV a strobe at typical. The offset bench read -3.85 to +0.13 mV at slow_hot. A second preamplifier stage, biased all the time, now sits between the capacitors and the StrongARM, so the floating nodes drive only static gates. An attempt to zero that stage through pmos switches to its own drains failed because the precharge kick lifted the drains far enough to turn the off switches on, so the storage switches go to a fixed level. The offset bench gives -0.40 to +0.49 mV at slow_hot and 0.04 to 1.24 mV at typical over eight samples, and 0.04 to 1.09 mV at slow_cold, over the 0.7 mV that the dead zone allows there.

Latch instant taken from a step
   The timing bench first placed the latch instant with a step at the latch input. A one-pole preamplifier delays a step by 0.69 of its time constant but a ramp by the whole of it, so the bench was moved to a ramp with the tone's slope of 2 mV/ns. That ramp spanned only 10 mV and began 5 ns before the crossing, while the two stages take 7 to 9 ns, so the preamplifier never reached its steady delay. The whole front end then calibrated 2.9 % high at slow_hot and 2.7 % high at slow_cold, and the latch and bp waveforms at slow_hot showed the decisions following bp about 1 ns before the phase b edge. With a ramp of 60 mV each side, which starts 30 ns before the crossing, the bench gives an aperture of -0.60 ns at typical and -0.75 ns at slow_hot for the same latch, against +0.10 ns from the short ramp. The replica's gate load was widened from 8 to 9.4 um, which gives a skew of +0.12 ns at typical, +0.05 ns at slow_hot and -0.07 ns at fast_cold but +0.47 ns at slow_cold (timing, schematic), and the calibrated centre at slow_hot came to 5.071 MHz (frontend, schematic). The late strobe at slow_cold is still open.

Replica of the preamplifier's output node
   A replica loaded only by mim capacitance gave an aperture of 0.90 ns at typical and 1.81 ns at slow_hot, because the wcs corner slows the mim while the preamplifier's own nodes are mostly gate and junction capacitance. A load of gate capacitance with about a quarter of mim tracks to within about 0.4 ns over the corners. A single inverter after the slow replica edge varied from 1.42 to 1.84 ns over the corners, and three inverters with a small first one cut that spread. A two-section replica made the spread 0.98 ns and was dropped.

Late strobe at slow_cold
   With 60 kOhm loads the preamplifier delays bp by 8.7 ns at typical and 9.4 ns at slow_cold, and the replica fires 0.47 ns late at slow_cold against 0.05 ns at slow_hot and -0.07 ns at fast_cold (timing, schematic). Ramp probes with the strobe held off split the error. Loads 10 % longer moved the preamplifier's delay by only 7.3 % while the replica's RC node follows its rppd fully, so the wcs corner makes the replica late. From 0 C to 85 C the preamplifier slowed by 0.30 ns and the replica by 0.13 ns, while the first inverter's trip point rose 35 mV on an edge of 0.11 V/ns and took 0.29 ns off the replica's delay. A rising replica edge turned the temperature term round but left a spread of 0.51 ns over the four corners and three crossings, since the gate load then passes through depletion at a threshold that moves with temperature. A mim load on the rising edge followed the mim corner instead. A stronger clock driver moved every corner by 0.12 to 0.15 ns and did not narrow the spread. What scales the error is the delay itself, so a faster preamplifier was built: 30 kOhm loads at twice the current in the first stage, 20u/1u second-stage devices with 40 kOhm loads, a 30 kOhm replica rppd with an 8 um gate load, and a first inverter of 2u/4u. It delays bp by 4.3 ns at typical with a gain of 39 to the StrongARM, against 29 before, and gave a skew of -0.148 ns at fast_cold, -0.032 ns at typical, -0.005 ns at slow_hot and +0.152 ns at slow_cold with delay_ns at most 0.319 ns (timing, single-corner runs, schematic). The same preamplifier with the smaller first inverter gave delay_ns of 0.198 to 0.228 ns at the three crossings. Halving the second stage's gate area as well gave 3.2 ns but a gain of 15, which doubled the StrongARM's share of the offset. The frontend transient first stopped with it, as a later note records. Once that was mended the faster preamplifier went into the latch, and the timing bench gave delay_ns of 0.260 ns at typical and 0.319 ns at slow_cold with skews of -0.032 ns and +0.152 ns (single-corner runs, schematic).

Offset at the latch input from the core's change with code
   With the 60 kOhm preamplifier the offset bench gave 0.04 to 1.09 mV at slow_cold and 0.04 to 1.24 mV at typical over eight samples, every sample positive. The sample decks were rerun with probes and a ramp half as steep. The hold's pedestal and its drift to code 63 are under 0.04 mV. The latch alone, with both inputs on the held reference or on vcm, has no positive systematic part; in sample 5 at slow_cold its second stage gives +0.22 mV and its StrongARM +0.15 mV, found by zeroing the mismatch of one group of devices at a time. The systematic part is the change of bp's own offset from code 22 to code 63, +0.58 mV at slow_cold (0.30 to 0.68 mV over the samples), +0.92 mV at typical and +0.31 mV at slow_hot in the nominal runs. In the ota the output pair's drains sit 0.27 V below the sensing drains at code 22 and 0.16 V below at code 63 at slow_cold, so the two pairs' currents part by a different fraction at each code. Widths of 3 to 6 um for the level devices move the slow_hot figure from -0.36 to +0.84 mV but the slow_cold figure only from 0.53 to 0.66 mV. Two ways of storing the second stage's offset as well were tried and dropped. With storage switches to its own drains, the off pmos switches turned on when dn and dp rose above vdd at the code step and at precharge, and the floating inputs charged by 0.3 V in 0.6 us. With a series pair and a midpoint held on the storage level, sp and sn rose by about 25 mV/us together and their difference drifted by -7 mV over 35 strobes. Operating points at codes 22 and 63 then split the ota's part into the output pair's error against the sensing pair, which follows the pair's Vds difference at about 2 %/V, and the pmos copy's error against its diode, about 0.7 %/V after degeneration. Both come from the sensing drain, roughly vdd less the load drop and one pmos gate voltage, which lies anywhere from 1.27 V (slow_hot, code 63) to 2.6 V (fast_cold, code 22) while op and on sit at vcm, and which falls by 0.36 to 0.49 V from code 22 to code 63. Where the sensing drain lies above vcm the level devices are in triode and the output drains sit at op, and where it lies below vcm the pmos copy's drain cannot follow it, so this structure cannot null both errors at every corner. Level devices of 3 to 20 um and 0.45 to 1.8 um, level devices in the sensing path as well, and pmos mirrors of 90u/0.9u and 120u/1.2u were tried. The best, 10u/0.9u level devices, moved bp by +0.48, +0.76, -0.12 and +1.00 mV at slow_cold, typical, slow_hot and fast_cold against +0.58, +0.93, +0.31 and +1.04 mV, and gave -0.11 to 1.09 mV at slow_cold and -0.70 to 0.19 mV at slow_hot over eight samples, missing both. Narrower or longer level devices pulled the output pair into triode at slow_hot and code 63 and moved bp by volts. The 120u/1.2u pmos mirrors cut the copy's error three to four times but raised Q at code 22 to 1.28 at typical (trim). The ota is unchanged. The rows stay open until the sensing drains are held near vcm at every code, by a regulated diode load or by cascoded mirrors with a bias that follows the loads, which is a change of the ota's topology with its Q, noise and headroom to be checked again.

Decision read from a dip of q
   Near its turning point the StrongARM's two outputs both cross the buffers' threshold before they part, so the set-reset latch is set and reset within one strobe and q dips for 0.1 to 0.7 ns before it settles. The offset bench took the first crossing of the decision as the flip and read up to four strobes early, about 0.3 mV low at typical. It now takes the last crossing and fails if the decision has not held by the end of the ramp. The logic reads the decision two clocks after the strobe, long after the dip, but the dip itself is still in the latch.

Timing bench ended before the strobe
   With the two-stage preamplifier the StrongARM fires 8 to 10 ns after phase b, and the timing bench, which stopped 5 ns after the edge, failed with a decision of 1 while inp was below vcm. The run and its decision check now extend 20 ns after the edge, and the frontend bench takes the kickback across the StrongARM's own clock edge instead of phase b.

Frontend transient stopped at a StrongARM decision
   With the new latch the frontend transient stopped with too small a time step at 6.99 us at typical, and after the core change at 3.19 us, each time as the StrongARM fired. The new strobe nodes and the StrongARM's internal nodes had no wire estimate. Estimates of 1 to 3 fF on them carry the run through.

Operating point with the stored offset
   The small-signal decks of the frontend bench failed at their operating point with the offset-storing latch, since the second stage's inputs sit on capacitors with no DC path while track is low. The decks tie them to their storage level through 1 GOhm, as they already did for the held reference. The trim deck failed its operating point the same way at the ss, bcs, 0 C crossing and ties them the same way.

Run time of a full search at fast_cold
   At fast_cold the search runs through all six bits and ends 7.71 us after reset release, and the frontend bench took 331 and 451 s in two whole sign-off runs and 423 s in a run of its own, against the 5 minutes allowed. The transient takes about 41000 time points, 33000 of them during the search, at about 10 ms each. ngspice lowers trtol from 7 to 1 in any deck with XSPICE devices. Four variants of the fast_cold transient deck were run side by side. A 2 ns step limit took 410 s, looser abstol and vntol 382 s, trapezoidal integration 354 s and trapezoidal integration with KLU 344 s, each with the same code, done time and echo swing as the 445 s of the deck as it stands. trtol 7 (set xtrtol) with trapezoidal integration took 150 s but ended the search at code 32 with a false balance, and with gear it stopped with too small a time step. The deck is unchanged and the run time stays open.

Latch instant taken from a rising ramp
   The timing bench placed the latch instant with a ramp of 2 mV/ns rising through vcm, which began 30 ns before its crossing. The latch's residual offset entered that figure as time, and the ramp's shape came through the preamplifier otherwise than the tone's sine does. It gave 0.234 ns at slow_cold for the latch that the bench below puts at 0.347 ns. The bench now bisects on the crossing of a sine of the tone's amplitude at bp, once rising and once falling, and takes the mean, in which the offset cancels. bp leaves vcm after track has fallen and reaches the sine's crest on a raised cosine, then follows the sine for a quarter period to the crossing. In trial runs the instant moved by under 4 ps between half a period and one and a half periods of sine ahead of the crossing. The sine comes through 100 Ohm with bp's 1 pF load and wire, against the hold's reference, and its crossing is taken at the latch input, 0.13 ns behind the source, from a run with the phase lines held. Its amplitude is the tone current over gm = w0^2 C1 (C2 + 1.3 pF) R2, with the kit's C1, C2 and R2 at the corner, which is where the search balances: 71.7 mV at typical, 48.7 mV at slow_cold, 63.3 mV at slow_hot and 89.5 mV at fast_cold. The frontend transients showed 50 to 54 mV at slow_cold, 72 to 75 mV at typical and 86 to 95 mV at fast_cold over the search's last bits. The amplitude matters, since in trial runs the instant at slow_cold moved 0.09 ns later from 47 to 76 mV. The bench also carries the afe's wire estimates on the phase lines now, which moved the injector delay by -0.025 ns at slow_cold and slow_hot. On the latch as it stood, the bench gave the latch instant as 0.305 ns at typical, 0.347 ns at slow_cold, 0.313 ns at slow_hot and 0.227 ns at fast_cold. delay_ns was met, at most 0.433 ns, and skew_ns missed its 0.2 ns at slow_cold (+0.290 ns), slow_hot (+0.223 ns) and the ss, bcs, 0 C crossing (+0.218 ns) (timing, single-corner runs, schematic). With 76 mV at slow_cold the trial runs put the instant at 0.41 ns, which with the bench's own injector delay into 4.8 kOhm and 1.3 pF still keeps delay_ns under 0.5 ns.

Late strobe at the slow corners
   With the latch instant taken from the tone's sine, the instant lagged the tone's zero crossing by 0.290 ns at slow_cold and 0.223 ns at slow_hot against 0.057 ns at fast_cold. Single runs with the sine's crossing 20 ns ahead of phase b, so that it had passed the preamplifier before the strobe, split the path from fast_cold to slow_cold. The preamplifier's delay to the strongarm's inputs grew by 0.89 ns. The strongarm's clock grew by 0.92 ns, 0.62 ns of it in the replica's RC and 0.28 ns in the three inverters, and the strongarm's own instant after its clock by another 0.08 ns. The replica's load was gate capacitance with a quarter of it mim, whose wcs corner grew the RC along with the rppd at the slow corners, while the preamplifier's nodes carry little mim. With gate capacitance alone the clock grows 0.27 ns less to slow_cold, which takes back what the inverters and the strongarm add there. Two changes to the first inverter were probed the same way and dropped. At twice its length it grew 0.04 ns less to slow_cold but 0.09 ns more to slow_hot, and with its pmos twice as wide it grew more at both.
   The first form of the fix removed the mim instance. That moved the mismatch draw of every device after it, and the offset bench's eight samples at typical read other offsets, up to 1.579 mV against 1.429 mV, with one sample's operating point failing. Kept at the same size and shorted, the instance gave the first four samples' offsets as before to the printed digit, so the replica change itself leaves the offset alone. The load is now an 8u/3.9u gate with the kit's smallest mim, 2 fF, whose instance keeps the draws in place and whose corner moves the replica by under 0.01 ns. skew_ns is +0.054 ns at typical, +0.027 ns at slow_cold, -0.044 ns at slow_hot and +0.057 ns at fast_cold, and +0.154 ns (ss, bcs, 0 C), -0.083 ns (ff, wcs, 85 C) and +0.097 ns (ff, 3.0 V, 85 C) at the crossings. delay_ns is at most 0.397 ns, at fast_cold (timing, single-corner runs, schematic). The offset bench gives the same offsets as before at typical samples 1 to 4 and at the three crossings. The late instant had offset part of the centre's positive terms, so some searches now end higher. At slow_hot the search ends on code 58 at 5.071 MHz in place of code 57 at 5.053 MHz, and the eight slow_hot mismatch samples end within 5.050 to 5.108 MHz in place of 5.050 to 5.080 MHz, three of them above the stretch row's 5.1 MHz (frontend, whole run of .ci/run, extracted core). The other three corners and the typical samples end as before. At ff, wcs, 85 C the search ends on code 46 at 5.079 MHz in place of code 45 at 5.056 MHz, and at the other two crossings on the same codes (frontend, single-corner runs, extracted core).

Operating point of the latch instant decks under mismatch
   The model's mismatch record failed at typical sample 11, in the first of the latch instant decks, which now hold the hold and its reference on the latch input. gmin stepping, source stepping and the transient operating point all failed, with ngspice naming vdd. A 1 TOhm shunt on every node, as the frontend transient already has, carried the deck through, and the timing bench gives the same figures at typical and slow_cold to five digits. The timing decks now carry it.

Tone injector
-------------

Charge injection of the steering switches
   The timing bench measured an injector delay of 0.42 ns and a total delay_ns of 0.65 ns against the 0.5 ns row. Each edge of a steering pair dumped 2.5 to 3.5 fC of channel and overlap charge into node A, which moves the fundamental's zero crossing by 0.2 to 0.3 ns. The steering switches were narrowed from 1.0 um to 0.6 um, and a half-size dummy driven by the opposite phase was added on each commutated drain, which brought the charge to about 1 fC and the injector delay to 0.24 ns.

Injector dummies at half width
   After the fix above the injector still delayed the tone by 0.31 ns at fast_cold against 0.16 ns at the slow corners, and the skew of the latch instant against the tone reached -0.40 ns there. The delay fell in proportion to the dummy width, 0.43 ns with none, 0.31 ns at half width and 0.18 ns at full width, so more than half of each switch's channel charge reaches node A. The dummies are now as wide as the switches.

Layout of the core
------------------

Wire estimates refused by LVS
   The dvcc and the ota carried ideal capacitors as estimates of their wiring, and LVS refuses ideal elements. The drawn core is simulated from its extracted netlist, so the estimates were taken out of both cells.

Resistor bars against one long resistor
   LVS merges series rppd bars and compares their summed length, so R1 and R2 drawn as four bars of 9.02 um failed against one bar of 36.9 um (36.08 um in the layout). Each bar has its own heads, so four bars of 9.02 um give the 4.8 kOhm of one bar of 36.9 um at typical. The schematic now lists R1 and R2 as their four bars, and the dvcc's long resistors are split into bars whose lengths add up to the schematic's.

Top plates of the capacitor array
   In the first array the TopMetal1 bridges between the units ended exactly at the edge of each unit's top plate, and the extraction saw 31 separate capacitors against the schematic's two. The bridges now overlap the plates by 1 um. Where four units of one net meet, the corners of the bridges touched only at a point and failed the minimum TopMetal1 width, and a square now fills the corner.

Landings of the via stacks
   The kit's via stack cell draws landings of 0.35 by 0.3 um on its inner metals, under the minimum metal area, and ten Metal2, twelve Metal3 and three Metal4 landings of the core's risers failed. Each riser now adds a 0.6 um square on every metal it passes.

Tie bars and dummy ties
   Where the vertical sides of the dvcc's guard rings overlapped the horizontal tie bars, their contact arrays merged into contact bars, and where the bars abutted, the tie cells' contacts came 0.15 um apart. The vertical pieces now stop 0.2 um short of each bar, with plain Activ, pSD and Metal1 filling the gap. A dummy transistor's gate pad in the ota sat 0.2 um from its own source stripes, under the 0.22 um that Metal1 needs beside a wide line, and the pad now spans the dummy.

Two wells on different nets
   The switch across Rz has its pmos in a well on vcm and the inverter's pmos in a well on vdd, and the first placement left 2 um of pwell between them against the 3.2 um that the kit asks between wells on different nets.

Operating point of the core alone
   The loop bench on the extracted core failed its operating point at fast_cold, first on a singular matrix at the dummy resistor bars, which were shorted end to end and left floating. The dummies are now tied to vss in the dvcc and to vdd in the ota. The operating point then still failed by Newton, gmin and source stepping, while the schematic converged and the operating points agreed within 20 mV at typical. The bench now finds it by a transient from supplies ramped over 2 us.

Operating points of the whole front end on the extracted core
   With the extracted core in place of its schematic, the frontend bench ran at typical, slow_cold and slow_hot, but stopped at fast_cold on an operating point, and the trim deck failed its operating point at code 1 at typical and at fast_cold. Every node read NaN after gmin stepping drove the voltages across rppd bars beyond the model's vmax. Plain Newton first, a 1 TOhm shunt on every node and a transient operating point from ramped supplies did not carry the trim deck through at typical, and neither did the extracted netlist without its parasitic capacitors, without its junction areas, or with the devices' pre-layout switch set. In the loop bench at typical the two cores' operating points agree within 20 mV. The schematic core runs every deck, so the whole front end still simulates the schematic until the cause is found.

Parallel loads of the kit's PCell library
   Two scripts that loaded the kit's PCell library at once failed, since the library writes its preprocessed modules to the shared temporary folder under fixed names. The layout script gives the library a temporary folder of its own.

Operating point of the drawn core
   With Magic's netlist of the drawn core in place of its schematic, the trim deck failed its operating point at code 1 at typical and at its first point at fast_cold, and the frontend bench stopped at fast_cold. Newton ran off by about ten orders of magnitude, the rppd model warned of voltages beyond its 9.9e9 V limit, and the bars' midpoints then read as singular. Dropping the dummies, the parasitic capacitors or the junction areas, merging the series bars, other solvers, pivoting, gmin and tolerances, and nodesets on every named core node each left the failure in place. Swapping extracted parts for their schematics on one-point decks at fast_cold found the dvcc's X and Z output devices, which Magic writes as sixteen separate 5 um fingers on one gate. As two devices of eight fingers each (ng=8) the point converged. ``layout/merge_fingers.py`` now merges every group of parallel fingers of Magic's netlist into one device, as LVS does before it compares, and the benches simulate that netlist through the core's ``extracted`` key. With the merge the trim deck at fast_cold still failed its first point when it went straight to gmin stepping. lp and bp have no DC path but the filter's own loop through the dvcc and the ota, so every bench of the whole front end now gives each of them 1 GOhm to vcm. The trim deck then ran all 64 codes at fast_cold, four of them by source stepping, and the frontend bench ran at typical and fast_cold with no transient fallback. On the core's schematic the path moves centre, peak, Q and noise by at most 0.0016 % at codes 0, 22 and 63 at every corner (``make aid-check``).

Benches
-------

Early end of the search rejected
   The frontend bench required 20 strobes during calibration as a sign that the search ran. With the resized ota the search met a balance at code 24 after three bits and ended at 4.1 us, as the architecture intends, and the bench failed. It now requires the six strobes of one bit.

Operating point of the small-signal decks
   The .ac and .noise decks of the frontend bench first used the same ramped supplies as the transient, and a ramp's value at time zero is what the operating point takes. Every device was off, and the bandpass response was a rising curve with its peak at the top of the sweep, which the measurement rejected. The small-signal decks now use plain levels for the supplies and vcm.

Run time and convergence of the frontend transient
   At reltol 1e-4 the transient took about 550 s, against the 5 minutes allowed. At reltol 1e-3 it gave the same code and figures within 1 % in about 340 s with other runs sharing the machine, and in 244 s in a run of its own at typical. With the KLU solver the ramp of typical mismatch sample 2 stopped at 0.63 us with too small a time step. The default sparse solver ran the same sample through in 135 s, and is kept. In the next whole sign-off run, typical mismatch sample 6 stopped the same way at 0.64 us with the sparse solver. A shunt of 1 TOhm on every node (rshunt) carried it through, and left the figures of the typical corner unchanged to the last printed digit.

Frontend transient stopped with the faster preamplifier
   With the faster preamplifier the frontend transient stopped with too small a time step in about one first run in three, at 8.29 us at slow_cold, 2.29 us at fast_cold and elsewhere, the step falling at once from about 0.8 ns to 1.25e-21 s with no cause recorded. Every stop came 4.3 to 6 ns after a clock edge, as the replica's first inverter began to switch ahead of the strobe, and no node moved fast there. More Newton iterations and a different print step left the stop where it was. A largest step of 0.8 ns, an absolute current tolerance of 10 pA, a wider first inverter or wire estimates on the nand's inner node, the set-reset latch and the first inverter's output each carried one case through and moved the stop elsewhere in others. The run with the 0.8 ns step at slow_cold stopped at 4.89 us, and the first run at typical with that step ended at code 21 and 5.052 MHz against code 20 and 5.014 MHz, as a decision near balance went the other way. The frontend bench now repeats the transient once with a largest step of 0.8 ns when ngspice stops this way, and prints transient_retried. That did not make the faster preamplifier safe for the twenty frontend runs of a sign-off, so the latch kept its 60 kOhm preamplifier while the cause was sought.
   A copy of the fast_cold deck that stopped at 3.29 us was run again with every node saved over its last 20 ns. The last step that ngspice accepted was 0.79 ns long, and over it the replica fell by 0.39 V while the first inverter's output began to rise. Newton then failed at every shorter step down to 1e-20 s, which is the smallest step that ngspice allows with a 1 ns largest step, and 1.25e-21 s is that limit divided by eight. The stop is therefore a failure to converge from a point reached by one long step across the inverter's edge, not a breakpoint set too close. 40 and 100 Newton iterations a point stopped at the same instant. With a largest step of 0.5 ns the same deck ran to its end in about 12 % more time per microsecond. The frontend bench now runs its transient with a 0.5 ns largest step and repeats it once at 0.25 ns if ngspice still stops this way, and the latch carries the faster preamplifier. The four corners ran through at the first attempt with it (frontend, single-corner runs), and so did all twenty frontend runs of the next whole sign-off run, corners and mismatch samples, with transient_retried at 0 in each.

Kickback read from the solver's spacing of points
   With the faster preamplifier the frontend bench's kickback figure at fast_cold moved from 0.25 mV to 0.35 mV when only the bench's clock source changed, against a budget of 0.3 mV. The quadratic fits on either side of the StrongARM's clock edge ran on the solver's own points, which crowd round the shifters' edges and weight the fit towards them. The fits now run on an even 50 ps grid, and both runs give 0.232 mV at fast_cold and 0.112 mV at typical.

Sign-off over its 30 minutes
   The whole .ci/run took 1915 s on a clean clone. In the trim deck each of the 64 operating points failed plain Newton iteration from the zero start and was then found by gmin stepping, and each code took 501 ac points where 101 place the zero phase within 0.01 % by interpolation. At slow_cold the deck took 311 s as it stood, 249 s with 101 points and 160 s when it also went straight to gmin stepping, with the same range and a step 0.001 % apart (runs on a machine with cores to spare). It now does both. The frontend bench's analog clock set four breakpoints a cycle, and its falling edges alone drew a tenth of the search's time points, though the logic only sees the clock through a threshold. A digital oscillator now clocks the logic from the same first edge, and the frontend transient took about a fifth less time with the same code, centre and figures (typical and fast_cold, single-corner runs). The whole .ci/run then took 1613 s on a clean clone.

Sign-off over its 30 minutes with the drawn core
   With the extracted core in every bench the whole .ci/run took 2996 s on a clean clone, with other simulations sharing the machine for its last half hour. The offset bench had become the slowest part after the frontend bench. At typical it took 357 s on the extracted core against 132 s on the schematic, run side by side. Its tolerance of reltol 1e-4 holds the time step on the smallest of Magic's 858 parasitic capacitors. reltol 1e-3 stopped with too small a time step at typical and slow_cold, and trtol 7 or looser absolute tolerances saved nothing. Leaving out the 367 capacitors under 0.1 fF, 0.68 % of the core's extracted capacitance, took the run to 156 s with bp's level and the offset the same to the printed digit. The merge script now leaves them out. The trim deck's range at fast_cold moved by under 0.005 %. The whole .ci/run then took 2101 s on a clean clone with nothing else running, still over its 30 minutes. In that run the twenty frontend runs took 271 to 474 s each, the offset runs 129 to 196 s, the trim runs 116 to 181 s and the timing runs 320 to 386 s, and the planted faults added 201 s after the rows.

Sign-off time counted in iterations
   A second whole .ci/run of the same design took 2252 s. Single runs on the shared machine did not track their work, and a sample's transient with a quarter fewer time points took as long as before, so the changes below were judged by ngspice's own counts of Newton iterations and time points.
   The trim deck spent 97 % of its time on its 66 operating points, each found by dynamic gmin stepping from the zero start in about 1000 iterations at typical. Nodesets on all 449 nodes from the point at code 22 did not help, since gmin stepping starts from zero again. Source stepping took 374 iterations for one point but failed at code 8 at typical and slow_cold, where the transient fallback ended in nan. Ten iterations for each gmin step in place of fifty (itl2) took the deck from 66970 iterations to 43607 at typical, with the same range ends at the four corners and a largest step 0.0002 % apart at slow_cold. At fast_cold five points then failed both kinds of gmin stepping and were found by source stepping, with the same figures. That also shortens the planted DAC fault, which reruns the trim deck after the rows.
   The offset bench ramped its probe by 0.15 mV a strobe over 80 strobes from -6 to 6 mV. It now steps by 0.15 mV within 2 mV of zero, where the rows' limits lie, and by 0.6 mV outside, and it starts 1.5 us earlier, since its operating point is already the settled state with track high. That is 9 us of simulated time in place of 18.6 us. The shift alone left the offsets of two samples at slow_cold and two at typical the same to the printed digit. Against the old ramp they moved by up to one step, as the strobes now fall on another grid of probe levels.
   In the frontend transient the kit's inverter pairs behind the logic's bridges were 56 of its about 400 transistors. Without them the first 5 us at typical took 5 % fewer iterations, each on a seventh fewer transistors, with the same code at every step of the search. The four corners gave the same codes, and centre, Q, noise and THD to four digits, with the kickback within 0.003 mV. The bridges now drive the lines, and the timing bench keeps the pairs on the phase lines, whose edges it measures. A mismatch sample's rows judge only the calibrated centre, so its transient now stops when done has risen, which left 27321 of 37171 time points at slow_hot sample 1 with the same code and centre.
   Three changes to the frontend transient did not serve. A 1 ns largest step stopped at 2.29 us at slow_cold and 2.49 us at fast_cold, 4 to 5 ns after a clock edge, where the strobe replica's first inverter switches. A copy of that inverter's output on a 1 kOhm, 1 pF load, which drew nothing from the latch, carried both past that point, but with it a 1 ns step stopped at 5.79 us and a 2 ns step at 7.56 us at typical. A trtol of 3 in place of the 1 that ngspice sets in any deck with XSPICE devices stopped at typical and fast_cold and changed the final code at slow_hot from 57 to 58. Looser abstol and vntol saved at most 7 % of the iterations. The largest step stays at 0.5 ns.
   At a 50 ps largest step in place of 10 ps, the timing bench's aperture runs gave the same latch instant at typical, slow_cold and fast_cold and one 1.5 ps later at slow_hot, within the bisection's 2 ps. Its tone runs now measure from the second phase b edge in place of the third, which moved the injector delay by under 0.1 ps. With all of these changes the whole .ci/run took 1035 s on a clean clone on eight cores, against 2101 s and 2252 s in the two whole runs before them, and the frontend runs in it took 139 to 280 s each, against 271 to 474 s in the first of those.

Sign-off over its 30 minutes with the tone's sine
   With the latch instant taken from the tone's sine in both the timing and the model bench, the whole .ci/run took 2031 s on a clean clone. Each instant run had carried half a period of sine at a 50 ps largest step, and each direction took ten runs. Each run now reaches the sine's crest on a raised cosine and follows it for a quarter period, at a 100 ps largest step. Run alone at slow_cold, a half-period run took 8.4 s at 50 ps and 6.7 s at 100 ps with the same instant, and the shorter run covers 86 ns in place of 116 ns. The falling sine is sought first within 0.16 ns of the rising one's crossing, seven runs in place of ten, and the lag of the latch input comes from one run with the phase lines held. The tone runs take a 100 ps step as well, which moved the injector delay by under 0.4 ps at slow_cold and fast_cold. The instants moved by under 9 ps at the four corners. The offset deck reads bp's level from its transient's own operating point instead of a separate op. The timing bench then took 611 s over the four corners against 851 s, and the model bench's instant about 105 s a corner. The next two whole runs still took 2191 and 2320 s. Over the three runs the trim bench took 1122, 1212 and 1311 s of processor time and the terms bench 611, 732 and 823 s, though no run changed either. The time stays in the pending list.

Time points printed at eight digits
   The frontend bench failed at the ss, bcs, 0 C crossing with an abscissa that was not strictly increasing. numdgt 8 printed two time points near 2.6 us as the same number. The transient and small-signal decks now print twelve digits.

Trim deck with Rz in circuit
   With Rz in the core the trim deck first ran with inj_en low, so Rz was in circuit while the search runs with it shorted. The top of the range then read about 0.5 % higher at slow_hot than the search can reach. The deck now holds inj_en high with the injector's bias line at 0 V, as the frontend's shorted deck does.

Model
-----

Block runs held in memory
   The first model bench ran the core's ports at 64 codes in one deck, and ngspice kept every analysis's plot
   of the extracted core's nodes, so the deck reached 3.8 GB. Each analysis now saves only the port currents
   and the X node and destroys its plots once written, and the deck stays at about 25 MB.

Appended records from an earlier run
   The block runs append each analysis to one file a port. A second run in the same folder read the first run's
   rows as well, and the ota's gm came out as 320 uS at code 22 in place of 221 uS. Each run now empties its
   files first.

Device noise that did not add up
   The model takes each block's noise as short-circuit currents at A, B and Z. ngspice's list of device noise
   added up to 4500 times its own output total there, since each kit device's total line carries a part that the
   output total leaves out, up to the device's whole noise voltage where little of it reaches the output. A CCVS
   on the holding source and a VCVS across a 1 Ohm sense resistor without noise gave the same. A sense gain of
   1e12 V/A hid that part, but its operating point failed at fast_cold. The noise split now adds each kit
   device's own sources, which add up to ngspice's output total to twelve digits at typical on the schematic core,
   and the frontend bench's split by block is read the same way.

Noise outputs out of order
   Six noise analyses in one deck, each marked by an echo line, printed their lists in another order than their
   marks, so a block's noise was read from the wrong output. Each output now has a deck of its own.

Centre 0.5 % low without vcm's feed
   The first model held A, B and Z against vcm and left the bench's 20 Ohm feed of vcm out. Its centre at code
   63 read 0.54 % below the transistors' at typical, and its final code at slow_hot was 60 against their 57. With
   vcm fed ideally, the transistors' centre at code 63 fell from 6.041 to 6.007 MHz, where the model read 6.008 MHz.
   vcm is now a fourth node of the node equations, the core's block runs hold it as a port, and the feed is
   counted with the surroundings. The model's centre at codes 0, 22 and 63 then agreed with the transistors'
   within 0.005 % at slow_hot.

Tone from the timing bench
   With vcm in place the final code at slow_hot was still 60, a balance inside the dead zone. Through codes 56 to
   60 the model's bp at the latch instant sat about 0.5 mV below the transistors' bp in the search transient. Its
   fundamental lagged theirs by 0.19 degrees and its 7th and 9th harmonics by 5 and 8 degrees, while its
   transimpedance agreed with the transistors' within 0.02 degrees up to 40 MHz. The tone came from the timing
   bench's injector, with its own phase lines, into 4.8 kOhm and 1.3 pF. It is now the current into node A held
   at vcm's level, made by the afe without its core, whose phase lines and loads are the front end's. Its
   fundamental then led the old one by 0.28 degrees and the final code at slow_hot became 58 (model bench,
   extracted core, single-corner runs).


Noise read over a band
   The model's noise runs first integrated each output over 4.99 to 5.01 MHz, as the frontend bench does. On the
   extracted core at typical that read nan at 1.724 and 8.835 MHz in the noise spectrum record, where ngspice's
   power-law fit between the band's points overflowed on the densities at rounding level of the core's dummy
   capacitors and resistor bars. The runs now read each device's density at one frequency, where no fit is made.
   The frontend bench's .noise at 5 MHz still integrates over its band, and it has not met the case at the four
   corners.
