* comparator input-referred noise from .noise

* ngspice devices are silent in transient, so the noise is estimated. The first stage is
* linearised at its integrating operating point (tail on, drains held at vdrain), its
* input-referred density comes from .noise, and a boxcar of the measured integration time
* weights it: rms^2 = integral of S(f) sinc^2(pi f T) df, which is S/(2T) for white noise.
* T is taken from a transient of the real cell: CK rising to the FN/FP mean at VDD/2.

.param lsb={vref/512}
.param vdrain={0.75*vdd}

vdd vdd 0 {vdd}
vss vss 0 0

* transient part: the cell itself at a 1 LSB input
vtrp trp_src 0 {0.6*vref + vref/32}
vtrn trn_src 0 {0.6*vref - vref/32}
rtrp trp_src trp 20k
rtrn trn_src trn 20k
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

* linearised first stage: same devices as the cell's input pair, trim units and tail
vcm cm 0 {vcm_in}
vdiff vd 0 dc 0 ac 1
ep lp cm vd 0 0.5
en ln cm vd 0 -0.5
xm1 dp lp ts vss sg13_lv_nmos w=62u l=0.5u ng=20
xm2 dn ln ts vss sg13_lv_nmos w=62u l=0.5u ng=20
xa1 dp trp ts vss sg13_lv_nmos w=0.4u l=0.5u m=32
xa2 dp trn ts vss sg13_lv_nmos w=0.4u l=0.5u m=32
xa3 dn trp ts vss sg13_lv_nmos w=0.4u l=0.5u m=32
xa4 dn trn ts vss sg13_lv_nmos w=0.4u l=0.5u m=32
xt ts vdd vss vss sg13_lv_nmos w=8u l=0.13u ng=2
* drains held at vdrain; the differential drain current is the output
vhp dp_h dp 0
vhn dn_h dn 0
vdp vdrain_n 0 {vdrain}
rdp1 vdrain_n dp_h 1e-3
rdn1 vdrain_n dn_h 1e-3
hout out 0 vhp 1k
hout2 outn 0 vhn 1k

.control
set num_threads=1
noise v(out, outn) vdiff dec 20 1e3 1e12
save v(ck) v(xdut.fn) v(xdut.fp) v(vdd)
tran 0.02n 20n
let vh = v(vdd)[0] / 2
let fm = (v(xdut.fn) + v(xdut.fp)) / 2
let tint = -1
meas tran tint trig v(ck) val=$&vh rise=1 targ fm val=$&vh fall=1
set tstr = "$&tint"
setplot noise1
let f = frequency
let tw = $tstr
let s = inoise_spectrum^2
let arg = pi * f * tw
let w = (sin(arg) / arg)^2
* integrate over log frequency: sum of s*w*f*ln(10)/20
let y = s * w * f
let var = mean(y) * length(y) * ln(10) / 20
let noise_mv = sqrt(var) * 1000
let s_white = s[length(s) - 81]
let noise_white_mv = sqrt(s_white / (2 * tw)) * 1000
let integration_time_ns = tw * 1e9
let fq = f[length(f) - 81]
echo "white density taken at $&fq Hz"
if tw <= 0
  echo "integration time not found"
end
echo "integration_time_ns = $&integration_time_ns"
echo "noise_white_mv = $&noise_white_mv"
echo "noise_mv = $&noise_mv"
.endc
.end
