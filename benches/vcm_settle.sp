vcm_divider power-up settling

* reference steps from 0 to VREF at 1 us with a 100 ns edge, through the bench's output resistance
Vref vref_src 0 PWL(0 0 1u 0 1.1u {vref})
Rref vref_src vref 100
Vvss vss 0 0
Vinput input 0 {vcm_in}

* divider with both arrays' bottom plates on VCM and their top plates tracking the input
Xloaded vref vcm vrp vrn vtp vtn vss vcm_divider
Rtopp input topp 1k
Rtopn input topn 1k
Xarrayp topp vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm dac_array
Xarrayn topn vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm dac_array
Cjunctions vcm 0 50f

* divider with the top plates released, so the arrays load VCM with nothing
Xbare vref vcm_bare vrp_bare vrn_bare vtp_bare vtn_bare vss vcm_divider
Cjunctions_bare vcm_bare 0 50f

.tran 20n 100u
.control
set num_threads=1
save v(vcm) v(vcm_bare) v(vrp) v(vrn) v(vref)
run

* final values at the end of the run
meas tran vcm_final find v(vcm) at=100u
meas tran vcm_bare_final find v(vcm_bare) at=100u
let vtop = v(vrp) - v(vrn)
meas tran vtop_final find vtop at=100u

* last time each leaves its 0.1 mV band (Vtop: 5 percent), from the start of the edge
let vcm_error = abs(v(vcm) - vcm_final) - 0.1m
let vcm_bare_error = abs(v(vcm_bare) - vcm_bare_final) - 0.1m
let vtop_error = abs(vtop - vtop_final) - 0.05 * vtop_final
meas tran t_vcm when vcm_error=0 fall=last
meas tran t_vcm_bare when vcm_bare_error=0 fall=last
meas tran t_vtop when vtop_error=0 fall=last
let settle_loaded_us = (t_vcm - 1u) * 1e6
let settle_bare_us = (t_vcm_bare - 1u) * 1e6
let vcm_settle_us = max(settle_loaded_us, settle_bare_us)
let vtop_settle_us = (t_vtop - 1u) * 1e6

* drift over the last 10 us shows whether the run was long enough
meas tran vcm_late find v(vcm_bare) at=90u
let vcm_drift_mv = abs(vcm_bare_final - vcm_late) * 1000
print settle_loaded_us settle_bare_us vcm_settle_us vtop_settle_us vcm_drift_mv
.endc
.end
