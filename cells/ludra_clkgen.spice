* Ludra clock generator: two-phase clocks, early phases, ready count, test entry and strobe

* Static master-slave flip-flop on the two phases, cleared while rstb is low. Each latch is a
* transmission gate into a gate, closed by a clocked inverter that is off while the gate is open,
* so no driver ever fights another. The phases never overlap, so master and slave are never open
* together.
.subckt ludra_clkgen_flop d q qb p1 p1b p2 p2b rst rstb vdd vss

* master, open in phi1
xmtn d p1 mi vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; logic minimum
xmtp d p1b mi vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; twice the NMOS
xmgn1 mb mi mgx vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; two in series, 2x
xmgn2 mgx rstb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; series pair
xmgp1 mb mi vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; L 0.25 against leakage
xmgp2 mb rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; clear sets mb
xmfn1 mi p1b mfn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; holds mi while the gate is shut
xmfn2 mfn mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; weak hold, at most about 7 uA
xmfp1 mi p1 mfp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; holds mi while the gate is shut
xmfp2 mfp mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; weak hold, at most about 2.5 uA

* slave, open in phi2
xstn mb p2 si vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; logic minimum
xstp mb p2b si vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; twice the NMOS
xsgn1 q si vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; logic minimum
xsgn2 q rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; clear pulls q low
xsgp1 sgx si vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.487 as=0.487 pd=3.94 ps=3.94 ; two in series, 2x
xsgp2 q rst sgx vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.487 as=0.487 pd=3.94 ps=3.94 ; series pair
xsfn1 si p2b sfn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; holds si while the gate is shut
xsfn2 sfn q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; weak hold, at most about 7 uA
xsfp1 si p2 sfp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; holds si while the gate is shut
xsfp2 sfp q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; weak hold, at most about 2.5 uA

* qb buffered, so no load sits on a held node
xqbn qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; logic minimum
xqbp qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; twice the NMOS

* Held nodes. Each held node (mi, si) is held only by its clocked inverter, whose data device is
* long, so it drives at most about 7 uA, into 200 fF. In a step of up to 20 ns that moves the node
* by at most 0.7 V, short of mid-rail, so no step across a clock edge has a solution in which the
* latch has flipped. With strong hold devices and 50 fF, one 3.5 ns step across the fall of phi1
* carried two held nodes to the other state (Design notes, Simulation).
xcmi mi vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 200 fF
xcmb mb vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 ; 50 fF
xcsi si vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 200 fF
xcq q vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 ; 50 fF
.ends ludra_clkgen_flop

.subckt ludra_clkgen clk en bok test dec decb phi1 phi1b phi2 phi2b s1t t1t s1b s1bb r1b r1bb
+ s1in s1inb s1tp s1tpb s1tn s1tnb s1tq t1tq s1bq s1bqb r1bq r1bqb s2t t2t s2b s2bb r2b r2bb
+ pre preb tact cclk vdd vss

* enable and clear
xenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; logic minimum
xenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; twice the NMOS, L 0.25 against leakage
xrsn1 rst en rsn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; clear while en or bok is low
xrsn2 rsn bok vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; series pair
xrsp1 rst en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; L 0.25 against leakage
xrsp2 rst bok vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; L 0.25 against leakage
xrbn rstb rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; logic minimum
xrbp rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; twice the NMOS

* clock gate, so nothing toggles in power-down
xckn1 ckn clk ckx vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; series pair doubled
xckn2 ckx en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; series pair
xckp1 ckn clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; L 0.25 against leakage
xckp2 ckn en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; L 0.25 against leakage
xckbn ck ckn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; logic minimum
xckbp ck ckn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; twice the NMOS

* phase latch: p1c = nor(ckn, f2), p2c = nor(ck, f1, enb)
xl1n1 p1c ckn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; logic minimum
xl1n2 p1c f2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; logic minimum
xl1p1 l1x ckn vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.365 as=0.365 pd=3.1 ps=3.1 ; series pair, 1.5x
xl1p2 p1c f2 l1x vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.365 as=0.365 pd=3.1 ps=3.1 ; series pair
xl2n1 p2c ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; logic minimum
xl2n2 p2c f1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; logic minimum
xl2n3 p2c enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; holds phi2 low in power-down
xl2p1 l2x ck vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.487 as=0.487 pd=3.94 ps=3.94 ; three in series, 2x
xl2p2 l2y f1 l2x vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.487 as=0.487 pd=3.94 ps=3.94 ; series stack
xl2p3 p2c enb l2y vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.487 as=0.487 pd=3.94 ps=3.94 ; series stack

