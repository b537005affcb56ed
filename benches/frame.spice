* Ludra in its surroundings: source impedances, the filter, the SAR's sampling load
.include cells/ludra_int2.spice
.include cells/ludra_top.spice
.include benches/sar_load.spice

vmeas vdd_s vdd 0
rinp inp_s inp 500
rinn inn_s inn 500
rclk clk_s clk 1k
ren en_s en 1k
rtest test_s test 1k
rtrefp trefp_s trefp 1k
rtrefn trefn_s trefn 1k

* The judge's window is the default, lim_lo = 704 and lim_hi = 768 (44 to 48 clocks a period),
* tied to the rails as a tester would drive it, and its reset is held off.
xdut vdd 0 inp inn outp outn clk en test ibias trefp trefn vcm cmp vdd
+ 0 vdd 0 vdd vdd 0 0 0 0 0 0
+ 0 vdd vdd 0 0 0 0 0 0 0 0 done pass ludra_top

* SAR sampling load: tracks in phi2 and is reset to vcm in phi1, as after a conversion. Its
* switches take the filter's own phases, as the SAR is clocked from the same clock; separate
* sources put four more edges in every clock and cost 27% more time points.
xsar outp outn xdut.phi2 xdut.phi2b xdut.phi1 vcm vdd 0 sar_load
