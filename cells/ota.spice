.subckt ota in ref op on tail vdd vss
* four devices on one tail
* The sensing pair drives the pmos mirrors, and the output pair sinks straight from op and on, so each output
* sees one pmos mirror and no nmos mirror. O+ is the copy of the in side less the ref output device, O- the
* copy of the ref side less the in output device.
Xsense_in drain_in in tail vss sg13_hv_nmos w=29.4u l=3.92u ng=1 ad=8.526p as=8.526p pd=59.38u ps=59.38u ; W/L 7.5 keeps gm rising with current at the top codes, 115 um2 for offset
Xsense_ref drain_ref ref tail vss sg13_hv_nmos w=29.4u l=3.92u ng=1 ad=8.526p as=8.526p pd=59.38u ps=59.38u
Xoutput_in drain_on in tail vss sg13_hv_nmos w=29.4u l=3.92u ng=1 ad=8.526p as=8.526p pd=59.38u ps=59.38u
Xoutput_ref drain_op ref tail vss sg13_hv_nmos w=29.4u l=3.92u ng=1 ad=8.526p as=8.526p pd=59.38u ps=59.38u
* drain level of the output pair
* Each gate sits one pmos gate voltage above the sensing drain that feeds the same output, so the output
* device's drain follows that sensing drain. With op and on at vcm and the sensing drains 0.8 V lower at the
* top codes at slow_hot, the two would otherwise differ by 1.5 % and move bp by 5.6 mV from code 22 to 63. At
* the low codes the sensing drains sit above vcm and these devices leave saturation, as intended.
Xlevel_on on foot_ref drain_on vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u ; 4 um balances the copy's own drain error best at the slow corners, where bp moves +0.58 and +0.31 mV from code 22 to 63, against +0.93 mV at typical
Xlevel_op op foot_in drain_op vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
* pmos mirrors
XRload_in vdd foot_in vss rppd w=4u l=100u b=0 ; 6.5 kOhm, 0.24 V at 37 uA and 0.6 V at code 63 at slow_hot, wide for matching
Xload_in drain_in drain_in foot_in vdd sg13_hv_pmos w=60u l=0.6u ng=1 ad=17.4p as=17.4p pd=120.6u ps=120.6u ; W/L 100 leaves the sensing pair 0.3 V of margin at code 63 at slow_hot
XRload_ref vdd foot_ref vss rppd w=4u l=100u b=0
Xload_ref drain_ref drain_ref foot_ref vdd sg13_hv_pmos w=60u l=0.6u ng=1 ad=17.4p as=17.4p pd=120.6u ps=120.6u
XRsource_op vdd foot_op vss rppd w=4u l=100u b=0
Xsource_op op drain_in foot_op vdd sg13_hv_pmos w=60u l=0.6u ng=1 ad=17.4p as=17.4p pd=120.6u ps=120.6u
XRsource_on vdd foot_on vss rppd w=4u l=100u b=0
Xsource_on on drain_ref foot_on vdd sg13_hv_pmos w=60u l=0.6u ng=1 ad=17.4p as=17.4p pd=120.6u ps=120.6u
.ends
