.subckt ludra_ota inp inn outp outn cmc vcmb ibp ibn vdd vss

* pmos reference and mirrors
xpref ibp ibp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; 10 uA, L 2 for mirror accuracy at low Vsd
xptail tail ibp vdd vdd sky130_fd_pr__pfet_01v8 w=76.8 l=2 ad=22.27 as=22.27 pd=154.2 ps=154.2 ; 24 uA tail, 2.4x reference
xptopp topp ibp vdd vdd sky130_fd_pr__pfet_01v8 w=25.6 l=2 ad=7.424 as=7.424 pd=51.78 ps=51.78 ; 8 uA output branch
xptopn topn ibp vdd vdd sky130_fd_pr__pfet_01v8 w=25.6 l=2 ad=7.424 as=7.424 pd=51.78 ps=51.78 ; 8 uA output branch
xpcmb vcmb ibp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; 5 uA into the sink replica

* input pair
xinp foldn inp tail tail sky130_fd_pr__pfet_01v8_lvt w=56 l=1.5 ad=16.24 as=16.24 pd=112.6 ps=112.6 ; lvt for headroom at vcmi, 84 um2 keeps Cgg under 0.3 pF
xinn foldp inn tail tail sky130_fd_pr__pfet_01v8_lvt w=56 l=1.5 ad=16.24 as=16.24 pd=112.6 ps=112.6 ; lvt for headroom at vcmi, 84 um2 keeps Cgg under 0.3 pF

* nmos sinks under common-mode control
xnsinkp foldp cmc vss vss sky130_fd_pr__nfet_01v8 w=16 l=2.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; 20 uA, 40 um2 and W/L 6.4 for flicker noise
xnsinkn foldn cmc vss vss sky130_fd_pr__nfet_01v8 w=16 l=2.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; 20 uA, 40 um2 and W/L 6.4 for flicker noise

* folding cascodes
xncasp outp ibn foldp vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; 8 uA at 0.5 uA/um, L 1 for gain
xncasn outn ibn foldn vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; 8 uA at 0.5 uA/um, L 1 for gain

* pmos cascodes
xpcasp outp vbpc topp vdd sky130_fd_pr__pfet_01v8_lvt w=25.6 l=1 ad=7.424 as=7.424 pd=51.78 ps=51.78 ; lvt keeps vbpc clear of vss at ss_cold, 0.31 uA/um
xpcasn outn vbpc topn vdd sky130_fd_pr__pfet_01v8_lvt w=25.6 l=1 ad=7.424 as=7.424 pd=51.78 ps=51.78 ; lvt keeps vbpc clear of vss at ss_cold, 0.31 uA/um

* nmos cascode bias from ibn
* The lower device runs in triode and sets the sink drain voltage near 0.25 V.
xnbhi ibn ibn nbmid vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; cascode density, 0.5 uA/um
xnblo nbmid ibn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; triode, sets sink Vds

* sink replica for vcmb
xncmbc vcmb ibn cmbmid vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; cascode density, 0.5 uA/um
xncmb cmbmid vcmb vss vss sky130_fd_pr__nfet_01v8 w=4.6 l=2.5 ad=1.334 as=1.334 pd=9.78 ps=9.78 ; 5 uA, widened 14% so vcmb matches the sink gate

* pmos cascode bias
* The upper device runs in triode and sets the top source drain voltage near 0.25 V.
xnpcs pcsmid vcmb vss vss sky130_fd_pr__nfet_01v8 w=4.6 l=2.5 ad=1.334 as=1.334 pd=9.78 ps=9.78 ; 5 uA, same as the sink replica
xnpcc vbpc ibn pcsmid vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; cascode density
xpbhi pbmid vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; triode, sets top source Vsd
xpblo vbpc vbpc pbmid vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; cascode density, 0.31 uA/um
.ends ludra_ota
