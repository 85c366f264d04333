* comparator kick on floating top plates

* supplies and the trim taps, fed as the divider feeds them
vdd vdd 0 {vdd}
vss vss 0 0
vtrp trp_src 0 {0.6*vref + vref/80}
vtrn trn_src 0 {0.6*vref - vref/80}
rtrp trp_src trp 500k
rtrn trn_src trn 500k
ctrp trp 0 2p
ctrn trn 0 2p

* top plates held through 1 Mohm on the arrays, bottom plates on VCM
vcm vcm 0 0.5
vinp inp_src 0 {vcm_in + 0.5m}
vinn inn_src 0 {vcm_in - 0.5m}
rinp inp_src inp 1meg
rinn inn_src inn 1meg
xarp inp vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm dac_array
xarn inn vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm dac_array

* clock buffer, rising at 40 ns and falling at 290 ns
.subckt bench_inv a y vdd vss
xn y a vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xp y a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
.ends
vclk ckin 0 pulse(0 {vdd} 40n 100p 100p 250n 500n)
xb1 ckin ckb vdd vss bench_inv
xb2 ckb ck vdd vss bench_inv

xdut inp inn ck vss vss vss vss vss vss trp trn dec done vdd vss comparator
cdec dec 0 10f
cdone done 0 10f

* two more cells with INP on an AC source: one held in reset, one held evaluating
vcin cin 0 dc {vcm_in} ac 1
vcref cref 0 dc {vcm_in}
vcinb cinb 0 dc {vcm_in} ac 1
xcr cin cref vss vss vss vss vss vss vss trp trn decr doner vdd vss comparator
xce cinb cref vdd vss vss vss vss vss vss trp trn dece donee vdd vss comparator

.control
set num_threads=1

* input capacitance at 0.6 V, in reset and evaluating
ac lin 1 1meg 1meg
let cin_reset_ff = abs(imag(i(vcin))) / (2 * pi * 1e6) * 1e15
let cin_eval_ff = abs(imag(i(vcinb))) / (2 * pi * 1e6) * 1e15
echo "cin_reset_ff = $&cin_reset_ff"
echo "cin_eval_ff = $&cin_eval_ff"

* kick: common-mode step of the top plates across each clock edge, after the decision
save v(inp) v(inn) v(ck) v(done)
tran 0.1n 600n
let cm = (v(inp) + v(inn)) / 2
meas tran cm_before_rise find cm at=39n
meas tran cm_after_rise find cm at=80n
meas tran cm_before_fall find cm at=289n
meas tran cm_after_fall find cm at=330n
meas tran cm_pk_min min cm from=39n to=80n
meas tran cm_pk_max max cm from=39n to=80n
let kick_rise_mv = (cm_after_rise - cm_before_rise) * 1000
let kick_fall_mv = (cm_after_fall - cm_before_fall) * 1000
let kick_peak_mv = max(abs(cm_pk_min - cm_before_rise), abs(cm_pk_max - cm_before_rise)) * 1000
let kick_mv = max(abs(kick_rise_mv), abs(kick_fall_mv))
echo "kick_rise_mv = $&kick_rise_mv"
echo "kick_fall_mv = $&kick_fall_mv"
echo "kick_peak_mv = $&kick_peak_mv"
echo "kick_mv = $&kick_mv"
.endc
.end
