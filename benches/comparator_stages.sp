* comparator first-stage gain and offset shares

.param lsb={vref/512}
.param vtest=1m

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

* differential input on the DAC top plates
vinp inp_src 0 dc {vcm_in + vtest/2}
vinn inn_src 0 dc {vcm_in - vtest/2}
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
set vsstr = "$&vs0"
destroy all

* shift one device of each matched group by 5 mV and find the threshold again
setplot const
let vsup = $vsstr
let vh = vsup / 2
let vc = (@vinp[dc] + @vinn[dc]) / 2
let dvt = 0.005
let thr = vector(7)
let area = vector(7)
let n = 0
foreach dev none xm1 xm66 xm64 xm68 xm9 xm53
  set kind = nmos
  if n = 3 or n = 5
    set kind = pmos
  end
  set pvt = "@n.xdut.{$dev}.nsg13_lv_{$kind}[delvto]"
  set pw = "@n.xdut.{$dev}.nsg13_lv_{$kind}[w]"
  set pl = "@n.xdut.{$dev}.nsg13_lv_{$kind}[l]"
  if n > 0
    alter $pvt = $&dvt
    let area[n] = $pw * $pl * 1e12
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
    tran 0.2n 40n 0 0.05n
    * a step that stalls ends the run early; repeat it with a finer step
    let tend = time[length(time) - 1]
    if tend < 39n
      echo "tran stopped at $&tend s, repeated with a 10 ps step"
      destroy all
      tran 0.01n 40n 0 0.01n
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
  let thr[n] = (lo + hi) / 2
  let t = thr[n] * 1000
  echo "threshold with $dev shifted: $&t mV"
  if n > 0
    alter $pvt = 0
  end
  let n = n + 1
end

* gain as the latch sees it: a threshold step on the second-stage input device
let sens = abs(thr - thr[0]) / dvt
let gain = 1 / sens[4]
set gainstr = "$&gain"
let vt = 1e-3
let vp = vc + vt / 2 + thr[0] / 2
let vn = vc - vt / 2 - thr[0] / 2
alter vinp dc = $&vp
alter vinn dc = $&vn
let lsb = (@vtrp[dc] - @vtrn[dc]) * 40 / 512
set lsbstr = "$&lsb"
set vtstr = "$&vt"

* gm/Id of the pair from the first-stage outputs early in the integration, 0.1 V below the supply
save v(ck) v(xdut.fn) v(xdut.fp)
tran 0.01n 15n
let gain = $gainstr
let lsb = $lsbstr
let vt = $vtstr
let vh = vsup / 2
let fm = (v(xdut.fn) + v(xdut.fp)) / 2
let fd = v(xdut.fp) - v(xdut.fn)
let vearly = vsup - 0.1
meas tran t_ck when v(ck)=$&vh rise=1
meas tran d_early find fd when fm=$&vearly fall=1
let gm_id = d_early / vt / 0.1
* common-mode drop at which the second stage fires, and the time it takes
let drop_fire = gain / gm_id
let vfire = vsup - drop_fire
meas tran t_fire when fm=$&vfire fall=1
let tint = t_fire - t_ck
let integration_ns = tint * 1e9
let skew_vtop_ns = gm_id * tint * 32 * lsb * 1e9
echo "first_stage_gain = $&gain"
echo "pair_gm_id = $&gm_id"
echo "fire_drop_v = $&drop_fire"
echo "integration_ns = $&integration_ns"
echo "skew_vtop_ns = $&skew_vtop_ns"
let gmid = gm_id

* input-referred sigma of each group from the kit's Pelgrom constants
* Threshold: 3.9 mV um (NMOS), 2.2 mV um (PMOS). The current factor (0.5 and 0.33 %um) enters
* as an equivalent threshold of sigma(beta) times Id/gm, taken as 1/gm_id for the pair and
* 0.1 V for the latch and second-stage devices, which switch in strong inversion.
let avt = vector(7)
let abeta = vector(7)
let idgm = vector(7)
let avt[1] = 3.9e-3
let avt[2] = 3.9e-3
let avt[3] = 2.2e-3
let avt[4] = 3.9e-3
let avt[5] = 2.2e-3
let avt[6] = 3.9e-3
let abeta[1] = 0.005
let abeta[2] = 0.005
let abeta[3] = 0.0033
let abeta[4] = 0.005
let abeta[5] = 0.0033
let abeta[6] = 0.005
let idgm[1] = 1 / gmid
let idgm[2] = 0.1
let idgm[3] = 0.1
let idgm[4] = 0.1
let idgm[5] = 0.1
let idgm[6] = 1 / gmid
let area[0] = 1
let sdev = sqrt(avt^2 + (abeta * idgm)^2) / sqrt(area)
let var = (sens * sdev)^2
* four pair halves; two of each latch device; the trim bits sum to four times the top unit pair
let var_pair = 4 * var[1]
let var_latch = 2 * (var[2] + var[3] + var[4])
let var_load = 2 * var[5]
let var_trim = 4 * var[6]
let var_total = var_pair + var_latch + var_load + var_trim
let sigma_pair_mv = sqrt(var_pair) * 1000
let sigma_latch_mv = sqrt(var_latch) * 1000
let sigma_load_mv = sqrt(var_load) * 1000
let sigma_trim_mv = sqrt(var_trim) * 1000
let sigma_total_mv = sqrt(var_total) * 1000
let latch_share = (var_latch + var_load) / var_total
let pair_share = var_pair / var_total
let sens_pair = sens[1]
let sens_latch_n = sens[2]
let sens_latch_p = sens[3]
let sens_latch_in = sens[4]
let sens_trim_top = sens[6]
echo "sens_pair_half = $&sens_pair"
echo "sens_latch_nmos = $&sens_latch_n"
echo "sens_latch_pmos = $&sens_latch_p"
echo "sens_latch_input = $&sens_latch_in"
echo "sens_trim_top = $&sens_trim_top"
echo "sigma_pair_mv = $&sigma_pair_mv"
echo "sigma_latch_mv = $&sigma_latch_mv"
echo "sigma_load_mv = $&sigma_load_mv"
echo "sigma_trim_mv = $&sigma_trim_mv"
echo "sigma_total_mv = $&sigma_total_mv"
echo "pair_share = $&pair_share"
echo "latch_share = $&latch_share"
.endc
.end
