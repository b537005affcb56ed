ludra_bias release from power-down

* supplies, the reference and the OTA-like loads have their own so idd is the block alone
vdd vdd 0 {vdd}
vss vss 0 0
vref vref 0 {vdd}
vota vota 0 {vdd}

* 10 uA reference with 5 Mohm and 1 pF of source impedance
iref vref ibias dc 10u
rref vref ibias 5meg
cref ibias 0 1p

* enable, low for 5 us, 5 ns edges through 1 kohm
ven ensrc 0 pwl(0 0 5u 0 5.005u {vdd})
ren ensrc en 1k

* common-mode kick on vcm and vcmi from 8 us, 1 pF stepped by 0.1 V at 2 MHz
vkick kick 0 pulse(0 0.1 8u 5n 5n 245n 500n)
ckcm kick kcm 1p
rkcm kcm vcm 200
ckci kick kci 1p
rkci kci vcmi 200

* OTA-like diode loads with ammeters
xdut ibias en p1 n1 p2 n2 vcm vcmi bok vdd vss ludra_bias
vmp1 p1d p1 0
xlp1 p1d p1d vota vota sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vmp2 p2d p2 0
xlp2 p2d p2d vota vota sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
vmn1 n1 n1d 0
xln1 n1d n1d 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vmn2 n2 n2d 0
xln2 n2d n2d 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Gear integration, because trapezoidal rings point to point on the ammeter currents.
.options method=gear

.control
set num_threads=1
save vdd vdd#branch vmp1#branch vmp2#branch vmn1#branch vmn2#branch vcm vcmi p1 n1 p2 n2 bok
tran 2n 12u 0 10n

* currents and levels, settled just before the kick
meas tran idd_pd avg i(vdd) from=3u to=4.9u
meas tran idd_on avg i(vdd) from=7u to=7.9u
meas tran ip1 find i(vmp1) at=7.9u
meas tran ip2 find i(vmp2) at=7.9u
meas tran in1 find i(vmn1) at=7.9u
meas tran in2 find i(vmn2) at=7.9u
meas tran ip1_pd find i(vmp1) at=4.9u
meas tran in1_pd find i(vmn1) at=4.9u
meas tran vcm_f find v(vcm) at=7.9u
meas tran vcmi_f find v(vcmi) at=7.9u
meas tran vp1 find v(p1) at=7.9u
meas tran vn1 find v(n1) at=7.9u
meas tran vsupply find v(vdd) at=7.9u
meas tran bok_rise when v(bok)=0.9 rise=1
meas tran bok_late max v(bok) from=10u to=12u

* wake: last time each output is outside its band, before the kick
let win = (time gt 5u) and (time lt 7.9u)
let tw_p1 = vecmax(win * time * (abs(i(vmp1) - ip1) gt abs(0.01 * ip1)))
let tw_p2 = vecmax(win * time * (abs(i(vmp2) - ip2) gt abs(0.01 * ip2)))
let tw_n1 = vecmax(win * time * (abs(i(vmn1) - in1) gt abs(0.01 * in1)))
let tw_n2 = vecmax(win * time * (abs(i(vmn2) - in2) gt abs(0.01 * in2)))
let tw_cm = vecmax(win * time * (abs(v(vcm) - vcm_f) gt 5m))
let tw_ci = vecmax(win * time * (abs(v(vcmi) - vcmi_f) gt 5m))
let tw = tw_p1
if tw_p2 > tw
  let tw = tw_p2
end
if tw_n1 > tw
  let tw = tw_n1
end
if tw_n2 > tw
  let tw = tw_n2
end
if tw_cm > tw
  let tw = tw_cm
end
if tw_ci > tw
  let tw = tw_ci
end
let wake_ns = (tw - 5.0025u) / 1n
let wake_vcm_ns = (tw_cm - 5.0025u) / 1n
let wake_vcmi_ns = (tw_ci - 5.0025u) / 1n
let wake_ibn1_ns = (tw_n1 - 5.0025u) / 1n
let wake_ibp1_ns = (tw_p1 - 5.0025u) / 1n
let bok_ns = (bok_rise - 5.0025u) / 1n

* largest excursion 200 ns after a kick edge
meas tran cm_a find v(vcm) at=10.205u
meas tran cm_b find v(vcm) at=10.455u
meas tran ci_a find v(vcmi) at=10.205u
meas tran ci_b find v(vcmi) at=10.455u
meas tran cm_mid avg v(vcm) from=10u to=11u
meas tran ci_mid avg v(vcmi) from=10u to=11u

let idd_pd_ua = -idd_pd / 1u
let idd_ua = -idd_on / 1u
let vcm_err_mv = (vcm_f - vsupply/2) / 1m
let vcmi_v = vcmi_f
let ibn1_ua = in1 / 1u
let ibn2_ua = in2 / 1u
let ibp1_ua = ip1 / 1u
let ibp2_ua = ip2 / 1u
let ibp1_pd_na = abs(ip1_pd) / 1n
let ibn1_pd_na = abs(in1_pd) / 1n
let vcm_kick_mv = abs(cm_a - cm_b) / 2m
let vcmi_kick_mv = abs(ci_a - ci_b) / 2m
echo "idd_pd_ua = $&idd_pd_ua"
echo "idd_ua = $&idd_ua"
echo "vcm_err_mv = $&vcm_err_mv"
echo "vcmi_v = $&vcmi_v"
echo "ibn1_ua = $&ibn1_ua"
echo "ibn2_ua = $&ibn2_ua"
echo "ibp1_ua = $&ibp1_ua"
echo "ibp2_ua = $&ibp2_ua"
echo "ibn1_pd_na = $&ibn1_pd_na"
echo "ibp1_pd_na = $&ibp1_pd_na"
echo "wake_ns = $&wake_ns"
echo "wake_vcm_ns = $&wake_vcm_ns"
echo "wake_vcmi_ns = $&wake_vcmi_ns"
echo "wake_ibn1_ns = $&wake_ibn1_ns"
echo "wake_ibp1_ns = $&wake_ibp1_ns"
echo "bok_ns = $&bok_ns"
echo "bok_end_v = $&bok_late"
echo "vcm_kick_mv = $&vcm_kick_mv"
echo "vcmi_kick_mv = $&vcmi_kick_mv"
echo "pin_ibp1_v = $&vp1"
echo "pin_ibn1_v = $&vn1"
.endc
.end
