Ludra oscillation-based self-test at the transistor level
.include benches/frame.spice
.include benches/sources.spice
ven en_s 0 pwl(0 0 0.5u 0 0.502u {vdd})
vtest test_s 0 pwl(0 0 5u 0 5.002u {vdd})
vinp inp_s 0 {vdd/2}
vinn inn_s 0 {vdd/2}

.control
set num_threads=1
save outp outn test xdut.dec xdut.v1p xdut.v1n
tran 10n 500u 0 20n
let q = v(xdut.dec)
let test = v(test)
let v1d = v(xdut.v1p) - v(xdut.v1n)
let v2d = v(outp) - v(outn)
linearize q test v1d v2d
set wr_singlescale
set wr_vecnames
wrdata selftest.txt q test v1d v2d
echo "sim_us = 500"
rusage everything
.endc
.end
