* The judge while test is low: cleared, its clock gated, so only its pin load acts on the filter
.subckt ludra_judge clk rst_n test cmp
+ lim_lo_10 lim_lo_9 lim_lo_8 lim_lo_7 lim_lo_6 lim_lo_5 lim_lo_4 lim_lo_3 lim_lo_2 lim_lo_1 lim_lo_0
+ lim_hi_10 lim_hi_9 lim_hi_8 lim_hi_7 lim_hi_6 lim_hi_5 lim_hi_4 lim_hi_3 lim_hi_2 lim_hi_1 lim_hi_0
+ done pass vdd vss
ccmp cmp vss 5f ; synchroniser input and a short wire
cclk clk vss 5f ; clock gate input and a short wire
rdone done vss 1k ; output driver, low while cleared
rpass pass vss 1k
.ends ludra_judge