* early phases
xe1bn p1eb p1c vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; five gates and the flop loops
xe1bp p1eb p1c vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.487 as=0.487 pd=3.94 ps=3.94 ; twice the NMOS
xe1n p1e p1eb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; eight flop loops and the late chain
xe1p p1e p1eb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; twice the NMOS
xe2bn p2eb p2c vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; five gates and eight flop loops
xe2bp p2eb p2c vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.487 as=0.487 pd=3.94 ps=3.94 ; twice the NMOS
xe2n p2e p2eb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; eight flop loops and the late chain
xe2p p2e p2eb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; twice the NMOS

* late phases, two slow inverters behind the early ones on both edges
xd1an p1da p1e vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; L sets the early lead
xd1ap p1da p1e vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; L 1 sets the early lead
xd1bn p1db p1da vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; L 1 sets the early lead
xd1bp p1db p1da vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; L 1 sets the early lead
xd1cn p1b p1db vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 ; eight gates and the flop inputs
xd1cp p1b p1db vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.25 ad=0.731 as=0.731 pd=5.62 ps=5.62 ; twice the NMOS
xd1dn p1 p1b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; six gates, phi1b and the flop inputs
xd1dp p1 p1b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.487 as=0.487 pd=3.94 ps=3.94 ; twice the NMOS
xd2an p2da p2e vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; L 1 sets the early lead
xd2ap p2da p2e vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; L 1 sets the early lead
xd2bn p2db p2da vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; L 1 sets the early lead
xd2bp p2db p2da vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; L 1 sets the early lead
xd2cn p2b p2db vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 ; four gates, phi2 and the flop inputs
xd2cp p2b p2db vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.25 ad=0.731 as=0.731 pd=5.62 ps=5.62 ; twice the NMOS
xd2dn p2 p2b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; three gates, phi2b and the flop inputs
xd2dp p2 p2b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.487 as=0.487 pd=3.94 ps=3.94 ; twice the NMOS

* phase outputs
xo1n phi1 p1b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; two CMFBs and the gap inverter
xo1p phi1 p1b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.487 as=0.487 pd=3.94 ps=3.94 ; twice the NMOS
xo1bn phi1b p1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; two CMFBs
xo1bp phi1b p1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.487 as=0.487 pd=3.94 ps=3.94 ; twice the NMOS
xo2n phi2 p2b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; two CMFBs and the gap inverter
xo2p phi2 p2b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.487 as=0.487 pd=3.94 ps=3.94 ; twice the NMOS
xo2bn phi2b p2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; two CMFBs
xo2bp phi2b p2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.487 as=0.487 pd=3.94 ps=3.94 ; twice the NMOS

* non-overlap: the other phase waits two slow inverters after this phase's output has fallen
xg1an g1 phi1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; L sets the gap
xg1ap g1 phi1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; L 1.5 delays the other phase
xg1bn f1 g1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; L 4 sets most of the gap
xg1bp f1 g1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=4 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; L 4 sets most of the gap
xg2an g2 phi2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; L 1.5 sets the strobe delay
xg2ap g2 phi2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; L 1.5 sets the strobe delay
xg2bn f2 g2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; L 4 sets most of the gap
xg2bp f2 g2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=4 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; L 4 sets most of the gap

* Ready count: a two-bit Gray count 00, 01, 11, 10 that stops at 10, so the precharge is
* released in the third phi2 from the one in which the clear ends.
xna rnext rab rna vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; next a = a or b
xnb rna rbb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; logic minimum
xpa rnext rab vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; L 0.25 against leakage
xpb rnext rbb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; L 0.25 against leakage
xra rnext ra rab p1 p1b p2 p2b rst rstb vdd vss ludra_clkgen_flop
xrb rab rb rbb p1 p1b p2 p2b rst rstb vdd vss ludra_clkgen_flop

