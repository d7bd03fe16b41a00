x follower loop of the dvcc in the core alone
.include ../cells/dvcc.spice
.include ../cells/ota.spice
.include ../cells/core.spice

* supplies
Vsupply supply 0 {vdd}
Rsupply supply vdd 1
Vcommon common 0 1.8
Rcommon common vcm 20

* nbias from a reference diode pair behind its filter resistor, as the bias cell makes it
Breference 0 reference I=10u*(temper+273.15)/300.15
Xdiode_a reference nbias 0 0 sg13_hv_nmos w=1u l=2u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
Xdiode_b reference nbias 0 0 sg13_hv_nmos w=1u l=2u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
Xfilter reference nbias 0 rppd w=1u l=7.5u b=0

* the dac's tail at code 22, 1.99 I0, from a mirror of its long sinks
Btail_reference 0 tail_reference I=15.1u*(temper+273.15)/300.15
Xtail_diode tail_reference tail_reference 0 0 sg13_hv_nmos w=10u l=2u ng=1 ad=2.9p as=2.9p pd=20.58u ps=20.58u
Xtail_sink tail tail_reference 0 0 sg13_hv_nmos w=100u l=2u ng=1 ad=29p as=29p pd=200.58u ps=200.58u

* cal low: Rz in circuit, as after calibration
Xcore in lp bp hp vcm nbias tail 0 vdd 0 core

* transducer and load
Iecho vcm in dc 0 ac 1
Ctransducer in vcm 1p
Rtransducer in vcm 100k
Cload bp 0 1p

* The drawn core's operating point failed at fast_cold by Newton, gmin and source stepping, and is found by
* a transient from supplies ramped over 2 us. That transient also stopped at fast_cold without a 1 TOhm
* shunt on every node.
.options rshunt=1e12 optran=1 1 1 1n 5u 2u method=gear

.control
set num_threads=1
save in lp hp vcm
ac dec 100 1meg 5g
* As in the dvcc bench, the loop gain is T = H / (1 - H) with H = (x - vcm) / (y1 - y2).
let follower = (v(hp) - v(vcm)) / (v(in) - v(lp))
let loop = follower / (1 - follower)
let loop_mag = mag(loop)
let loop_phase = 180 / pi * cph(loop)
let unity = 0
meas ac unity when loop_mag=1 fall=1
set unity = "$&unity"
if $unity le 0
  echo "loop gain crossing not found"
  quit 1
end
let crossing_phase = 0
meas ac crossing_phase find loop_phase at=$unity
let phase_margin_deg = 180 + crossing_phase
let unity_mhz = $unity / 1e6
echo "phase_margin_deg = $&phase_margin_deg"
echo "unity_mhz = $&unity_mhz"
quit 0
.endc
.end
