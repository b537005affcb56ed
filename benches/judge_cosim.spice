* ludra_judge in d_cosim under Icarus, for the test-mode bench
* The bench compiles rtl/ludra_judge.sv with its wrapper benches/ludra_judge_cosim.sv into
* ludra_judge in its run folder. Inputs switch at vdd/2 with no added delay, and the outputs follow
* the clock by 0.5 ns, about a flip-flop's clock-to-output delay. The count is no pin of the judge:
* the bench reads it from its digital node with eprvcd. Its four low bits stay zero until done
* (benches/ludra_judge_cosim.sv), as every change of a d_cosim output is an event that the analog
* steps stop at: over 60 us of the test-mode deck at tt, with the count running for part of
* that time, a count held at zero took 2.5% off the Newton iterations (69,337 against 71,126);
* over the whole run at tt no saving showed (517,230 against 514,377, Design notes, Simulation).
.subckt ludra_judge clk rst_n test cmp
+ lim_lo_10 lim_lo_9 lim_lo_8 lim_lo_7 lim_lo_6 lim_lo_5 lim_lo_4 lim_lo_3 lim_lo_2 lim_lo_1 lim_lo_0
+ lim_hi_10 lim_hi_9 lim_hi_8 lim_hi_7 lim_hi_6 lim_hi_5 lim_hi_4 lim_hi_3 lim_hi_2 lim_hi_1 lim_hi_0
+ done pass vdd vss
ccmp cmp vss 5f ; synchroniser input and a short wire
cclk clk vss 5f ; clock gate input and a short wire

ain [clk rst_n test cmp
+ lim_lo_10 lim_lo_9 lim_lo_8 lim_lo_7 lim_lo_6 lim_lo_5 lim_lo_4 lim_lo_3 lim_lo_2 lim_lo_1 lim_lo_0
+ lim_hi_10 lim_hi_9 lim_hi_8 lim_hi_7 lim_hi_6 lim_hi_5 lim_hi_4 lim_hi_3 lim_hi_2 lim_hi_1 lim_hi_0]
+ [d_clk d_rst_n d_test d_cmp
+ d_lo_10 d_lo_9 d_lo_8 d_lo_7 d_lo_6 d_lo_5 d_lo_4 d_lo_3 d_lo_2 d_lo_1 d_lo_0
+ d_hi_10 d_hi_9 d_hi_8 d_hi_7 d_hi_6 d_hi_5 d_hi_4 d_hi_3 d_hi_2 d_hi_1 d_hi_0] judge_in
.model judge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* one input vector and one output vector, most significant bit first
ajudge [d_clk d_rst_n d_test d_cmp
+ d_lo_10 d_lo_9 d_lo_8 d_lo_7 d_lo_6 d_lo_5 d_lo_4 d_lo_3 d_lo_2 d_lo_1 d_lo_0
+ d_hi_10 d_hi_9 d_hi_8 d_hi_7 d_hi_6 d_hi_5 d_hi_4 d_hi_3 d_hi_2 d_hi_1 d_hi_0]
+ [d_done d_pass count_10 count_9 count_8 count_7 count_6 count_5 count_4 count_3 count_2 count_1 count_0]
+ judge_logic
.model judge_logic d_cosim simulation="ivlng" sim_args=["ludra_judge"] delay=0.5n

aout [d_done d_pass] [done pass] judge_out
.model judge_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n
.ends ludra_judge
