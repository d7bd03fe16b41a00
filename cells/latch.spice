.subckt latch inp inn phb en track iref q vdd vss
* preamplifier bias
* The first stage and its cascode bias are on in every mode, so the load on bp is the same during the search
* and after done. The second stage and the storage level are on while en is high, from reset until done.
XMD iref iref vss vss sg13_hv_nmos w=4u l=2u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
XMT tail iref vss vss sg13_hv_nmos w=16u l=2u ng=2 ad=4.64p as=4.64p pd=32.58u ps=32.58u ; four times the diode, 40 uA
XMT2 sink2 iref vss vss sg13_hv_nmos w=8u l=2u ng=1 ad=2.32p as=2.32p pd=16.58u ps=16.58u ; 20 uA
XME2 tail2 en sink2 vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u ; in the drain, where its 20 mV drop leaves the tail current alone

* input pair, 150 um2 each, which keeps the load on bp of the first cut
XM1 c1 inp tail vss sg13_hv_nmos w=100u l=1.5u ng=10 ad=29p as=29p pd=200.58u ps=200.58u
XM2 c2 inn tail vss sg13_hv_nmos w=100u l=1.5u ng=10 ad=29p as=29p pd=200.58u ps=200.58u

* cascodes, so the load swing does not reach inp through the pair
XMC1 outn cascode c1 vss sg13_hv_nmos w=10u l=0.45u ng=2 ad=2.9p as=2.9p pd=20.58u ps=20.58u
XMC2 outp cascode c2 vss sg13_hv_nmos w=10u l=0.45u ng=2 ad=2.9p as=2.9p pd=20.58u ps=20.58u

* loads, 30 kOhm, 0.6 V at 20 uA, for a first-stage gain of about 12
* The strobe replica can only track a fraction of the preamplifier's delay over the corners, so the
* delay is kept short, about 4.3 ns for both stages at typical.
XRL1 vdd outn vss rppd w=0.5u l=57.6u b=0
XRL2 vdd outp vss rppd w=0.5u l=57.6u b=0

* offset storage
* While track is high, bp and inn are equal, and the second stage's inputs sit at the storage level with the
* first stage's output offset across the coupling capacitors. The second stage stays biased from reset until
* done and never switches, so these floating nodes see no strongarm kick; a strongarm input held on a
* capacitor loses charge at every strobe and its stored offset creeps with the decisions.
XMTI track_b track vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMTP track_b track vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
XCP sp outp cap_cmim w=12u l=12u ; 216 fF, about three times the second stage's gate
XCN sn outn cap_cmim w=12u l=12u
XMSP sp track_b level vdd sg13_hv_pmos w=0.5u l=0.4u ng=1 ad=0.15p as=0.15p pd=1.58u ps=1.58u
XMSN sn track_b level vdd sg13_hv_pmos w=0.5u l=0.4u ng=1 ad=0.15p as=0.15p pd=1.58u ps=1.58u
XMSE sp track_b sn vdd sg13_hv_pmos w=0.5u l=0.4u ng=1 ad=0.15p as=0.15p pd=1.58u ps=1.58u
* storage level 0.45 V below vdd, 5 uA in 90 kOhm
XMV sink_level iref vss vss sg13_hv_nmos w=2u l=2u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
XEV level en sink_level vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; runs as a cascode on XMV
XRV1 vdd level vss rppd w=0.5u l=172.8u b=0

* cascode bias 0.7 V below vdd, about 2.5 uA in 284 kOhm
* The cascode gates have a branch of their own, on in every mode. With the gates at vdd once the storage
* branch is off, the first stage's drains would rise by 0.6 V and the latch's capacitance at inp would change
* by 0.9 %.
XMCB1 cascode iref foot_cascode vss sg13_hv_nmos w=2u l=2u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; two of XMV's devices in series, since a single 1u device runs 8 % high
XMCB2 foot_cascode iref vss vss sg13_hv_nmos w=2u l=2u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
XRCB vdd cascode vss rppd w=0.5u l=545.6u b=0 ; 284 kOhm, since the stack runs 2 % below 2.5 uA
XCV vdd cascode cap_cmim w=11.5u l=11.5u ; 200 fF holds the cascode gates through the kick

