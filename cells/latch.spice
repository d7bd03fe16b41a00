.subckt latch inp inn phb en iref q vdd vss
* preamplifier bias, on in every mode
XMD iref iref vss vss sg13_hv_nmos w=4u l=2u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
XMT tail iref vss vss sg13_hv_nmos w=12u l=2u ng=1 ad=3.48p as=3.48p pd=24.58u ps=24.58u ; three times the diode, 30 uA

* input pair, 150 um2 each for offset
* the long channel delays the drain current by about 1 ns, which the strobe delay below takes back
XM1 c1 inp tail vss sg13_hv_nmos w=100u l=1.5u ng=10 ad=29p as=29p pd=200.58u ps=200.58u
XM2 c2 inn tail vss sg13_hv_nmos w=100u l=1.5u ng=10 ad=29p as=29p pd=200.58u ps=200.58u

* cascodes with their gates on vdd, so the strobe's kick on the loads does not reach inp
XMC1 outn vdd c1 vss sg13_hv_nmos w=10u l=0.45u ng=2 ad=2.9p as=2.9p pd=20.58u ps=20.58u
XMC2 outp vdd c2 vss sg13_hv_nmos w=10u l=0.45u ng=2 ad=2.9p as=2.9p pd=20.58u ps=20.58u

* loads, 30 kOhm, 0.45 V at 15 uA, so the strongarm offset is divided by a larger gain
XRL1 vdd outn vss rppd w=0.5u l=57.6u b=0
XRL2 vdd outp vss rppd w=0.5u l=57.6u b=0

* strobe, phase b gated with en and delayed so that the latch instant at inp falls after the edge
XMG1 gate phb mid vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMG2 mid en vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMG3 gate phb vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMG4 gate en vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMD1 delay1 gate vss vss sg13_hv_nmos w=0.5u l=1.5u ng=1 ad=0.15p as=0.15p pd=1.58u ps=1.58u ; long channels set the strobe delay
XMD2 delay1 gate vdd vdd sg13_hv_pmos w=1u l=1.5u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMD3 delay2 delay1 vss vss sg13_hv_nmos w=0.5u l=1.5u ng=1 ad=0.15p as=0.15p pd=1.58u ps=1.58u
XMD4 delay2 delay1 vdd vdd sg13_hv_pmos w=1u l=1.5u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMD5 clk delay2 vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMD6 clk delay2 vdd vdd sg13_hv_pmos w=4u l=0.4u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u

* strongarm
XMS0 st clk vss vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
XMS1 xa outp st vss sg13_hv_nmos w=8u l=0.9u ng=1 ad=2.32p as=2.32p pd=16.58u ps=16.58u ; 7.2 um2 for offset
XMS2 xb outn st vss sg13_hv_nmos w=8u l=0.9u ng=1 ad=2.32p as=2.32p pd=16.58u ps=16.58u
XMS3 lata latb xa vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMS4 latb lata xb vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMS5 lata latb vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMS6 latb lata vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u

* precharge
XMR1 lata clk vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMR2 latb clk vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMR3 xa clk vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMR4 xb clk vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u

* buffers, so the set-reset state does not load one side of the strongarm more than the other
XMBA1 seta lata vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMBA2 seta lata vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMBB1 setb latb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMBB2 setb latb vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u

* set-reset latch, seta high sets
XMA1 na setb vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMA2 held qb na vdd sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMA3 held setb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMA4 held qb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMB1 nb2 seta vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMB2 qb held nb2 vdd sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMB3 qb seta vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMB4 qb held vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u

* output buffer, with an equal dummy on qb
XMQ1 qn held vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMQ2 qn held vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMQ3 q qn vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMQ4 q qn vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMQ5 dummy qb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMQ6 dummy qb vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u

* wire estimates
CW1 clk vss 5f
CW2 outp vss 2f
CW3 outn vss 2f
.ends latch
