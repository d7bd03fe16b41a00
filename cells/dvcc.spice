.subckt dvcc y1 y2 x z vcm nbias vdd vss
* tail sinks
Xtail_one tail_one nbias vss vss sg13_hv_nmos w=10u l=2u ng=1 ad=2.9p as=2.9p pd=20.58u ps=20.58u ; five times the bias diode, 50 uA
Xtail_two tail_two nbias vss vss sg13_hv_nmos w=10u l=2u ng=1 ad=2.9p as=2.9p pd=20.58u ps=20.58u ; five times the bias diode, 50 uA
* input pairs
Xpair_y1 sum y1 tail_one vss sg13_hv_nmos w=12u l=1u ng=1 ad=3.48p as=3.48p pd=24.58u ps=24.58u ; moderate inversion for input noise near 6 nV/rtHz each
Xpair_x mirror x tail_one vss sg13_hv_nmos w=12u l=1u ng=1 ad=3.48p as=3.48p pd=24.58u ps=24.58u ; matched to pair_y1
Xpair_y2 mirror y2 tail_two vss sg13_hv_nmos w=12u l=1u ng=1 ad=3.48p as=3.48p pd=24.58u ps=24.58u ; matched to pair_y1
Xpair_vcm sum vcm tail_two vss sg13_hv_nmos w=12u l=1u ng=1 ad=3.48p as=3.48p pd=24.58u ps=24.58u ; matched to pair_y1
* cascode mirror
Xmirror_in mirror_foot mirror vdd vdd sg13_hv_pmos w=10u l=0.5u ng=1 ad=2.9p as=2.9p pd=20.58u ps=20.58u ; short for a mirror pole near 700 MHz
Xcascode_in mirror cascode mirror_foot vdd sg13_hv_pmos w=10u l=0.5u ng=1 ad=2.9p as=2.9p pd=20.58u ps=20.58u
Xmirror_out sum_foot mirror vdd vdd sg13_hv_pmos w=10u l=0.5u ng=1 ad=2.9p as=2.9p pd=20.58u ps=20.58u
Xcascode_out sum cascode sum_foot vdd sg13_hv_pmos w=10u l=0.5u ng=1 ad=2.9p as=2.9p pd=20.58u ps=20.58u
* cascode bias
Xcascode_diode cascode cascode vdd vdd sg13_hv_pmos w=1u l=2u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; weak diode, leaves about 0.5 V across the mirror devices
Xcascode_sink cascode nbias vss vss sg13_hv_nmos w=2u l=2u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; equal to the bias diode, 10 uA
* x and z outputs
Xsource_x x sum vdd vdd sg13_hv_pmos w=10u l=0.5u ng=1 ad=2.9p as=2.9p pd=20.58u ps=20.58u ; same density as mirror_in, so sum rests at the mirror voltage
Xsink_x x nbias vss vss sg13_hv_nmos w=10u l=2u ng=1 ad=2.9p as=2.9p pd=20.58u ps=20.58u ; 50 uA, class A for 35 uA peak
Xsource_z z sum vdd vdd sg13_hv_pmos w=10u l=0.5u ng=1 ad=2.9p as=2.9p pd=20.58u ps=20.58u ; copy of source_x
Xsink_z z nbias vss vss sg13_hv_nmos w=10u l=2u ng=1 ad=2.9p as=2.9p pd=20.58u ps=20.58u ; copy of sink_x
* dominant pole
XCcompensation sum vdd cap_cmim w=8.2u l=8.2u
* wire estimates
Cwire_x x vss 10f
Cwire_z z vss 10f
Cwire_y1 y1 vss 5f
Cwire_y2 y2 vss 5f
.ends
