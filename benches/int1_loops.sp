Ludra first integrator alone: OTA1's differential and common-mode loop gains in each phase
* The drawn ludra_int1 with its real switched load. The next stage's input (the second integrator's
* sampling switches and Ca, the comparator's input pair) is built here from kit devices sized as in
* the cells, and the bias lines and references come from sources through the impedances that
* ludra_bias presents at those pins. Phases are frozen and the injection is that of loops.sp.
*
* A frozen phase leaves the virtual grounds and the CMFB node with no DC path. Each gets one here
* from the load side of the break through 1 Gohm, as in loops.sp.

vsup vdd 0 {vdd}

* inputs and test references
vin_p inp_s 0 {vdd/2}
vin_n inn_s 0 {vdd/2}
rinp inp_s inp 500
rinn inn_s inn 500
vtrefp trefp 0 {vdd/2+0.175}
vtrefn trefn 0 {vdd/2-0.175}

* OTA2's output, about 1/(gm beta) in its transfer phase. Cfb's top plates sit at vcmi while v2 is
* sampled, so v2 meets OTA1's loop only through vcmi and through switches that are off.
vv2p v2p_s 0 {vdd/2}
vv2n v2n_s 0 {vdd/2}
rv2p v2p_s v2p 3k
rv2n v2n_s v2n 3k
cw_v2p v2p 0 333f ; int2's estimate
cw_v2n v2n 0 333f

* bias lines
* The cascoded mirrors of ludra_bias showed 3 to 17 Mohm and 10 to 40 fF at their drains over the
* four corners. Both pins feed diodes inside the OTA, so these values barely load them.
ibp1 ibp1 0 10u ; sunk by the NMOS mirror, four 2.5 uA units
rbp1 ibp1 0 4meg ; cascode over L 4 units, 4 to 7 Mohm
cbp1 ibp1 0 20f ; drain of the lvt cascode
ibn1 0 ibn1 10u ; sourced by the PMOS mirror, four 2.5 uA units
rbn1 ibn1 vdd 3meg ; cascode over L 2 units, about 3 Mohm at 125 C
cbn1 ibn1 0 30f ; drain of the W 16 cascode

* references
* Each buffer is a follower of about 15 to 30 kohm, so above a few hundred kHz its decoupling
* holds the pin. vcmi stays within 0.44 to 0.47 V over the corners, so one level serves.
vvcm vcm_s 0 {vdd/2}
rvcm vcm_s vcm 15k ; vcm follower, 13 to 17 kohm
cdvcm vcm 0 5.4p ; three 1.8 pF MIM units
cw_vcm vcm 0 100f ; wire load, as at the top level
vvcmi vcmi_s 0 0.45
rvcmi vcmi_s vcmi 25k ; vcmi follower, 22 to 29 kohm
cdvcmi vcmi 0 3.6p ; two 1.8 pF MIM units
cw_vcmi vcmi 0 80f ; wire load, as at the top level

* gate levels of the frozen phase: g1 is high in phi1, g2 in phi2
vsel sel 0 dc 1
bg1 g1 0 v = {vdd} * v(sel)
bg1b g1b 0 v = {vdd} * (1 - v(sel))
bg2 g2 0 v = {vdd} * (1 - v(sel))
bg2b g2b 0 v = {vdd} * v(sel)
vlo lo 0 0
vhi hi 0 {vdd}

xi1 inp inn v2p v2n trefp trefn v1p v1n o1p o1n vcm vcmi ibp1 ibn1
+ g1 g1b g2 g2b lo hi g1 g2 g1 g1b g2 g2b g1 g1b
+ lo hi lo hi g1 g2 g1 g1b g2 g2b vdd 0 ludra_int1

* second integrator's input: Ca samples v1 in phi2 with its top plates at vcmi, and in phi1 its
* bottom plates go to vcm and its top plates to OTA2's virtual ground, held here at vcmi
vhp hp 0 0.45
vhn hn 0 0.45
xap_vn bap g2 v1p 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xap_vp bap g2b v1p vdd sky130_fd_pr__pfet_01v8_lvt w=8.5 l=0.35 ad=2.465 as=2.465 pd=17.58 ps=17.58
xan_vn ban g2 v1n 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xan_vp ban g2b v1n vdd sky130_fd_pr__pfet_01v8_lvt w=8.5 l=0.35 ad=2.465 as=2.465 pd=17.58 ps=17.58
xap_cmn bap g1 vcm 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xap_cmp bap g1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=8.5 l=0.35 ad=2.465 as=2.465 pd=17.58 ps=17.58
xan_cmn ban g1 vcm 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xan_cmp ban g1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=8.5 l=0.35 ad=2.465 as=2.465 pd=17.58 ps=17.58
xap_s tap g2 vcmi 0 sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xan_s tan g2 vcmi 0 sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xap_t tap g1 hp 0 sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xan_t tan g1 hn 0 sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58

