.subckt ludra_swn a b g vss
xmn a g b vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; 2.5 um for 1.5 kohm at 0.6 V, ss_cold
.ends ludra_swn
