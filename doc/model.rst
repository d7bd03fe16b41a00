Model
=====

The model in ``model/`` describes the front end by the node equations of the core at A (``in``), B (``lp``),
Z (``bp``) and vcm, runs the search of ``rtl/tune.sv`` on them, and sums the noise of each block. It takes every
input from block runs that ``benches/model.py`` makes at the same corner on the drawn core's extracted netlist,
and it holds no number of the circuit of its own.

Node equations
--------------

``model/filter.py`` writes one equation for each of A, B, Z and vcm. R1, C1 and C2 join A, B and Z to vcm, C2 in
series with Rz, or with Rz and its closed switch in parallel while the tone runs. The dvcc sets V_X = beta1 V_A -
beta2 V_B across R2 and drives alpha V_X / R2 into Z. The ota drives gm_plus V_Z into B and sinks gm_minus V_Z from
A. What the core's block runs show at its ports beyond these elements enters as port admittances, and the rest of
the front end and the bench add theirs at A, Z and vcm, the 20 Ohm feed of vcm among them. Each entry is complex
and known at 86 frequencies from 1 to 60 MHz and at each of the 64 codes. The centre, gain peak and Q are read from
V(bp) for the echo's current from vcm into A, as the frontend bench reads them.

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - Input
     - Block run
   * - R1, R2, Rz, C1, C2
     - .ac of the kit's devices as ``cells/core.spice`` draws them
   * - gm_plus and gm_minus against code, alpha, beta1, beta2, the core's port admittances
     - .ac of the core with A, B, Z and vcm held at vcm's level, each driven in turn, at all 64 codes
   * - the switch across Rz
     - the core's admittance at Z with ``cal`` high and low, at code 22
   * - admittance around the core
     - .ac of the afe without its core, with the transducer, the 1 pF load and vcm's feed, in the search (injector
       enabled with its bias line at 0 V, latch running) and after done
   * - the tone and its harmonics to the 9th
     - one-period DFT of the current into node A, held at vcm's level, from the afe without its core, with the
       logic's three phases running
   * - latch instant
     - the timing bench's bisection, the mean of the instants for a rising and a falling sine at bp whose amplitude
       is the tone's fundamental current over gm at balance, from the model's own tone and passives
   * - latch offset
     - a probe ramp at the latch input behind the hold, with strobes at 5 MHz (``benches/model_latch.py``)
   * - gm at the tone
     - transient of the core with bp swung by the tone's amplitude at bp, codes 0, 22 and 63
   * - bp's level against code
     - the core's port currents at vcm's level and its admittance at 10 Hz, with the DC loop solved
   * - noise
     - .noise of each block's short-circuit currents into A, B, Z and vcm and of their sums in pairs, after done

The search
----------

``model/search.py`` follows ``tune.sv``. Each trial code runs six tone periods. The latch compares bp with the level
that the hold took at code 22, at the latch instant after the phase b edges two, three, five and six periods after
the code change, and the tone's polarity swaps on the third. What the latch sees is the sum of three parts. The
steady state of the tone and its harmonics through the node equations comes first. The residue of the last code
change or polarity swap comes from state equations of the four nodes built from their admittances at 5 MHz and run
over the staircase clock by clock. The offset is bp's level at the trial code less that at code 22, with the
latch's own offset. Three or four leads clear the trial bit and a two-two tie ends the search, as in the logic.

Each systematic term is the shift of the balance that it makes alone, in % of the centre at which the fundamental
alone balances: the tone's harmonics, gm at the tone's amplitude, the residue of the swap, the latch instant
against the fundamental's crossing, the dead zone Vos / (2 Q A) at the final code, the DAC's step between the
balance and the final code, and Rz, which opens at done.

Against the transistors
-----------------------

The model bench runs the model's search from its block runs, then a calibration-only transient of the whole front
end on transistors, the calibrated small-signal deck at the transistors' own final code, and the Rz-shorted decks
at codes 0, 22 and 63. The locked row ``model_agreement`` holds the calibrated centres within 3 %. A search ends on
the code whose phase balances the tone, so a wrong gain or load moves the model's final code more than its
centre, and the project rows ``model_range``, ``model_code``, ``model_q`` and ``model_noise`` hold the figures
that the loop cannot hide. The figures come from the whole ``signoff run`` of ``.ci/run`` on a clean clone (model
bench, extracted core).

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Figure
     - typical
     - slow_cold
     - slow_hot
     - fast_cold
   * - Final code, model / transistors
     - 23 / 23
     - 56 / 56
     - 59 / 58
     - 5 / 5
   * - Calibrated centre, MHz, model / transistors
     - 5.025 / 5.028
     - 5.053 / 5.057
     - 5.085 / 5.071
     - 5.035 / 5.035
   * - centre_error_pct (locked row, within 3 %)
     - 0.06
     - 0.09
     - 0.26
     - 0.01
   * - Centre at code 0, MHz, model / transistors
     - 4.033 / 4.032
     - 3.442 / 3.441
     - 3.477 / 3.477
     - 4.716 / 4.714
   * - Centre at code 22, MHz, model / transistors
     - 4.979 / 4.979
     - 4.256 / 4.255
     - 4.268 / 4.268
     - 5.839 / 5.837
   * - Centre at code 63, MHz, model / transistors
     - 6.041 / 6.041
     - 5.160 / 5.159
     - 5.120 / 5.120
     - 7.104 / 7.102
   * - range_error_pct (within 1 %)
     - 0.022
     - 0.008
     - 0.005
     - 0.047
   * - Q at the transistors' code, model / transistors
     - 0.969 / 0.964
     - 0.785 / 0.779
     - 0.774 / 0.768
     - 1.228 / 1.226
   * - Noise at 5 MHz, pA/rtHz, model / transistors
     - 6.66 / 6.67
     - 6.24 / 6.26
     - 7.18 / 7.19
     - 6.61 / 6.62
   * - Largest centre step, % of 5.0 MHz, model
     - 1.169
     - 1.015
     - 0.979
     - 1.387

