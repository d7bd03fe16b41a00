offset at the latch input from the ota and the preamplifier
.include ../cells/dvcc.spice
.include ../cells/ota.spice
.include ../cells/core.spice
.include ../cells/dac.spice
.include ../cells/bias.spice
.include ../cells/latch.spice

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
Xcore in lp bp hp vcm nbias tail vdd 0 core
Xinjector_diode iinj iinj 0 0 sg13_hv_nmos w=2u l=2u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u

* latch strobed at the tone rate
* The probe carries no current, so it moves the latch input without moving bp. It ramps by 0.5 mV a
* strobe, and the decision flips where it cancels the offset of bp and of the whole latch.
Vprobe bp probe PWL(0 -20m 16.1u 20m)
Xlatch probe vcm strobe enable ilat decided vdd 0 latch
Vstrobe strobe_source 0 PULSE(0 {vdd} 100n 0.5n 0.5n 99.5n 200n)
Rstrobe strobe_source strobe 50
Venable enable 0 {vdd}

* transducer and load
Ctransducer in vcm 1p
Rtransducer in vcm 100k
Cload bp 0 1p

* top code, where the ota mirrors carry the most current
Vdrive drive 0 {vdd}
Rdrive5 drive bit5 1k
Rdrive4 drive bit4 1k
Rdrive3 drive bit3 1k
Rdrive2 drive bit2 1k
Rdrive1 drive bit1 1k
Rdrive0 drive bit0 1k

* the first strobe after power-up needs the tighter tolerance to settle the set-reset latch
.options method=gear reltol=1e-4
.control
set num_threads=1
save bp vcm decided probe
op
let bp_offset_mv = 1000 * (v(bp) - v(vcm))
echo "bp_offset_mv = $&bp_offset_mv"
tran 1n 16.1u
let flip = 0
meas tran flip when v(decided)=1.5 cross=1 td=250n
set flip = "$&flip"
if $flip le 0
  echo "the decision did not flip within 20 mV"
  quit 1
end
* the flip follows the strobe at which the ramp crossed the offset, half a step back on average
let offset_mv = 1000 * (-20m + 40m * $flip / 16.1u) - 0.25
echo "offset_mv = $&offset_mv"
quit 0
.endc
.end