* test synchroniser, its delayed copy for the precharge pulse, and the strobe enable
xts test ts tsb p1 p1b p2 p2b rst rstb vdd vss ludra_clkgen_flop
xtd ts tsd tsdb p1 p1b p2 p2b rst rstb vdd vss ludra_clkgen_flop
xte tsd tse tseb p1 p1b p2 p2b rst rstb vdd vss ludra_clkgen_flop

* pre = not (ready and not (ts and not tsd)): not ready, or the one clock after ts rises
xpen1 prex ra pe1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; three in series, 2x
xpen2 pe1 rbb pe2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; series stack
xpen3 pe2 tsb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; series stack
xpen4 pe2 tsd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; matched
xpep1 prex ra vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; L 0.25 against leakage
xpep2 prex rbb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; L 0.25 against leakage
xpep3 prex tsb pp1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; two in series, 2x
xpep4 pp1 tsd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; series stack
xpbn preb prex vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; two CMFBs and ten gates
xpbp preb prex vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; twice the NMOS
xprn pre preb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; precharge switches and nine gates
xprp pre preb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; twice the NMOS

* tact = ts and tsd and ready, which is ts and tsd and preb
xtan1 tactb ts ta1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; three in series, 2x
xtan2 ta1 tsd ta2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; series stack
xtan3 ta2 preb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; series stack
xtap1 tactb ts vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; L 0.25 against leakage
xtap2 tactb tsd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; L 0.25 against leakage
xtap3 tactb preb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; L 0.25 against leakage
xtbn tact tactb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; comparator preset and four gates
xtbp tact tactb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.487 as=0.487 pd=3.94 ps=3.94 ; twice the NMOS

* Strobe, one slow inverter after phi2 falls, so the comparator sees v1 after the late switches
* have opened, and off from the start of phi2 (p2eb), before tse can change. tse holds it off at
* the end of the phi2 in which tact rises: the first phi1 of a test uses the preset decision and
* the first strobe comes a clock later.
xccn1 cclkb g2 cc1 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 ; four in series, 4x
xccn2 cc1 p2eb cc2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 ; series stack
xccn3 cc2 tse cc3 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 ; series stack
xccn4 cc3 tact vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 ; series stack
xccp1 cclkb g2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; L 0.25 against leakage
xccp2 cclkb p2eb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; L 0.25 against leakage
xccp3 cclkb tse vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; L 0.25 against leakage
xccp4 cclkb tact vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; L 0.25 against leakage
xcbn cclk cclkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; comparator tail and resets
xcbp cclk cclkb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; twice the NMOS

* Switch drivers. Each gate drives the NMOS gates of its switches, and the inverter behind it
* the larger PMOS gates, 0.3 to 0.5 ns later.

* integrator 1: s1t = p1e or pre, t1t = p2e and not pre
xs1tn1 s1t p1eb s1tx vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 ; six switches, 30 fF
xs1tn2 s1tx preb vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 ; series stack
xs1tp1 s1t p1eb vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.365 as=0.365 pd=3.1 ps=3.1 ; six switches, 30 fF
xs1tp2 s1t preb vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.365 as=0.365 pd=3.1 ps=3.1 ; L 0.25 against leakage
xt1tn1 t1t p2eb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; six switches, 30 fF
xt1tn2 t1t pre vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; matched
xt1tp1 t1tx p2eb vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.25 ad=0.731 as=0.731 pd=5.62 ps=5.62 ; series stack
xt1tp2 t1t pre t1tx vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.25 ad=0.731 as=0.731 pd=5.62 ps=5.62 ; series stack

