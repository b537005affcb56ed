Ludra loop gains: each OTA's differential and common-mode loop, in each phase, by Middlebrook injection
* The bias, both integrators with their real switches and capacitors, the comparator and the SAR's
* sampling load are as in the filter. The clock generator is left out: its outputs are held at the
* DC levels of one phase at a time (sel = 1 for phi1, 0 for phi2), and AC analysis runs in each.
* Each OTA drives its load through a 0 V source (voltage injection) with a current source beside it
* (current injection), differential or common mode. The post forms the return ratio
* T = (Tv Ti - 1) / (Tv + Ti + 2) and prints the worst phase margin of each loop over both phases.
*
* A frozen phase leaves the virtual grounds and the CMFB node with no DC path. Each gets one here
* from the load side of the break through 1 Gohm, with the level shift that the clocked circuit
* keeps. With about 1 pF that path fades above 160 Hz, far below the crossings near 10 MHz; it is
* not 1e12 ohm because ngspice's gmin of 1e-12 S across each junction would halve its level.

.include cells/ludra_int2.spice
.include benches/sar_load.spice

vsup vdd 0 {vdd}
iref 0 ibias 10u
rref ibias 0 10meg
ven en 0 {vdd}
vin_p inp_s 0 {vdd/2}
vin_n inn_s 0 {vdd/2}
rinp inp_s inp 500
rinn inn_s inn 500
vtrefp trefp 0 {vdd/2+0.175}
vtrefn trefn 0 {vdd/2-0.175}

xbias ibias en ibp1 ibn1 ibp2 ibn2 vcm vcmi bok vdd 0 ludra_bias
xi1 inp inn v2p v2n trefp trefn v1p v1n o1p o1n vcm vcmi ibp1 ibn1
+ g1 g1b g2 g2b lo hi g1 g2 g1 g1b g2 g2b g1 g1b
+ lo hi lo hi g1 g2 g1 g1b g2 g2b vdd 0 ludra_int1
xi2 v1p v1n v2p v2n o2p o2n vcm vcmi ibp2 ibn2
+ g1 g1b g2 g2b lo hi g2 g1 g2 g2b g1 g1b vdd 0 ludra_int2
xcomp v1p v1n lo lo dec decb vdd 0 ludra_comp
cw_vcm vcm 0 100f ; estimated wire load, as at the top level
cw_vcmi vcmi 0 80f ; estimated wire load, as at the top level

* gate levels of the frozen phase: g1 is high in phi1, g2 in phi2
vsel sel 0 dc 1
bg1 g1 0 v = {vdd} * v(sel)
bg1b g1b 0 v = {vdd} * (1 - v(sel))
bg2 g2 0 v = {vdd} * (1 - v(sel))
bg2b g2b 0 v = {vdd} * v(sel)
vlo lo 0 0
vhi hi 0 {vdd}

* SAR sampling load: tracks in phi2, reset to vcm in phi1
xsar v2p v2n g2 g2b g1 vcm vdd 0 sar_load

* injection at the OTA outputs
vi1p v1p o1p dc 0 ac 0
vi1n v1n o1n dc 0 ac 0
ii1p 0 v1p dc 0 ac 0
ii1n 0 v1n dc 0 ac 0
vi2p v2p o2p dc 0 ac 0
vi2n v2n o2n dc 0 ac 0
ii2p 0 v2p dc 0 ac 0
ii2n 0 v2n dc 0 ac 0

* DC paths of the frozen phase, each through 1 Gohm. The summing nodes take only the outputs'
* differential level: carrying their common mode as well let the DC solution hold an input pair cut
* off, with its summing node near 1.3 V and the outputs near the rail, in phi1 at ss_cold.
ed1p k1p vcmi vol='(v(v1p)-v(v1n))/2'
ed1n k1n vcmi vol='(v(v1n)-v(v1p))/2'
rd1p k1p xi1.gp 1g
rd1n k1n xi1.gn 1g
ec1 c1 xi1.vcmb vol='(v(v1p)+v(v1n))/2-v(vcm)'
rc1 c1 xi1.cmc 1g
ed2p k2p vcmi vol='(v(v2p)-v(v2n))/2'
ed2n k2n vcmi vol='(v(v2n)-v(v2p))/2'
rd2p k2p xi2.hp 1g
rd2n k2n xi2.hn 1g
ec2 c2 xi2.vcmb vol='(v(v2p)+v(v2n))/2-v(vcm)'
rc2 c2 xi2.cmc 1g

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* ph: 1 for phi1, 2 for phi2; k: OTA; v then i injection, differential (dm) then common mode (cm);
* each ratio goes to loops_PH_K_MODE_INJECTION.txt as real and imaginary parts against frequency
foreach ph 1 2
  if $ph = 2
    alter vsel dc = 0
  end
  op
  print v(o1p) v(o1n) v(o2p) v(o2n) v(xi1.gp) v(xi2.hp) v(xi1.cmc) v(xi2.cmc)
  foreach k 1 2
    alter vi{$k}p ac = 0.5
    alter vi{$k}n ac = -0.5
    ac dec 20 1k 1g
    let tv = -(v(o{$k}p) - v(o{$k}n)) / (v(v{$k}p) - v(v{$k}n))
    let re = real(tv)
    let im = imag(tv)
    wrdata loops_{$ph}_{$k}_dm_v.txt re im
    alter vi{$k}n ac = 0.5
    ac dec 20 1k 1g
    let tv = -(v(o{$k}p) + v(o{$k}n)) / (v(v{$k}p) + v(v{$k}n))
    let re = real(tv)
    let im = imag(tv)
    wrdata loops_{$ph}_{$k}_cm_v.txt re im
    alter vi{$k}p ac = 0
    alter vi{$k}n ac = 0
    alter ii{$k}p ac = 0.5
    alter ii{$k}n ac = -0.5
    ac dec 20 1k 1g
    let idrv = i(vi{$k}p) - i(vi{$k}n)
    let ti = idrv / (1 - idrv)
    let re = real(ti)
    let im = imag(ti)
    wrdata loops_{$ph}_{$k}_dm_i.txt re im
    alter ii{$k}n ac = 0.5
    ac dec 20 1k 1g
    let idrv = i(vi{$k}p) + i(vi{$k}n)
    let ti = idrv / (1 - idrv)
    let re = real(ti)
    let im = imag(ti)
    wrdata loops_{$ph}_{$k}_cm_i.txt re im
    alter ii{$k}p ac = 0
    alter ii{$k}n ac = 0
  end
end
rusage everything
.endc
.end
