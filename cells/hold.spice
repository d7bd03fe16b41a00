.subckt hold in track reference vcm vdd vss
* track line inverted for the pmos switch
XMI1 track_b track vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMI2 track_b track vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u

* switch
* The two channels hold about the same charge at vcm, so their injections at opening largely cancel.
XMN in track reference vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; about 3 kOhm with the pmos, 6 ns on the hold capacitor
XMP in track_b reference vdd sg13_hv_pmos w=1.2u l=0.4u ng=1 ad=0.35p as=0.35p pd=2.78u ps=2.78u

* dummies, half size on the held side, driven the other way to take back the charge that the switch leaves
XDN reference track_b reference vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.15p as=0.15p pd=1.58u ps=1.58u
XDP reference track reference vdd sg13_hv_pmos w=0.6u l=0.4u ng=1 ad=0.17p as=0.17p pd=1.78u ps=1.78u

* hold capacitor, 2 pF to vcm, so 1 fC left by the switch moves the reference by 0.5 mV
XC reference vcm cap_cmim w=36.5u l=36.5u

* wire estimates
CW1 track_b vss 2f
CW2 reference vss 5f
.ends hold
