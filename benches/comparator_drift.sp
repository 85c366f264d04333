* comparator held trim drift over temperature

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
setplot const
let vsup = $vstr
let vh = vsup / 2
let vc = @vinp[dc]

* thresholds at codes 0, +31 and -32, at 27 C, -40 C and 85 C with the codes held
let codes = vector(3)
let codes[1] = 31
let codes[2] = -32
let temps = vector(3)
let temps[0] = 27
let temps[1] = -40
let temps[2] = 85
let thr = vector(9)
let m = 0
while m < 3
  let tv = temps[m]
  option temp = $&tv
  let n = 0
  while n < 3
    let code = codes[n]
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
    let lo = -0.016
    let hi = 0.016
    let k = 0
    while k < 14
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
    let idx = 3 * m + n
    let t = (lo + hi) / 2 * 1000
    let thr[idx] = t
    echo "threshold at $&tv C, code $&code: $&t mV"
    let n = n + 1
  end
  let m = m + 1
end

* trim contribution at each end of the range, and its change from 27 C
let top27 = thr[1] - thr[0]
let bot27 = thr[2] - thr[0]
let drift_top_cold_mv = (thr[4] - thr[3]) - top27
let drift_top_hot_mv = (thr[7] - thr[6]) - top27
let drift_bottom_cold_mv = (thr[5] - thr[3]) - bot27
let drift_bottom_hot_mv = (thr[8] - thr[6]) - bot27
let drift_max_mv = max(max(abs(drift_top_cold_mv), abs(drift_top_hot_mv)), max(abs(drift_bottom_cold_mv), abs(drift_bottom_hot_mv)))
echo "trim_top_27c_mv = $&top27"
echo "trim_bottom_27c_mv = $&bot27"
echo "drift_top_cold_mv = $&drift_top_cold_mv"
echo "drift_top_hot_mv = $&drift_top_hot_mv"
echo "drift_bottom_cold_mv = $&drift_bottom_cold_mv"
echo "drift_bottom_hot_mv = $&drift_bottom_hot_mv"
echo "drift_max_mv = $&drift_max_mv"
.endc
.end
