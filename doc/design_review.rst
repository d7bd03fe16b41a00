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
     - ``.ci/run`` prints its own run time. With the extracted core in every bench it first took 2101 s on a
       clean clone. After the changes that the design notes record under the sign-off time, it took 1035 s on
       a clean clone on eight cores, and the frontend bench's runs, which print their run time
       (``runtime_s``), took 139 to 280 s each against the 5 minute cap. With the model bench and the terms
       bench added it took 1660 s, and four frontend runs took 312 to 348 s, over the cap. With the latch
       instant taken from the tone's sine three runs took 2031, 2191 and 2320 s, while the trim and terms
       benches, which the change left alone, slowed from run to run, and in the last eleven frontend runs took
       306 to 413 s. That stands in the pending list.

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

Findings on the first cut
-------------------------

The first cut, run whole at the four corners, was then read device by device, and the amended plan with the
latch reference hold was read in a further round, which was the hold's own review. That round found the hold's
droop over the search, the strobe's kickback at the sampling instant and the charge on the reference node at
each precharge sound. Findings DR10 to DR16 come from the first cut's runs, DR17 to DR21 from the further
round.

.. list-table::
   :header-rows: 1
   :widths: 6 28 9 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR10
     - The noise budget left out most devices. 10.18 pA/rtHz at typical and 10.81 at slow_hot, against 8.
       The ota's mirrors and their 0.14 V degeneration gave 6.3, the dvcc's X and Z output devices 4.1.
     - blocker
     - The ota splits its pair into a sensing pair with one degenerated pmos mirror for each output and an output pair that sinks from O+ and O- directly. The dvcc's pairs are W/L 96 with cascodes, and its X and Z outputs and mirror are degenerated.
     - The noise row at every corner, 6.28 to 7.20 pA/rtHz (frontend, single-corner runs, schematic). The frontend bench prints the split by block and the five largest devices.
   * - DR11
     - The gain peak is not on the centre. Zero phase at 5.0 MHz, gain peak 5.40 to 5.86 MHz over the
       corners, because node A's capacitance tilts the response.
     - blocker
     - Rz of 1.1 kOhm in series with C2, which leaves X loaded by R2 alone.
     - The project row peak at every corner, 5.11 to 5.16 MHz with the centre at 5.02 to 5.07 MHz (frontend, single-corner runs, schematic). The peak against Cs is not plotted yet, as the datasheet is not written.
   * - DR12
     - Q follows R1 C1 after calibration and has no room left, 1.399 at fast_cold against 1.4 and 0.78 at
       the slow corners.
     - major
     - Rs1 is left out, since Rz lowers Q. Q sits at 0.976 at typical.
     - The q row at every corner, 0.771 to 1.245 (frontend, single-corner runs, schematic). Q at the crossings is recorded in the crossings document.
   * - DR13
     - A balance ends searches high. Every search of the first cut ended on a balance about 1 % high, and
       the latch offset reached 3.6 mV at slow_hot against 2 mV.
     - major
     - The latch preamplifier stores its own offset while the hold tracks, in a second stage behind coupling capacitors.
     - The offset rows at typical (1.3 mV) and at the slow corners (0.7 mV), with eight samples each, and the centre under mismatch at typical and slow_hot with the stretch row of 4.9 to 5.1 MHz. The offset row is missed at slow_cold (0.94 mV) and the typical row at typical (1.38 mV), and both are listed as pending.
   * - DR14
     - The trim deck was lighter than the afe. Code 63 gave 5.15 MHz at slow_hot there and about 5.04 MHz
       in the afe, and some slow_hot mismatch samples calibrated to code 63.
     - major
     - The trim deck holds the whole afe, with inj_en high so that Rz is shorted as in the search. I0 is re-centred at 76 uA for the ota's four devices.
     - dac_range_low and dac_range_high at every corner. Code 63 gives 5.212 MHz at slow_hot and code 0 gives 4.830 MHz at fast_cold, 2.4 % beyond each row (trim, single-corner runs, schematic).
   * - DR15
     - The strobe delay does not track the preamplifier. The aperture was 0.53 ns at slow_hot and
       -0.04 ns at fast_cold, where the signed sum hid it.
     - blocker
     - The strobe is delayed by a replica of the preamplifier's output node, gate capacitance behind the same rppd, and delay_ns adds the magnitudes of the injector delay and the aperture. Only about three quarters of the preamplifier's delay follows its load resistors over the corners, while the replica's follows its rppd fully, so the preamplifier was made twice as fast (4.3 ns at typical) to shrink the part that does not track.
     - strobe_timing at every corner and the crossings, with the latch instant from a rising and a falling sine of the tone's amplitude at bp. It is met at every corner, 0.135 ns at slow_hot to 0.397 ns at fast_cold, and at the crossings (timing, single-corner runs, schematic).
   * - DR16
     - The dvcc loop gain is taken from the closed loop. A loop broken at the follower's feedback gate gave
       64 degrees at typical against the bench's 58.
     - minor
     - None. The bench's figure is the more careful one and stands.
     - dvcc_stability at every corner, run again after each change to the load of X.
   * - DR17
     - With Rz in circuit the staircase's 7th and 9th harmonics reach the strobe at their crests and move
       the balance by +1.7 % at typical and +3 % at the slow corners.
     - blocker
     - A CMOS switch across Rz, driven by inj_en at vdd level, shorts it while the tone runs.
     - The frontend bench prints the centre at the final code with Rz shorted and open. The open centre lies 0.03 to 0.70 % above the shorted one (frontend, single-corner runs, schematic). The model's harmonic term is not covered yet.
   * - DR18
     - Rz lowers Q at every corner and Rs1 can only lower it further, which would put the slow corners at
       0.61 to 0.65.
     - blocker
     - Rz at 1.1 kOhm rather than higher, since the open centre moves further from the shorted one as Rz grows, and Rs1 left out.
     - The q and peak rows at every corner. Q at the crossings is recorded in the crossings document.
   * - DR19
     - The dead zone per millivolt doubles at the slow corners, where 2QA is about 70 mV. The first cut's
       3.6 mV is a 5 % dead zone there.
     - major
     - Offset stored in the preamplifier during reset, and the offset rows set for each corner from 2QA.
     - The offset rows, and the centre under mismatch at slow_hot. The rows are missed in two of eight samples at slow_cold and one at typical and met at slow_hot (offset, schematic), and stand in the pending list. Their systematic part is the change of bp's own offset from code 22 to code 63 in the ota, +0.58 mV at slow_cold and +0.92 mV at typical, not the latch or the hold.
   * - DR20
     - Timing cannot cancel the systematic terms. Cancelling 0.9 % needs 0.42 to 0.76 ns of skew, over the
       0.5 ns row.
     - major
     - No cancellation by timing. The latch instant stays on the tone's zero crossing.
     - The project row skew, within 0.2 ns at every corner. It is met at every corner, from -0.044 ns at slow_hot to +0.057 ns at fast_cold, and at the crossings, -0.083 to +0.154 ns (timing, single-corner runs, schematic).
   * - DR21
     - The residue of a polarity swap grows with Q, 0.2 % of A at Q = 1 and 0.57 % at Q = 1.33, with the
       same sign on decisions 1 and 3.
     - minor
     - The model computes the term for each corner, and decisions 3 and 4 move later if it exceeds 0.3 %
       at fast_cold.
     - Not covered yet, as the model is not built. Listed as pending with the model.

