Ludra oscillation-based self-test at the transistor level
.include benches/frame.spice
.include benches/sources.spice
.include benches/reference.spice
ven en_s 0 pwl(0 0 0.5u 0 0.502u {vdd})
vtest test_s 0 pwl(0 0 18u 0 18.002u {vdd})
vinp inp_s 0 {vdd/2}
vinn inn_s 0 {vdd/2}

* Time-step guard, connected to nothing of the filter: its corners are breakpoints every 1 ns
* from 4 to 16 ns after each rising clock edge, where the comparator strobes (5 to 10 ns after the
* edge over the corners) and decides. Without them ngspice crossed the strobe in one 1.3 ns step,
* and the gear method held the StrongARM latch at its balance point, or the trapezoidal method rang
* it over, so decisions did not follow v1 (design notes).
vguard guard 0 pwl(0 0 254n 0 255n 1 256n 0 257n 1 258n 0 259n 1 260n 0 261n 1 262n 0 263n 1 264n 0 265n 1 266n 0 500n 0) r=0
rguard guard 0 1k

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
