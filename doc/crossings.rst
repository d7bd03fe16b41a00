Crossings
=========

The specification's ranges allow crossings of process, passives, supply and temperature that the four corners
do not hold. The shortest bench of each block ran once at each of them, outside CI, with ``signoff sim`` on
``benches/crossings.toml`` and no mismatch. ``make crossings`` runs the same set. Every figure here comes from the
schematic, run before the core was drawn, so they do not include the drawn core's wiring.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Crossing
     - slow_fast_passives
     - fast_slow_passives
     - fast_hot_low_supply
   * - Process, passives, supply, temperature
     - ss, bcs, 3.0 V, 0 C
     - ff, wcs, 3.6 V, 85 C
     - ff, typical, 3.0 V, 85 C
   * - Why
     - smallest RC with the most excess phase, highest Q
     - largest RC, lowest Q
     - headroom with the fast devices
   * - Calibrated code
     - 7
     - 42
     - 19
   * - Centre after calibration (frontend)
     - 5.051 MHz
     - 5.070 MHz
     - 5.052 MHz
   * - Centre with Rz shorted (frontend)
     - 5.048 MHz
     - 5.037 MHz
     - 5.037 MHz
   * - Gain peak (frontend)
     - 5.168 MHz
     - 5.141 MHz
     - 5.151 MHz
   * - Q (frontend)
     - 1.244
     - 0.769
     - 0.958
   * - Noise at 5 MHz (frontend)
     - 6.75 pA/rtHz
     - 7.15 pA/rtHz
     - 7.27 pA/rtHz
   * - THD and swing of the echo (frontend)
     - 0.90 %, 240.8 mV
     - 0.34 %, 125.4 mV
     - 0.40 %, 166.7 mV
   * - Largest step, code 0, code 63 (trim)
     - 1.36 %, 4.618 MHz, 6.932 MHz
     - 1.04 %, 3.684 MHz, 5.462 MHz
     - 1.18 %, 4.179 MHz, 6.194 MHz
   * - X follower phase margin (dvcc)
     - 56.7 deg
     - 51.3 deg
     - 52.1 deg
   * - delay_ns and skew_ns (timing)
     - 0.171 ns, +0.004 ns
     - 0.262 ns, -0.104 ns
     - 0.224 ns, -0.064 ns
   * - Offset at the latch input, code 63 (offset)
     - 0.49 mV
     - 1.38 mV
     - 0.64 mV

Every figure meets the limits that the specification sets for the corners. At fast_slow_passives the search
ended on a balance after 6.51 us instead of running all six bits, at code 42 and 5.070 MHz, 1.4 % above 5.0 MHz.
That is the dead zone of the offset rows, which apply only at typical and the slow corners and stand in
``signoff/pending``. The single nominal run of the offset bench there gives 1.38 mV, most of it the change of bp's
own level from code 22 to code 63 (1.41 mV at the operating points of those codes in an earlier run).

The figures come from single-corner runs with the faster latch preamplifier, the frontend bench's digital clock and
the trim deck's 101 points. The X follower's phase margin comes from the earlier runs, since the dvcc bench holds
neither the latch nor the logic.
