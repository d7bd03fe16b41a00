offset at the latch input from the ota and the latch, with the reference held at code 22
.include ../cells/dvcc.spice
.include ../cells/ota.spice
.include ../cells/core.spice
.include ../cells/dac.spice
.include ../cells/bias.spice
.include ../cells/latch.spice
.include ../cells/hold.spice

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
Xcore in lp bp hp vcm nbias tail 0 vdd 0 core
Xinjector_diode iinj iinj 0 0 sg13_hv_nmos w=2u l=2u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u

* reference held at the nominal code, as at the end of reset
* The run starts from its operating point with track high, so the hold and the latch's offset storage are
* settled when track falls.
Vtrack track_source 0 PWL(0 {vdd} 0.4u {vdd} 0.4002u 0)
Rtrack track_source tracking 50
Xhold bp tracking held vcm vdd 0 hold

* latch strobed at the tone rate
* The probe carries no current, so it moves the latch input without moving bp. From 1 us it ramps from
* -6 to 6 mV, by 0.15 mV a strobe within 2 mV of zero and by 0.6 mV a strobe outside, where the row has
* already failed. The decision flips where the probe cancels what is left of the offset of bp after the
* hold, with that of the whole latch after its own offset storage.
Vprobe bp probe PWL(0 0 1u 0 1.0001u -6m 2.33333u -2m 7.66667u 2m 9u 6m)
Xlatch probe held strobe enable tracking ilat decided vdd 0 latch
* en is high from the start, as from reset until done, so the second stage is biased while it stores its
* offset. The strobe starts on its 200 ns grid after track has fallen, since the logic holds phase b low in reset.
Vstrobe strobe_source 0 PULSE(0 {vdd} 0.6u 0.5n 0.5n 99.5n 200n)
Rstrobe strobe_source strobe 50
Venable enable_source 0 {vdd}
Renable enable_source enable 50

* transducer and load
Ctransducer in vcm 1p
Rtransducer in vcm 100k
Cload bp 0 1p

* DC path for the filter's loop
* lp and bp have no DC path but the filter's own loop through the dvcc and the ota, and Newton ran off on the
* drawn core without one. 1 GOhm to vcm moves centre, Q, peak and noise by under 0.05 % (make aid-check).
Rdc_lp lp vcm 1G
Rdc_bp bp vcm 1G

* code 22 while the reference tracks, then the top code, where the ota mirrors carry the most current
* and move furthest from their state at code 22
Vdrive drive 0 {vdd}
Vraise raise 0 PWL(0 0 0.5u 0 0.5002u {vdd})
Rdrive5 raise bit5 1k
Rdrive4 drive bit4 1k
Rdrive3 raise bit3 1k
Rdrive2 drive bit2 1k
Rdrive1 drive bit1 1k
Rdrive0 raise bit0 1k

* the first strobe after power-up needs the tighter tolerance to settle the set-reset latch
.options method=gear reltol=1e-4
.control
set num_threads=1
save bp vcm decided probe
* bp's level at code 22 is read from the transient's own operating point, the state that the offset comes from
tran 1n 9u
let bp_offset_mv = 1000 * (v(bp)[0] - v(vcm)[0])
echo "bp_offset_mv = $&bp_offset_mv"
* Near the turning point the set-reset latch can see both of its inputs during one strobe, and q then dips
* for under a nanosecond before it settles back. The decision is therefore the last crossing, and it must hold
* to the end of the ramp.
let flip = 0
let decision_end = 3
meas tran flip when v(decided)=1.5 cross=LAST td=1.25u
meas tran decision_end find v(decided) at=8.9u
set flip = "$&flip"
set decision_end = "$&decision_end"
if $flip le 0
  echo "the decision did not flip within 6 mV"
  quit 1
end
if $decision_end ge 1.5
  echo "the decision did not hold after its turn"
  quit 1
end
* the ramp crossed the offset in the strobe period before the flip, so the offset is the middle of that
* period's ramp
let earlier = $flip - 200n
set earlier = "$&earlier"
let ramp = v(bp) - v(probe)
let ramp_at_flip = 0
let ramp_before = 0
meas tran ramp_at_flip find ramp at=$flip
meas tran ramp_before find ramp at=$earlier
let offset_mv = 500 * (ramp_at_flip + ramp_before)
echo "offset_mv = $&offset_mv"
quit 0
.endc
.end
