.subckt afe in bp lp hp vcm iref code5 code4 code3 code2 code1 code0 ph2 ph1 ph0 pol inj_en latch_en track decision
+ vdd vddd vss

* bias and filter
Xbias iref nbias idac iinj ilat vdd vss bias
Xcore in lp bp hp vcm nbias tail inject vdd vss core
Xdac bit5 bit4 bit3 bit2 bit1 bit0 idac tail vdd vss dac

* code lines
Xshift5 code5 bit5 vddd vdd vss shifter
Xshift4 code4 bit4 vddd vdd vss shifter
Xshift3 code3 bit3 vddd vdd vss shifter
Xshift2 code2 bit2 vddd vdd vss shifter
Xshift1 code1 bit1 vddd vdd vss shifter
Xshift0 code0 bit0 vddd vdd vss shifter

* phase and control lines
* pol goes through a shifter equal to that of phase b, so both reach the injector together.
Xshifta ph0 phase_a vddd vdd vss shifter
Xshiftb ph1 phase_b vddd vdd vss shifter
Xshiftc ph2 phase_c vddd vdd vss shifter
Xshiftp pol polarity vddd vdd vss shifter
Xshifti inj_en inject vddd vdd vss shifter
Xshiftl latch_en strobe_enable vddd vdd vss shifter
Xshiftr track tracking vddd vdd vss shifter

* tone and decision
Xinjector phase_a phase_b phase_c polarity inject iinj in vdd vss injector
* The latch compares bp with its own level held at the end of reset, which takes out the DC offset of bp.
Xhold bp tracking reference vcm vdd vss hold
Xlatch bp reference phase_b strobe_enable tracking ilat decided vdd vss latch
Xshiftd decided decision vddd vdd vss shifter_down

* wire estimates
Cwire_in in vss 40f
Cwire_bp bp vss 40f
Cwire_tail tail vss 15f
Cwire_phase_b phase_b vss 25f
Cwire_phase_a phase_a vss 15f
Cwire_phase_c phase_c vss 15f
Cwire_polarity polarity vss 15f
.ends afe
