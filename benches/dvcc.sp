x follower loop of the dvcc inside the filter
.include ../cells/dvcc.spice
.include ../cells/ota.spice
.include ../cells/core.spice
.include ../cells/dac.spice
.include ../cells/bias.spice

* supplies
Vsupply supply 0 {vdd}
Rsupply supply vdd 1
Vcommon common 0 1.8
Rcommon common vcm 20

* reference current, proportional to absolute temperature
Breference 0 reference I=10u*(temper+273.15)/300.15
Rreference reference 0 10meg

Xbias reference nbias idac iinj ilat vdd 0 bias
Xdac bit5 bit4 bit3 bit2 bit1 bit0 idac tail vdd 0 dac
* cal low: Rz in circuit, as after calibration
Xcore in lp bp hp vcm nbias tail 0 vdd 0 core

* injector and latch reference diodes
Xinjector_diode iinj iinj 0 0 sg13_hv_nmos w=2u l=2u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
Xlatch_diode ilat ilat 0 0 sg13_hv_nmos w=2u l=2u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u

* transducer and load
Iecho vcm in dc 0 ac 1
Ctransducer in vcm 1p
Rtransducer in vcm 100k
Cload bp 0 1p

* DC path for the filter's loop
* lp and bp have no DC path but the filter's own loop through the dvcc and the ota, and Newton ran off on the
* drawn core without one. 1 GOhm to vcm moves centre, Q, peak and noise by under 0.05 % (make aid-check).
Rdc_lp lp vcm 1G
Rdc_bp bp vcm 1G

* nominal code 22
Vdrive5 drive5 0 0
Rdrive5 drive5 bit5 1k
Vdrive4 drive4 0 {vdd}
Rdrive4 drive4 bit4 1k
Vdrive3 drive3 0 0
Rdrive3 drive3 bit3 1k
Vdrive2 drive2 0 {vdd}
Rdrive2 drive2 bit2 1k
Vdrive1 drive1 0 {vdd}
Rdrive1 drive1 bit1 1k
Vdrive0 drive0 0 0
Rdrive0 drive0 bit0 1k

.control
set num_threads=1
save in lp hp vcm
ac dec 100 1meg 5g
* The x port carries both the output and the feedback gate of the follower, so no source can be
* put in series with its loop from outside the cell. x follows y1 - y2 through the same pair that
* closes the loop, so the loop gain is T = H / (1 - H) with H = (x - vcm) / (y1 - y2), taken here
* with the ota, R1, C1, C2, R2 and the bench loads all in place.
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
