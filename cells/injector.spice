.subckt injector pha phb phc pol en iref out vdd vss
* enable and polarity
XMEN enb en vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMEP enb en vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMPN polb pol vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMPP polb pol vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u

* reference diodes, cut off with en low
XMSW iref en ncas vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMDC ncas ncas nb vss sg13_hv_nmos w=12u l=2u ng=1 ad=3.48p as=3.48p pd=24.58u ps=24.58u ; cascode bias one diode above nb
XMD nb nb vss vss sg13_hv_nmos w=12u l=2u ng=1 ad=3.48p as=3.48p pd=24.58u ps=24.58u ; 10 uA at about 0.77 V
XMOFF1 ncas enb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMOFF2 nb enb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u

* pmos reference for the half-tail sources
XMR foot nb vss vss sg13_hv_nmos w=12u l=2u ng=1 ad=3.48p as=3.48p pd=24.58u ps=24.58u
XMRC pb ncas foot vss sg13_hv_nmos w=2.5u l=0.5u ng=1 ad=0.73p as=0.73p pd=5.58u ps=5.58u
XMPD pb pb vdd vdd sg13_hv_pmos w=24u l=4u ng=1 ad=6.96p as=6.96p pd=48.58u ps=48.58u
XMPOFF pb en vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u

* steering cells, weights 1, sqrt 2, 1
Xa pha polb pol nb ncas pb out vdd vss injector_steer wt=10u wp=10u
Xb phb polb pol nb ncas pb out vdd vss injector_steer wt=14.14u wp=14.14u
Xc phc polb pol nb ncas pb out vdd vss injector_steer wt=10u wp=10u
.ends injector

.subckt injector_steer ph pass swap nb ncas pb out vdd vss wt=10u wp=10u
* phase and its complement
XMIN phn ph vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMIP phn ph vdd vdd sg13_hv_pmos w=2.5u l=0.4u ng=1 ad=0.73p as=0.73p pd=5.58u ps=5.58u

* tail, 10u/2u against the 12u/2u diode gives 8.3 uA, the b cell 11.8 uA
XMT foot nb vss vss sg13_hv_nmos w={wt} l=2u ng=1 ad={wt*0.29u} as={wt*0.29u} pd={2*(wt+0.29u)} ps={2*(wt+0.29u)}
* a narrow cascode keeps the switched tail node small and keeps its swing off nb
XMTC tail ncas foot vss sg13_hv_nmos w=2.5u l=0.5u ng=1 ad=0.73p as=0.73p pd=5.58u ps=5.58u

* steering pair
* narrow switches with dummies on the far phase, which cancel the channel charge that each edge would
* dump into out and delay the tone's fundamental
XML1 d1 ph tail vss sg13_hv_nmos w=0.6u l=0.45u ng=1 ad=0.17p as=0.17p pd=1.78u ps=1.78u
XML2 d2 phn tail vss sg13_hv_nmos w=0.6u l=0.45u ng=1 ad=0.17p as=0.17p pd=1.78u ps=1.78u
* The dummies are as wide as the switches, not half, since more than half of each switch's channel charge
* reaches out. At fast_cold the tone's delay falls in proportion to the dummy width, from 0.43 ns with none
* to 0.31 ns at half width and 0.18 ns at full width.
XMX1 d1 phn d1 vss sg13_hv_nmos w=0.6u l=0.45u ng=1 ad=0.17p as=0.17p pd=1.78u ps=1.78u
XMX2 d2 ph d2 vss sg13_hv_nmos w=0.6u l=0.45u ng=1 ad=0.17p as=0.17p pd=1.78u ps=1.78u

* polarity commutator, static between swaps
* with pass high the tail sinks from out while the phase is low, so the tone rises through zero at the phase's rising edge
XMU1 out swap d1 vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMU2 vdd pass d1 vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMU3 out pass d2 vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMU4 vdd swap d2 vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u

* half-tail source
XMS out pb vdd vdd sg13_hv_pmos w={wp} l=4u ng=1 ad={wp*0.29u} as={wp*0.29u} pd={2*(wp+0.29u)} ps={2*(wp+0.29u)}

* wire estimates
CW1 ph vss 3f
CW2 phn vss 3f
.ends injector_steer
