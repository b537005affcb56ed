.subckt ludra_tg a b g gb vdd vss
xmn a g b vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; 6 um carries 0.45 to 0.8 V at ss_cold
xmp a gb b vdd sky130_fd_pr__pfet_01v8_lvt w=8.5 l=0.35 ad=2.465 as=2.465 pd=17.58 ps=17.58 ; 8.5 um carries 0.85 V up, L at the lvt minimum
.ends ludra_tg
