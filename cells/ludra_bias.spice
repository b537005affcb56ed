.subckt ludra_bias ibias en ibp1 ibn1 ibp2 ibn2 vcm vcmi bok vdd vss

* enable
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum drive, L 0.25 um against leakage
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; minimum drive

* Power-down dumps the reference into vss, so the diode gate (the pin) and every NMOS mirror go to zero.
xshunt ibias enb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 10 uA at a few mV
xpup pbias en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; holds the PMOS bus at vdd

* reference diode, 4 units of 2.5 uA
* Every NMOS mirror has an lvt cascode on the same gate, so the unit drains all sit at the same low voltage.
xncref ibias ibias nrefx vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; 10 uA, lvt drops less than the unit's Vgs
xnref1 nrefx ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 2.5 uA unit, L 4 um for output resistance
xnref2 nrefx ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 2.5 uA unit
xnref3 nrefx ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 2.5 uA unit
xnref4 nrefx ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 2.5 uA unit

* ibp1 sink
xncp1 ibp1 ibias ibp1x vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; matches xncref
xnp1a ibp1x ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 2.5 uA unit
xnp1b ibp1x ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 2.5 uA unit
xnp1c ibp1x ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 2.5 uA unit
xnp1d ibp1x ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 2.5 uA unit

* ibp2 sink
xncp2 ibp2 ibias ibp2x vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; matches xncref
xnp2a ibp2x ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 2.5 uA unit
xnp2b ibp2x ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 2.5 uA unit
xnp2c ibp2x ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 2.5 uA unit
xnp2d ibp2x ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 2.5 uA unit

* PMOS mirror rail
* The lvt mirror units leak about 10 nA each at ff and 125 C with their gates at vdd, so an hvt switch cuts their rail in power-down.
xpsw vddp enb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; 30 uA at under 10 mV

* PMOS bus, one unit
xncfeed pbias ibias feedx vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; xncref density at 2.5 uA
xnfeed feedx ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 2.5 uA unit
xpref pbias pbias vddp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 2.5 uA unit, lvt keeps 0.8 V of headroom at ss_cold

* ibn1 source
* The cascodes take vcmi as gate bias, which holds the mirror drains near the diode's own voltage.
* In power-down their gates go to vdd, so each off mirror leaks through a stack of two.
xcasn pcasc en vcmi vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; passes 0.45 V, no DC load
xcasp pcasc en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; weak pull-up, on in power-down only
xpn1a ibn1c pbias vddp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 2.5 uA unit
xpn1b ibn1c pbias vddp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 2.5 uA unit
xpn1c ibn1c pbias vddp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 2.5 uA unit
xpn1d ibn1c pbias vddp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 2.5 uA unit
xpc1 ibn1 pcasc ibn1c vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; wide for little headroom

* ibn2 source
xpn2a ibn2c pbias vddp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 2.5 uA unit
xpn2b ibn2c pbias vddp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 2.5 uA unit
xpn2c ibn2c pbias vddp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 2.5 uA unit
xpn2d ibn2c pbias vddp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 2.5 uA unit
xpc2 ibn2 pcasc ibn2c vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; wide for little headroom

* vcm divider, 0.55 uA
xrcmt vdd vcmdiv vss sky130_fd_pr__res_high_po w=0.35 l=1800 ; 1.64 Mohm, equal halves
xrcmb vcmdiv cmfoot vss sky130_fd_pr__res_high_po w=0.35 l=1800 ; 1.64 Mohm
xscm cmfoot en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 kohm, under 1 mV of divider error

* vcm buffer, 7.5 uA tail, load-compensated by the decoupling
xcmtail1 cmtail ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 2.5 uA unit
xcmtail2 cmtail ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 2.5 uA unit
xcmtail3 cmtail ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 2.5 uA unit
xcmina cmmir vcmdiv cmtail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; lvt leaves tail headroom at 0.81 V, L 2 um for gain
xcminb vcm vcm cmtail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; matches xcmina
xcmld cmmir cmmir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; L 4 um for gain against the systematic offset
xcmlo vcm cmmir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; matches xcmld

* vcmi divider, vdd/8 plus 1.3 uA into 173 kohm
xrcit vdd vcmidiv vss sky130_fd_pr__res_high_po w=0.35 l=1526 ; 1.39 Mohm, seven parts of eight
xrcib vcmidiv cifoot vss sky130_fd_pr__res_high_po w=0.35 l=218 ; 198 kohm, one part of eight
xsci cifoot en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 kohm against 198 kohm
xpinja injmid pbias vddp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; two units stacked for about 1.3 uA
xpinjb vcmidiv pbias injmid vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; second unit of the stack

* vcmi buffer, 5 uA tail
xcitail1 citail pbias vddp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 2.5 uA unit
xcitail2 citail pbias vddp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 2.5 uA unit
xcina cimir vcmidiv citail vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; lvt pair keeps the tail in saturation at ss_cold
xcinb vcmi vcmi citail vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; matches xcina
xcild cimir cimir vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 2.5 uA, 64 um2 so the vcmi window matches it within about 1%
xcilo vcmi cimir vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; matches xcild

