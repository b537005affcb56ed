* Supply, clock and test reference of the usual benches (the reference current is in reference.spice)
vsup vdd_s 0 {vdd}
* The clock's edges are rounded, 2 ns from 10 to 90%, centred at 251 and 501 ns as a 2 ns pulse's
* would be. A pulse's corners are breakpoints, where ngspice restarts at first order with a short
* step, and on the whole filter those four corners a clock cost 2.7 times the time points.
bclk clk_s 0 v = {vdd/2} * (1 - tanh(87 * sin(12.566370614359172e6 * (time - 1n))))
vtrefp trefp_s 0 {vdd/2+0.175}
vtrefn trefn_s 0 {vdd/2-0.175}
