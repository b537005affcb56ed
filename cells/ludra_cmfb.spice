.subckt ludra_cmfb outp outn vcm vcmb cmc pa pab pb pbb pre preb vdd vss

* sense caps, top plates on cmc
xcsp1 cmc outp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 ; 50 fF unit
xcsp2 cmc outp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 ; 50 fF unit
xcsn1 cmc outn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 ; 50 fF unit
xcsn2 cmc outn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 ; 50 fF unit

* refresh caps, top plates on the cmc side
xcrp rcp rop sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 ; 50 fF unit, a third of the error per clock
xcrn rcn ron sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 ; 50 fF unit, a third of the error per clock

* refresh caps to vcm and vcmb in pa
* The switches on the cmc side (to vcmb and to cmc) are of minimum width, because the channel charge
* they leave on the refresh plates and on cmc offsets the output common mode.
xnavp rop pa vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; lvt, passes vcm at 1.62 V
xpavp rop pab vcm vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; lvt minimum length
xnavn ron pa vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; lvt, passes vcm at 1.62 V
xpavn ron pab vcm vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; lvt minimum length
xnabp rcp pa vcmb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; 50 fF settles in a few ns
xnabn rcn pa vcmb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; 50 fF settles in a few ns

* refresh caps across outputs and cmc in pb
xnbop rop pb outp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; lvt, passes 0.56 to 1.06 V
xpbop rop pbb outp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; lvt minimum length
xnbon ron pb outn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; lvt, passes 0.56 to 1.06 V
xpbon ron pbb outn vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; lvt minimum length
xnbcp rcp pb cmc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; cmc stays below 0.8 V
xnbcn rcn pb cmc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; cmc stays below 0.8 V

* precharge
* The output switches must hold against the full OTA output current of about 20 uA.
xnpop outp pre vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; about 1 kohm, 20 mV at 20 uA
xppop outp preb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; lvt minimum length, 2x nfet width
xnpon outn pre vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; about 1 kohm, 20 mV at 20 uA
xppon outn preb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; lvt minimum length, 2x nfet width
xnpc cmc pre vcmb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; gate load only
.ends ludra_cmfb
