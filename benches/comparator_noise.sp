* comparator input-referred noise from .noise

* ngspice devices are silent in transient, so the noise is estimated for each stage. Each stage is
* linearised at the middle of its own integration window, with its bias levels taken from a
* transient of the real cell, its input-referred density comes from .noise, and a boxcar of the
* window weights it: rms^2 = integral of S(f) sinc^2(pi f T) df, which is S/(2T) for white noise.
* The first stage integrates from CK rising to the moment the second stage fires, taken as the
* minimum of the latch outputs' common mode once the latch supply is up: there the second-stage
* input devices, weakened by the falling FN and FP, stop holding both outputs down. At a 1 LSB
* input that moment follows the common mode of FN and FP alone, so T does not change with the
* offset as the peak of FP-FN did.
* The latch integrates its input devices' current from the moment its supply LT is up to the firing
* moment and then regenerates with a time constant tau, for several ns at 1 LSB, while FP-FN keeps
* growing. What enters the latch at time t is weighted by 1 up to the firing moment and by
* exp(-(t - tf)/tau) after it. The latch density at FN-FP is weighted by the boxcar of equal noise,
* (integral of w)^2 / (integral of w^2), and referred to the input through the first stage's gain
* under the same weight, both taken from transients at +1 and -1 LSB. The total is the
* root-sum-square of the two stages.

.param lsb={vref/512}

vdd vdd 0 {vdd}
vss vss 0 0

* transient part: the cell itself at a 1 LSB input
vtrp trp_src 0 {0.6*vref + vref/80}
vtrn trn_src 0 {0.6*vref - vref/80}
rtrp trp_src trp 500k
rtrn trn_src trn 500k
ctrp trp 0 2p
ctrn trn 0 2p
.subckt bench_inv a y vdd vss
xn y a vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xp y a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
.ends
vclk ckin 0 pulse(0 {vdd} 5n 100p 100p 200n 400n)
xb1 ckin ckb vdd vss bench_inv
xb2 ckb ck vdd vss bench_inv
vinp inp_src 0 {vcm_in + lsb/2}
vinn inn_src 0 {vcm_in - lsb/2}
rinp inp_src inp 2k
rinn inn_src inn 2k
cinp inp 0 1.1p
cinn inn 0 1.1p
xdut inp inn ck vss vss vss vss vss vss trp trn dec done vdd vss comparator
cdec dec 0 10f
cdone done 0 10f

* linearised first stage: the cell's pair quarters, its trim units at code 0 (32 units on
* each tap a side) and its tail switch into the tail capacitor's level
vcm cm 0 {vcm_in}
vdiff vd 0 dc 0 ac 1
ep lp cm vd 0 0.5
en ln cm vd 0 -0.5
xm1 dp lp ts vss sg13_lv_nmos w=15u l=1u ng=3
xm2 dp lp ts vss sg13_lv_nmos w=15u l=1u ng=3
xm3 dn ln ts vss sg13_lv_nmos w=15u l=1u ng=3
xm4 dn ln ts vss sg13_lv_nmos w=15u l=1u ng=3
xa1 dp trp_n ts vss sg13_lv_nmos w=16u l=2u ng=32
xa2 dp trn_n ts vss sg13_lv_nmos w=16u l=2u ng=32
xa3 dn trp_n ts vss sg13_lv_nmos w=16u l=2u ng=32
xa4 dn trn_n ts vss sg13_lv_nmos w=16u l=2u ng=32
vtpn trp_n 0 {0.6*vref + vref/80}
vtnn trn_n 0 {0.6*vref - vref/80}
xt ts vdd tc vss sg13_lv_nmos w=2u l=0.13u ng=1
vtc tc 0 0.1
* drains held at the mid-integration level; the differential drain current is the output
vhp dp_h dp 0
vhn dn_h dn 0
vdp vdrain 0 {vdd}
rdp1 vdrain dp_h 1e-3
rdn1 vdrain dn_h 1e-3
hout out 0 vhp 1k
hout2 outn 0 vhn 1k

* linearised latch: input devices on FN and FP, both cross-coupled pairs, LT and the outputs held
* at their mid-window levels; the differential output current is the output
vlg lg 0 {vcm_in}
vldiff vld 0 dc 0 ac 1
elp lgp lg vld 0 0.5
eln lgn lg vld 0 -0.5
vlt lt_l 0 {vdd}
vlo lo_l 0 {vdd/2}
vlop lo_l lop 0
vlon lo_l lon 0
xl68 lop lgp vss vss sg13_lv_nmos w=1.8u l=2.25u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u
xl69 lon lgn vss vss sg13_lv_nmos w=1.8u l=2.25u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u
xl66 lop lon_g vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xl67 lon lop_g vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xl64 lop lon_g lt_l vdd sg13_lv_pmos w=3u l=2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xl65 lon lop_g lt_l vdd sg13_lv_pmos w=3u l=2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* the cross-coupled gates see the held outputs
vlgp lo_l lop_g 0
vlgn lo_l lon_g 0
hlout lout 0 vlop 1k
hlout2 loutn 0 vlon 1k

.control
set num_threads=1

