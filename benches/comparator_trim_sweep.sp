* comparator trim transfer, offset at every code

.param lsb={vref/512}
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

* trim pins, altered by the search
vt0 t0s 0 dc 0
vt1 t1s 0 dc 0
vt2 t2s 0 dc 0
vt3 t3s 0 dc 0
vt4 t4s 0 dc 0
vt5 t5s 0 dc 0
rt0 t0s t0 1k
rt1 t1s t1 1k
rt2 t2s t2 1k
rt3 t3s t3 1k
rt4 t4s t4 1k
rt5 t5s t5 1k

xdut inp inn ck t0 t1 t2 t3 t4 t5 trp trn dec done vdd vss comparator
cdec dec 0 10f
cdone done 0 10f

.control
set num_threads=1
save v(dec) v(vdd)
op
let vs0 = v(vdd)
set vstr = "$&vs0"
* keep the sweep state in the const plot, which outlives each tran
setplot const
let vsup = $vstr
let vh = vsup / 2
let vc = @vinp[dc]

* thresholds at codes -32 to +31, thr[0] being code -32
let first = -32
let last = 31
let thr = vector(64)
let code = first
while code <= last
  let c = code
  if c < 0
    let c = c + 64
  end
  let b = 0
  while b < 6
    let bit = c - floor(c / 2) * 2
    let lvl = bit * vsup
    let c = floor(c / 2)
    alter vt$&b dc = $&lvl
    let b = b + 1
  end

  * bisect the input at which DEC flips, 32 mV span, 12 steps of 7.8 uV at the end
  let lo = -0.016
  let hi = 0.016
  let k = 0
  while k < 12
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
  let t = (lo + hi) / 2 * 1000
  let n = code - first
  let thr[n] = t
  echo "threshold at code $&code: $&t mV"
  let code = code + 1
end

* steps taken in the direction of the whole range, so that a fall is negative
let dir = 1
if thr[63] < thr[0]
  let dir = -1
end
let steps = vector(63)
let n = 0
while n < 63
  let steps[n] = dir * (thr[n + 1] - thr[n])
  let n = n + 1
end
let trim_step_mv = dir * (thr[63] - thr[0]) / 63
let trim_step_min_mv = vecmin(steps)
let trim_step_max_mv = vecmax(steps)
let trim_step_max_ratio = trim_step_max_mv / trim_step_mv
let offset_code0_mv = thr[32]
let trim_range_pos_mv = abs(thr[63] - thr[32])
let trim_range_neg_mv = abs(thr[0] - thr[32])
echo "offset_code0_mv = $&offset_code0_mv"
echo "trim_step_mv = $&trim_step_mv"
echo "trim_step_min_mv = $&trim_step_min_mv"
echo "trim_step_max_mv = $&trim_step_max_mv"
echo "trim_step_max_ratio = $&trim_step_max_ratio"
echo "trim_range_pos_mv = $&trim_range_pos_mv"
echo "trim_range_neg_mv = $&trim_range_neg_mv"
.endc
.end
