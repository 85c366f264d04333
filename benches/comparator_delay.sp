* comparator decision time against input

.param lsb={vref/512}
.param tcyc=500n tstart=100n

* supplies and the trim taps, fed as the divider feeds them
vdd vdd 0 {vdd}
vss vss 0 0
vtrp trp_src 0 {0.6*vref + vref/80}
vtrn trn_src 0 {0.6*vref - vref/80}
rtrp trp_src trp 500k
rtrn trn_src trn 500k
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

* inputs: a first cycle to settle the tail and trim nodes, then one step per cycle from 0.25 LSB
* doubling to 512 LSB, each set 300 ns before its decision
.param t0={tstart - 200n + tcyc}
vinp inp_src 0 pwl(0 {vcm_in+0.25*lsb}
+ {t0+1*tcyc} {vcm_in+0.25*lsb} {t0+1*tcyc+1n} {vcm_in+0.5*lsb}
+ {t0+2*tcyc} {vcm_in+0.5*lsb} {t0+2*tcyc+1n} {vcm_in+1*lsb}
+ {t0+3*tcyc} {vcm_in+1*lsb} {t0+3*tcyc+1n} {vcm_in+2*lsb}
+ {t0+4*tcyc} {vcm_in+2*lsb} {t0+4*tcyc+1n} {vcm_in+4*lsb}
+ {t0+5*tcyc} {vcm_in+4*lsb} {t0+5*tcyc+1n} {vcm_in+8*lsb}
+ {t0+6*tcyc} {vcm_in+8*lsb} {t0+6*tcyc+1n} {vcm_in+16*lsb}
+ {t0+7*tcyc} {vcm_in+16*lsb} {t0+7*tcyc+1n} {vcm_in+32*lsb}
+ {t0+8*tcyc} {vcm_in+32*lsb} {t0+8*tcyc+1n} {vcm_in+64*lsb}
+ {t0+9*tcyc} {vcm_in+64*lsb} {t0+9*tcyc+1n} {vcm_in+128*lsb}
+ {t0+10*tcyc} {vcm_in+128*lsb} {t0+10*tcyc+1n} {vcm_in+256*lsb}
+ {t0+11*tcyc} {vcm_in+256*lsb} {t0+11*tcyc+1n} {vcm_in+512*lsb})
vinn inn_src 0 pwl(0 {vcm_in-0.25*lsb}
+ {t0+1*tcyc} {vcm_in-0.25*lsb} {t0+1*tcyc+1n} {vcm_in-0.5*lsb}
+ {t0+2*tcyc} {vcm_in-0.5*lsb} {t0+2*tcyc+1n} {vcm_in-1*lsb}
+ {t0+3*tcyc} {vcm_in-1*lsb} {t0+3*tcyc+1n} {vcm_in-2*lsb}
+ {t0+4*tcyc} {vcm_in-2*lsb} {t0+4*tcyc+1n} {vcm_in-4*lsb}
+ {t0+5*tcyc} {vcm_in-4*lsb} {t0+5*tcyc+1n} {vcm_in-8*lsb}
+ {t0+6*tcyc} {vcm_in-8*lsb} {t0+6*tcyc+1n} {vcm_in-16*lsb}
+ {t0+7*tcyc} {vcm_in-16*lsb} {t0+7*tcyc+1n} {vcm_in-32*lsb}
+ {t0+8*tcyc} {vcm_in-32*lsb} {t0+8*tcyc+1n} {vcm_in-64*lsb}
+ {t0+9*tcyc} {vcm_in-64*lsb} {t0+9*tcyc+1n} {vcm_in-128*lsb}
+ {t0+10*tcyc} {vcm_in-128*lsb} {t0+10*tcyc+1n} {vcm_in-256*lsb}
+ {t0+11*tcyc} {vcm_in-256*lsb} {t0+11*tcyc+1n} {vcm_in-512*lsb})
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
tran 0.5n 6.6u
let vh = v(vdd)[0]/2
let delay = vector(12)
let k = 0
while k < 12
  let kk = k + 2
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
* print each delay and each octave step, then their spread up to Vtop
let v = delay[0]
echo "delay_0p25lsb_ns = $&v"
let v = delay[1]
echo "delay_0p5lsb_ns = $&v"
let v = delay[2]
echo "delay_1lsb_ns = $&v"
let v = delay[3]
echo "delay_2lsb_ns = $&v"
let v = delay[4]
echo "delay_4lsb_ns = $&v"
let v = delay[5]
echo "delay_8lsb_ns = $&v"
let v = delay[6]
echo "delay_16lsb_ns = $&v"
let v = delay[7]
echo "delay_32lsb_ns = $&v"
let v = delay[8]
echo "delay_64lsb_ns = $&v"
let v = delay[9]
echo "delay_128lsb_ns = $&v"
let v = delay[10]
echo "delay_256lsb_ns = $&v"
let v = delay[11]
echo "delay_512lsb_ns = $&v"
let steps = delay[0,10] - delay[1,11]
let v = steps[0]
echo "step_0p25to0p5lsb_ns = $&v"
let v = steps[1]
echo "step_0p5to1lsb_ns = $&v"
let v = steps[2]
echo "step_1to2lsb_ns = $&v"
let v = steps[3]
echo "step_2to4lsb_ns = $&v"
let v = steps[4]
echo "step_4to8lsb_ns = $&v"
let v = steps[5]
echo "step_8to16lsb_ns = $&v"
let v = steps[6]
echo "step_16to32lsb_ns = $&v"
let v = steps[7]
echo "step_32to64lsb_ns = $&v"
let v = steps[8]
echo "step_64to128lsb_ns = $&v"
let v = steps[9]
echo "step_128to256lsb_ns = $&v"
let v = steps[10]
echo "step_256to512lsb_ns = $&v"
let inrange = steps[0,6]
let octave_step_ns = (delay[0] - delay[7]) / 7
let octave_step_min_ns = vecmin(inrange)
let octave_step_max_ns = vecmax(inrange)
let octave_step_spread = (octave_step_max_ns - octave_step_min_ns) / octave_step_ns
echo "octave_step_ns = $&octave_step_ns"
echo "octave_step_min_ns = $&octave_step_min_ns"
echo "octave_step_max_ns = $&octave_step_max_ns"
echo "octave_step_spread = $&octave_step_spread"
* a residue above Vtop must decide no later than one at Vtop
let above = delay[8,11]
let late_above_vtop_ns = vecmax(above) - delay[7]
echo "late_above_vtop_ns = $&late_above_vtop_ns"
.endc
.end
