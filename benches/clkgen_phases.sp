* ludra_clkgen phases, start-up, test entry and supply current

* supply and inputs
vdd vdd 0 {vdd}
vss vss 0 0
vclk clksrc 0 pulse(0 {vdd} 250n 2n 2n 248n 500n)
rclk clksrc clk 1k
ven ensrc 0 pwl(0 0 1u 0 1.002u {vdd})
ren ensrc en 1k
vtest testsrc 0 pwl(0 0 6.1u 0 6.102u {vdd})
rtest testsrc test 1k

* bias valid rises 1 us after en, as the detector would release it
vbok boksrc 0 pwl(0 0 2u 0 2.002u {vdd})
rbok boksrc bok 1k

* dec changes 3 ns after a clk rising edge, as the comparator would
vdec decsrc 0 pulse(0 {vdd} 7.253u 1n 1n 999n 2u)
rdec decsrc dec 1k
xinv decb dec vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinvp decb dec vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26

* clock generator with 100 fF on every output
xclk clk en bok test dec decb phi1 phi1b phi2 phi2b s1t t1t s1b s1bb r1b r1bb s1in s1inb s1tp s1tpb
+ s1tn s1tnb s1tq t1tq s1bq s1bqb r1bq r1bqb s2t t2t s2b s2bb r2b r2bb pre preb tact cclk vdd vss ludra_clkgen
c1 phi1 0 100f
c2 phi1b 0 100f
c3 phi2 0 100f
c4 phi2b 0 100f
c5 s1t 0 100f
c6 t1t 0 100f
c7 s1b 0 100f
c8 s1bb 0 100f
c9 r1b 0 100f
c10 r1bb 0 100f
c11 s1in 0 100f
c12 s1inb 0 100f
c13 s1tp 0 100f
c14 s1tpb 0 100f
c15 s1tn 0 100f
c16 s1tnb 0 100f
c17 s1tq 0 100f
c18 t1tq 0 100f
c19 s1bq 0 100f
c20 s1bqb 0 100f
c21 r1bq 0 100f
c22 r1bqb 0 100f
c23 s2t 0 100f
c24 t2t 0 100f
c25 s2b 0 100f
c26 s2bb 0 100f
c27 r2b 0 100f
c28 r2bb 0 100f
c29 pre 0 100f
c30 preb 0 100f
c31 tact 0 100f
c32 cclk 0 100f

.control
set num_threads=1
save vdd vdd#branch en test dec clk phi1 phi1b phi2 phi2b s1t t1t s1b s1bb r1b r1bb s2t t2t s2b s2bb r2b pre tact cclk s1tp s1tn s1in
tran 0.2n 9u
let v = v(vdd)[0]
let lo = 0.1*v
let hi = 0.9*v
let mid = 0.5*v

* non-overlap at 10 % of the rail, running and in test mode
meas tran ga trig v(phi1) val=$&lo fall=1 td=4.2u targ v(phi2) val=$&lo rise=1 td=4.2u
meas tran gb trig v(phi2) val=$&lo fall=1 td=4.2u targ v(phi1) val=$&lo rise=1 td=4.2u
meas tran gc trig v(phi1) val=$&lo fall=1 td=8.2u targ v(phi2) val=$&lo rise=1 td=8.2u
meas tran gd trig v(phi2) val=$&lo fall=1 td=8.2u targ v(phi1) val=$&lo rise=1 td=8.2u

* early phases lead at mid rail
meas tran e1 trig v(s1t) val=$&mid fall=1 td=4.2u targ v(s1b) val=$&mid fall=1 td=4.2u
meas tran e2 trig v(t1t) val=$&mid fall=1 td=4.2u targ v(r1b) val=$&mid fall=1 td=4.2u
meas tran e3 trig v(t2t) val=$&mid fall=1 td=4.2u targ v(r2b) val=$&mid fall=1 td=4.2u
meas tran e4 trig v(s2t) val=$&mid fall=1 td=4.2u targ v(s2b) val=$&mid fall=1 td=4.2u

* complements and edges
meas tran k1r when v(phi1)=$&mid rise=1 td=4.2u
meas tran k1f when v(phi1b)=$&mid fall=1 td=4.2u
meas tran k2r when v(s1b)=$&mid rise=1 td=4.2u
meas tran k2f when v(s1bb)=$&mid fall=1 td=4.2u
meas tran k3f when v(r1b)=$&mid fall=1 td=4.2u
meas tran k3r when v(r1bb)=$&mid rise=1 td=4.2u
meas tran rphi1 trig v(phi1) val=$&lo rise=1 td=4.2u targ v(phi1) val=$&hi rise=1 td=4.2u
meas tran fphi1 trig v(phi1) val=$&hi fall=1 td=4.2u targ v(phi1) val=$&lo fall=1 td=4.2u

* start-up and test entry
meas tran ten when v(en)=$&mid rise=1
meas tran tpre when v(pre)=$&mid fall=1
meas tran tpu when v(pre)=$&mid rise=1 td=6u
meas tran tpd when v(pre)=$&mid fall=1 td=6u
meas tran tact_hi find v(tact) at=8.9u
meas tran cclk_n when v(cclk)=$&mid rise=1 td=7u

* strobe: after phi2 falls, and the time the comparator has before phi1
meas tran sf2 when v(phi2)=$&lo fall=1 td=8.2u
meas tran sck when v(cclk)=$&mid rise=1 td=8.2u
meas tran sr1 when v(phi1)=$&lo rise=1 td=8.2u

* supply
let idd = -vdd#branch
meas tran irun avg idd from=4u to=5u
meas tran itest avg idd from=8u to=9u
meas tran ipd avg idd from=0.5u to=0.95u

let gap_ns = 1e9*min(min(ga, gb), min(gc, gd))
let early_ns = 1e9*min(min(e1, e2), min(e3, e4))
let skew_ns = 1e9*max(max(abs(k1r-k1f), abs(k2r-k2f)), abs(k3r-k3f))
let edge_ns = 1e9*max(rphi1, fphi1)
let ready_us = 1e6*(tpre-ten)
let tedge_clocks = (tpd-tpu)/500n
let idd_ua = 1e6*max(irun, itest)
let idd_pd_ua = 1e6*ipd
let tact_ok = tact_hi gt mid
let strobe_ns = 1e9*(sck-sf2)
let decide_ns = 1e9*(sr1-sck)
let first_strobe_clocks = (cclk_n-tpd)/500n
echo "gap_ns = $&gap_ns"
echo "early_ns = $&early_ns"
echo "skew_ns = $&skew_ns"
echo "edge_ns = $&edge_ns"
echo "ready_us = $&ready_us"
echo "tedge_clocks = $&tedge_clocks"
echo "tact_ok = $&tact_ok"
echo "strobe_ns = $&strobe_ns"
echo "decide_ns = $&decide_ns"
echo "first_strobe_clocks = $&first_strobe_clocks"
echo "idd_ua = $&idd_ua"
echo "idd_pd_ua = $&idd_pd_ua"
.endc
.end
