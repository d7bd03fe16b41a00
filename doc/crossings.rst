Crossings
=========

The specification's ranges allow crossings of process, passives, supply and temperature that the four corners
do not hold. The shortest bench of each block ran once at each of them, outside CI, with ``signoff sim`` on
``benches/crossings.toml`` and no mismatch. ``make crossings`` runs the same set. The filter core is the drawn
core's extracted netlist, with its fingers merged, in every bench that holds it (frontend, trim, dvcc and offset).
The other blocks are schematics with wire estimates.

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
   * - Calibrated code, calibration time
     - 9, 7.71 us
     - 46, 6.51 us
     - 21, 7.71 us
   * - Centre after calibration (frontend)
     - 5.029 MHz
     - 5.079 MHz
     - 5.029 MHz
   * - Centre with Rz shorted (frontend)
     - 5.026 MHz
     - 5.046 MHz
     - 5.013 MHz
   * - Gain peak (frontend)
     - 5.155 MHz
     - 5.170 MHz
     - 5.138 MHz
   * - Q (frontend)
     - 1.233
     - 0.761
     - 0.956
   * - Noise at 5 MHz (frontend)
     - 6.67 pA/rtHz
     - 7.13 pA/rtHz
     - 7.22 pA/rtHz
   * - THD and swing of the echo (frontend)
     - 1.02 %, 236.6 mV
     - 0.37 %, 123.6 mV
     - 0.44 %, 165.3 mV
   * - Largest step, code 0, code 63 (trim)
     - 1.33 %, 4.516 MHz, 6.781 MHz
     - 1.02 %, 3.623 MHz, 5.375 MHz
     - 1.16 %, 4.100 MHz, 6.079 MHz
   * - X follower phase margin (dvcc)
     - 64.7 deg
     - 62.4 deg
     - 62.5 deg
   * - delay_ns and skew_ns (timing)
     - 0.268 ns, +0.154 ns
     - 0.259 ns, -0.083 ns
     - 0.350 ns, +0.097 ns
   * - Offset at the latch input, code 63 (offset)
     - 0.53 mV
     - 1.43 mV
     - 0.68 mV

Every figure meets the limits that the specification sets for the corners. Every search ran all six bits but the
one at fast_slow_passives, which ended on a balance after five. The offset at fast_slow_passives, 1.43 mV in the
single nominal run, lies above the project's rows for typical (1.3 mV) and the slow corners (0.7 mV), which do not
apply at this crossing. In an earlier run on the schematic, 1.41 mV of the 1.38 mV found there was the change of
bp's own level from code 22 to code 63, the same cause as that of the offset rows in ``signoff/pending``. This run
did not split it. The search there ended at 5.079 MHz, 1.6 % above 5.0 MHz.

The figures come from single-corner runs of this state: the extracted core with its DC path on lp and bp, and the
latch whose second stage goes idle at done and whose strobe replica is loaded by gate capacitance with the kit's
smallest mim. The trim and dvcc figures come from runs before the replica's load changed, which lies off bp's path
in the trim deck's static latch and outside the dvcc deck. The timing bench holds no core, so its figures are
schematic.
