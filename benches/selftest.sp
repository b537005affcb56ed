Ludra oscillation-based self-test at the transistor level, judged by ludra_judge in d_cosim
.include benches/frame.spice
.include benches/judge_cosim.spice
* Supply, references and the usual rounded clock. The comparator's preamplifier takes the
* StrongARM's gates to the rails, so its decided latch has one state only and long time steps at
* the clock edges no longer swap it; with a 2 ns pulse clock, whose corners held the steps short
* there, the deck took 807,079 Newton iterations at tt against 516,924 with this clock, both at
* trtol 7 (Design notes, Comparator and clock generator); at trtol 10 it took 394,235.
.include benches/sources.spice
.include benches/reference.spice
ven en_s 0 pwl(0 0 0.5u 0 0.502u {vdd})
vtest test_s 0 pwl(0 0 18u 0 18.002u {vdd})
vinp inp_s 0 {vdd/2}
vinn inn_s 0 {vdd/2}

* The run stops 100 ns after done rises, once pass has settled. The release comes 7 to 12 us after
* en and test rises at 18 us. The decision starts from its preset high level, so the judge's first
* edge is its release and done rises 16 periods after the oscillation's first rise, about 51 + 16 x
* 46 = 787 clocks after test (411.5 us) for a healthy part. At the window's upper edge of 48 clocks
* that is about 51 + 16 x 48 = 819 clocks (427.5 us), so the run ends at 462 us, 888 clocks after
* test, and a run that gets there has found no verdict.
rdone done done_late 10k
cdone done_late 0 10p

.control
set num_threads=1
* ngspice lowers trtol to 1 in a deck that holds an A device (the judge's bridges), which doubled
* this run's time points; xtrtol keeps the truncation tolerance of the other whole-filter benches
* (signoff/ludra.toml), and the bench fails unless ngspice reports the value of signoff's options
set xtrtol=10
save outp outn test cmp done pass done_late xdut.v1p xdut.v1n xdut.pre
stop when v(done_late) > 0.8
tran 10n 462u 0 20n
let last = length(time) - 1
let stop_us = time[last] * 1e6
let pass_end = v(pass)[last] gt 0.8
let done_end = v(done)[last] gt 0.8
echo "pass = $&pass_end"
echo "done = $&done_end"
echo "stop_us = $&stop_us"
eprvcd xdut.xjudge.d_done xdut.xjudge.d_pass xdut.xjudge.count_10 xdut.xjudge.count_9 xdut.xjudge.count_8 xdut.xjudge.count_7 xdut.xjudge.count_6 xdut.xjudge.count_5 xdut.xjudge.count_4 xdut.xjudge.count_3 xdut.xjudge.count_2 xdut.xjudge.count_1 xdut.xjudge.count_0 > judge.vcd
let q = v(cmp)
let test = v(test)
let v1d = v(xdut.v1p) - v(xdut.v1n)
let v2d = v(outp) - v(outn)
let pre = v(xdut.pre)
linearize q test v1d v2d pre
set wr_singlescale
set wr_vecnames
wrdata selftest.txt q test v1d v2d pre
rusage everything
.endc
.end
