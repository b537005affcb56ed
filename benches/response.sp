Ludra gain at 50 kHz relative to DC: -0.2 V until 40 us, then a 50 kHz tone of 0.2 V on +0.2 V
.include benches/frame.spice
.include benches/judge_cleared.spice
.include benches/sources.spice
.include benches/reference.spice
ven en_s 0 pwl(0 0 0.5u 0 0.502u {vdd})
vtest test_s 0 0
* the DC step lets the post cancel the output offset from the DC gain
vinp inp_s inp_d sin({vdd/2} 0.1 50k 40u 0 0)
vinn inn_s inn_d sin({vdd/2} 0.1 50k 40u 0 180)
vinpd inp_d 0 pwl(0 -0.1 40u -0.1 40.002u 0.1)
vinnd inn_d 0 pwl(0 0.1 40u 0.1 40.002u -0.1)

.control
set num_threads=1
save outp outn inp_s inn_s xdut.pre
tran 10n 100u 0 20n
let vod = v(outp) - v(outn)
let vid = v(inp_s) - v(inn_s)
let pre = v(xdut.pre)
linearize vod vid pre
set wr_singlescale
set wr_vecnames
wrdata response.txt vod vid pre
echo "sim_us = 100"
rusage everything
.endc
.end
