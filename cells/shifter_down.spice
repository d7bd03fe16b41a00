.subckt shifter_down a y vddd vdd vss
* first inverter on thick oxide, because its gate sees 3.3 V
XM1N ab a vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XM1P ab a vddd vddd sg13_hv_pmos w=3u l=0.4u ng=1 ad=0.87p as=0.87p pd=6.58u ps=6.58u

* output inverter, 1.2 V side
XM2N y ab vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.21p as=0.21p pd=2.06u ps=2.06u
XM2P y ab vddd vddd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.32p as=0.32p pd=2.82u ps=2.82u

* wire estimate
CWY y vss 5f
.ends shifter_down