Every row is met at every corner. At a fixed code the model's centre agrees with the transistors' within 0.05 %,
and its largest step with the trim deck's to the printed digit. The final codes differ by one at slow_hot,
where the transistors' search ends one code lower.

Terms
-----

Each term is the shift that it makes alone to the balance, in % of the centre at which the fundamental alone
balances, from the same runs. The fundamental's balance lies above 5.0 MHz since the latch compares bp with its
held level against vcm, which the bench feeds through 20 Ohm.

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Term, %
     - typical
     - slow_cold
     - slow_hot
     - fast_cold
   * - Fundamental's balance, MHz
     - 5.021
     - 5.027
     - 5.027
     - 5.015
   * - Harmonics
     - +0.33
     - +0.43
     - +0.46
     - +0.24
   * - gm at the tone
     - +0.25
     - +0.11
     - +0.18
     - +0.86
   * - Swap residue
     - +0.006
     - -0.013
     - -0.013
     - +0.022
   * - Latch instant
     - -0.29
     - -0.25
     - -0.14
     - -0.26
   * - All steady terms together
     - +0.31
     - +0.31
     - +0.51
     - +0.86
   * - Dead zone, half width
     - 0.02
     - 0.56
     - 0.33
     - 0.23
   * - DAC step
     - -0.42
     - -0.36
     - -0.00
     - -0.44
   * - Rz opening at done
     - +0.20
     - +0.57
     - +0.63
     - -0.03
   * - Offset at the final code, mV
     - +0.032
     - +0.499
     - +0.364
     - -0.612
   * - Latch instant after phase b, ns
     - 0.182
     - 0.084
     - 0.045
     - 0.227

The harmonic term lies within the plan's 0.3 to 1.1 % at typical, slow_cold and slow_hot and at 0.24 % at
fast_cold, and the project row ``harmonic_term`` holds it between 0 and 1.1 % on the terms bench. The swap's residue
stays under 0.03 % at every corner, below the 0.3 % at fast_cold at which the plan would move decisions 3 and 4 to
six and seven periods. gm's compression at the tone is largest at fast_cold, 0.86 %, where the low code leaves the
ota's tail with the least current.

The terms bench and its fault
-----------------------------

The terms bench (``benches/model.py terms``) runs the block runs without the latch, in about two minutes a corner, and
prints the terms that the tone and the filter set. The planted fault ``injector_middle_width`` draws
the injector's middle steering cell at the outer cells' width. The tone's 3rd and 5th harmonics come back at 5.7 %
and 3.4 % of the fundamental, and the harmonic term moves from +0.33, +0.43, +0.46 and +0.24 % to -0.46, -0.73,
-0.74 and -0.25 % at typical, slow_cold, slow_hot and fast_cold, below the row's minimum at every corner (terms
bench, extracted core, the whole sign-off run with and without the patch).

Limits
------

The model takes each block's noise cross spectra as real, and the latch as an instant. It leaves out the
transients of the harmonics after a swap and the DC currents of the blocks around the core in bp's level. The terms
bench leaves out the latch instant and offset, and prints only the terms that the tone and the filter set.

Records
-------

The records too long for CI use the model. ``make model-noise``, ``make model-thd`` and ``make model-mismatch``
run them on ``benches/records.toml``, outside CI, and their results follow with the runs that made them.

Noise spectrum
~~~~~~~~~~~~~~

