ludra_swn on-resistance at the top-plate level

vdd vdd 0 {vdd}
vss vss 0 0
vg gsrc 0 {vdd}
rg gsrc g 1k

vlev lev 0 0.45
vpa a lev 5m
vpb b lev -5m
xdut a b g vss ludra_swn

.control
set num_threads=1
dc vlev 0.4 0.6 0.01
let ron_k = 10m/abs(i(vpa))/1k
meas dc ron040_kohm find ron_k at=0.4
meas dc ron045_kohm find ron_k at=0.45
meas dc ron060_kohm find ron_k at=0.6
let rmax = vecmax(ron_k)
echo "ron_kohm = $&rmax"
.endc
.end
