.subckt dac b5 b4 b3 b2 b1 b0 iref itail vdd vss
* reference diode
Xdiode iref iref vss vss sg13_hv_nmos w=31.2u l=2u ng=1 ad=9.048p as=9.048p pd=62.98u ps=62.98u ; 5.2 units, so one unit carries 1.92 uA
* base current
Xbase base iref vss vss sg13_hv_nmos w=139.2u l=2u ng=1 ad=40.37p as=40.37p pd=279u ps=279u ; 22.2 units, I0 = 42.7 uA
* Every output is 4.5 % wider than the plain unit ratio. Its drain sits well below the diode's, and at
* L = 2 um that costs the same share of current.
Xbase_switch itail vdd base vss sg13_hv_nmos w=24u l=0.45u ng=1 ad=6.96p as=6.96p pd=48.58u ps=48.58u ; always on, gives the base the drop of a bit switch
* binary bits
Xsource0 drain0 iref vss vss sg13_hv_nmos w=6.27u l=2u ng=1 ad=1.818p as=1.818p pd=13.12u ps=13.12u ; one unit, about 0.1 V overdrive so the sinks stay saturated near 0.4 V
Xswitch0 itail b0 drain0 vss sg13_hv_nmos w=1.2u l=0.45u ng=1 ad=0.348p as=0.348p pd=2.98u ps=2.98u ; switch widths follow the weights, a few tens of mV each
Xsource1 drain1 iref vss vss sg13_hv_nmos w=12.54u l=2u ng=1 ad=3.637p as=3.637p pd=25.66u ps=25.66u
Xswitch1 itail b1 drain1 vss sg13_hv_nmos w=1.2u l=0.45u ng=1 ad=0.348p as=0.348p pd=2.98u ps=2.98u
Xsource2 drain2 iref vss vss sg13_hv_nmos w=25.08u l=2u ng=1 ad=7.273p as=7.273p pd=50.74u ps=50.74u
Xswitch2 itail b2 drain2 vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
Xsource3 drain3 iref vss vss sg13_hv_nmos w=50.16u l=2u ng=1 ad=14.55p as=14.55p pd=100.9u ps=100.9u
Xswitch3 itail b3 drain3 vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
Xsource4 drain4 iref vss vss sg13_hv_nmos w=100.3u l=2u ng=1 ad=29.09p as=29.09p pd=201.2u ps=201.2u
Xswitch4 itail b4 drain4 vss sg13_hv_nmos w=8u l=0.45u ng=1 ad=2.32p as=2.32p pd=16.58u ps=16.58u
Xsource5 drain5 iref vss vss sg13_hv_nmos w=200.6u l=2u ng=1 ad=58.17p as=58.17p pd=401.8u ps=401.8u
Xswitch5 itail b5 drain5 vss sg13_hv_nmos w=16u l=0.45u ng=1 ad=4.64p as=4.64p pd=32.58u ps=32.58u
* wire estimates
Cwire_iref iref vss 10f
Cwire_itail itail vss 20f
.ends