The model's input-referred noise at its own final code (23) from 1 to 20 MHz, against the transistors' .noise
sweep of the calibrated deck at the same code, typical, extracted core (``make model-noise``, run of this state).
The model reads each block's density at each frequency.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - MHz
     - model, pA/rtHz
     - transistors, pA/rtHz
     - difference, %
     - ota
     - dvcc
     - R1, R2, Rz
   * - 1.000
     - 18.619
     - 18.634
     - -0.08
     - 17.96
     - 3.96
     - 2.70
   * - 1.313
     - 14.577
     - 14.592
     - -0.10
     - 13.76
     - 3.86
     - 2.70
   * - 1.724
     - 11.648
     - 11.664
     - -0.14
     - 10.64
     - 3.78
     - 2.71
   * - 2.264
     - 9.569
     - 9.586
     - -0.17
     - 8.33
     - 3.72
     - 2.72
   * - 2.972
     - 8.141
     - 8.157
     - -0.20
     - 6.66
     - 3.69
     - 2.75
   * - 3.903
     - 7.198
     - 7.213
     - -0.20
     - 5.47
     - 3.67
     - 2.79
   * - 5.125
     - 6.618
     - 6.629
     - -0.17
     - 4.64
     - 3.67
     - 2.85
   * - 6.729
     - 6.304
     - 6.312
     - -0.12
     - 4.08
     - 3.69
     - 2.96
   * - 8.835
     - 6.197
     - 6.202
     - -0.07
     - 3.72
     - 3.75
     - 3.12
   * - 11.601
     - 6.271
     - 6.273
     - -0.03
     - 3.49
     - 3.85
     - 3.38
   * - 15.232
     - 6.532
     - 6.532
     - -0.01
     - 3.34
     - 4.04
     - 3.77
   * - 20.000
     - 7.019
     - 7.018
     - +0.02
     - 3.23
     - 4.34
     - 4.31

The model follows the transistors within 0.20 % over the band. The ota's noise falls with frequency and leads
below about 9 MHz, and the dvcc and the resistors lead above.

THD against echo amplitude
~~~~~~~~~~~~~~~~~~~~~~~~~~

``model/distortion.py`` solves the node equations at harmonics 1 to 9 of a 5.0 MHz echo by harmonic balance, with
the core's large-signal DC curves in place of its linear controlled sources: the ota's currents at A and B against
bp, and the dvcc's currents against A and B, each taken from the core with its ports held (``benches/model_thd.py``).
The transistors' figure is a transient of the calibrated state at the model's code with the logic held (``make
model-thd``, runs of this state, extracted core).

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Echo, uA peak-to-peak
     - typical THD, %
     - typical bp, mVpp
     - fast_cold THD, %
     - fast_cold bp, mVpp
   * - 10
     - 0.035
     - 41.4
     - 0.060
     - 55.9
   * - 20
     - 0.068
     - 82.9
     - 0.128
     - 112.4
   * - 40
     - 0.128
     - 166.8
     - 0.319
     - 229.7
   * - 60
     - 0.254
     - 252.7
     - 0.763
     - 359.1
   * - 80
     - 0.845
     - 342.3
     - 4.248
     - 505.6
   * - 40, transistors
     - 0.596
     - 168.1
     - 1.021
     - 235.1

The model's swing agrees with the transistors' within 0.8 % at typical and 2.3 % at fast_cold, but its THD reads a
fifth to a third of theirs. DC curves cannot show the dvcc's distortion at 5 MHz: driven with a 5 MHz sine at the
swings of the 40 uA echo, the dvcc's Z current carried a third harmonic 100 to 190 times what its DC surface
predicts, since the X follower's loop gain that straightens its output stage at DC has fallen at 5 MHz, and the
ota's second harmonic was about 25 times its DC curve's. The model's THD is therefore a lower bound, and the
thd row stays judged on the transistors. At 80 uA at fast_cold the dvcc's class A output clips near 48 to 50 uA.
The record stays in ``signoff/pending`` until the dvcc's curves come from drives at the echo's frequency.

Calibrated centre under mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Sixteen kit mismatch samples of the model's block runs at typical (``benches/model_mismatch.py``, seeds 1 to 16)
give one parameter file each. ``benches/model_mismatch_draws.py`` takes each sample's deviation from their mean in
the terms that move the search: bp's level against code, the latch's offset and instant, gm_plus against code and
its ratio to gm_minus, R1, R2, C1 and C2 as the node equations hold them, the dvcc's beta2 against beta1, and the
tone's harmonics. It fits a normal distribution to them, draws 1000 sets with seed 20, adds each to the nominal
parameter file and runs the search (``make model-mismatch``, run of this state, extracted core).

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - 1000 draws
     - the 16 samples' own files
   * - Mean
     - 5.037 MHz
     - 5.032 MHz
   * - Standard deviation
     - 0.289 %
     - 0.303 %
   * - Extremes
     - 4.996 to 5.080 MHz
     - 5.001 to 5.055 MHz
   * - Outside 4 % of 5.0 MHz
     - 0
     - 0
   * - Outside 2 % of 5.0 MHz
     - 0
     - 0
   * - Final codes
     - 17 to 33
     - 20 to 27

Each sample's deviations put on the nominal file give the sample's own final code in fourteen of the sixteen
samples. In the other two the search ends one code away, and the calibrated centre differs by up to 0.63 %, while
at code 22 every replay's centre lies within 0.05 % of the sample's own. The draws leave out alpha, the port
admittances beyond what R1, C1 and C2 absorb at code 22, the surroundings, the compression ratios, Rz and its
switch, and any dependence of the deviations on frequency. The passives' block run simulates the kit's devices
apart from the core's, so under mismatch they are other devices.
The transistors' own eight samples at typical calibrated within 4.986 to 5.086 MHz in the whole sign-off run.
