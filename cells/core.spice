.subckt core in lp bp hp vcm nbias tail cal vdd vss
Xconveyor in lp hp bp vcm nbias vdd vss dvcc
Xtransconductor bp vcm lp in tail vdd vss ota
* R1 and R2 as four 2 um bars each, drawn interdigitated about Rz, 4.8 kOhm with their heads
XR1a in r1a vss rppd w=2u l=9.02u b=0 ; 35 Ohm of heads and 129 Ohm/um at typical, 1.2 kOhm a bar
XR1b r1a r1b vss rppd w=2u l=9.02u b=0
XR1c r1b r1c vss rppd w=2u l=9.02u b=0
XR1d r1c vcm vss rppd w=2u l=9.02u b=0
XC1 lp vcm cap_cmim w=63.2u l=63.2u ; 6.0 pF
XR2a hp r2a vss rppd w=2u l=9.02u b=0
XR2b r2a r2b vss rppd w=2u l=9.02u b=0
XR2c r2b r2c vss rppd w=2u l=9.02u b=0
XR2d r2c vcm vss rppd w=2u l=9.02u b=0
* Rz C2 near R1 CA puts the zero of C2 on the pole of node A, so the gain peaks near the centre.
* Rz also lowers Q, so C1 has no series resistor, which would lower it further.
XC2 bp zero cap_cmim w=63.2u l=63.2u
XRz zero vcm vss rppd w=2u l=8.47u b=0 ; 1.1 kOhm, the peak within 2.5 % of the centre, which the open switch moves by 0.7 % at slow_hot
* Rz is shorted while the tone runs, as node A's pole then keeps the staircase harmonics off the strobe.
* The switch sits on the vcm side of C2, so its capacitance stays off bp.
Xshort_n zero cal vcm vss sg13_hv_nmos w=60u l=0.45u ng=1 ad=17.4p as=17.4p pd=120.58u ps=120.58u ; 380 Ohm alone at slow_hot, as its source sits at vcm
Xshort_p zero cal_b vcm vcm sg13_hv_pmos w=120u l=0.4u ng=1 ad=34.8p as=34.8p pd=240.58u ps=240.58u ; 70 Ohm with the nmos at slow_hot, the well at vcm to avoid the body effect
Xinvert_n cal_b cal vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; drives only the gate of short_p
Xinvert_p cal_b cal vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
.ends
