ludra_ota power-down and bias release
.param vcm={vdd/2} vcmi=0.45 tper=500n tedge=1n

* supplies and references
vsup vdd 0 {vdd}
vref vref 0 {vdd}
* bias currents off until 3 us, 10 ns edges
iibp ibp 0 pwl(0 0 3u 0 3.01u 10u)
iibn vref ibn pwl(0 0 3u 0 3.01u 10u)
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

* precharge high until 5 us
vpre pres 0 pwl(0 {vdd} 5u {vdd} 5.001u 0)
vpreb prebs 0 pwl(0 0 5u 0 5.001u {vdd})
rpre pres pre 1k
rpreb prebs preb 1k
cpre pre 0 5f
cpreb preb 0 5f

* input held at vcm through 1 kohm
vsp sp 0 {vcm}
vsn sn 0 {vcm}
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
save outp outn vcm vsup#branch
tran 0.5n 10u
let vocm = (v(outp)+v(outn))/2 - v(vcm)
let isup = -i(vsup)
meas tran ipd avg isup from=2u to=3u
meas tran ion avg isup from=9u to=10u
let ithr = 0.95*ion
meas tran tready when isup=ithr cross=1 from=3u
meas tran vocm_avg avg vocm from=9u to=10u
let ipd_na = ipd*1e9
let idd_ua = ion*1e6
let wake_ns = (tready-3u)*1e9
let vocm_mv = vocm_avg*1000
echo "ipd_na = $&ipd_na"
echo "idd_ua = $&idd_ua"
echo "wake_ns = $&wake_ns"
echo "vocm_mv = $&vocm_mv"
.endc
.end
