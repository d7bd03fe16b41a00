.subckt ota in ref op on tail vdd vss
* input pair, 115 um2 each for offset
Xinput drain_in in tail vss sg13_hv_nmos w=24u l=4.8u ng=1 ad=6.96p as=6.96p pd=48.58u ps=48.58u ; W/L 5 as in the first cut, centre 5.1 MHz at code 22, typical
Xreference drain_ref ref tail vss sg13_hv_nmos w=24u l=4.8u ng=1 ad=6.96p as=6.96p pd=48.58u ps=48.58u
* pmos loads
XRload_in vdd load_in vss rppd w=4u l=50.4u b=0 ; 3.3 kOhm, 0.14 V at 42.5 uA, wide for matching
Xload_in drain_in drain_in load_in vdd sg13_hv_pmos w=40u l=0.8u ng=1 ad=11.6p as=11.6p pd=80.58u ps=80.58u ; W/L 50 keeps the copies out of triode at 98 uA at slow_hot, 32 um2 for matching
XRload_ref vdd load_ref vss rppd w=4u l=50.4u b=0
Xload_ref drain_ref drain_ref load_ref vdd sg13_hv_pmos w=40u l=0.8u ng=1 ad=11.6p as=11.6p pd=80.58u ps=80.58u
* pmos copies
XRsource_op vdd source_op vss rppd w=4u l=50.4u b=0
Xsource_op op drain_in source_op vdd sg13_hv_pmos w=40u l=0.8u ng=1 ad=11.6p as=11.6p pd=80.58u ps=80.58u
XRsource_on vdd source_on vss rppd w=4u l=50.4u b=0
Xsource_on on drain_ref source_on vdd sg13_hv_pmos w=40u l=0.8u ng=1 ad=11.6p as=11.6p pd=80.58u ps=80.58u
XRcopy_in vdd copy_in vss rppd w=4u l=50.4u b=0
Xcopy_in level_in drain_in copy_in vdd sg13_hv_pmos w=40u l=0.8u ng=1 ad=11.6p as=11.6p pd=80.58u ps=80.58u
XRcopy_ref vdd copy_ref vss rppd w=4u l=50.4u b=0
Xcopy_ref level_ref drain_ref copy_ref vdd sg13_hv_pmos w=40u l=0.8u ng=1 ad=11.6p as=11.6p pd=80.58u ps=80.58u
* level shift
* The copies into the nmos mirrors would otherwise see about 0.7 V more drain voltage than those into op and
* on, which left a 2.6 uA error at op and 13 mV of systematic offset at bp. A pmos follower from the cascode
* source puts their drains near vcm, like op and on. Each sits in its own well.
Xlevel_in diode_in middle_in level_in level_in sg13_hv_pmos w=5u l=0.4u ng=1 ad=1.45p as=1.45p pd=10.58u ps=10.58u ; 5 um leaves level_in within 0.1 V of vcm at code 22
Xlevel_ref diode_ref middle_ref level_ref level_ref sg13_hv_pmos w=5u l=0.4u ng=1 ad=1.45p as=1.45p pd=10.58u ps=10.58u
* nmos sinks, wide-swing cascoded
Xdiode_in middle_in diode_in foot_in vss sg13_hv_nmos w=24u l=0.9u ng=1 ad=6.96p as=6.96p pd=48.58u ps=48.58u ; 22 um2 for matching, and a gate low enough at slow_hot to leave the cascode room
XRfoot_in foot_in vss vss rppd w=4u l=72u b=0 ; 4.7 kOhm, 0.2 V at 42.5 uA
Xsink_on middle_on diode_in sink_on vss sg13_hv_nmos w=24u l=0.9u ng=1 ad=6.96p as=6.96p pd=48.58u ps=48.58u
XRsink_on sink_on vss vss rppd w=4u l=72u b=0
Xdiode_ref middle_ref diode_ref foot_ref vss sg13_hv_nmos w=24u l=0.9u ng=1 ad=6.96p as=6.96p pd=48.58u ps=48.58u
XRfoot_ref foot_ref vss vss rppd w=4u l=72u b=0
Xsink_op middle_op diode_ref sink_op vss sg13_hv_nmos w=24u l=0.9u ng=1 ad=6.96p as=6.96p pd=48.58u ps=48.58u
XRsink_op sink_op vss vss rppd w=4u l=72u b=0
* cascodes on ref, which the core holds at vcm, so every sink drain sits one gate voltage below vcm
Xcascode_in diode_in ref middle_in vss sg13_hv_nmos w=12u l=0.45u ng=1 ad=3.48p as=3.48p pd=24.58u ps=24.58u ; 4 um left the sinks in triode at the top codes at slow_hot
Xcascode_on on ref middle_on vss sg13_hv_nmos w=12u l=0.45u ng=1 ad=3.48p as=3.48p pd=24.58u ps=24.58u
Xcascode_ref diode_ref ref middle_ref vss sg13_hv_nmos w=12u l=0.45u ng=1 ad=3.48p as=3.48p pd=24.58u ps=24.58u
Xcascode_op op ref middle_op vss sg13_hv_nmos w=12u l=0.45u ng=1 ad=3.48p as=3.48p pd=24.58u ps=24.58u
* wire estimates
Cwire_in in vss 10f
Cwire_op op vss 10f
Cwire_on on vss 10f
Cwire_tail tail vss 10f
.ends
