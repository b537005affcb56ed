Ludra oscillation-based self-test at the transistor level
.include benches/frame.spice
.include benches/sources.spice
ven en_s 0 pwl(0 0 0.5u 0 0.502u {vdd})
vtest test_s 0 pwl(0 0 5u 0 5.002u {vdd})
vinp inp_s 0 {vdd/2}
vinn inn_s 0 {vdd/2}

* Time-step guard, connected to nothing of the filter: its corners are breakpoints every 1 ns
* from 1 to 16 ns after each rising clock edge, where the comparator strobes. Without them ngspice
* crossed the strobe in one 1.3 ns step, and the gear method held the StrongARM latch at its balance
* point, or the trapezoidal method rang it over, so decisions did not follow v1 (design notes).
vguard guard 0 pwl(0 0 251n 0 252n 1 253n 0 254n 1 255n 0 256n 1 257n 0 258n 1 259n 0 260n 1 261n 0 262n 1 263n 0 264n 1 265n 0 266n 1 270n 0 500n 0) r=0
rguard guard 0 1k

.control
set num_threads=1
save outp outn test cmp xdut.v1p xdut.v1n xdut.pre
tran 10n 427u 0 20n
let q = v(cmp)
let test = v(test)
let v1d = v(xdut.v1p) - v(xdut.v1n)
let v2d = v(outp) - v(outn)
let pre = v(xdut.pre)
linearize q test v1d v2d pre
set wr_singlescale
set wr_vecnames
wrdata selftest.txt q test v1d v2d pre
echo "sim_us = 427"
rusage everything
.endc
.end