* integration windows and the mid-window operating points from the cell at +1 LSB
save v(ck) v(xdut.fn) v(xdut.fp) v(xdut.tc) v(xdut.outp) v(xdut.outn) v(xdut.lt) v(vdd)
tran 0.01n 30n
let vs = v(vdd)[0]
let vh = vs / 2
let vlt = 0.9 * vs
let fm = (v(xdut.fn) + v(xdut.fp)) / 2
let om = (v(xdut.outp) + v(xdut.outn)) / 2
let fd = v(xdut.fp) - v(xdut.fn)
meas tran t_ck when v(ck)=$&vh rise=1
meas tran t_lt when v(xdut.lt)=$&vlt rise=1
meas tran t_fire min_at om from=$&t_lt to=30n
let tw = t_fire - t_ck
let tmid = t_ck + tw / 2
meas tran tc_mid find v(xdut.tc) at=$&tmid
meas tran fm_mid find fm at=$&tmid
meas tran fm_fire find fm at=$&t_fire
let fire_drop_v = vs - fm_fire
let tl = t_fire - t_lt
let tlmid = t_lt + tl / 2
meas tran fm_latch find fm at=$&tlmid
meas tran om_latch find om at=$&tlmid
meas tran lt_latch find v(xdut.lt) at=$&tlmid
set twstr = "$&tw"
set tltstr = "$&t_lt"
set tfstr = "$&t_fire"
set tcstr = "$&tc_mid"
set fmstr = "$&fm_mid"
set fmlstr = "$&fm_latch"
set omlstr = "$&om_latch"
set ltlstr = "$&lt_latch"
echo "fire_drop_v = $&fire_drop_v"
if tl <= 0
  echo "latch window not found"
end

* the same decision at -1 LSB
let vp = @vinn[dc]
let vn = @vinp[dc]
set vpstr = "$&vp"
set vnstr = "$&vn"
alter vinp dc = $vpstr
alter vinn dc = $vnstr
tran 0.01n 30n
let fd = v(xdut.fp) - v(xdut.fn)
let od = v(xdut.outp) - v(xdut.outn)
meas tran t_small_minus when od=-5m fall=1 from=$tfstr
meas tran t_large_minus when od=-50m fall=1 from=$tfstr
alter vinp dc = $vnstr
alter vinn dc = $vpstr

* regeneration time constant of the latch from both decisions
setplot tran1
let od = v(xdut.outp) - v(xdut.outn)
meas tran t_small_plus when od=5m rise=1 from=$tfstr
meas tran t_large_plus when od=50m rise=1 from=$tfstr
let tau = (t_large_plus - t_small_plus + tran2.t_large_minus - tran2.t_small_minus) / 2 / ln(10)
set taustr = "$&tau"
let latch_tau_ns = tau * 1e9
echo "latch_tau_ns = $&latch_tau_ns"

* weight of what enters the latch at time t: 1 up to the firing moment, then exp(-(t - tf)/tau),
* since later entries are regenerated for less time; noise and signal share the weight
let tf = $tfstr
let w = (time le tf) + (time gt tf) * exp(-(time - tf) / tau * (time gt tf))
let fw = fd * w
let ww = w * w
meas tran w_sum integ w from=$tltstr to=30n
meas tran ww_sum integ ww from=$tltstr to=30n
meas tran fw_plus integ fw from=$tltstr to=30n
let latch_window = w_sum^2 / ww_sum
set lwstr = "$&latch_window"
set wsstr = "$&w_sum"
setplot tran2
let tau = $taustr
let tf = $tfstr
let w = (time le tf) + (time gt tf) * exp(-(time - tf) / tau * (time gt tf))
let fw = fd * w
meas tran fw_minus integ fw from=$tltstr to=30n

* the first stage's gain as the latch weights it
let first_stage_gain = (tran1.fw_plus - fw_minus) / $wsstr / ($vnstr - $vpstr) / 2
set gainstr = "$&first_stage_gain"
echo "first_stage_gain = $&first_stage_gain"

alter vtc dc = $tcstr
alter vdp dc = $fmstr
alter vlg dc = $fmlstr
alter vlo dc = $omlstr
alter vlt dc = $ltlstr
delete all

* input-referred density of the linearised first stage
noise v(out, outn) vdiff dec 20 1e3 1e12
setplot previous
let f = frequency
let tw = $twstr
let s = inoise_spectrum^2
let arg = pi * f * tw
let w = (sin(arg) / arg)^2
* integrate over log frequency: sum of s*w*f*ln(10)/20
let y = s * w * f
let var = mean(y) * length(y) * ln(10) / 20
let noise_first_mv = sqrt(var) * 1000
let s_white = s[length(s) - 81]
let noise_white_mv = sqrt(s_white / (2 * tw)) * 1000
let integration_ns = tw * 1e9
let fq = f[length(f) - 81]
echo "white density taken at $&fq Hz"
if tw <= 0
  echo "integration time not found"
end
echo "integration_ns = $&integration_ns"
echo "tail_level_v = $tcstr"
echo "noise_white_mv = $&noise_white_mv"
echo "noise_first_mv = $&noise_first_mv"
set firststr = "$&noise_first_mv"

* density of the linearised latch at FN-FP over its window, then at the input
noise v(lout, loutn) vldiff dec 20 1e3 1e12
setplot previous
let f = frequency
let tl = $lwstr
let s = inoise_spectrum^2
let arg = pi * f * tl
let w = (sin(arg) / arg)^2
let y = s * w * f
let var = mean(y) * length(y) * ln(10) / 20
let gain = $gainstr
let noise_latch_mv = sqrt(var) / gain * 1000
let latch_window_ns = tl * 1e9
let latch_node_mv = sqrt(var) * 1000
echo "latch_window_ns = $&latch_window_ns"
echo "latch_node_mv = $&latch_node_mv"
echo "noise_latch_mv = $&noise_latch_mv"

* root-sum-square of the two stages
let noise_first_mv = $firststr
let noise_mv = sqrt(noise_first_mv^2 + noise_latch_mv^2)
echo "noise_mv = $&noise_mv"
echo "cpu_s = `python3 $ROOT/benches/ngspice_cpu.py`"
.endc
.end
