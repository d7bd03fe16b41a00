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
   At slow_hot code 63 reaches only 4.902 MHz (trim deck). The ota's gm follows the tail current as I to the power 0.51 to 0.54 in these devices, not the 0.61 of the plan, and at code 63 the tail node falls to 0.392 V, below the 0.43 V of the headroom budget, so the pair leaves saturation. The dac_range_high row is open at that corner.

Systematic offset of the ota
   The first run of the whole front end ended its search after the first trial with a two-two tie. bp sat 10.8 mV above vcm at code 32, because the node's only DC path is the ota's O+ output and its mirrors had a 2.6 uA systematic error. The nmos sink diodes sat 0.6 V below op and on, and the pmos copies into them 0.7 V below the copies into op and on. A fixed offset of that size is a 7 % dead zone, which a first trial at +5 % falls inside. The nmos mirrors are now wide-swing cascoded with their gates on vcm, and a pmos follower from each cascode source puts the drains of the pmos copies near vcm. The systematic offset is under 0.3 mV at code 22 and under 1.2 mV over a tail of 45 to 170 uA, in an operating-point sweep of the ota alone.

Tone injector
-------------

Charge injection of the steering switches
   The timing bench measured an injector delay of 0.42 ns and a total delay_ns of 0.65 ns against the 0.5 ns row. Each edge of a steering pair dumped 2.5 to 3.5 fC of channel and overlap charge into node A, which moves the fundamental's zero crossing by 0.2 to 0.3 ns. The steering switches were narrowed from 1.0 um to 0.6 um, and a half-size dummy driven by the opposite phase was added on each commutated drain, which brought the charge to about 1 fC and the injector delay to 0.24 ns.

Benches
-------

Operating point of the small-signal decks
   The .ac and .noise decks of the frontend bench first used the same ramped supplies as the transient, and a ramp's value at time zero is what the operating point takes. Every device was off, and the bandpass response was a rising curve with its peak at the top of the sweep, which the measurement rejected. The small-signal decks now use plain levels for the supplies and vcm.
