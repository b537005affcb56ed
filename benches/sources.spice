* Supply, clock and test reference of the usual benches (the reference current is in reference.spice)
vsup vdd_s 0 {vdd}
vclk clk_s 0 pulse(0 {vdd} 250n 2n 2n 248n 500n)
vtrefp trefp_s 0 {vdd/2+0.175}
vtrefn trefn_s 0 {vdd/2-0.175}