* Power-down pulls vcm and vcmi to vss, so every wake starts from the same state.
xcmoff vcm enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; discharges 5 pF in well under 5 us
xcioff vcmi enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; discharges 3.6 pF

* bias valid
* bok is set once the reference current flows, the vcm buffer has left its slew and the vcmi
* buffer's pair is balanced within 10%. Until release the precharged integrators tie vcm to vcmi
* through about 20 pF, so the vcmi window stays open while vcm still moves, a supply ramp included.
* The vcm window is wide because the precharged OTA outputs draw a few uA from vcm. The windows
* trip on every clock kick in operation, so bok is a latch, cleared while en is low or the current
* is lost, and the window references go off once it is set.

* reference current present: nobias is low while ibias flows
xinop1 nopu vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=7 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; weak pull-up, four in series
xinop2 nopu2 vss nopu vdd sky130_fd_pr__pfet_01v8 w=0.42 l=7 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; weak pull-up, four in series
xinop3 nopu3 vss nopu2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=7 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; weak pull-up, four in series
xinop4 nobias vss nopu3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=7 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; weak pull-up, four in series
xinon nobias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; half unit, 1.25 uA

* vcm window on the buffer's cmmir branch, 3.75 uA of a 7.5 uA tail when settled
* cmlow is high while the branch carries more than 6.4 uA (vcm slewing up).
* cmnothigh is low while it carries less than 1.1 uA (vcm slewing down, or no tail current).
xcwl cmlow cmmir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.14 l=4 ad=0.911 as=0.911 pd=6.86 ps=6.86 ; xcmld scaled by 0.39, 1.47 uA settled
xcwlr cmlowr ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 2.5 uA unit
xcwls cmlow bokb cmlowr vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; reference off once bok is set
xcwh cmnothigh cmmir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.44 l=4 ad=1.29 as=1.29 pd=9.46 ps=9.46 ; xcmld scaled by 0.56, 2.08 uA settled
xcwhr cmnothighr ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; quarter unit, 0.63 uA
xcwhs cmnothigh bokb cmnothighr vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; reference off once bok is set

* vcmi window on the buffer's cimir branch, 2.5 uA when settled
* cilow is high while the branch carries less than 2.25 uA (vcmi below its window, or no tail current).
* cinothigh is low while it carries more than 2.75 uA (vcmi above its window).
xciwl cilow cimir vss vss sky130_fd_pr__nfet_01v8 w=8.88 l=8 ad=2.58 as=2.58 pd=18.34 ps=18.34 ; xcild scaled by 1.11, 2.78 uA settled
xciwlr cilowr pbias vddp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 2.5 uA unit
xciwls cilow bokd cilowr vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; reference off once bok is set
xciwh cinothigh cimir vss vss sky130_fd_pr__nfet_01v8 w=7.28 l=8 ad=2.11 as=2.11 pd=15.14 ps=15.14 ; xcild scaled by 0.91, 2.27 uA settled
xciwhr cinothighr pbias vddp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 2.5 uA unit
xciwhs cinothigh bokd cinothighr vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; reference off once bok is set

* Power-down puts every window node in its failing state, so each must pass again after en rises.
xcwlo cmlow en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; logic minimum
xcwho cmnothigh enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; logic minimum
xciwlo cilow en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; logic minimum
xciwho cinothigh enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; logic minimum

* low flags: inside = not (cmlow or cilow or nobias)
xlop1 lo_1 cmlow vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.365 as=0.365 pd=3.1 ps=3.1 ; series pull-up widened 3x
xlop2 lo_2 cilow lo_1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.365 as=0.365 pd=3.1 ps=3.1 ; series pull-up widened 3x
xlop3 inside nobias lo_2 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.365 as=0.365 pd=3.1 ps=3.1 ; series pull-up widened 3x
xlon1 inside cmlow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; logic minimum
xlon2 inside cilow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; logic minimum
xlon3 inside nobias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; logic minimum

* setb = not (inside and cmnothigh and cinothigh)
* setb falls through a 0.6 uA mirror into 0.2 pF, so a set must hold for about 300 ns. The flags
* can all pass for a moment while the buffers start up, and a latch would keep that glitch.
xsep1 setb inside vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; logic minimum
xsep2 setb cmnothigh vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; logic minimum
xsep3 setb cinothigh vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; logic minimum
xsen1 setb inside se_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; logic minimum, the mirror below sets the current
xsen2 se_1 cmnothigh se_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; logic minimum
xsen3 se_2 cinothigh se_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; logic minimum
xsen4 se_3 ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; quarter unit, 0.63 uA
xsec vdd setb sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 0.2 pF to vdd, so setb rises with a supply ramp
* Three inverters turn the slow setb into a sharp set, so the latch never creeps through its
* balance point, where a long time step of gear can hold it.
xsi1p set1 setb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; logic minimum
xsi1n set1 setb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; logic minimum
xsi2p set2 set1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; logic minimum
xsi2n set2 set1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; logic minimum
xsip bset set2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; logic minimum
xsin bset set2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; logic minimum

