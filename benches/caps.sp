ludra_cap1 and ludra_cap2 capacitance at 1 MHz

vss vss 0 0

* ludra_cap1, 1 V AC on each top plate through 1 kohm
vcinp scinp 0 dc 0 ac 1
rcinp scinp cinp_t 1k
vcinn scinn 0 dc 0 ac 1
rcinn scinn cinn_t 1k
vcfbp scfbp 0 dc 0 ac 1
rcfbp scfbp cfbp_t 1k
vcfbn scfbn 0 dc 0 ac 1
rcfbn scfbn cfbn_t 1k
vcqap scqap 0 dc 0 ac 1
rcqap scqap cqap_t 1k
vcqan scqan 0 dc 0 ac 1
rcqan scqan cqan_t 1k
vcqbp scqbp 0 dc 0 ac 1
rcqbp scqbp cqbp_t 1k
vcqbn scqbn 0 dc 0 ac 1
rcqbn scqbn cqbn_t 1k
vci1p sci1p 0 dc 0 ac 1
rci1p sci1p ci1p_t 1k
vci1n sci1n 0 dc 0 ac 1
rci1n sci1n ci1n_t 1k
xludra_cap1 cinp_t vss cinn_t vss cfbp_t vss cfbn_t vss cqap_t vss cqan_t vss cqbp_t vss cqbn_t vss ci1p_t vss ci1n_t vss ludra_cap1

* ludra_cap2, 1 V AC on each top plate through 1 kohm
vcap scap 0 dc 0 ac 1
rcap scap cap_t 1k
vcan scan 0 dc 0 ac 1
rcan scan can_t 1k
vci2p sci2p 0 dc 0 ac 1
rci2p sci2p ci2p_t 1k
vci2n sci2n 0 dc 0 ac 1
rci2n sci2n ci2n_t 1k
xludra_cap2 cap_t vss can_t vss ci2p_t vss ci2n_t vss ludra_cap2

* one unit alone
vunit sunit 0 dc 0 ac 1
runit sunit unit_t 1k
xunit unit_t vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

.control
set num_threads=1
ac lin 1 1meg 1meg
let c_cinp = imag(-i(vcinp)/v(cinp_t))/(2*pi*1meg)/1f
echo "cinp_ff = $&c_cinp"
let c_cinn = imag(-i(vcinn)/v(cinn_t))/(2*pi*1meg)/1f
echo "cinn_ff = $&c_cinn"
let c_cfbp = imag(-i(vcfbp)/v(cfbp_t))/(2*pi*1meg)/1f
echo "cfbp_ff = $&c_cfbp"
let c_cfbn = imag(-i(vcfbn)/v(cfbn_t))/(2*pi*1meg)/1f
echo "cfbn_ff = $&c_cfbn"
let c_cqap = imag(-i(vcqap)/v(cqap_t))/(2*pi*1meg)/1f
echo "cqap_ff = $&c_cqap"
let c_cqan = imag(-i(vcqan)/v(cqan_t))/(2*pi*1meg)/1f
echo "cqan_ff = $&c_cqan"
let c_cqbp = imag(-i(vcqbp)/v(cqbp_t))/(2*pi*1meg)/1f
echo "cqbp_ff = $&c_cqbp"
let c_cqbn = imag(-i(vcqbn)/v(cqbn_t))/(2*pi*1meg)/1f
echo "cqbn_ff = $&c_cqbn"
let c_ci1p = imag(-i(vci1p)/v(ci1p_t))/(2*pi*1meg)/1f
echo "ci1p_ff = $&c_ci1p"
let c_ci1n = imag(-i(vci1n)/v(ci1n_t))/(2*pi*1meg)/1f
echo "ci1n_ff = $&c_ci1n"
let c_cap = imag(-i(vcap)/v(cap_t))/(2*pi*1meg)/1f
echo "cap_ff = $&c_cap"
let c_can = imag(-i(vcan)/v(can_t))/(2*pi*1meg)/1f
echo "can_ff = $&c_can"
let c_ci2p = imag(-i(vci2p)/v(ci2p_t))/(2*pi*1meg)/1f
echo "ci2p_ff = $&c_ci2p"
let c_ci2n = imag(-i(vci2n)/v(ci2n_t))/(2*pi*1meg)/1f
echo "ci2n_ff = $&c_ci2n"
let c_unit = imag(-i(vunit)/v(unit_t))/(2*pi*1meg)/1f
echo "unit_ff = $&c_unit"
.endc
.end
