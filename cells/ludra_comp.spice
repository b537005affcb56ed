.subckt ludra_comp inp inn clk test q qb vdd vss
* strobed clock tail
xtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; strong tail for a fast regeneration start

* input pair
xinp xp inp tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; 3 um2 for a few mV of offset, lvt for overdrive at vdd/2 and ss_cold
xinn xn inn tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; matched to xinp

* cross-coupled latch
xlnp on op xp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; regeneration gm
xlnn op on xn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matched to xlnp
xlpp on op vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; L 0.25 for power-down leakage
xlpn op on vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matched to xlpp

* precharge while clk is low
xrop op clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; resets op in well under 240 ns
xron on clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; resets on
xrxp xp clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; clears the pair drains so no history is left
xrxn xn clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matched to xrxp

* buffers, equal loads on op and on
* The latch nodes see only these two inverters. Driving the SR latch gates directly gave a state-dependent load and over 5 mV of hysteresis.
xopn opb op vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; small load on op
xopp opb op vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.365 as=0.365 pd=3.1 ps=3.1 ; L 0.25 for power-down leakage
xonn onb on vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; matched to xopn
xonp onb on vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.365 as=0.365 pd=3.1 ps=3.1 ; matched to xopp

* test inverter for the preset
xtsn testb test vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; static input
xtsp testb test vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; L 0.25 for power-down leakage

* SR latch, q = nor(opb, qb)
xqn1 q opb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; clears q when op falls
xqn2 q qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; holds q low
xqp1 sq1 opb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; two in series against 20 fF
xqp2 q qb sq1 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; series stack

* SR latch, qb = nor(onb, q, testb)
xbn1 qb onb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; clears qb when on falls
xbn2 qb q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; holds qb low
xbn3 qb testb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; preset, qb low while test is low
xbp1 sb1 onb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; three in series against 20 fF
xbp2 sb2 q sb1 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; series stack
xbp3 qb testb sb2 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; series stack

* Charge on the latch nodes. About 100 fF on op and on, against 10 fF of gates alone, slows the
* regeneration to a time constant that a time step can follow, and its swing of 180 fC stands
* well above ngspice's charge tolerance (chgtol, 10 fC), so the truncation error sees it. With
* the bare nodes a step of 0.3 to 1 ns across the regeneration could end on either side of the
* latch: with 70 mV of input the latch went the wrong way in a selftest run, and with steps of
* up to 1 ns the comp_decision deck gave wrong decisions (Design notes, Comparator and clock
* generator). The decision of 5 mV takes 3.6 ns at tt and 6.8 ns at ss_cold, well inside phi1,
* and the references that it steers settle by the end of phi1 whatever they saw first.
xcop op vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 ; 98 fF
xcon on vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 ; 98 fF, matched to xcop

* hold charge on the SR latch
* 50 fF on q and on qb. With about 20 fF of gates alone, one long time step of a held phase could
* carry the latch across, and the decision changed between strobes (Design notes, Whole filter).
xcq q vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 ; 50 fF
xcqb qb vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 ; 50 fF

* estimated wire load
cw_tail tail vss 2f ; estimated wire load
cw_xp xp vss 1f ; estimated wire load
cw_xn xn vss 1f ; estimated wire load
cw_op op vss 2f ; estimated wire load
cw_on on vss 2f ; estimated wire load
cw_opb opb vss 1f ; estimated wire load
cw_onb onb vss 1f ; estimated wire load
cw_testb testb vss 0.5f ; estimated wire load
cw_sq1 sq1 vss 0.5f ; estimated wire load
cw_sb1 sb1 vss 0.5f ; estimated wire load
cw_sb2 sb2 vss 0.5f ; estimated wire load
.ends ludra_comp
