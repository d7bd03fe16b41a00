.subckt shifter a y vddd vdd vss
* input inverter, 1.2 V side
XMIN ab a vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.21p as=0.21p pd=2.06u ps=2.06u
XMIP ab a vddd vddd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.32p as=0.32p pd=2.82u ps=2.82u

* cross-coupled stage
* the pull-downs see only the 1.2 V gate drive, so they are wide against narrow pull-ups
XMN1 x a vss vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
XMN2 xb ab vss vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
XMP1 x xb vdd vdd sg13_hv_pmos w=0.5u l=0.4u ng=1 ad=0.15p as=0.15p pd=1.58u ps=1.58u
XMP2 xb x vdd vdd sg13_hv_pmos w=0.5u l=0.4u ng=1 ad=0.15p as=0.15p pd=1.58u ps=1.58u

* output buffer
* x falls directly but rises only after xb has fallen, so the first inverter has a weak pull-up to even out the two edges
XM1N s1 x vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XM1P s1 x vdd vdd sg13_hv_pmos w=0.6u l=0.4u ng=1 ad=0.17p as=0.17p pd=1.78u ps=1.78u
XM2N s2 s1 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XM2P s2 s1 vdd vdd sg13_hv_pmos w=2.5u l=0.4u ng=1 ad=0.73p as=0.73p pd=5.58u ps=5.58u
XM3N y s2 vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
XM3P y s2 vdd vdd sg13_hv_pmos w=5u l=0.4u ng=1 ad=1.45p as=1.45p pd=10.58u ps=10.58u

* wire estimates
CW1 x vss 1f
CW2 xb vss 1f
CWY y vss 10f
.ends shifter
