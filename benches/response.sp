Ludra gain at 50 kHz relative to DC, a 50 kHz tone on a DC level
.include benches/frame.spice
.include benches/sources.spice
ven en_s 0 pwl(0 0 0.5u 0 0.502u {vdd})
vtest test_s 0 0
vinp inp_s 0 sin({vdd/2+0.1} 0.1 50k 0 0 0)
vinn inn_s 0 sin({vdd/2-0.1} 0.1 50k 0 0 180)

.control
set num_threads=1
save outp outn inp_s inn_s
tran 10n 120u 0 20n
let vod = v(outp) - v(outn)
let vid = v(inp_s) - v(inn_s)
linearize vod vid
set wr_singlescale
set wr_vecnames
wrdata response.txt vod vid
echo "sim_us = 120"
rusage everything
.endc
.end