* latch, reset first: hold = not (bset or bok), bok = not (hold or enb or nobias)
* The capacitors tip the latch toward bok low on a supply ramp from zero. bok is driven weakly
* into 0.5 pF, so no time step of up to 20 ns holds a solution in which the latch has flipped:
* its drivers move at most about 0.22 pC in such a step, against 0.45 pC to cross mid-rail.
xhop1 ho_1 bset vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.487 as=0.487 pd=3.94 ps=3.94 ; series pull-up widened 2x
xhop2 hold bok ho_1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.487 as=0.487 pd=3.94 ps=3.94 ; series pull-up widened 2x
xhon1 hold bset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; logic minimum
xhon2 hold bok vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; logic minimum
xhoc vdd hold sky130_fd_pr__cap_mim_m3_1 w=5 l=5 ; 50 fF to vdd
xbop1 bo_1 hold vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=2 ad=0.365 as=0.365 pd=3.1 ps=3.1 ; about 5 uA through three, bok up in 0.1 us
xbop2 bo_2 enb bo_1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=2 ad=0.365 as=0.365 pd=3.1 ps=3.1 ; series stack
xbop3 bok nobias bo_2 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=2 ad=0.365 as=0.365 pd=3.1 ps=3.1 ; series stack
xbon1 bok hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; under 12 uA at ff and -40 C
xbon2 bok enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; under 12 uA
xbon3 bok nobias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; under 12 uA
xboc bok vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 ; 0.5 pF to vss

* window references off about 300 ns after bok rises
* The set flags fail as soon as the references go, so they must outlast the latch's own flip.
xbobp bokb bok vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; logic minimum, rises at once when bok falls
xbobn bokb bok bob_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; logic minimum, the mirror below sets the current
xbobm bob_1 ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; quarter unit, 0.63 uA
xbobc vdd bokb sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 0.2 pF to vdd, so bokb rises with a supply ramp
xbodp bokd bokb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; logic minimum
xbodn bokd bokb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; logic minimum

* decoupling
xdcm1 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; 1.8 pF
xdcm2 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; 1.8 pF
xdcm3 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; 1.8 pF
xdci1 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; 1.8 pF
xdci2 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; 1.8 pF

* estimated wire loads
cw_enb enb vss 5f ; estimated wire load
cw_pbias pbias vss 20f ; estimated wire load
cw_vcmdiv vcmdiv vss 5f ; estimated wire load
cw_cmfoot cmfoot vss 2f ; estimated wire load
cw_cmtail cmtail vss 3f ; estimated wire load
cw_cmmir cmmir vss 3f ; estimated wire load
cw_vcmidiv vcmidiv vss 5f ; estimated wire load
cw_cifoot cifoot vss 2f ; estimated wire load
cw_citail citail vss 3f ; estimated wire load
cw_cimir cimir vss 3f ; estimated wire load
cw_ibn1c ibn1c vss 4f ; estimated wire load
cw_ibn2c ibn2c vss 4f ; estimated wire load
cw_injmid injmid vss 2f ; estimated wire load
cw_pcasc pcasc vss 4f ; estimated wire load
cw_nrefx nrefx vss 3f ; estimated wire load
cw_ibp1x ibp1x vss 3f ; estimated wire load
cw_ibp2x ibp2x vss 3f ; estimated wire load
cw_feedx feedx vss 2f ; estimated wire load
cw_vddp vddp vss 30f ; estimated wire load
cw_nobias nobias vss 3f ; estimated wire load
cw_nopu nopu vss 1f ; estimated wire load
cw_nopu2 nopu2 vss 1f ; estimated wire load
cw_nopu3 nopu3 vss 1f ; estimated wire load
cw_cmlow cmlow vss 3f ; estimated wire load
cw_cmhigh cmnothigh vss 3f ; estimated wire load
cw_cilow cilow vss 3f ; estimated wire load
cw_cihigh cinothigh vss 3f ; estimated wire load
cw_inside inside vss 2f ; estimated wire load
cw_setb setb vss 2f ; estimated wire load
cw_se_3 se_3 vss 1f ; estimated wire load
cw_bset bset vss 2f ; estimated wire load
cw_hold hold vss 2f ; estimated wire load
cw_bok bok vss 5f ; estimated wire load
cw_bokb bokb vss 4f ; estimated wire load
cw_bokd bokd vss 3f ; estimated wire load
cw_set1 set1 vss 1f ; estimated wire load
cw_set2 set2 vss 1f ; estimated wire load
cw_bob_1 bob_1 vss 1f ; estimated wire load
.ends ludra_bias
