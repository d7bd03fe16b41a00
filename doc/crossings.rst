Crossings
=========

The specification's ranges allow crossings of process, passives, supply and temperature that the four corners
do not hold. The shortest bench of each block ran once at each of them, outside CI, with ``signoff sim`` on
``benches/crossings.toml`` and no mismatch. ``make crossings`` runs the same set. Every figure here comes from the
schematic, with the cells at the state of the figures in the README.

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
     - 6
     - 41
     - 18
   * - Centre after calibration (frontend)
     - 5.001 MHz
     - 5.052 MHz
     - 5.021 MHz
   * - Centre with Rz shorted (frontend)
     - 4.998 MHz
     - 5.020 MHz
     - 5.006 MHz
   * - Gain peak (frontend)
     - 5.113 MHz
     - 5.120 MHz
     - 5.116 MHz
   * - Q (frontend)
     - 1.259
     - 0.773
     - 0.965
   * - Noise at 5 MHz (frontend)
     - 6.73 pA/rtHz
     - 7.13 pA/rtHz
     - 7.25 pA/rtHz
   * - THD and swing of the echo (frontend)
     - 0.89 %, 247.2 mV
     - 0.34 %, 126.6 mV
     - 0.41 %, 169.3 mV
   * - Largest step, code 0, code 63 (trim)
     - 1.37 %, 4.625 MHz, 6.941 MHz
     - 1.05 %, 3.689 MHz, 5.469 MHz
     - 1.19 %, 4.185 MHz, 6.203 MHz
   * - X follower phase margin (dvcc)
     - 56.7 deg
     - 51.3 deg
     - 52.1 deg
   * - delay_ns and skew_ns (timing)
     - 0.133 ns, -0.034 ns
     - 0.536 ns, +0.170 ns
     - 0.301 ns, +0.012 ns
   * - Offset at the latch input, code 63 (offset)
     - 0.49 mV
     - 1.39 mV
     - 0.64 mV

Every figure meets the limits that the specification sets for the corners, except delay_ns at
fast_slow_passives, 0.536 ns against 0.5 ns. There the aperture is 0.353 ns, late like slow_cold's, and the
injector adds 0.183 ns. The strobe's tracking over the corners is open in ``signoff/pending`` (strobe_timing and
skew), and this crossing stays listed there until it is mended. The offset rows apply only at typical and the
slow corners. The offset figures come from a second run of the offset bench at each crossing, after the bench was
changed to take the decision after its last turn, and the single nominal run at fast_slow_passives gives 1.39 mV of
systematic offset at code 63, most of it the change of bp's own offset with code (1.41 mV at the operating points of
codes 22 and 63).