* Ca, p side, 15 units
xcap_0 tap bap sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcap_1 tap bap sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcap_2 tap bap sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcap_3 tap bap sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcap_4 tap bap sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcap_5 tap bap sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcap_6 tap bap sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcap_7 tap bap sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcap_8 tap bap sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcap_9 tap bap sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcap_10 tap bap sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcap_11 tap bap sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcap_12 tap bap sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcap_13 tap bap sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcap_14 tap bap sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* Ca, n side, 15 units
xcan_0 tan ban sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcan_1 tan ban sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcan_2 tan ban sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcan_3 tan ban sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcan_4 tan ban sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcan_5 tan ban sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcan_6 tan ban sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcan_7 tan ban sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcan_8 tan ban sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcan_9 tan ban sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcan_10 tan ban sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcan_11 tan ban sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcan_12 tan ban sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcan_13 tan ban sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcan_14 tan ban sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* int2's wire loads on the plate nets
cw_bap bap 0 220f
cw_ban ban 0 220f
cw_tap tap 0 190f
cw_tan tan 0 190f

* the comparator's load on v1, test low: the first preamplifier stage with its tail off and its
* diode loads to vdd (ludra_comp)
xcinp co1n v1p ct1 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcinn co1p v1n ct1 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xct1 ct1 lo 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.84 l=8 ad=0.244 as=0.244 pd=2.26 ps=2.26
xcl1a co1n co1n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcl1b co1p co1p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
cw_co1n co1n 0 1f ; ludra_comp's estimates
cw_co1p co1p 0 1f

* injection at the OTA outputs
vi1p v1p o1p dc 0 ac 0
vi1n v1n o1n dc 0 ac 0
ii1p 0 v1p dc 0 ac 0
ii1n 0 v1n dc 0 ac 0

* DC paths of the frozen phase, each through 1 Gohm
ed1p k1p vcmi v1p vcm 1
ed1n k1n vcmi v1n vcm 1
rd1p k1p xi1.gp 1g
rd1n k1n xi1.gn 1g
ec1 c1 xi1.vcmb vol='(v(v1p)+v(v1n))/2-v(vcm)'
rc1 c1 xi1.cmc 1g

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* ph: 1 for phi1, 2 for phi2; v then i injection, differential (dm) then common mode (cm);
* each ratio goes to loops_PH_1_MODE_INJECTION.txt, the names of loops.sp for OTA1
foreach ph 1 2
  if $ph = 2
    alter vsel dc = 0
  end
  op
  print v(o1p) v(o1n) v(xi1.gp) v(xi1.gn) v(xi1.cmc) v(vcm) v(vcmi) v(ibp1) v(ibn1)
  alter vi1p ac = 0.5
  alter vi1n ac = -0.5
  ac dec 20 1k 1g
  let tv = -(v(o1p) - v(o1n)) / (v(v1p) - v(v1n))
  let re = real(tv)
  let im = imag(tv)
  wrdata loops_{$ph}_1_dm_v.txt re im
  alter vi1n ac = 0.5
  ac dec 20 1k 1g
  let tv = -(v(o1p) + v(o1n)) / (v(v1p) + v(v1n))
  let re = real(tv)
  let im = imag(tv)
  wrdata loops_{$ph}_1_cm_v.txt re im
  alter vi1p ac = 0
  alter vi1n ac = 0
  alter ii1p ac = 0.5
  alter ii1n ac = -0.5
  ac dec 20 1k 1g
  let idrv = i(vi1p) - i(vi1n)
  let ti = idrv / (1 - idrv)
  let re = real(ti)
  let im = imag(ti)
  wrdata loops_{$ph}_1_dm_i.txt re im
  alter ii1n ac = 0.5
  ac dec 20 1k 1g
  let idrv = i(vi1p) + i(vi1n)
  let ti = idrv / (1 - idrv)
  let re = real(ti)
  let im = imag(ti)
  wrdata loops_{$ph}_1_cm_i.txt re im
  alter ii1p ac = 0
  alter ii1n ac = 0
end
rusage everything
.endc
.end
