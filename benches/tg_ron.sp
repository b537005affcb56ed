ludra_tg on-resistance and leakage

* supplies and gate drive
vdd vdd 0 {vdd}
vss vss 0 0
vg gsrc 0 {vdd}
rg gsrc g 1k
vgb gbsrc 0 0
rgb gbsrc gb 1k

* 10 mV across the switch around each level
vlev lev 0 0.45
vpa a lev 5m
vpb b lev -5m
xdut a b g gb vdd vss ludra_tg

* switch held open, worst-case drop across it
vgo go 0 0
vgbo gbo 0 {vdd}
vao ao 0 1.15
vbo bo 0 0.45
xoff ao bo go gbo vdd vss ludra_tg

.control
set num_threads=1
dc vlev 0.45 1.15 0.01
let ron = 10m/abs(i(vpa))
let ron_k = ron/1k
meas dc ron045_kohm find ron_k at=0.45
meas dc ron065_kohm find ron_k at=0.65
meas dc ron081_kohm find ron_k at=0.81
meas dc ron090_kohm find ron_k at=0.9
meas dc ron106_kohm find ron_k at=1.06
meas dc ron115_kohm find ron_k at=1.15
let rmax = vecmax(ron_k)
echo "ron_max_kohm = $&rmax"
op
let leak = abs(i(vao))/1n
echo "leak_off_na = $&leak"
.endc
.end
