ludra_ota with ludra_cmfb, capacitive feedback, precharge release
.param vcm={vdd/2} vcmi=0.45 tper=500n tedge=1n

* supplies and references
vsup vdd 0 {vdd}
vref vref 0 {vdd}
iibp ibp 0 dc 10u
iibn vref ibn dc 10u
vvcm vcms 0 {vcm}
rvcm vcms vcm 100
cvcm vcm 0 10p
vvcmi vcmis 0 {vcmi}
rvcmi vcmis vcmi 100

* phases through 1 kohm and 5 fF
vpa pas 0 pulse(0 {vdd} 5n {tedge} {tedge} 238n {tper})
vpab pabs 0 pulse({vdd} 0 5n {tedge} {tedge} 238n {tper})
vpb pbs 0 pulse(0 {vdd} 255n {tedge} {tedge} 238n {tper})
vpbb pbbs 0 pulse({vdd} 0 255n {tedge} {tedge} 238n {tper})
rpa pas pa 1k
rpab pabs pab 1k
rpb pbs pb 1k
rpbb pbbs pbb 1k
cpa pa 0 5f
cpab pab 0 5f
cpb pb 0 5f
cpbb pbb 0 5f

* precharge high for 2 us
vpre pres 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
vpreb prebs 0 pwl(0 0 2u 0 2.001u {vdd})
rpre pres pre 1k
rpreb prebs preb 1k
cpre pre 0 5f
cpreb preb 0 5f

* input: 50 mV differential step at 10 us through 1 kohm
vsp sp 0 pwl(0 {vcm} 10u {vcm} 10.001u {vcm+0.025})
vsn sn 0 pwl(0 {vcm} 10u {vcm} 10.001u {vcm-0.025})
rsp sp bp 1k
rsn sn bn 1k

* input and feedback caps, 1 pF each, inputs reset to vcmi through pre only
cinp bp inp 1p
cinn bn inn 1p
cfp outn inp 1p
cfn outp inn 1p
xrsp inp pre vcmi 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrsn inn pre vcmi 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ota, cmfb and load
x1 inp inn outp outn cmc vcmb ibp ibn vdd 0 ludra_ota
x2 outp outn vcm vcmb cmc pa pab pb pbb pre preb vdd 0 ludra_cmfb
clp outp 0 2p
cln outn 0 2p

.control
set num_threads=1
save outp outn vcm cmc vcmb inp inn vsup#branch
tran 0.5n 20u uic
let vocm = (v(outp)+v(outn))/2 - v(vcm)
let vod = v(outp)-v(outn)
let isup = -i(vsup)
meas tran vocm_avg avg vocm from=19u to=20u
meas tran vocm_pre avg vocm from=1.5u to=2u
meas tran vod_end avg vod from=19u to=20u
meas tran isup_avg avg isup from=18u to=20u
meas tran vicm find v(inp) at=19.9u
let vocm_mv = vocm_avg*1000
let vocm_pre_mv = vocm_pre*1000
let vod_mv = vod_end*1000
let idd_ua = isup_avg*1e6
echo "vocm_mv = $&vocm_mv"
echo "vocm_pre_mv = $&vocm_pre_mv"
echo "vod_mv = $&vod_mv"
echo "idd_ua = $&idd_ua"
.endc
.end
