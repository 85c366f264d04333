* comparator offset against trim code

.param lsb={vref/512}

* supplies and trim references
vdd vdd 0 {vdd}
vss vss 0 0
vtrp trp_src 0 {0.6*vref + vref/32}
vtrn trn_src 0 {0.6*vref - vref/32}
rtrp trp_src trp 20k
rtrn trn_src trn 20k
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
* keep the search state in the const plot, which outlives each tran
setplot const
let vsup = $vstr
let vh = vsup / 2
let vc = @vinp[dc]
* codes: 0, +1, -1, +31, -32
let codes = vector(5)
let codes[0] = 0
let codes[1] = 1
let codes[2] = -1
let codes[3] = 31
let codes[4] = -32
let thr = vector(5)
let n = 0
while n < 5
  * set the trim pins to the two's complement code
  let c = codes[n]
  if c < 0
    let c = c + 64
  end
  let b = 0
  while b < 6
    let bit = floor(c / 2) * 2
    let bit = c - bit
    let lvl = bit * vsup
    let c = floor(c / 2)
    if b = 0
      alter vt0 dc = $&lvl
    end
    if b = 1
      alter vt1 dc = $&lvl
    end
    if b = 2
      alter vt2 dc = $&lvl
    end
    if b = 3
      alter vt3 dc = $&lvl
    end
    if b = 4
      alter vt4 dc = $&lvl
    end
    if b = 5
      alter vt5 dc = $&lvl
    end
    let b = b + 1
  end
  * binary search of the input at which DEC flips, 24 mV span, 16 steps
  let lo = -0.024
  let hi = 0.024
  let k = 0
  while k < 16
    let mid = (lo + hi) / 2
    let vp = vc + mid / 2
    let vn = vc - mid / 2
    alter vinp dc = $&vp
    alter vinn dc = $&vn
    tran 0.2n 60n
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
  let thr[n] = (lo + hi) / 2 * 1000
  let t = thr[n]
  let cc = codes[n]
  echo "threshold at code $&cc: $&t mV"
  let n = n + 1
end
let offset_code0_mv = thr[0]
* mean step over the whole range, and the two single steps around code 0
let trim_step_mv = (thr[4] - thr[3]) / 63
let trim_step_up_mv = thr[0] - thr[1]
let trim_step_down_mv = thr[2] - thr[0]
let trim_range_pos_mv = thr[0] - thr[3]
let trim_range_neg_mv = thr[0] - thr[4]
echo "offset_code0_mv = $&offset_code0_mv"
echo "trim_step_mv = $&trim_step_mv"
echo "trim_step_up_mv = $&trim_step_up_mv"
echo "trim_step_down_mv = $&trim_step_down_mv"
echo "trim_range_pos_mv = $&trim_range_pos_mv"
echo "trim_range_neg_mv = $&trim_range_neg_mv"
.endc
.end