Findings on the drawn core and the model's plan
-----------------------------------------------

The state with the core drawn and signed off alone was run whole, the frontend bench was run on the extracted
core, and the trim deck's operating points on the extracted core were tried at typical and fast_cold. The plan of
the model was then read against the circuit as built. DR22 and DR28 concern the circuit, and DR23 to DR27 the
model, which ``doc/model.rst`` describes.

.. list-table::
   :header-rows: 1
   :widths: 6 28 9 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR22
     - The extracted core's operating point diverges. The trim deck failed at code 1 at typical and at its
       first point at fast_cold, with the rppd model warning of voltages beyond its 9.9e9 V limit.
     - blocker
     - Magic writes the dvcc's X and Z output devices as sixteen separate fingers. Every group of parallel
       fingers is merged into one device with its finger count, as LVS merges them, and the benches simulate
       that netlist through the core's ``extracted`` key. lp and bp, which have no DC path but the filter's
       loop, get 1 GOhm to vcm in every bench, which moves centre, peak, Q and noise by at most 0.0016 % on
       the schematic (``make aid-check``).
     - Every row of ``signoff/frontend.toml`` runs on the extracted core at every corner and mismatch sample,
       and every run of the whole sign-off run reached its operating point with no transient fallback.
       ``doc/extracted_core.rst`` sets the figures of the schematic and the extracted core side by side, and
       the tests of ``layout/merge_fingers.py`` check the merge.
   * - DR23
     - The agreement row runs through the search loop, which hides a wrong gm, gain or load in the model's
       final code.
     - blocker
     - Project rows on figures that the loop cannot hide: the model's centre at codes 0, 22 and 63 against
       the trim deck, its final code and its Q against the transistors'.
     - Covered. The project rows ``model_range`` (the model's centre at codes 0, 22 and 63 against the
       transistors' with Rz shorted, within 1 %), ``model_code`` (within one code) and ``model_q`` (within 5 %
       at the transistors' final code) run at every corner beside ``model_agreement`` (model bench, extracted
       core, whole run). The model's centre at a fixed code agrees within 0.05 % and its final code within one,
       after the model gained vcm's feed and a tone made by the front end's own phase lines, as the design
       notes record.
   * - DR24
     - The model has no input for bp's load or for the terms that survive the loop. Without the 1.3 pF beyond
       C2 on bp the model ends 6.8 % above the transistors at fast_cold.
     - major
     - Each input from a block run at the same corner: the admittance at bp and node A, the latch instant,
       the tone's harmonics, gm at the tone, bp's level against code and the switch's resistance.
     - Covered. The model bench measures each input at the same corner (``doc/model.rst`` lists the block
       runs) and prints every term per corner. The admittance that the rest of the front end and the bench add
       at A and Z comes from the afe without its core, in the search's state and after done.
   * - DR25
     - The agreement figure was bounded at one end only, so a model 6.4 % low would pass.
     - major
     - The figure is the magnitude of the model's error against the transistors' calibrated small-signal
       deck at their own final code, and the locked row has a minimum of -3 % as well.
     - The locked row ``model_agreement``, copied unchanged, holds ``centre_error_pct``, the magnitude of
       the error against the calibrated deck at the transistors' own final code. The tests of
       ``model/compare.py`` check a known answer, both orders and a zero reference, and those of
       ``model/parameters.py`` a missing or garbled parameter.
   * - DR26
     - No planted fault can move the only model figure, and a fault on it reruns four search transients.
     - major
     - The model prints figures of its own from block runs only, and the model fault is a block slip that
       moves one of them, such as the injector's middle cell at the outer cells' width.
     - Covered. The terms bench runs the block runs and the model alone, about two minutes a corner, and
       prints the model's own figures. The fault ``injector_middle_width`` draws the injector's middle cell at
       the outer cells' width. It brings back the 3rd and 5th harmonics at 5.7 % and 3.4 % of the fundamental
       and takes the harmonic term from +0.33 % to -0.46 % at typical, and below zero at every corner, so the
       project row ``harmonic_term`` (0 to 1.1 %, the plan's upper end) fails (terms bench, extracted core, the
       whole sign-off run with and without the patch).
   * - DR27
     - The model has no noise inputs. From gm, R1 and R2 alone it gives 4.8 pA/rtHz against 6.71 from .noise.
     - major
     - Each block's noise density from a .noise split by block at the same corner, with a project row on the
       model's total within 10 % of the calibrated deck's.
     - Covered. Each block's noise is taken as short-circuit currents into A, B and Z with their cross
       spectra, and the project row ``model_noise`` holds the model's total within 10 % of the calibrated
       deck's .noise at the transistors' final code at every corner.
   * - DR28
     - The latch preamplifier's second stage and storage level stayed biased after calibration, about
       25 uA at typical.
     - minor
     - latch_en stays high from reset until done and switches off the second stage and the storage level.
       The first stage and its cascode bias, now a branch of their own, stay on, so the latch's admittance
       at bp changes by at most 0.058 % at 5 MHz over the four corners (.ac of the latch alone, schematic).
     - The supply_current row and the frontend bench's idle current, taken after done: 0.446 mA before and
       0.423 mA after at typical (frontend, schematic, single-corner runs), 0.432 mA on the extracted core
       (whole run). The logic bench checks that latch_en stays high from reset until done. The latch's
       admittance comes from single .ac runs of the latch alone that are not kept as a bench.
   * - DR29
     - The bench's rising ramp hid a latch instant 0.29 ns late against the tone at slow_cold.
     - major
     - A rising and a falling sine of the tone's amplitude, and a replica load of gate capacitance alone.
     - skew and strobe_timing rows.
   * - DR30
     - The transducer, iref and the centre went unnamed. With 2 pF at in the gain peak exceeds 5.2 MHz
       at every corner.
     - minor
     - Stated in the README.
     - The frontend's .ac deck at 2 pF, outside CI.
