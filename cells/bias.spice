.subckt bias iref nbias idac iinj ilat vdd vss
* reference diode
Xreference_a iref nbias vss vss sg13_hv_nmos w=1u l=2u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; two unit devices, about 0.43 V overdrive for quiet sinks in the dvcc
Xreference_b iref nbias vss vss sg13_hv_nmos w=1u l=2u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XRfilter iref nbias vss rppd w=1u l=7.5u b=0 ; 2 kOhm, with the dvcc gates a filter on nbias
* pmos reference branch
Xfeed feed nbias vss vss sg13_hv_nmos w=1u l=2u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; one unit device, 5 uA, a narrower device would not track over the corners
Xcascode_diode feed feed gate vdd sg13_hv_pmos w=12u l=2u ng=1 ad=3.48p as=3.48p pd=24.58u ps=24.58u
Xmirror_diode gate gate vdd vdd sg13_hv_pmos w=12u l=2u ng=1 ad=3.48p as=3.48p pd=24.58u ps=24.58u ; low overdrive, keeps feed above 1 V at slow_hot
* outputs
Xmirror_dac foot_dac gate vdd vdd sg13_hv_pmos w=24u l=2u ng=1 ad=6.96p as=6.96p pd=48.58u ps=48.58u ; twice the diode, 10 uA
Xcascode_dac idac feed foot_dac vdd sg13_hv_pmos w=24u l=2u ng=1 ad=6.96p as=6.96p pd=48.58u ps=48.58u ; holds foot_dac at the diode voltage
Xmirror_injector foot_injector gate vdd vdd sg13_hv_pmos w=24u l=2u ng=1 ad=6.96p as=6.96p pd=48.58u ps=48.58u
Xcascode_injector iinj feed foot_injector vdd sg13_hv_pmos w=24u l=2u ng=1 ad=6.96p as=6.96p pd=48.58u ps=48.58u
Xmirror_latch foot_latch gate vdd vdd sg13_hv_pmos w=24u l=2u ng=1 ad=6.96p as=6.96p pd=48.58u ps=48.58u
Xcascode_latch ilat feed foot_latch vdd sg13_hv_pmos w=24u l=2u ng=1 ad=6.96p as=6.96p pd=48.58u ps=48.58u
* wire estimates
Cwire_nbias nbias vss 10f
.ends
