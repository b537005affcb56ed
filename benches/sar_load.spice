* The SAR's sampling load on the filter outputs, for the benches: a low-threshold transmission
* gate and 2 pF per side, tracking while sar is high and reset to vcm while rst is high
.subckt sar_load outp outn sar sarb rst vcm vdd vss
xsarpn outp sar sarp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsarpp outp sarb sarp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsarnn outn sar sarn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsarnp outn sarb sarn vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrstp sarp rst vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrstn sarn rst vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
csarp sarp vss 2p
csarn sarn vss 2p
.ends sar_load
