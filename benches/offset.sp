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

* latch idle, preamplifier biased
* The probe carries no current, so it shifts the preamplifier input without moving bp. Where the
* preamplifier outputs balance, it equals the DC offset of bp plus that of the preamplifier pair.
Vprobe bp probe 0
Xlatch probe vcm strobe enable ilat decided vdd 0 latch
Rstrobe strobe 0 1k
Renable enable 0 1k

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

.control
set num_threads=1
save bp vcm xlatch.outp xlatch.outn
op
let bp_offset_mv = 1000 * (v(bp) - v(vcm))
echo "bp_offset_mv = $&bp_offset_mv"
dc Vprobe -20m 20m 0.05m
let balance = v(xlatch.outp) - v(xlatch.outn)
let offset_v = 0
meas dc offset_v when balance=0
set offset_v = "$&offset_v"
if $offset_v eq 0
  echo "preamplifier balance not found within 20 mV"
  quit 1
end
let offset_mv = 1000 * $offset_v
echo "offset_mv = $&offset_mv"
quit 0
.endc
.end
