Ludra wake-up from enable with 0.5 V differential at the input
.include benches/frame.spice
.include benches/judge_cleared.spice
.include benches/sources.spice
.include benches/reference.spice
ven en_s 0 pwl(0 0 5u 0 5.002u {vdd})
vtest test_s 0 0
vinp inp_s 0 {vdd/2+0.25}
vinn inn_s 0 {vdd/2-0.25}

.control
set num_threads=1
save outp outn en xdut.pre xdut.xint1.gp xdut.xint1.gn xdut.xint2.hp xdut.xint2.hn
tran 10n 80u 0 20n
let vod = v(outp) - v(outn)
let pre = v(xdut.pre)
let vicm1 = (v(xdut.xint1.gp) + v(xdut.xint1.gn)) / 2
let vicm2 = (v(xdut.xint2.hp) + v(xdut.xint2.hn)) / 2
linearize vod en pre vicm1 vicm2
set wr_singlescale
set wr_vecnames
wrdata wakeup.txt vod en pre vicm1 vicm2
echo "sim_us = 80"
rusage everything
.endc
.end
