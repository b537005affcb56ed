ludra_ota open-loop ac
.param vcm={vdd/2} vcmi=0.45

* supplies and bias references
vsup vdd 0 {vdd}
vref vref 0 {vdd}
iibp ibp 0 dc 10u
iibn vref ibn dc 10u

* differential input through 100 ohm
vip sip sipx dc 0 ac 0.5
vin sin sinx dc 0 ac 0.5 180
bip sipx 0 v = {vcmi} + v(dm)/2
bin sinx 0 v = {vcmi} - v(dm)/2
rip sip inp 100
rin sin inn 100

* dut and load
x1 inp inn outp outn cmc vcmb ibp ibn vdd 0 ludra_ota
clp outp 0 2p
cln outn 0 2p

* Servos that act at DC only, so the ac run sees cmc and the input offset held still.
* The differential one places the outputs at vtgt apart for the swing check.
bcm cmx 0 v = v(vcmb) + 10*((v(outp)+v(outn))/2 - {vcm})
rcm cmx cmc 1e12
ccm cmc 0 1
vtgt tgt 0 dc 0
bdm dmx 0 v = 0.01*(v(tgt) - v(outp) + v(outn))
rdm dmx dm 1e12
cdm dm 0 1

.control
set num_threads=1
save outp outn vcmb cmc vdd vsup#branch @m.x1.xinp.msky130_fd_pr__pfet_01v8_lvt[gm] @m.x1.xinp.msky130_fd_pr__pfet_01v8_lvt[cgg]

* at vcm
op
let idd = -i(vsup)*1e6
let vocm = ((v(outp)+v(outn))/2 - vdd/2)*1000
let gm = @m.x1.xinp.msky130_fd_pr__pfet_01v8_lvt[gm]*1e6
let cgg = @m.x1.xinp.msky130_fd_pr__pfet_01v8_lvt[cgg]*1e15
let cmoff = (v(cmc)-v(vcmb))*1000
echo "idd_ua = $&idd"
echo "vocm_mv = $&vocm"
echo "gm_in_us = $&gm"
echo "cgg_in_ff = $&cgg"
echo "cmc_offset_mv = $&cmoff"
ac dec 20 1 1g
let vd = v(outp)-v(outn)
let gdb = db(vd)
let ph = cph(vd)*180/pi
meas ac dc_gain_db find gdb at=10
meas ac ugf when gdb=0
meas ac phu find ph when gdb=0
let ugf_mhz = ugf/1e6
let pm_deg = 180 + phu
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm_deg"

* outputs at vcm +/- 0.25 V
alter vtgt dc=0.5
op
let vod_swing = v(outp)-v(outn)
echo "vod_swing_v = $&vod_swing"
ac lin 3 10 30
let gsw = db(v(outp)-v(outn))
let g = gsw[0]
echo "gain_swing_db = $&g"
.endc
.end
