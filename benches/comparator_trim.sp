* comparator offset against trim code, and the trim search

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
* offset in series with INP, set by the end-of-range searches
vos inp_src inp_os dc 0
rinp inp_os inp 2k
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
* keep the search state in the const plot, which outlives each tran
setplot const
let vsup = $vstr
let vh = vsup / 2
let vc = @vinp[dc]

* thresholds at codes 0, +1, -1, +31 and -32
let codes = vector(5)
let codes[0] = 0
let codes[1] = 1
let codes[2] = -1
let codes[3] = 31
let codes[4] = -32
let thr = vector(5)
let n = 0
while n < 5
  let code = codes[n]
  echo "searching the threshold at code $&code"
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

  * bisect the input at which DEC flips, 32 mV span, 15 steps
  let lo = -0.016
  let hi = 0.016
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
  let t = (lo + hi) / 2 * 1000
  let thr[n] = t
  echo "threshold at code $&code: $&t mV"
  let n = n + 1
end

let offset_code0_mv = thr[0]
let trim_step_mv = abs(thr[4] - thr[3]) / 63
let trim_step_up_mv = abs(thr[0] - thr[1])
let trim_step_down_mv = abs(thr[2] - thr[0])
let trim_range_pos_mv = abs(thr[0] - thr[3])
let trim_range_neg_mv = abs(thr[0] - thr[4])
echo "offset_code0_mv = $&offset_code0_mv"
echo "trim_step_mv = $&trim_step_mv"
echo "trim_step_up_mv = $&trim_step_up_mv"
echo "trim_step_down_mv = $&trim_step_down_mv"
echo "trim_range_pos_mv = $&trim_range_pos_mv"
echo "trim_range_neg_mv = $&trim_range_neg_mv"

* trim search at zero input, then with offsets in series with INP: +-7.5 mV (6 sigma of the
* design's 1.25 mV) must land inside the range, and +-14 mV must drive the search to its ends
let up = 1
if thr[3] < thr[4]
  let up = -1
end
alter vinp dc = $&vc
alter vinn dc = $&vc
let found = vector(5)
let applied = vector(5)
let applied[1] = 0.0075
let applied[2] = -0.0075
let applied[3] = 0.014
let applied[4] = -0.014
let r = 0
while r < 5
  let va = applied[r]
  alter vos dc = $&va
  let lo = -32
  let hi = 31
  let k = 0
  while k < 7
    let code = floor((lo + hi + 1) / 2)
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
    * DEC high means the threshold lies below the input, so it must rise
    if dlast > vh
      if up > 0
        let lo = code
      else
        let hi = code - 1
      end
    else
      if up > 0
        let hi = code - 1
      else
        let lo = code
      end
    end
    let k = k + 1
  end
  let found[r] = lo
  let vmv = va * 1000
  echo "trim search with $&vmv mV applied: code $&lo"
  let r = r + 1
end
let trim_code = found[0]
let trim_code_pos6sigma = found[1]
let trim_code_neg6sigma = found[2]
let trim_code_pos14mv = found[3]
let trim_code_neg14mv = found[4]
echo "trim_code = $&trim_code"
echo "trim_code_pos6sigma = $&trim_code_pos6sigma"
echo "trim_code_neg6sigma = $&trim_code_neg6sigma"
echo "trim_code_pos14mv = $&trim_code_pos14mv"
echo "trim_code_neg14mv = $&trim_code_neg14mv"
.endc
.end
