* comparator decision time against input

.param lsb={vref/512}
.param tcyc=500n tstart=100n

* supplies and trim references
vdd vdd 0 {vdd}
vss vss 0 0
vtrp trp_src 0 {0.6*vref + vref/32}
vtrn trn_src 0 {0.6*vref - vref/32}
rtrp trp_src trp 20k
rtrn trn_src trn 20k
ctrp trp 0 2p
ctrn trn 0 2p

* clock buffer
.subckt bench_inv a y vdd vss
xn y a vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xp y a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
.ends
vclk ckin 0 pulse(0 {vdd} {tstart} 100p 100p {tcyc/2} {tcyc})
xb1 ckin ckb vdd vss bench_inv
xb2 ckb ck vdd vss bench_inv

* inputs: one step per cycle, 0.25 LSB doubling to 512 LSB, set 200 ns before each decision
.param t0={tstart - 200n}
vinp inp_src 0 pwl(0 {vcm_in+0.125*lsb}
+ {t0+1*tcyc} {vcm_in+0.125*lsb} {t0+1*tcyc+1n} {vcm_in+0.25*lsb}
+ {t0+2*tcyc} {vcm_in+0.25*lsb} {t0+2*tcyc+1n} {vcm_in+0.5*lsb}
+ {t0+3*tcyc} {vcm_in+0.5*lsb} {t0+3*tcyc+1n} {vcm_in+1*lsb}
+ {t0+4*tcyc} {vcm_in+1*lsb} {t0+4*tcyc+1n} {vcm_in+2*lsb}
+ {t0+5*tcyc} {vcm_in+2*lsb} {t0+5*tcyc+1n} {vcm_in+4*lsb}
+ {t0+6*tcyc} {vcm_in+4*lsb} {t0+6*tcyc+1n} {vcm_in+8*lsb}
+ {t0+7*tcyc} {vcm_in+8*lsb} {t0+7*tcyc+1n} {vcm_in+16*lsb}
+ {t0+8*tcyc} {vcm_in+16*lsb} {t0+8*tcyc+1n} {vcm_in+32*lsb}
+ {t0+9*tcyc} {vcm_in+32*lsb} {t0+9*tcyc+1n} {vcm_in+64*lsb}
+ {t0+10*tcyc} {vcm_in+64*lsb} {t0+10*tcyc+1n} {vcm_in+128*lsb}
+ {t0+11*tcyc} {vcm_in+128*lsb} {t0+11*tcyc+1n} {vcm_in+256*lsb})
vinn inn_src 0 pwl(0 {vcm_in-0.125*lsb}
+ {t0+1*tcyc} {vcm_in-0.125*lsb} {t0+1*tcyc+1n} {vcm_in-0.25*lsb}
+ {t0+2*tcyc} {vcm_in-0.25*lsb} {t0+2*tcyc+1n} {vcm_in-0.5*lsb}
+ {t0+3*tcyc} {vcm_in-0.5*lsb} {t0+3*tcyc+1n} {vcm_in-1*lsb}
+ {t0+4*tcyc} {vcm_in-1*lsb} {t0+4*tcyc+1n} {vcm_in-2*lsb}
+ {t0+5*tcyc} {vcm_in-2*lsb} {t0+5*tcyc+1n} {vcm_in-4*lsb}
+ {t0+6*tcyc} {vcm_in-4*lsb} {t0+6*tcyc+1n} {vcm_in-8*lsb}
+ {t0+7*tcyc} {vcm_in-8*lsb} {t0+7*tcyc+1n} {vcm_in-16*lsb}
+ {t0+8*tcyc} {vcm_in-16*lsb} {t0+8*tcyc+1n} {vcm_in-32*lsb}
+ {t0+9*tcyc} {vcm_in-32*lsb} {t0+9*tcyc+1n} {vcm_in-64*lsb}
+ {t0+10*tcyc} {vcm_in-64*lsb} {t0+10*tcyc+1n} {vcm_in-128*lsb}
+ {t0+11*tcyc} {vcm_in-128*lsb} {t0+11*tcyc+1n} {vcm_in-256*lsb})
rinp inp_src inp 2k
rinn inn_src inn 2k
* DAC top plates
cinp inp 0 1.1p
cinn inn 0 1.1p

* comparator under test, trim at code 0
xdut inp inn ck vss vss vss vss vss vss trp trn dec done vdd vss comparator
* DEC and DONE loads: controller input and TDC line input (estimated)
cdec dec 0 10f
cdone done 0 10f

.control
set num_threads=1
save v(ck) v(done) v(dec) v(inp) v(inn) v(vdd) i(vdd)
tran 0.5n 6.1u
let vh = v(vdd)[0]/2
let delay = vector(12)
let k = 0
while k < 12
  let kk = k + 1
  let dt = -1
  meas tran dt trig v(ck) val=$&vh rise=$&kk targ v(done) val=$&vh rise=$&kk
  let delay[k] = dt * 1e9
  let k = k + 1
end
let bad = 0
let k = 0
while k < 12
  if delay[k] <= 0
    let bad = bad + 1
  end
  let k = k + 1
end
if bad > 0
  echo "missing decisions: $&bad"
end
* print each delay, then the octave steps from 0.25 to 32 LSB and the 32 to 64 LSB octave
let d = delay[0]
echo "delay_0p25lsb_ns = $&d"
let d = delay[1]
echo "delay_0p5lsb_ns = $&d"
let d = delay[2]
echo "delay_1lsb_ns = $&d"
let d = delay[3]
echo "delay_2lsb_ns = $&d"
let d = delay[4]
echo "delay_4lsb_ns = $&d"
let d = delay[5]
echo "delay_8lsb_ns = $&d"
let d = delay[6]
echo "delay_16lsb_ns = $&d"
let d = delay[7]
echo "delay_32lsb_ns = $&d"
let d = delay[8]
echo "delay_64lsb_ns = $&d"
let d = delay[9]
echo "delay_128lsb_ns = $&d"
let d = delay[10]
echo "delay_256lsb_ns = $&d"
let d = delay[11]
echo "delay_512lsb_ns = $&d"
let steps = delay[0,6] - delay[1,7]
let octave_step_ns = (delay[0] - delay[7]) / 7
let octave_step_min_ns = vecmin(steps)
let octave_step_max_ns = vecmax(steps)
let octave_step_32to64_ns = delay[7] - delay[8]
echo "octave_step_ns = $&octave_step_ns"
echo "octave_step_min_ns = $&octave_step_min_ns"
echo "octave_step_max_ns = $&octave_step_max_ns"
echo "octave_step_32to64_ns = $&octave_step_32to64_ns"
.endc
.end
