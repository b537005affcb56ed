Ludra wake-up from enable with the reference current arriving 5 us after enable
.include benches/frame.spice
.include benches/judge_cleared.spice
.include benches/sources.spice
iref 0 ibias pwl(0 0 10u 0 10.05u 10u)
rref ibias 0 10meg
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
wrdata wakeup_late.txt vod en pre vicm1 vicm2
echo "sim_us = 80"
rusage everything
.endc
.end
