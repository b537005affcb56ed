Ludra oscillation-based self-test at the transistor level
.include benches/frame.spice
.include benches/sources.spice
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
