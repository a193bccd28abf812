* Choir trim logic in Icarus
* The .vvp is built by: iverilog -g2012 -o build/logic/choir_trim.vvp rtl/choir_trim.sv
* d_cosim takes the module's inputs, then its outputs, in declaration order and MSB first.

.subckt choir_logic vdd vss clk rst_n en trim load ci_in0 ci_in1 ci_in2 ci_in3 ci_in4 ci_in5
+ cq_in0 cq_in1 cq_in2 cq_in3 cq_in4 cq_in5 cmp_out ci0 ci1 ci2 ci3 ci4 ci5 cq0 cq1 cq2 cq3 cq4 cq5
+ done den selq swap hold_a hold_b cmp_clk cmp_swap

* inputs to logic levels
ain [clk rst_n en trim load ci_in5 ci_in4 ci_in3 ci_in2 ci_in1 ci_in0
+ cq_in5 cq_in4 cq_in3 cq_in2 cq_in1 cq_in0 cmp_out]
+ [d_clk d_rst_n d_en d_trim d_load d_ci_in5 d_ci_in4 d_ci_in3 d_ci_in2 d_ci_in1 d_ci_in0
+ d_cq_in5 d_cq_in4 d_cq_in3 d_cq_in2 d_cq_in1 d_cq_in0 d_cmp] logic_in

* sequencer
alogic [d_clk d_rst_n d_en d_trim d_load d_ci_in5 d_ci_in4 d_ci_in3 d_ci_in2 d_ci_in1 d_ci_in0
+ d_cq_in5 d_cq_in4 d_cq_in3 d_cq_in2 d_cq_in1 d_cq_in0 d_cmp]
+ [d_ci5 d_ci4 d_ci3 d_ci2 d_ci1 d_ci0 d_cq5 d_cq4 d_cq3 d_cq2 d_cq1 d_cq0
+ d_done d_den d_selq d_swap d_hold_a d_hold_b d_cmp_clk d_cmp_swap] logic_sim

* outputs to 0 and vdd
aout [d_ci5 d_ci4 d_ci3 d_ci2 d_ci1 d_ci0 d_cq5 d_cq4 d_cq3 d_cq2 d_cq1 d_cq0
+ d_done d_den d_selq d_swap d_hold_a d_hold_b d_cmp_clk d_cmp_swap]
+ [ci5 ci4 ci3 ci2 ci1 ci0 cq5 cq4 cq3 cq2 cq1 cq0 done den selq swap hold_a hold_b cmp_clk cmp_swap]
+ logic_out

* Bridges and the co-simulation default to 1 ns delays and edges, so every one is set here.
.model logic_in adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=50p fall_delay=50p)
.model logic_sim d_cosim(simulation="ivlng" sim_args=["$ROOT/build/logic/choir_trim.vvp"] delay=50p)
.model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=100p t_fall=100p)

.ends choir_logic
