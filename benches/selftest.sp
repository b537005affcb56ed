Ludra oscillation-based self-test at the transistor level
.include benches/frame.spice
* Supply, references and a clock with the corners of a 2 ns pulse. Unlike the other benches, the
* test-mode deck keeps those corners: they hold the time steps short at the strobe and at the fall
* of phi1, where with the rounded clock of the other benches the StrongARM latch, decided and
* waiting for the next phi2, was swapped within single steps of 3 to 13 ns and the loop ran at
* 2 to 46 clocks (Design notes, Simulation).
vsup vdd_s 0 {vdd}
vclk clk_s 0 pulse(0 {vdd} 250n 2n 2n 248n 500n)
vtrefp trefp_s 0 {vdd/2+0.175}
vtrefn trefn_s 0 {vdd/2-0.175}
.include benches/reference.spice
ven en_s 0 pwl(0 0 0.5u 0 0.502u {vdd})
vtest test_s 0 pwl(0 0 18u 0 18.002u {vdd})
vinp inp_s 0 {vdd/2}
vinn inn_s 0 {vdd/2}

* No time-step guard: the comparator's latch nodes carry enough charge that ngspice's truncation
* error follows the regeneration (ludra_comp).

.control
set num_threads=1
save outp outn test cmp xdut.v1p xdut.v1n xdut.pre
tran 10n 439u 0 20n
let q = v(cmp)
let test = v(test)
let v1d = v(xdut.v1p) - v(xdut.v1n)
let v2d = v(outp) - v(outn)
let pre = v(xdut.pre)
linearize q test v1d v2d pre
set wr_singlescale
set wr_vecnames
wrdata selftest.txt q test v1d v2d pre
echo "sim_us = 439"
rusage everything
.endc
.end
