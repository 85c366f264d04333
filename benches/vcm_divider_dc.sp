vcm_divider power-up and DC taps

* reference from the bench through its output resistance, ramped up at 0.5 us
Vref ref_src 0 PWL(0 0 0.5u 0 1.5u {vref})
Rref ref_src vref_pin 100
Vvss vss 0 0

Xdiv vref_pin vcm vrp vrn vss vcm_divider

* replica comparator inputs and 20 switch junctions, estimated
Cvrp vrp 0 5f
Cvrn vrn 0 5f
Cvcm vcm 0 20f

.tran 10n 20u
.control
set num_threads=1
save v(vref_pin) v(vcm) v(vrp) v(vrn) i(vref)
run

* read the settled taps
let vtop = v(vrp) - v(vrn)
meas tran vcm_v avg v(vcm) from=19u to=20u
meas tran vrp_v avg v(vrp) from=19u to=20u
meas tran vrn_v avg v(vrn) from=19u to=20u
meas tran vtop_v avg vtop from=19u to=20u
meas tran iref avg i(vref) from=19u to=20u
meas tran vref_v avg v(vref_pin) from=19u to=20u
let vtop_mv = vtop_v * 1000
let power_uw = -iref * vref_v * 1e6
print vtop_mv power_uw

* settle: VCM within 1 mV and Vtop within 1 percent, timed from the start of the ramp
let vcm_error = abs(v(vcm) - vcm_v) - 1m
let vtop_error = abs(vtop - vtop_v) - 0.01 * vtop_v
meas tran vcm_settle when vcm_error=0 fall=last
meas tran vtop_settle when vtop_error=0 fall=last
let settle_us = (max(vcm_settle, vtop_settle) - 0.5u) * 1e6
print settle_us
.endc
.end
