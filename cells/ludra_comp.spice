.subckt ludra_comp inp inn clk test q qb vdd vss
* Preamplifier, on only while test is high. Three low-gain stages with diode loads (3.6 to 4 each at tt,
* swings bounded, so no stage is ever driven far into saturation and each recovers within a few
* ns) and two common-source stages that take the StrongARM's gates to the rails. A latch input
* pair that sees rails has one side off, so the decided latch has one state only. Fed from v1
* directly, where a zero crossing leaves tens of millivolts, the decided latch went to its balance
* point in single long time steps with the rounded clock (Design notes, Comparator and clock
* generator). The preamplifier also keeps the latch's kickback off v1.
* bias, about 1 uA at tt: a PMOS and an NMOS lvt diode in series across the supply, cut while test is low
xben bt testb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; enable, wide for a small drop, L 0.25 for power-down leakage
xbpd nb nb bt vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; lvt diodes: the two Vgs add to vdd with some 0.5 V to spare at ss_cold and 1.62 V
xbnd nb nb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; NMOS diode, the mirror reference; L 8 and 4 set about 1 uA at tt
xbof nb testb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; holds every tail off while test is low
* stage 1: out p-n = +4 (inp-inn) at tt
xt1 t1 nb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=8 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; tail, twice the reference
xi1a o1n inp t1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; lvt at vdd/2, 4 um2 for about 2.5 mV of offset
xi1b o1p inn t1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matched to xi1a
xl1a o1n o1n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; lvt diode load, so three stages fit in 1.62 V at ss_cold; gain gm_n/gm_p about 4
xl1b o1p o1p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; matched to xl1a
* stage 2
xt2 t2 nb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=8 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; tail, twice the reference
xi2a o2n o1p t2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small, for a light load on stage 1
xi2b o2p o1n t2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matched to xi2a
xl2a o2n o2n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; diode load
xl2b o2p o2p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; matched to xl2a
* stage 3
xt3 t3 nb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=8 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; tail, twice the reference
xi3a o3n o2p t3 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small, for a light load on stage 2
xi3b o3p o2n t3 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matched to xi3a
xl3a o3n o3n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; diode load
xl3b o3p o3p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; matched to xl3a
* Rail stages. Each PMOS copies a stage-3 load at twice its size and works against one reference
* current, so at balance it wins two to one and its output is high whatever the corner; a stage-3
* swing of about 0.1 V, some 2 mV at the input, takes it low. ap rises with inp, an falls.
xcsp ap o3n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=2 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; twice a stage-3 load
xclp ap nb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; one reference current
xcsn an o3p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=2 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; twice a stage-3 load
xcln an nb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; one reference current
xofp ap testb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; output low while test is low
xofn an testb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; output low while test is low

* strobed clock tail
xtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; strong tail for a fast regeneration start

* input pair
xinp xp ap tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; its gates see the rails: 1 um2, a light load on the rail stage
xinn xn an tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matched to xinp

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

* Listening window: the decision latch takes the decision only in the first tens of ns after the strobe,
* never at the latch's reset. With the rounded clock, runs at ss_cold, ff_hot and in mismatch
* samples traced the decision turning the wrong way at the clock's falling edge, where the strobe
* ends and the latch resets, and back at the next strobe (Design notes, Comparator and clock
* generator). cclkdb falls one slow inverter after clk rises: the window is about 20 ns at tt.
xwdn cclkdb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; weak, with xcwd sets the window
xwdp cclkdb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; restores cclkdb during the reset
xcwd cclkdb vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 ; 50 fF, the window's length
* winb = nand(clk, cclkdb), low while the window is open
xwn1 winb clk wnx vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; two in series, 2x
xwn2 wnx cclkdb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; series pair
xwp1 winb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; L 0.25 for power-down leakage
xwp2 winb cclkdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; L 0.25 for power-down leakage

* gated decisions, equal loads on op and on: opg = nor(op, winb), ong = nor(on, winb)
* The latch nodes see only these two gates. Driving the SR latch gates directly gave a state-dependent load and over 5 mV of hysteresis.
xopn opg op vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; small load on op
xopw opg winb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; holds opg low outside the window
xopp1 opx winb vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.25 ad=0.731 as=0.731 pd=5.62 ps=5.62 ; two in series, 2x
xopp2 opg op opx vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.25 ad=0.731 as=0.731 pd=5.62 ps=5.62 ; series pair
xonn ong on vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; matched to xopn
xonw ong winb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; matched to xopw
xonp1 onx winb vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.25 ad=0.731 as=0.731 pd=5.62 ps=5.62 ; matched to xopp1
xonp2 ong on onx vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.25 ad=0.731 as=0.731 pd=5.62 ps=5.62 ; matched to xopp2

