.subckt core in lp bp hp vcm nbias tail vdd vss
Xconveyor in lp hp bp vcm nbias vdd vss dvcc
Xtransconductor bp vcm lp in tail vdd vss ota
XR1 in vcm vss rppd w=2u l=36.9u b=0 ; 4.8 kOhm with the heads
XC1 lp vcm cap_cmim w=63.2u l=63.2u ; 6.0 pF
XR2 hp vcm vss rppd w=2u l=36.9u b=0
XC2 bp vcm cap_cmim w=63.2u l=63.2u
.ends
