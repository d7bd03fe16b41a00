.subckt dvcc y1 y2 x z vcm nbias vdd vss
* tail sinks
Xtail_one tail_one nbias vss vss sg13_hv_nmos w=10u l=2u ng=1 ad=2.9p as=2.9p pd=20.58u ps=20.58u ; five times the bias diode, 50 uA
Xtail_two tail_two nbias vss vss sg13_hv_nmos w=10u l=2u ng=1 ad=2.9p as=2.9p pd=20.58u ps=20.58u ; five times the bias diode, 50 uA
* input pairs
Xpair_y1 sum_low y1 tail_one vss sg13_hv_nmos w=48u l=0.5u ng=1 ad=13.92p as=13.92p pd=96.58u ps=96.58u ; W/L 96, gm 460 uS at 23 uA for 2.5 pA/rtHz from the four
Xpair_x mirror_low x tail_one vss sg13_hv_nmos w=48u l=0.5u ng=1 ad=13.92p as=13.92p pd=96.58u ps=96.58u ; matched to pair_y1
Xpair_y2 mirror_low y2 tail_two vss sg13_hv_nmos w=48u l=0.5u ng=1 ad=13.92p as=13.92p pd=96.58u ps=96.58u ; matched to pair_y1
Xpair_vcm sum_low vcm tail_two vss sg13_hv_nmos w=48u l=0.5u ng=1 ad=13.92p as=13.92p pd=96.58u ps=96.58u ; matched to pair_y1
* pair cascodes
* With degenerated outputs the bare pair drains left the x follower a loop gain of 13 and a gain of 0.93,
* which took the centre at a fixed code down by over 3 %. The cascodes bring the gain back to 0.997.
Xlift_sum sum lift sum_low vss sg13_hv_nmos w=40u l=0.5u ng=1 ad=11.6p as=11.6p pd=80.58u ps=80.58u ; wide for a low gate voltage, 0.33 V left to it at slow_hot
Xlift_mirror mirror lift mirror_low vss sg13_hv_nmos w=40u l=0.5u ng=1 ad=11.6p as=11.6p pd=80.58u ps=80.58u ; matched to lift_sum
Xlift_source lift feed vdd vdd sg13_hv_pmos w=4u l=1u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u ; copy of feed, 5 uA
XRlift lift vcm vss rppd w=1u l=280u b=0 ; 73 kOhm, 0.36 V above vcm, which leaves the pairs 0.25 V and more
* degenerated cascode mirror
XRmirror_in vdd mirror_top vss rppd w=2u l=24u b=0 ; 3.1 kOhm, 0.15 V at 47 uA, a light drop for the mirror pole
Xmirror_in mirror_foot mirror mirror_top vdd sg13_hv_pmos w=20u l=0.5u ng=1 ad=5.8p as=5.8p pd=40.58u ps=40.58u ; W/L 40, the cascodes let it differ from source_x
Xcascode_in mirror cascode mirror_foot vdd sg13_hv_pmos w=10u l=0.5u ng=1 ad=2.9p as=2.9p pd=20.58u ps=20.58u
XRmirror_out vdd sum_top vss rppd w=2u l=24u b=0
Xmirror_out sum_foot mirror sum_top vdd sg13_hv_pmos w=20u l=0.5u ng=1 ad=5.8p as=5.8p pd=40.58u ps=40.58u
Xcascode_out sum cascode sum_foot vdd sg13_hv_pmos w=10u l=0.5u ng=1 ad=2.9p as=2.9p pd=20.58u ps=20.58u
* cascode bias
XRcascode vdd cascode_top vss rppd w=1u l=30u b=0 ; 7.8 kOhm, follows the mirror resistors
Xcascode_diode cascode cascode cascode_top vdd sg13_hv_pmos w=1.25u l=2u ng=1 ad=0.3625p as=0.3625p pd=3.08u ps=3.08u ; 1.25 um leaves the mirror devices and cascodes 0.06 V or more at ff, 85 C and 3.0 V
Xcascode_sink cascode nbias vss vss sg13_hv_nmos w=2u l=2u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; equal to the bias diode, 10 uA
* sink bias
Xfeed_sink feed nbias vss vss sg13_hv_nmos w=1u l=2u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; one unit device, 5 uA
Xfeed_diode feed feed vdd vdd sg13_hv_pmos w=4u l=1u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
Xfeed_source sink_bias feed vdd vdd sg13_hv_pmos w=4u l=1u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
Xsink_diode sink_bias sink_bias sink_foot vss sg13_hv_nmos w=1u l=2u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; a tenth of the output sinks
XRsink_diode sink_foot vss vss rppd w=1u l=550u b=0 ; ten times the sink resistors
* x and z outputs
XRsource_x vdd source_x_top vss rppd w=2u l=48u b=0 ; 6.2 kOhm, 0.30 V at 48 uA, more leaves lift_sum no room at slow_hot
Xsource_x x sum source_x_top vdd sg13_hv_pmos w=40u l=0.5u ng=1 ad=11.6p as=11.6p pd=80.58u ps=80.58u ; W/L 80, a low gate voltage keeps sum near 1.57 V at slow_hot
XRsink_x sink_x_foot vss vss rppd w=2u l=110u b=0 ; 14.3 kOhm, 0.68 V at 48 uA, 0.86 V left to the sink at slow_hot
Xsink_x x sink_bias sink_x_foot vss sg13_hv_nmos w=10u l=2u ng=1 ad=2.9p as=2.9p pd=20.58u ps=20.58u ; 50 uA, class A for 35 uA peak
XRsource_z vdd source_z_top vss rppd w=2u l=48u b=0
Xsource_z z sum source_z_top vdd sg13_hv_pmos w=40u l=0.5u ng=1 ad=11.6p as=11.6p pd=80.58u ps=80.58u ; copy of source_x
XRsink_z sink_z_foot vss vss rppd w=2u l=110u b=0
Xsink_z z sink_bias sink_z_foot vss sg13_hv_nmos w=10u l=2u ng=1 ad=2.9p as=2.9p pd=20.58u ps=20.58u ; copy of sink_x
* dominant pole
XCcompensation sum_zero vdd cap_cmim w=8u l=8u ; 96 fF, crossing near 130 MHz
XRzero sum sum_zero vss rppd w=1u l=40u b=0 ; 10.4 kOhm, a zero near 160 MHz for 54 degrees at typical
.ends
