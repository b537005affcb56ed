Ludra DC gain and offset from settled outputs at +0.5 V and -0.5 V
.include benches/frame.spice
.include benches/judge_cleared.spice
.include benches/sources.spice
.include benches/reference.spice
ven en_s 0 pwl(0 0 0.5u 0 0.502u {vdd})
vtest test_s 0 0
vinp inp_s 0 pwl(0 {vdd/2+0.25} 42.5u {vdd/2+0.25} 42.502u {vdd/2-0.25})
vinn inn_s 0 pwl(0 {vdd/2-0.25} 42.5u {vdd/2-0.25} 42.502u {vdd/2+0.25})

.control
set num_threads=1
save outp outn inp_s inn_s xdut.pre
tran 10n 85u 0 20n
let vod = v(outp) - v(outn)
let vid = v(inp_s) - v(inn_s)
let pre = v(xdut.pre)
linearize vod vid pre
set wr_singlescale
set wr_vecnames
wrdata dcgain.txt vod vid pre
echo "sim_us = 85"
rusage everything
.endc
.end
