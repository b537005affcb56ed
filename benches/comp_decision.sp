* ludra_comp decision time, kickback and preset

* supply and strobe
vdd vdd 0 {vdd}
vss vss 0 0
vclk clksrc 0 pulse(0 {vdd} 1.5u 1n 1n 259n 500n)
rclk clksrc clk 1k
vtest testsrc 0 pwl(0 0 1u 0 1.001u {vdd})
rtest testsrc test 1k

* v1 model: OTA output through its feedback, 5 kohm and 2 pF
* steps of -5, +5, -0.5 and +0.5 mV, each 140 ns ahead of its strobe
vinp srcp 0 pwl(0 {vdd/2+2.5m} 1.36u {vdd/2+2.5m} 1.37u {vdd/2-2.5m} 1.86u {vdd/2-2.5m} 1.87u {vdd/2+2.5m}
+ 2.36u {vdd/2+2.5m} 2.37u {vdd/2-0.25m} 2.86u {vdd/2-0.25m} 2.87u {vdd/2+0.25m})
vinn srcn 0 pwl(0 {vdd/2-2.5m} 1.36u {vdd/2-2.5m} 1.37u {vdd/2+2.5m} 1.86u {vdd/2+2.5m} 1.87u {vdd/2-2.5m}
+ 2.36u {vdd/2-2.5m} 2.37u {vdd/2+0.25m} 2.86u {vdd/2+0.25m} 2.87u {vdd/2-0.25m})
rinp srcp inp 5k
rinn srcn inn 5k
cinp inp 0 2p
cinn inn 0 2p

* comparator and its logic load
xcomp inp inn clk test q qb vdd vss ludra_comp
cq q 0 20f
cqb qb 0 20f

.control
set num_threads=1
save clk q qb inp inn srcp srcn vdd
tran 0.02n 3.3u
let v = v(vdd)[0]
let hi = 0.9*v
let lo = 0.1*v
let mid = 0.5*v

meas tran q_early find v(q) at=0.9u
meas tran tn5 trig v(clk) val=$&mid rise=1 td=1.4u targ v(q) val=$&lo fall=1 td=1.4u
meas tran tp5 trig v(clk) val=$&mid rise=1 td=1.9u targ v(q) val=$&hi rise=1 td=1.9u
meas tran tn05 trig v(clk) val=$&mid rise=1 td=2.4u targ v(q) val=$&lo fall=1 td=2.4u
meas tran tp05 trig v(clk) val=$&mid rise=1 td=2.9u targ v(q) val=$&hi rise=1 td=2.9u

* kickback only while the sources are steady
let dev = abs(v(inp)-v(srcp))
let devn = abs(v(inn)-v(srcn))
let devd = abs(v(inp)-v(inn)-v(srcp)+v(srcn))
meas tran kp1 max dev from=1.45u to=1.82u
meas tran kp2 max dev from=1.95u to=2.32u
meas tran kp3 max dev from=2.45u to=2.82u
meas tran kp4 max dev from=2.95u to=3.3u
meas tran kd1 max devd from=1.45u to=1.82u
meas tran kd2 max devd from=1.95u to=2.32u
meas tran kd3 max devd from=2.45u to=2.82u
meas tran kd4 max devd from=2.95u to=3.3u
meas tran kn1 max devn from=1.45u to=1.82u
meas tran kn2 max devn from=1.95u to=2.32u
meas tran kn3 max devn from=2.45u to=2.82u
meas tran kn4 max devn from=2.95u to=3.3u

let tdec5 = 1e9*max(tn5, tp5)
let tdec05 = 1e9*max(tn05, tp05)
let kick = 1e3*max(max(max(kp1, kp2), max(kp3, kp4)), max(max(kn1, kn2), max(kn3, kn4)))
let preset = q_early gt hi
let tp5ns = 1e9*tp5
let tn5ns = 1e9*tn5
let tp05ns = 1e9*tp05
let tn05ns = 1e9*tn05
echo "tdec5p_ns = $&tp5ns"
echo "tdec5n_ns = $&tn5ns"
echo "tdec05p_ns = $&tp05ns"
echo "tdec05n_ns = $&tn05ns"
echo "tdec5_ns = $&tdec5"
echo "tdec05_ns = $&tdec05"
let kickd = 1e3*max(max(kd1, kd2), max(kd3, kd4))
echo "kick_mv = $&kick"
echo "kickdiff_mv = $&kickd"
echo "q_preset = $&preset"
.endc
.end
