.subckt core in lp bp hp vcm nbias tail vdd vss
Xconveyor in lp hp bp vcm nbias vdd vss dvcc
Xtransconductor bp vcm lp in tail vdd vss ota
XR1 in vcm vss rppd w=2u l=36.9u b=0 ; 4.8 kOhm with the heads
XC1 lp_series vcm cap_cmim w=63.2u l=63.2u ; 6.0 pF
* The ota's large mirrors add lag to the lp integrator, which raised Q at code 22 from 1.05 to 1.25.
* The zero of this resistor with C1, at about 44 MHz, takes the lag back.
XRseries lp lp_series vss rppd w=2u l=4.4u b=0 ; 600 Ohm
XR2 hp vcm vss rppd w=2u l=36.9u b=0
XC2 bp vcm cap_cmim w=63.2u l=63.2u
.ends
