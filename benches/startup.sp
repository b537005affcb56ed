Ludra start-up after a 10 us supply ramp, enabled, with 0.5 V differential at the input
.include benches/frame.spice
.include benches/judge_cleared.spice
vsup vdd_s 0 pwl(0 0 10u {vdd})
.include benches/reference.spice
bclkraw clkraw 0 v = 0.5 * (1 - tanh(87 * sin(12.566370614359172e6 * (time - 1n))))
bclk clk_s 0 v = v(vdd_s) * v(clkraw)
ben en_s 0 v = v(vdd_s)
vtest test_s 0 0
binp inp_s 0 v = v(vdd_s) * (0.5 + 0.25 / {vdd})
binn inn_s 0 v = v(vdd_s) * (0.5 - 0.25 / {vdd})
btrefp trefp_s 0 v = v(vdd_s) * (0.5 + 0.175 / {vdd})
btrefn trefn_s 0 v = v(vdd_s) * (0.5 - 0.175 / {vdd})

.control
set num_threads=1
save outp outn vcm xdut.pre
tran 10n 80u 0 20n
let vod = v(outp) - v(outn)
let vocm = (v(outp) + v(outn)) / 2
let vcm = v(vcm)
let pre = v(xdut.pre)
linearize vod vocm vcm pre
set wr_singlescale
set wr_vecnames
wrdata startup.txt vod vocm vcm pre
echo "sim_us = 80"
rusage everything
.endc
.end
