.subckt ludra_bias ibias en ibp1 ibn1 ibp2 ibn2 vcm vcmi bok vdd vss

* enable
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum drive, L 0.25 um against leakage
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; minimum drive

* bias valid (no detector yet: bok follows en)
xbokp bok enb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum drive, L 0.25 um against leakage
xbokn bok enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; minimum drive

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
xcild cimir cimir vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2.5 uA, L 2 um for gain
xcilo vcmi cimir vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matches xcild

* Power-down pulls vcm and vcmi to vss, so every wake starts from the same state.
xcmoff vcm enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; discharges 5 pF in well under 5 us
xcioff vcmi enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; discharges 3.6 pF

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
.ends ludra_bias
