* The deck that includes this file defines .model tune_model d_cosim at top
* level and includes the kit's standard cells.
.subckt logic clk rst_n decision code5 code4 code3 code2 code1 code0 ph2 ph1 ph0 pol inj_en latch_en done track vddd vss

* inputs
* clk is a digital node from the bench's oscillator
ainputs [rst_n decision] [rst_n_logic decision_logic] logic_input
.model logic_input adc_bridge in_low=0.6 in_high=0.6 rise_delay=1e-12 fall_delay=1e-12

* search
* Node lists run from the most significant bit of the wrapper's vectors.
atune [clk rst_n_logic decision_logic]
+ [track_logic done_logic latch_en_logic inj_en_logic pol_logic ph2_logic ph1_logic ph0_logic
+  code5_logic code4_logic code3_logic code2_logic code1_logic code0_logic] tune_model

* outputs
aoutputs [track_logic done_logic latch_en_logic inj_en_logic pol_logic ph2_logic ph1_logic ph0_logic
+ code5_logic code4_logic code3_logic code2_logic code1_logic code0_logic]
+ [track_bridge done_bridge latch_en_bridge inj_en_bridge pol_bridge ph2_bridge ph1_bridge ph0_bridge
+  code5_bridge code4_bridge code3_bridge code2_bridge code1_bridge code0_bridge] logic_output
.model logic_output dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=0.1n t_fall=0.1n

* output buffers
xtrack_first track_middle track_bridge vddd vss sg13g2_inv_1
xtrack_second track track_middle vddd vss sg13g2_inv_1
xdone_first done_middle done_bridge vddd vss sg13g2_inv_1
xdone_second done done_middle vddd vss sg13g2_inv_1
xlatch_en_first latch_en_middle latch_en_bridge vddd vss sg13g2_inv_1
xlatch_en_second latch_en latch_en_middle vddd vss sg13g2_inv_1
xinj_en_first inj_en_middle inj_en_bridge vddd vss sg13g2_inv_1
xinj_en_second inj_en inj_en_middle vddd vss sg13g2_inv_1
xpol_first pol_middle pol_bridge vddd vss sg13g2_inv_1
xpol_second pol pol_middle vddd vss sg13g2_inv_1
xph2_first ph2_middle ph2_bridge vddd vss sg13g2_inv_1
xph2_second ph2 ph2_middle vddd vss sg13g2_inv_1
xph1_first ph1_middle ph1_bridge vddd vss sg13g2_inv_1
xph1_second ph1 ph1_middle vddd vss sg13g2_inv_1
xph0_first ph0_middle ph0_bridge vddd vss sg13g2_inv_1
xph0_second ph0 ph0_middle vddd vss sg13g2_inv_1
xcode5_first code5_middle code5_bridge vddd vss sg13g2_inv_1
xcode5_second code5 code5_middle vddd vss sg13g2_inv_1
xcode4_first code4_middle code4_bridge vddd vss sg13g2_inv_1
xcode4_second code4 code4_middle vddd vss sg13g2_inv_1
xcode3_first code3_middle code3_bridge vddd vss sg13g2_inv_1
xcode3_second code3 code3_middle vddd vss sg13g2_inv_1
xcode2_first code2_middle code2_bridge vddd vss sg13g2_inv_1
xcode2_second code2 code2_middle vddd vss sg13g2_inv_1
xcode1_first code1_middle code1_bridge vddd vss sg13g2_inv_1
xcode1_second code1 code1_middle vddd vss sg13g2_inv_1
xcode0_first code0_middle code0_bridge vddd vss sg13g2_inv_1
xcode0_second code0 code0_middle vddd vss sg13g2_inv_1

* wire estimates, route from the logic to the shifters
ctrack_wire track vss 5f
cdone_wire done vss 5f
clatch_en_wire latch_en vss 5f
cinj_en_wire inj_en vss 5f
cpol_wire pol vss 5f
cph2_wire ph2 vss 5f
cph1_wire ph1 vss 5f
cph0_wire ph0 vss 5f
ccode5_wire code5 vss 5f
ccode4_wire code4 vss 5f
ccode3_wire code3 vss 5f
ccode2_wire code2 vss 5f
ccode1_wire code1 vss 5f
ccode0_wire code0 vss 5f
.ends
