* The deck that includes this file defines .model tune_model d_cosim at top level.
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
* The bridges drive the lines with 0.1 ns edges. The kit's inverter pairs that stood behind them were a
* seventh of the frontend transient's transistors. The timing bench keeps them on the phase lines, whose
* edges it measures.
aoutputs [track_logic done_logic latch_en_logic inj_en_logic pol_logic ph2_logic ph1_logic ph0_logic
+ code5_logic code4_logic code3_logic code2_logic code1_logic code0_logic]
+ [track done latch_en inj_en pol ph2 ph1 ph0 code5 code4 code3 code2 code1 code0] logic_output
.model logic_output dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=0.1n t_fall=0.1n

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