* integrator 1: s1b = p1 and not pre, r1b = p2 or pre
xs1bn1 s1b p1b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; four NMOS switch gates, 45 fF
xs1bn2 s1b pre vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; matched
xs1bp1 s1bx p1b vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.25 ad=0.731 as=0.731 pd=5.62 ps=5.62 ; series stack
xs1bp2 s1b pre s1bx vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.25 ad=0.731 as=0.731 pd=5.62 ps=5.62 ; series stack
xs1bbn s1bb s1b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; four PMOS switch gates, 120 fF
xs1bbp s1bb s1b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; four PMOS switch gates, 120 fF
xr1bn1 r1b p2b r1bx vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 ; six NMOS switch gates, 65 fF
xr1bn2 r1bx preb vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 ; series stack
xr1bp1 r1b p2b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.487 as=0.487 pd=3.94 ps=3.94 ; six NMOS switch gates, 65 fF
xr1bp2 r1b preb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.487 as=0.487 pd=3.94 ps=3.94 ; L 0.25 against leakage
xr1bbn r1bb r1b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; six PMOS switch gates, 175 fF
xr1bbp r1bb r1b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; six PMOS switch gates, 175 fF

* integrator 1 input: s1in = p1 and not ts and not pre
xsinn1 s1in p1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; two NMOS switch gates, 22 fF
xsinn2 s1in ts vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; matched
xsinn3 s1in pre vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; matched
xsinp1 sinx p1b vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.25 ad=0.731 as=0.731 pd=5.62 ps=5.62 ; series stack
xsinp2 siny ts sinx vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.25 ad=0.731 as=0.731 pd=5.62 ps=5.62 ; series stack
xsinp3 s1in pre siny vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.25 ad=0.731 as=0.731 pd=5.62 ps=5.62 ; series stack
xsinbn s1inb s1in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; two PMOS switch gates, 60 fF
xsinbp s1inb s1in vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.487 as=0.487 pd=3.94 ps=3.94 ; two PMOS switch gates, 60 fF

* integrator 1 reference in test mode: s1tp = p1 and tact and dec, s1tn = p1 and tact and decb
xstpn1 s1tp p1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; two NMOS switch gates, 22 fF
xstpn2 s1tp tactb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; matched
xstpn3 s1tp decb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; matched
xstpp1 stpx p1b vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.25 ad=0.731 as=0.731 pd=5.62 ps=5.62 ; series stack
xstpp2 stpy tactb stpx vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.25 ad=0.731 as=0.731 pd=5.62 ps=5.62 ; series stack
xstpp3 s1tp decb stpy vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.25 ad=0.731 as=0.731 pd=5.62 ps=5.62 ; series stack
xstpbn s1tpb s1tp vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; two PMOS switch gates, 60 fF
xstpbp s1tpb s1tp vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.487 as=0.487 pd=3.94 ps=3.94 ; two PMOS switch gates, 60 fF
xstnn1 s1tn p1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; two NMOS switch gates, 22 fF
xstnn2 s1tn tactb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; matched
xstnn3 s1tn dec vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; matched
xstnp1 stnx p1b vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.25 ad=0.731 as=0.731 pd=5.62 ps=5.62 ; series stack
xstnp2 stny tactb stnx vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.25 ad=0.731 as=0.731 pd=5.62 ps=5.62 ; series stack
xstnp3 s1tn dec stny vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.25 ad=0.731 as=0.731 pd=5.62 ps=5.62 ; series stack
xstnbn s1tnb s1tn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; two PMOS switch gates, 60 fF
xstnbp s1tnb s1tn vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.487 as=0.487 pd=3.94 ps=3.94 ; two PMOS switch gates, 60 fF

* integrator 1 damping part parked in test mode: s1tq = p1e or pre or ts, t1tq = p2e and not pre and not ts
xsqtn1 s1tq p1eb sqt1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 ; two switches, 10 fF
xsqtn2 sqt1 preb sqt2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 ; series stack
xsqtn3 sqt2 tsb vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 ; series stack
xsqtp1 s1tq p1eb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; two switches, 10 fF
xsqtp2 s1tq preb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; L 0.25 against leakage
xsqtp3 s1tq tsb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; L 0.25 against leakage
xtqtn1 t1tq p2eb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; two switches, 10 fF
xtqtn2 t1tq pre vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; matched
xtqtn3 t1tq ts vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; matched
xtqtp1 tqt1 p2eb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.487 as=0.487 pd=3.94 ps=3.94 ; series stack
xtqtp2 tqt2 pre tqt1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.487 as=0.487 pd=3.94 ps=3.94 ; series stack
xtqtp3 t1tq ts tqt2 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.487 as=0.487 pd=3.94 ps=3.94 ; series stack

