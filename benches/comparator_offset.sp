* comparator untrimmed offset at code 0

* supplies and the trim taps, fed as the divider feeds them
vdd vdd 0 {vdd}
vss vss 0 0
vtrp trp_src 0 {0.6*vref + vref/80}
vtrn trn_src 0 {0.6*vref - vref/80}
rtrp trp_src trp 500k
rtrn trn_src trn 500k
ctrp trp 0 2p
ctrn trn 0 2p

* clock buffer, one decision at 5 ns
.subckt bench_inv a y vdd vss
xn y a vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xp y a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
.ends
vclk ckin 0 pulse(0 {vdd} 5n 100p 100p 200n 400n)
xb1 ckin ckb vdd vss bench_inv
xb2 ckb ck vdd vss bench_inv

* differential input on the DAC top plates, altered by the search
vinp inp_src 0 dc {vcm_in}
vinn inn_src 0 dc {vcm_in}
rinp inp_src inp 2k
rinn inn_src inn 2k
cinp inp 0 1.1p
cinn inn 0 1.1p

xdut inp inn ck vss vss vss vss vss vss trp trn dec done vdd vss comparator
cdec dec 0 10f
cdone done 0 10f

.control
set num_threads=1
save v(dec) v(vdd)
op
let vs0 = v(vdd)
set vstr = "$&vs0"
setplot const
let vh = $vstr / 2
let vc = @vinp[dc]

* bisect the input at which DEC flips, 48 mV span, 15 steps
let lo = -0.024
let hi = 0.024
let k = 0
while k < 15
  let mid = (lo + hi) / 2
  let vp = vc + mid / 2
  let vn = vc - mid / 2
  alter vinp dc = $&vp
  alter vinn dc = $&vn
  tran 0.2n 60n 0 0.05n
  * a step that stalls ends the run early; repeat it with a finer step
  let tend = time[length(time) - 1]
  if tend < 59n
    echo "tran stopped at $&tend s, repeated with a 10 ps step"
    destroy all
    tran 0.01n 60n 0 0.01n
  end
  let dl = v(dec)[length(v(dec)) - 1]
  set dstr = "$&dl"
  destroy all
  setplot const
  let dlast = $dstr
  if dlast > vh
    let hi = mid
  else
    let lo = mid
  end
  let k = k + 1
end
let offset_mv = (lo + hi) / 2 * 1000
echo "offset_mv = $&offset_mv"
.endc
.end
