Schematic and extracted core
============================

Every bench of the whole front end now simulates the drawn core's extracted netlist, with its parallel fingers
merged and its capacitance. The table below sets each figure of the four corners on the core's schematic beside
the same figure on the extracted core, so that what the drawing moved can be read directly.

The schematic column comes from single-corner runs of ``signoff sim --schematic``, with the wire estimates of the
core's ports that the afe, the dvcc bench and the offset bench carried before the core was drawn put back in a
scratch copy. The extracted column comes from the whole ``signoff run`` of ``.ci/run`` on a clean clone, except the
offset, whose rows run mismatch samples only there and whose nominal figure comes from single-corner runs of
``signoff sim`` on the extracted core. Both sides use the latch whose second stage goes idle at done, and both
carry the DC path on lp and bp. No mismatch is drawn. Both columns were run before the strobe replica's load became
gate capacitance, which moves the latch instant and with it the searches' final codes, so the comparison holds the
same latch on both sides. On the extracted core the change ended the search at slow_hot one code higher, at 5.071
MHz with Q 0.768 and the gain peak at 5.152 MHz, and left the other corners' figures as they stand below apart from
the step at bp across the strobe. The README gives the figures of the present state.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 16

   * - Figure (bench), schematic / extracted
     - typical
     - slow_cold
     - slow_hot
     - fast_cold
   * - Calibrated code (frontend)
     - 20 / 23
     - 51 / 56
     - 52 / 57
     - 3 / 5
   * - Centre after calibration, MHz (frontend)
     - 5.015 / 5.028
     - 5.046 / 5.057
     - 5.053 / 5.053
     - 5.023 / 5.035
   * - Centre with Rz shorted, MHz (frontend)
     - 5.002 / 5.014
     - 5.014 / 5.024
     - 5.018 / 5.017
     - 5.022 / 5.034
   * - Centre at code 22, MHz (frontend)
     - 5.090 / 4.992
     - 4.351 / 4.276
     - 4.370 / 4.291
     - 5.964 / 5.839
   * - Gain peak, MHz (frontend)
     - 5.120 / 5.150
     - 5.113 / 5.138
     - 5.114 / 5.132
     - 5.143 / 5.168
   * - Q (frontend)
     - 0.977 / 0.964
     - 0.789 / 0.779
     - 0.777 / 0.771
     - 1.246 / 1.226
   * - Noise at 5 MHz, pA/rtHz (frontend)
     - 6.71 / 6.67
     - 6.29 / 6.26
     - 7.19 / 7.18
     - 6.68 / 6.62
   * - THD, % (frontend)
     - 0.55 / 0.60
     - 0.62 / 0.69
     - 0.35 / 0.37
     - 0.90 / 1.02
   * - Bandpass swing, mV (frontend)
     - 172.3 / 168.1
     - 130.3 / 127.9
     - 127.3 / 125.7
     - 242.9 / 235.1
   * - Supply current after done, mA (frontend)
     - 0.423 / 0.432
     - 0.463 / 0.480
     - 0.628 / 0.646
     - 0.337 / 0.343
   * - Step at bp across the strobe, mV (frontend)
     - 0.108 / 0.080
     - 0.049 / 0.029
     - 0.062 / 0.037
     - 0.221 / 0.160
   * - Largest centre step, % (trim)
     - 1.191 / 1.169
     - 1.033 / 1.014
     - 0.996 / 0.980
     - 1.416 / 1.387
   * - Centre at code 0, MHz (trim)
     - 4.112 / 4.032
     - 3.502 / 3.441
     - 3.541 / 3.477
     - 4.816 / 4.714
   * - Centre at code 63, MHz (trim)
     - 6.156 / 6.041
     - 5.249 / 5.159
     - 5.213 / 5.120
     - 7.251 / 7.102
   * - X follower phase margin, deg (dvcc)
     - 54.9 / 64.0
     - 56.8 / 65.6
     - 54.4 / 64.5
     - 54.5 / 63.2
   * - Offset at the latch input, code 63, mV (offset)
     - 0.979 / 0.979
     - 0.530 / 0.680
     - 0.380 / 0.380
     - 1.129 / 1.129

At a fixed code the extracted core's centre lies about 2 % lower than the schematic's, at the range ends and at
code 22 alike, and the search makes it up with two to five codes more. The calibrated centre moves by at
most 0.013 MHz and Q by at most 1.6 %. The gain peak rises by 0.02 to 0.03 MHz, which points to more capacitance at
node A than Rz was chosen to cancel, and the peak stays within 5.132 to 5.168 MHz against the row's
5.2 MHz. The X follower's phase margin gains about 9 degrees, as the loop bench of the drawn core alone showed
(62.9 to 65.3 degrees). The extracted core draws 6 to 18 uA more from the supply at the higher codes that it
calibrates to. Noise, THD and swing move by under 0.1 pA/rtHz, 0.12 percentage points and 8 mV. The nominal offset at
the latch input is the same at three corners and one step of the offset bench's probe (0.15 mV) higher at
slow_cold.