* s1bq = p1 and not pre and not ts, r1bq = p2 or pre or ts
xsqbn1 s1bq p1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; two NMOS switch gates, 22 fF
xsqbn2 s1bq pre vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; matched
xsqbn3 s1bq ts vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; matched
xsqbp1 sqb1 p1b vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.25 ad=0.731 as=0.731 pd=5.62 ps=5.62 ; series stack
xsqbp2 sqb2 pre sqb1 vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.25 ad=0.731 as=0.731 pd=5.62 ps=5.62 ; series stack
xsqbp3 s1bq ts sqb2 vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.25 ad=0.731 as=0.731 pd=5.62 ps=5.62 ; series stack
xsqbbn s1bqb s1bq vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; two PMOS switch gates, 60 fF
xsqbbp s1bqb s1bq vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.487 as=0.487 pd=3.94 ps=3.94 ; two PMOS switch gates, 60 fF
xrqbn1 r1bq p2b rqb1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 ; two NMOS switch gates, 22 fF
xrqbn2 rqb1 preb rqb2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 ; series stack
xrqbn3 rqb2 tsb vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 ; series stack
xrqbp1 r1bq p2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; two NMOS switch gates, 22 fF
xrqbp2 r1bq preb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; L 0.25 against leakage
xrqbp3 r1bq tsb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; L 0.25 against leakage
xrqbbn r1bqb r1bq vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; two PMOS switch gates, 60 fF
xrqbbp r1bqb r1bq vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.487 as=0.487 pd=3.94 ps=3.94 ; two PMOS switch gates, 60 fF

* integrator 2: s2t = p2e or pre, t2t = p1e and not pre
xs2tn1 s2t p2eb s2tx vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; two switches, 10 fF
xs2tn2 s2tx preb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; series stack
xs2tp1 s2t p2eb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; two switches, 10 fF
xs2tp2 s2t preb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; L 0.25 against leakage
xt2tn1 t2t p1eb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; two switches, 10 fF
xt2tn2 t2t pre vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; matched
xt2tp1 t2tx p1eb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.487 as=0.487 pd=3.94 ps=3.94 ; series stack
xt2tp2 t2t pre t2tx vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.487 as=0.487 pd=3.94 ps=3.94 ; series stack

* integrator 2: s2b = p2 and not pre, r2b = p1 or pre
xs2bn1 s2b p2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; two NMOS switch gates, 22 fF
xs2bn2 s2b pre vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; matched
xs2bp1 s2bx p2b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.487 as=0.487 pd=3.94 ps=3.94 ; series stack
xs2bp2 s2b pre s2bx vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.487 as=0.487 pd=3.94 ps=3.94 ; series stack
xs2bbn s2bb s2b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; two PMOS switch gates, 60 fF
xs2bbp s2bb s2b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.487 as=0.487 pd=3.94 ps=3.94 ; two PMOS switch gates, 60 fF
xr2bn1 r2b p1b r2bx vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; two NMOS switch gates, 22 fF
xr2bn2 r2bx preb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; series stack
xr2bp1 r2b p1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; two NMOS switch gates, 22 fF
xr2bp2 r2b preb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; L 0.25 against leakage
xr2bbn r2bb r2b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; two PMOS switch gates, 60 fF
xr2bbp r2bb r2b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.487 as=0.487 pd=3.94 ps=3.94 ; two PMOS switch gates, 60 fF

* estimated wire load
cw_ck ck vss 1f
cw_ckn ckn vss 1f
cw_rst rst vss 3f
cw_rstb rstb vss 3f
cw_p1 p1 vss 4f
cw_p1b p1b vss 4f
cw_p2 p2 vss 4f
cw_p2b p2b vss 4f
cw_p1e p1e vss 3f
cw_p1eb p1eb vss 3f
cw_p2e p2e vss 3f
cw_p2eb p2eb vss 3f
cw_pre pre vss 4f
cw_preb preb vss 4f
cw_ts ts vss 2f
cw_tsb tsb vss 2f
cw_tact tact vss 2f
cw_tactb tactb vss 2f
cw_f1 f1 vss 1f
cw_f2 f2 vss 1f
cw_g2 g2 vss 1f
.ends ludra_clkgen
