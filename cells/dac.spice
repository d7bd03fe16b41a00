.subckt dac b5 b4 b3 b2 b1 b0 iref itail vdd vss
* reference diode
Xdiode iref iref vss vss sg13_hv_nmos w=31.2u l=2u ng=1 ad=9.048p as=9.048p pd=62.98u ps=62.98u ; 5.2 units, so one unit carries 1.92 uA
* base current
Xbase base iref vss vss sg13_hv_nmos w=247.7u l=2u ng=1 ad=71.82p as=71.82p pd=495.9u ps=495.9u ; 39.5 units, I0 = 76 uA for the four devices of the ota pair
* Every output is 4.5 % wider than the plain unit ratio. Its drain sits well below the diode's, and at
* L = 2 um that costs the same share of current.
Xbase_switch itail vdd base vss sg13_hv_nmos w=48u l=0.45u ng=1 ad=13.92p as=13.92p pd=96.58u ps=96.58u ; always on, gives the base the drop of a bit switch
* binary bits
Xsource0 drain0 iref vss vss sg13_hv_nmos w=11.14u l=2u ng=1 ad=3.231p as=3.231p pd=22.86u ps=22.86u ; 1.78 units, a step of 0.045 I0, which keeps the largest step under 1.5 % at fast_cold
Xswitch0 itail b0 drain0 vss sg13_hv_nmos w=2.4u l=0.45u ng=1 ad=0.696p as=0.696p pd=5.38u ps=5.38u ; switch widths follow the weights, a few tens of mV each
Xsource1 drain1 iref vss vss sg13_hv_nmos w=22.29u l=2u ng=1 ad=6.464p as=6.464p pd=45.16u ps=45.16u
Xswitch1 itail b1 drain1 vss sg13_hv_nmos w=2.4u l=0.45u ng=1 ad=0.696p as=0.696p pd=5.38u ps=5.38u
Xsource2 drain2 iref vss vss sg13_hv_nmos w=44.58u l=2u ng=1 ad=12.93p as=12.93p pd=89.74u ps=89.74u
Xswitch2 itail b2 drain2 vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
Xsource3 drain3 iref vss vss sg13_hv_nmos w=89.16u l=2u ng=1 ad=25.86p as=25.86p pd=178.9u ps=178.9u
Xswitch3 itail b3 drain3 vss sg13_hv_nmos w=8u l=0.45u ng=1 ad=2.32p as=2.32p pd=16.58u ps=16.58u
Xsource4 drain4 iref vss vss sg13_hv_nmos w=178.3u l=2u ng=1 ad=51.71p as=51.71p pd=357.2u ps=357.2u
Xswitch4 itail b4 drain4 vss sg13_hv_nmos w=16u l=0.45u ng=1 ad=4.64p as=4.64p pd=32.58u ps=32.58u
Xsource5 drain5 iref vss vss sg13_hv_nmos w=356.6u l=2u ng=1 ad=103.4p as=103.4p pd=713.9u ps=713.9u
Xswitch5 itail b5 drain5 vss sg13_hv_nmos w=32u l=0.45u ng=1 ad=9.28p as=9.28p pd=64.58u ps=64.58u
* wire estimates
Cwire_iref iref vss 10f
Cwire_itail itail vss 20f
.ends