* second stage, 20 um2 each, since its offset is divided by the first stage's gain and its gate loads the first
* stage; W/L of 20 for gm at 10 uA
XM3 dn sp tail2 vss sg13_hv_nmos w=20u l=1u ng=2 ad=5.8p as=5.8p pd=40.58u ps=40.58u
XM4 dp sn tail2 vss sg13_hv_nmos w=20u l=1u ng=2 ad=5.8p as=5.8p pd=40.58u ps=40.58u
XRL3 vdd dn vss rppd w=0.5u l=76.8u b=0 ; 40 kOhm, 0.4 V at 10 uA, for a gain of about 6
XRL4 vdd dp vss rppd w=0.5u l=76.8u b=0

* strobe, phase b gated with en
* The nand drives a copy of the preamplifier's output nodes, the same rppd into gate capacitance. Its delay grows
* less than the preamplifier's at the slow corners, by about what the inverters and the strongarm's own aperture
* add there, so the strongarm samples the tone at bp on its zero crossing at every corner. A mim part of the load
* follows the wcs corner, which the preamplifier barely sees, and made the slow corners late, so only the kit's
* smallest mim is left.
XMG1 gate phb mid vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
XMG2 mid en vss vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
XMG3 gate phb vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMG4 gate en vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
XRR gate replica vss rppd w=0.5u l=57.6u b=0
XCR vss replica vss vss sg13_hv_nmos w=8u l=3.9u ng=1 ad=2.32p as=2.32p pd=16.58u ps=16.58u ; gate load, about 145 fF with XCM, which sets the latch instant on the tone's zero crossing
XCM replica vss cap_cmim w=1.14u l=1.14u ; the kit's smallest mim, 2 fF, whose instance keeps the mismatch draws of the devices after it in place
* three inverters, the first at twice the smallest so that it switches cleanly on the replica's edge, and the
* strongarm gets a sharp clock
XMK1 sharp replica vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMK2 sharp replica vdd vdd sg13_hv_pmos w=4u l=0.4u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
XMK3 drive sharp vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMK4 drive sharp vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMK5 clk drive vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMK6 clk drive vdd vdd sg13_hv_pmos w=4u l=0.4u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u

* strongarm
XMS0 st clk vss vss sg13_hv_nmos w=8u l=0.45u ng=1 ad=2.32p as=2.32p pd=16.58u ps=16.58u
XMS1 xa dp st vss sg13_hv_nmos w=16u l=1u ng=2 ad=4.64p as=4.64p pd=32.58u ps=32.58u ; 16 um2 for offset
XMS2 xb dn st vss sg13_hv_nmos w=16u l=1u ng=2 ad=4.64p as=4.64p pd=32.58u ps=32.58u
XMS3 lata latb xa vss sg13_hv_nmos w=4u l=1u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
XMS4 latb lata xb vss sg13_hv_nmos w=4u l=1u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
XMS5 lata latb vdd vdd sg13_hv_pmos w=4u l=1u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
XMS6 latb lata vdd vdd sg13_hv_pmos w=4u l=1u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u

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
CW2 outp vss 4f
CW3 outn vss 4f
CW4 sp vss 2f
CW5 sn vss 2f
CW7 dp vss 3f
CW8 dn vss 3f
CW6 replica vss 3f
CW9 gate vss 3f
CW10 sharp vss 4f
CW11 drive vss 2f
CW12 tail2 vss 2f
CW26 sink2 vss 1f
CW27 sink_level vss 1f
CW28 foot_cascode vss 1f
CW13 st vss 2f
CW14 xa vss 1f
CW15 xb vss 1f
CW16 lata vss 2f
CW17 latb vss 2f
CW18 mid vss 1f
CW19 seta vss 1f
CW20 setb vss 1f
CW21 held vss 1f
CW22 qb vss 1f
CW23 na vss 1f
CW24 nb2 vss 1f
CW25 qn vss 1f
.ends latch
