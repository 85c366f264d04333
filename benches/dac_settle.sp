dac_switch settling on both sides of the array

* supplies, reference and common mode
Vvdd vdd 0 {vdd}
Vvss vss 0 0
Vref ref_src 0 {vref}
Rref ref_src vref 10
Xdivider vref vcm vrp vrn vtp vtn vss vcm_divider

* controller bits, 0.5 ns edges as from the d_cosim bridges
* 240 units: up at 100 ns, released at 500 ns, down at 900 ns
* 128 units: up at 1300 ns; 1 unit: up at 1700 ns
Vup0 up0 0 PWL(0 0 100n 0 100.5n {vdd} 500n {vdd} 500.5n 0)
Vdn0 dn0 0 PWL(0 0 900n 0 900.5n {vdd})
Vup1 up1 0 PWL(0 0 1300n 0 1300.5n {vdd})
Vup9 up9 0 PWL(0 0 1700n 0 1700.5n {vdd})

* the P-side 240-unit switch has its own sense sources
Vsense_ref vref vref_b0 0
Vsense_vcm vcm vcm_b0 0
Vsense_gnd vss vss_b0 0
Xp0 bp0 up0 dn0 vss vref_b0 vcm_b0 vdd vss_b0 dac_switch
Xn0 bn0 dn0 up0 vss vref vcm vdd vss dac_switch
Xp1 bp1 up1 vss vss vref vcm vdd vss dac_switch
Xn1 bn1 vss up1 vss vref vcm vdd vss dac_switch
Xp9 bp9 up9 vss vss vref vcm vdd vss dac_switch
Xn9 bn9 vss up9 vss vref vcm vdd vss dac_switch

* every other weight parked at VCM through its own switch, the dummies on VCM
Xp2 bp2 vss vss vss vref vcm vdd vss dac_switch
Xp3 bp3 vss vss vss vref vcm vdd vss dac_switch
Xp4 bp4 vss vss vss vref vcm vdd vss dac_switch
Xp5 bp5 vss vss vss vref vcm vdd vss dac_switch
Xp6 bp6 vss vss vss vref vcm vdd vss dac_switch
Xp7 bp7 vss vss vss vref vcm vdd vss dac_switch
Xp8 bp8 vss vss vss vref vcm vdd vss dac_switch
Xn2 bn2 vss vss vss vref vcm vdd vss dac_switch
Xn3 bn3 vss vss vss vref vcm vdd vss dac_switch
Xn4 bn4 vss vss vss vref vcm vdd vss dac_switch
Xn5 bn5 vss vss vss vref vcm vdd vss dac_switch
Xn6 bn6 vss vss vss vref vcm vdd vss dac_switch
Xn7 bn7 vss vss vss vref vcm vdd vss dac_switch
Xn8 bn8 vss vss vss vref vcm vdd vss dac_switch
Xarrayp topp bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 vcm dac_array
Xarrayn topn bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 vcm dac_array

* floating top plates: comparator input estimate and the sample switches' off leakage, far slower than the run
Ccomparatorp topp 0 10f
Ccomparatorn topn 0 10f
Vbias bias 0 {vcm_in}
Rbiasp bias topp 1T
Rbiasn bias topn 1T

.tran 0.1n 2100n
.control
set num_threads=1
save v(topp) v(topn) v(bp0) v(vcm) i(vsense_ref) i(vsense_vcm) i(vsense_gnd)
run

* differential top-plate value at the end of each step
let top = v(topp) - v(topn)
meas tran top_up find top at=490n
meas tran top_mid find top at=890n
meas tran top_dn find top at=1290n
meas tran top_w1 find top at=1690n
meas tran top_w9 find top at=2090n

* last exit from a band of 0.1 LSB (VREF of 1.0 V over 512) on the differential top plate
let band = 0.1 * 1.0 / 512
let err_up = abs(top - top_up) - band
let err_mid = abs(top - top_mid) - band
let err_dn = abs(top - top_dn) - band
let err_w1 = abs(top - top_w1) - band
let err_w9 = abs(top - top_w9) - band
meas tran t_up when err_up=0 fall=last from=100n to=490n
meas tran t_mid when err_mid=0 fall=last from=500n to=890n
meas tran t_dn when err_dn=0 fall=last from=900n to=1290n
meas tran t_w1 when err_w1=0 fall=last from=1300n to=1690n
meas tran t_w9 when err_w9=0 fall=last from=1700n to=2090n
let settle_up_ns = (t_up - 100.25n) * 1e9
let settle_mid_ns = (t_mid - 500.25n) * 1e9
let settle_dn_ns = (t_dn - 900.25n) * 1e9
let settle_w1_ns = (t_w1 - 1300.25n) * 1e9
let settle_w9_ns = (t_w9 - 1700.25n) * 1e9
* the release to VCM is left out of settle_ns: plates return to VCM only at reset, within 1.5 us of tracking
let settle_ns = max(settle_up_ns, max(settle_dn_ns, max(settle_w1_ns, settle_w9_ns)))
let top_step_mv = (top_up - top_mid) * 1000
let top_w9_step_mv = (top_w9 - top_w1) * 1000
print settle_up_ns settle_mid_ns settle_dn_ns settle_w1_ns settle_w9_ns settle_ns top_step_mv top_w9_step_mv

* VCM: peak movement in each conversion step, and over the release to VCM
meas tran vcm_before find v(vcm) at=95n
meas tran vcm_up_max max v(vcm) from=95n to=490n
meas tran vcm_up_min min v(vcm) from=95n to=490n
meas tran vcm_dn_max max v(vcm) from=895n to=1290n
meas tran vcm_dn_min min v(vcm) from=895n to=1290n
meas tran vcm_w1_max max v(vcm) from=1295n to=2090n
meas tran vcm_w1_min min v(vcm) from=1295n to=2090n
meas tran vcm_release_max max v(vcm) from=495n to=890n
meas tran vcm_release_min min v(vcm) from=495n to=890n
meas tran vcm_after find v(vcm) at=490n
let vcm_up_mv = max(vcm_up_max - vcm_before, vcm_before - vcm_up_min) * 1000
let vcm_dn_mv = max(vcm_dn_max - vcm_before, vcm_before - vcm_dn_min) * 1000
let vcm_small_mv = max(vcm_w1_max - vcm_before, vcm_before - vcm_w1_min) * 1000
let vcm_step_mv = max(vcm_up_mv, max(vcm_dn_mv, vcm_small_mv))
let vcm_release_mv = max(vcm_release_max - vcm_before, vcm_before - vcm_release_min) * 1000
let vcm_shift_mv = abs(vcm_after - vcm_before) * 1000
print vcm_up_mv vcm_dn_mv vcm_small_mv vcm_step_mv vcm_release_mv vcm_shift_mv

* read the same steps from VCM just before each one, without what is left of the release
meas tran vcm_before_dn find v(vcm) at=895n
meas tran vcm_before_w1 find v(vcm) at=1295n
let vcm_dn_local_mv = max(vcm_dn_max - vcm_before_dn, vcm_before_dn - vcm_dn_min) * 1000
let vcm_small_local_mv = max(vcm_w1_max - vcm_before_w1, vcm_before_w1 - vcm_w1_min) * 1000
let vcm_step_local_mv = max(vcm_up_mv, max(vcm_dn_local_mv, vcm_small_local_mv))
print vcm_dn_local_mv vcm_small_local_mv vcm_step_local_mv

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
