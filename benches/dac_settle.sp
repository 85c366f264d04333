dac_switch settling on the 240-unit plates of both sides

* supplies, reference and common mode
Vvdd vdd 0 {vdd}
Vvss vss 0 0
Vref ref_src 0 {vref}
Rref ref_src vref 10
Xdivider vref vcm vrp vrn vss vcm_divider

* controller bits of the 240-unit weight: up at 100 ns, released at 500 ns, down at 900 ns
Vup up_src 0 PWL(0 0 100n 0 100.5n {vdd} 500n {vdd} 500.5n 0)
Vdn dn_src 0 PWL(0 0 900n 0 900.5n {vdd})
Rup up_src up 1k
Rdn dn_src dn 1k
Rlow vss low 1k

* the P-side switch under test has its own sense sources
Vsense_ref vref vref_b0 0
Vsense_vcm vcm vcm_b0 0
Vsense_gnd vss vss_b0 0
Xp0 bp0 up dn low vref_b0 vcm_b0 vdd vss_b0 dac_switch
Xn0 bn0 dn up low vref vcm vdd vss dac_switch

* every other weight parked at VCM through its own switch, the dummies on VCM
Xp1 bp1 low low low vref vcm vdd vss dac_switch
Xp2 bp2 low low low vref vcm vdd vss dac_switch
Xp3 bp3 low low low vref vcm vdd vss dac_switch
Xp4 bp4 low low low vref vcm vdd vss dac_switch
Xp5 bp5 low low low vref vcm vdd vss dac_switch
Xp6 bp6 low low low vref vcm vdd vss dac_switch
Xp7 bp7 low low low vref vcm vdd vss dac_switch
Xp8 bp8 low low low vref vcm vdd vss dac_switch
Xp9 bp9 low low low vref vcm vdd vss dac_switch
Xn1 bn1 low low low vref vcm vdd vss dac_switch
Xn2 bn2 low low low vref vcm vdd vss dac_switch
Xn3 bn3 low low low vref vcm vdd vss dac_switch
Xn4 bn4 low low low vref vcm vdd vss dac_switch
Xn5 bn5 low low low vref vcm vdd vss dac_switch
Xn6 bn6 low low low vref vcm vdd vss dac_switch
Xn7 bn7 low low low vref vcm vdd vss dac_switch
Xn8 bn8 low low low vref vcm vdd vss dac_switch
Xn9 bn9 low low low vref vcm vdd vss dac_switch
Xarrayp topp bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 vcm dac_array
Xarrayn topn bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 vcm dac_array

* floating top plates: comparator input estimate and a bias leak far slower than the run
Ccomparatorp topp 0 10f
Ccomparatorn topn 0 10f
Vbias bias 0 {vcm_in}
Rbiasp bias topp 1T
Rbiasn bias topn 1T

.tran 0.1n 1300n
.control
set num_threads=1
save v(topp) v(topn) v(bp0) v(vcm) i(vsense_ref) i(vsense_vcm) i(vsense_gnd)
run

* final differential top-plate values at the end of each step
let top = v(topp) - v(topn)
meas tran top_up find top at=490n
meas tran top_mid find top at=890n
meas tran top_dn find top at=1290n

* 0.1 LSB differential is a tenth of VREF/512
let band = 0.1 * 1.0 / 512
let err_up = abs(top - top_up) - band
let err_mid = abs(top - top_mid) - band
let err_dn = abs(top - top_dn) - band
meas tran t_up when err_up=0 fall=last from=100n to=490n
meas tran t_mid when err_mid=0 fall=last from=500n to=890n
meas tran t_dn when err_dn=0 fall=last from=900n to=1290n
let settle_up_ns = (t_up - 100.25n) * 1e9
let settle_mid_ns = (t_mid - 500.25n) * 1e9
let settle_dn_ns = (t_dn - 900.25n) * 1e9
let settle_ns = max(settle_up_ns, max(settle_mid_ns, settle_dn_ns))
let top_step_mv = (top_up - top_mid) * 1000
print settle_up_ns settle_mid_ns settle_dn_ns settle_ns top_step_mv

* common-mode disturbance of VCM during the steps
meas tran vcm_before find v(vcm) at=95n
meas tran vcm_max max v(vcm) from=95n to=1290n
meas tran vcm_min min v(vcm) from=95n to=1290n
let vcm_step_mv = max(vcm_max - vcm_before, vcm_before - vcm_min) * 1000
print vcm_step_mv

* shoot-through: current that flows through two of the switch's supplies at once
let i_ref = abs(i(vsense_ref))
let i_vcm = abs(i(vsense_vcm))
let i_gnd = abs(i(vsense_gnd))
let both_ref_vcm = (i_ref + i_vcm - abs(i_ref - i_vcm)) / 2
let both_gnd_vcm = (i_gnd + i_vcm - abs(i_gnd - i_vcm)) / 2
meas tran q_ref_vcm integ both_ref_vcm from=90n to=700n
meas tran q_gnd_vcm integ both_gnd_vcm from=890n to=1000n
let shoot_fc = (q_ref_vcm + q_gnd_vcm) * 1e15
print shoot_fc
.endc
.end
