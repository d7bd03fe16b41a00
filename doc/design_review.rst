Design review
=============

The plan of the front end was reviewed before design work began, by working concrete cases through it at
the worst corners. Each finding below names the failing case, its severity, the fix that was made in the
plan or the circuit, and the test or run that covers it now. Where a finding is not yet covered, the table
says so, and the open item stands in ``signoff/pending``.

Findings on the first plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 9 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - A polarity swap one tone period before a decision biases the vote. At fast_cold the balance moves by
       +3.0 %, and with compression, strobe delay and dead zone the centre reaches +5.2 %.
     - blocker
     - Polarity order + + - - for each bit, and every decision at least two tone periods after a code
       change or swap.
     - The logic bench checks the spacing of every decision after a code change or swap in each of its
       cases. The centre row runs at typical only so far. The centre at the other corners and the
       model's swap and harmonic terms are not covered yet.
   * - DR2
     - pol changing one or two clocks after the decision edge moves the balance by +1.5 % and +6.5 % at
       typical.
     - major
     - pol follows a fixed sequence, changes only on a phase b rising edge, and goes through a shifter equal
       to that of phase b.
     - An assertion in the logic bench on every pol change, with the planted fault ``pol_late`` that the
       bench must catch. The timing bench drives the injector at both polarities.
   * - DR3
     - With gm = 1/R at code 32, code 63 gives only 4.71 to 4.97 MHz at the slow corners.
     - blocker
     - Nominal code 22, I0 half the typical nominal tail, step 0.045 I0.
     - The trim rows. They are met at typical, slow_cold and fast_cold on the schematic, but code 63 reaches
       only 4.902 MHz at slow_hot (pending).
   * - DR4
     - Near code 0 a 6 % step gives a centre step of 1.53 to 1.71 % at the fast corners.
     - major
     - Step 0.045 I0.
     - dac_step at every corner (1.289 % at fast_cold, the largest seen) and dac_step_mismatch. The
       planted fault ``dac_bit5_width`` must fail dac_step.
   * - DR5
     - The ota tail node has no headroom at slow_hot with VCM = 1.5 V.
     - blocker
     - VCM = 1.8 V, with the pair sources at 0.43 V or more at slow_hot.
     - The frontend bench prints the tail node voltage (``tail_v``). At slow_hot and code 63 the tail sits at
       0.392 V, which is why dac_range_high fails there. Not closed.
   * - DR6
     - The X and Z outputs clip at fast_cold, where they carry up to 29 uA peak against 20 uA of bias.
     - blocker
     - X and Z biased for 35 uA peak.
     - The frontend bench prints THD and the peak current of X (``ix_peak_ua``) at every corner that it
       runs. Only typical has been run so far.
   * - DR7
     - StrongARM kickback on the bandpass node gives a 66 to 80 mV step on 7.3 pF and a wide dead zone.
     - blocker
     - An NMOS preamplifier biased in every mode between bp and the StrongARM.
     - The frontend bench prints the step at bp across each strobe (``kickback_mv``), and its .ac and
       .noise decks run with the latch idle and the preamplifier still biased. The timing bench prints the
       kickback at the latch input as well.
   * - DR8
     - Unequal rise and fall on a phase line moves the tone's fundamental against the latch instant.
     - minor
     - Matched edges after each shifter. The timing bench is driven from the 1.2 V side and takes the
       fundamental from a one-period DFT at both polarities.
     - strobe_timing row, with the rise and fall delays of the phase b shifter printed beside it.
   * - DR9
     - About 24 full transients at a 10 minute cap fill the CI target.
     - minor
     - A 5 minute cap on a frontend transient and faults aimed at short benches.
     - ``.ci/run`` prints its own run time, and the frontend bench prints its run time (``runtime_s``).

Cases from the second review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 25 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Status
   * - 1
     - The offset budget leaves out the ota mirrors. At slow_hot three mirrors in the O+ path at 0.5 % rms
       each give about 2.8 mV rms at bp, and a first trial code inside the dead zone ties and ends the search
       about 5 % off.
     - major
     - The first run of the whole front end showed a worse form of the case at typical. Systematic
       drain-voltage errors in the ota mirrors put bp 10.8 mV off vcm, so the first trial at code 32 tied and
       ended the search. The nmos mirrors are now cascoded and the pmos copies see matched drain voltages,
       which brings the systematic offset under 0.3 mV at code 22. The random part has not been simulated.
     - Still open. A mismatch run of the calibrated centre at slow_hot is listed as pending.
   * - 2
     - The centre row uses the zero-phase frequency, which node A capacitance cannot move, while the gain
       peak lies about 7 % higher.
     - major
     - Held for the first cut. At typical and code 22 the zero phase is 5.012 MHz and the gain peak 5.458 MHz.
       A 1.3 pF capacitor across R2 aligned the peak (5.018 MHz) but cut the dvcc phase margin to 15.5 degrees
       and Q to 0.945, so it was taken out again.
     - Still open. The frontend bench prints ``peak_mhz``, and a project row holding the peak to 4 % is
       listed as pending.