* test inverter for the preset
xtsn testb test vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; static input
xtsp testb test vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; L 0.25 for power-down leakage

* Decision latch. Each held node is forced by strong devices only while the window is open (or
* while test is low, for the preset) and is otherwise held by a weak cross-coupled pair, about 7 uA
* at most, into 200 fF: a step of up to 20 ns then moves a held node by at most 0.7 V, short of
* mid-rail, so no long step has a solution with the latch on the other side. A static SR latch of
* strong NOR gates turned the wrong way at the edges of the window and at the latch's reset in
* runs with the rounded clock (Design notes, Comparator and clock generator).
* active-low copies of the gated decisions
xogn opgb opg vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; logic minimum
xogp opgb opg vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; L 0.25 for power-down leakage
xngn ongb ong vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; matched to xogn
xngp ongb ong vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; matched to xogp
* qh: low when op decides low, high when on decides low or while test is low
xfqn qh opg vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; forces 200 fF in about 2 ns
xfqp qh ongb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; forces 200 fF in about 4 ns
xfqt qh test vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; preset, qh high while test is low
* qbh: the complement
xfbn qbh ong vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matched to xfqn
xfbp qbh opgb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matched to xfqp
xfbt qbh testb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; preset, qbh low while test is low
* weak keepers
xkqn qh qbh vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; weak hold, at most about 7 uA
xkqp qh qbh vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; weak hold
xkbn qbh qh vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; matched to xkqn
xkbp qbh qh vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; matched to xkqp
xcqh qh vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 200 fF
xcqbh qbh vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 200 fF
* outputs, so no load sits on a held node: q follows qh, qb follows qbh
xoqn q qbh vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives cmp, the judge and the clock generator
xoqp q qbh vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; twice the NMOS
xobn qb qh vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives the clock generator
xobp qb qh vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; twice the NMOS

* Charge on the latch nodes. About 100 fF on op and on, against 10 fF of gates alone, slows the
* regeneration to a time constant that a time step can follow, and its swing of 180 fC stands
* well above ngspice's charge tolerance (chgtol, 10 fC), so the truncation error sees it. With
* the bare nodes a step of 0.3 to 1 ns across the regeneration could end on either side of the
* latch: with 70 mV of input the latch went the wrong way in a selftest run, and with steps of
* up to 1 ns the comp_decision deck gave wrong decisions (Design notes, Comparator and clock
* generator). The decision of 5 mV takes 2.9 ns at tt and 5.9 ns at ss_cold, well inside phi1,
* and the references that it steers settle by the end of phi1 whatever they saw first.
xcop op vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 ; 98 fF
xcon on vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 ; 98 fF, matched to xcop

* estimated wire load
cw_nb nb vss 3f ; estimated wire load
cw_o1p o1p vss 1f ; estimated wire load
cw_o1n o1n vss 1f ; estimated wire load
cw_o2p o2p vss 1f ; estimated wire load
cw_o2n o2n vss 1f ; estimated wire load
cw_o3p o3p vss 1f ; estimated wire load
cw_o3n o3n vss 1f ; estimated wire load
cw_ap ap vss 2f ; estimated wire load
cw_an an vss 2f ; estimated wire load
cw_tail tail vss 2f ; estimated wire load
cw_xp xp vss 1f ; estimated wire load
cw_xn xn vss 1f ; estimated wire load
cw_op op vss 2f ; estimated wire load
cw_on on vss 2f ; estimated wire load
cw_opg opg vss 1f ; estimated wire load
cw_opx opx vss 0.5f ; estimated wire load
cw_winb winb vss 2f ; estimated wire load
cw_wnx wnx vss 0.5f ; estimated wire load
cw_ong ong vss 1f ; estimated wire load
cw_opgb opgb vss 0.5f ; estimated wire load
cw_ongb ongb vss 0.5f ; estimated wire load
cw_onx onx vss 0.5f ; estimated wire load
cw_testb testb vss 0.5f ; estimated wire load
.ends ludra_comp
