* Ludra filter top level
.subckt ludra_top vdd vss inp inn outp outn clk en test ibias trefp trefn vcm cmp rst_n
+ lim_lo_10 lim_lo_9 lim_lo_8 lim_lo_7 lim_lo_6 lim_lo_5 lim_lo_4 lim_lo_3 lim_lo_2 lim_lo_1 lim_lo_0
+ lim_hi_10 lim_hi_9 lim_hi_8 lim_hi_7 lim_hi_6 lim_hi_5 lim_hi_4 lim_hi_3 lim_hi_2 lim_hi_1 lim_hi_0 done pass

xbias ibias en ibp1 ibn1 ibp2 ibn2 vcm vcmi bok vdd vss ludra_bias

xclock clk en bok test cmp decb phi1 phi1b phi2 phi2b s1t t1t s1b s1bb r1b r1bb s1in s1inb
+ s1tp s1tpb s1tn s1tnb s1tq t1tq s1bq s1bqb r1bq r1bqb s2t t2t s2b s2bb r2b r2bb
+ pre preb tact cclk vdd vss ludra_clkgen

xint1 inp inn outp outn trefp trefn v1p v1n v1p v1n vcm vcmi ibp1 ibn1
+ phi1 phi1b phi2 phi2b pre preb s1t t1t s1b s1bb r1b r1bb s1in s1inb
+ s1tp s1tpb s1tn s1tnb s1tq t1tq s1bq s1bqb r1bq r1bqb vdd vss ludra_int1

xint2 v1p v1n outp outn outp outn vcm vcmi ibp2 ibn2
+ phi1 phi1b phi2 phi2b pre preb s2t t2t s2b s2bb r2b r2bb vdd vss ludra_int2

* cmp, the comparator decision, steers the input capacitors and goes out to the judge
xcomp v1p v1n cclk tact cmp decb vdd vss ludra_comp

* estimated wire loads of the nets between blocks
* The judge's subcircuit comes from the bench: ludra_judge.sv in d_cosim in test mode, its
* synthesised cells in the supply bench, and elsewhere, where test stays low, its pin load.
xjudge clk rst_n test cmp
+ lim_lo_10 lim_lo_9 lim_lo_8 lim_lo_7 lim_lo_6 lim_lo_5 lim_lo_4 lim_lo_3 lim_lo_2 lim_lo_1 lim_lo_0
+ lim_hi_10 lim_hi_9 lim_hi_8 lim_hi_7 lim_hi_6 lim_hi_5 lim_hi_4 lim_hi_3 lim_hi_2 lim_hi_1 lim_hi_0 done pass vdd vss ludra_judge

cw_vcm vcm vss 100f ; estimated wire load
cw_vcmi vcmi vss 80f ; estimated wire load
cw_cmp cmp vss 5f ; estimated wire load
cw_decb decb vss 5f ; estimated wire load
cw_cclk cclk vss 10f ; estimated wire load
cw_tact tact vss 10f ; estimated wire load
.ends ludra_top
