Ludra supply current, active with a 20 kHz full-scale tone, then powered down
.include benches/frame.spice
* the judge as the kit's transistor-level cells, written from rtl/ludra_judge.sv by make judge
.include build/judge/ludra_judge.spice
.include benches/sources.spice
.include benches/reference.spice
ven en_s 0 pwl(0 0 0.5u 0 0.502u {vdd} 30u {vdd} 30.002u 0)
vtest test_s 0 0
vinp inp_s 0 sin({vdd/2} 0.25 20k 0 0 0)
vinn inn_s 0 sin({vdd/2} 0.25 20k 0 0 180)

.control
set num_threads=1
save vmeas#branch
tran 10n 60u 0 20n
meas tran iact avg i(vmeas) from=20u to=30u
meas tran ipd avg i(vmeas) from=45u to=60u
let iactive_ua = iact * 1e6
let ipd_ua = ipd * 1e6
echo "iactive_ua = $&iactive_ua"
echo "ipd_ua = $&ipd_ua"
echo "sim_us = 60"
rusage everything
.endc
.end
