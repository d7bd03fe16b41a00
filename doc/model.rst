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
     - the timing bench's aperture bisection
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

The model's input-referred noise at its own final code (24) from 1 to 20 MHz, against the transistors' .noise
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
     - 18.686
     - 18.701
     - -0.08
     - 18.03
     - 3.96
     - 2.70
   * - 1.313
     - 14.627
     - 14.642
     - -0.11
     - 13.81
     - 3.86
     - 2.70
   * - 1.724
     - 11.685
     - 11.701
     - -0.14
     - 10.68
     - 3.78
     - 2.71
   * - 2.264
     - 9.597
     - 9.613
     - -0.17
     - 8.37
     - 3.72
     - 2.72
   * - 2.972
     - 8.162
     - 8.178
     - -0.20
     - 6.69
     - 3.69
     - 2.75
   * - 3.903
     - 7.214
     - 7.229
     - -0.20
     - 5.49
     - 3.67
     - 2.79
   * - 5.125
     - 6.631
     - 6.642
     - -0.17
     - 4.66
     - 3.67
     - 2.85
   * - 6.729
     - 6.315
     - 6.322
     - -0.12
     - 4.10
     - 3.69
     - 2.96
   * - 8.835
     - 6.206
     - 6.210
     - -0.07
     - 3.73
     - 3.75
     - 3.12
   * - 11.601
     - 6.278
     - 6.280
     - -0.03
     - 3.50
     - 3.85
     - 3.38
   * - 15.232
     - 6.539
     - 6.539
     - -0.01
     - 3.35
     - 4.04
     - 3.77
   * - 20.000
     - 7.025
     - 7.023
     - +0.02
     - 3.24
     - 4.34
     - 4.31

The model follows the transistors within 0.20 % over the band. The ota's noise falls with frequency and leads
below about 9 MHz, and the dvcc and the resistors lead above.
