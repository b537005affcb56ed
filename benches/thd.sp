Ludra THD of a 20 kHz tone at 1 Vpp differential
.include benches/frame.spice
.include benches/judge_cleared.spice
.include benches/sources.spice
.include benches/reference.spice
ven en_s 0 pwl(0 0 0.5u 0 0.502u {vdd})
vtest test_s 0 0
vinp inp_s 0 sin({vdd/2} 0.25 20k 0 0 0)
vinn inn_s 0 sin({vdd/2} 0.25 20k 0 0 180)

.control
set num_threads=1
save outp outn xdut.pre
tran 10n 145u 0 20n
let vod = v(outp) - v(outn)
let pre = v(xdut.pre)
linearize vod pre
set wr_singlescale
set wr_vecnames
wrdata thd.txt vod pre
echo "sim_us = 145"
rusage everything
.endc
.end
