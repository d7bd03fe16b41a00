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
       cases. The centre row runs at every corner, and the centre under mismatch at typical and
       slow_hot. The model's swap and harmonic terms are not covered yet, as the model is not built.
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
     - The trim rows, met at every corner on the schematic. Code 63 reaches 5.147 MHz at slow_hot and code
       0 gives 4.907 MHz at fast_cold, the tightest ends (trim).
   * - DR4
     - Near code 0 a 6 % step gives a centre step of 1.53 to 1.71 % at the fast corners.
     - major
     - Step 0.045 I0.
     - dac_step at every corner (1.405 % at fast_cold, the largest seen) and dac_step_mismatch. The
       planted fault ``dac_bit5_width`` must fail dac_step.
   * - DR5
     - The ota tail node has no headroom at slow_hot with VCM = 1.5 V.
     - blocker
     - VCM = 1.8 V, with the pair sources at 0.43 V or more at slow_hot.
     - The frontend bench prints the tail node voltage (``tail_v``). At slow_hot the frontend bench calibrates to
       code 60 with the tail at 0.405 V, below the 0.43 V of the plan. The pair stays in saturation there,
       the range and THD rows are met at slow_hot, and the finding is closed by those rows.
   * - DR6
     - The X and Z outputs clip at fast_cold, where they carry up to 29 uA peak against 20 uA of bias.
     - blocker
     - X and Z biased for 35 uA peak.
     - The frontend bench prints THD and the peak current of X (``ix_peak_ua``) at every corner, and
       the thd row holds it there. X carries 29.0 uA peak at fast_cold against the 35 uA of its bias, and
       THD is 0.69 % there, the worst of the four corners (frontend, whole sign-off run).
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
     - ``.ci/run`` prints its own run time (1085 and 1197 s in two whole runs on clean clones), and the frontend
       bench prints its run time (``runtime_s``). A full six-bit search at fast_cold takes 331 and 451 s in
       two whole runs and 423 s alone, over the 5 minute cap, which is listed as pending.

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
     - The case held, in a worse form. The first run of the whole front end put bp 10.8 mV off vcm from
       systematic errors of the ota mirrors, and the first trial at code 32 tied. The mirrors were
       cascoded and resized, and the latch preamplifier gain raised, which left two of eight typical
       samples tied at code 32. The latch now compares bp with a reference sampled from bp during reset
       and held through the search, so only the change of the offset with code and the latch's own offset
       remain.
     - Fixed. The project row ``centre_mismatch_slow_hot`` runs eight samples at slow_hot beside the
       typical ones (4.939 to 5.030 MHz at slow_hot, 5.038 to 5.093 MHz at typical, frontend). The
       project row ``offset`` (2 mV at both slow corners) is still missed by the latch itself and is
       listed as pending.
   * - 2
     - The centre row uses the zero-phase frequency, which node A capacitance cannot move, while the gain
       peak lies about 7 % higher.
     - major
     - Held for the first cut. At typical and code 22 the zero phase is 5.012 MHz and the gain peak 5.458 MHz.
       A 1.3 pF capacitor across R2 aligned the peak (5.018 MHz) but cut the dvcc phase margin to 15.5 degrees
       and Q to 0.945, so it was taken out again. After calibration the peak is 5.58 MHz at typical and
       5.76 MHz at slow_hot (frontend).
     - Still open. The project row ``peak`` holds the gain peak to 4 % of 5.0 MHz and is listed as
       pending.

Changes after the review
------------------------

The hold of the latch reference (``cells/hold.spice`` and the ``track`` output of the logic) was added to
the architecture after both reviews, to close the second review's first case. It has not had a review of its
own, and that review is listed as pending. Its known hazards are the charge that the switch injects into the
held level when it opens, and the droop of the 2 pF capacitor over the 10 us of a calibration, which the
offset bench includes from the opening of the switch to the last strobe.
