* TDC thresholds of the core at held trim

.param lsb={vref/512}
.param vtop={vref/16}

* supplies and divider taps. Every run starts with uic from all nodes at 0 V and ramps the supply,
* because the core has no DC solution at ss and -40 C (see the design notes). The CLK edge at 2 ns
* then clears the TDC, so each decision starts from a reset reached by the circuit itself.
vdd vdd 0 pwl(0 0 1n {vdd})
vsense vsense 0 {vdd}
rsense vsense 0 1meg
vss vss 0 0
vrp_src vrp_s 0 {0.6*vref + vref/32}
vrn_src vrn_s 0 {0.6*vref - vref/32}
rvrp vrp_s vrp 20k
rvrn vrn_s vrn 20k

* comparator trim levels
vtp_src vtp_s 0 {0.6*vref + vref/80}
vtn_src vtn_s 0 {0.6*vref - vref/80}
rvtp vtp_s vtp 20k
rvtn vtn_s vtn 20k
cvtp vtp 0 10p
cvtn vtn 0 10p
* hold the taps stiff while the supply ramps. They start at 0 V, the input pairs' charge pulls
* them by tens of mV, and 20k with 10p takes hundreds of nanoseconds to recover.
svrp vrp_s vrp tapsw 0 tapswitch
svrn vrn_s vrn tapsw 0 tapswitch
svtp vtp_s vtp tapsw 0 tapswitch
svtn vtn_s vtn tapsw 0 tapswitch
vtapsw tapsw 0 pwl(0 1 1.5n 1 1.6n 0)
.model tapswitch sw vt=0.5 vh=0.1 ron=10 roff=1e12
cvrp vrp 0 10p
cvrn vrn 0 10p

* clock and controller enables through buffers. Each run is one decision: CLK rises at 2 ns,
* the TDC is cleared, and CLK falls at 34 ns. The run ends at 85 ns, after the START line has
* reached its last stage at ss_cold. The short first high phase only saves idle time.
.subckt bench_inv a y vdd vss
xn y a vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xp y a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
.ends
vclk clk_n 0 pulse({vdd} 0 2n 100p 100p 32n 500n)
xbclk clk_n clk vdd vss bench_inv
ven en_n 0 pwl(0 {vdd} 2.5n {vdd} 2.6n 0)
xben en_n cmp_en vdd vss bench_inv
vse se_src 0 0
rse se_src sample_en 1k

* residue on the DAC top plates, altered by the search
vinp inp_src 0 dc {vcm_in}
vinn inn_src 0 dc {vcm_in}
rinp inp_src inp 2k
rinn inn_src inn 2k
cinp inp 0 1.1p
cinn inn 0 1.1p

* trim pins: comparator at code 0, TDC at the code under search. The vtt sources hold the bits
* (0 or 1) and the pins follow the supply, so that no well diode conducts during the ramp.
vtc tc_src 0 0
rtc tc_src trimc 1k
vtt0 tt0b 0 0
vtt1 tt1b 0 0
vtt2 tt2b 0 0
vtt3 tt3b 0 0
btt0 tt0s 0 v=v(tt0b)*v(vdd)
btt1 tt1s 0 v=v(tt1b)*v(vdd)
btt2 tt2s 0 v=v(tt2b)*v(vdd)
btt3 tt3s 0 v=v(tt3b)*v(vdd)
rtt0 tt0s tt0 1k
rtt1 tt1s tt1 1k
rtt2 tt2s tt2 1k
rtt3 tt3s tt3 1k
* trim pin wiring; without it the 1k and a lone gate make a picosecond pole that stalls the timestep
ctrimc trimc 0 20f
ctt0 tt0 0 20f
ctt1 tt1 0 20f
ctt2 tt2 0 20f
ctt3 tt3 0 20f
cse sample_en 0 20f

xcg clk sample_en cmp_en ck_cmp track track_bot track_bot_b tdc_clr vdd vss clock_gate
xcore inp inn ck_cmp tdc_clr trimc trimc trimc trimc trimc trimc tt0 tt1 tt2 tt3 vrp vrn vtp vtn dec
+ t1 t2 t3 t4 t5 t6 t7 t8 vdd vss adc_core
.include $ROOT/spice/adc_core.spice

* loads: sample switch and dac_switch inputs on TRACK, controller inputs on DEC and T
ctrack track 0 100f
ctrack_bot track_bot 0 140f
cdec dec 0 10f
ct1 t1 0 10f
ct2 t2 0 10f
ct3 t3 0 10f
ct4 t4 0 10f
ct5 t5 0 10f
ct6 t6 0 10f
ct7 t7 0 10f
ct8 t8 0 10f

* circuit temperature, read back to restore the corner after the trim search
btemp tnow 0 v=temper

.control
set num_threads=1
save v(vsense) v(tnow) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(dec)

* read the corner's supply and temperature from a short start
tran 1p 10p uic
let v0 = v(vsense)[length(v(vsense)) - 1]
let t0 = v(tnow)[length(v(tnow)) - 1]
set vcorner = "$&v0"
set tcorner = "$&t0"
echo "corner supply $vcorner V, temperature $tcorner C"

* keep the search state in the const plot, which outlives each tran
setplot const
let vc = 0.6
let vtop = 0.0625
let err = vector(8)
let trim = 0

* find TRIM_TDC at 1.2 V and 27 C: the smallest code at which T4 clears at 2^0.25 times its threshold
alterparam vdd=1.2
reset
option temp=27
let vh = 0.6
let r = vtop * 2 ^ (0.25 - 3)
let vp = vc + r / 2
let vn = vc - r / 2
alter vinp dc = $&vp
alter vinn dc = $&vn
let lo = 0
let hi = 16
while hi - lo > 1
  let mid = floor((lo + hi) / 2)
  let b0 = mid - 2 * floor(mid / 2)
  let b1 = floor(mid / 2) - 2 * floor(mid / 4)
  let b2 = floor(mid / 4) - 2 * floor(mid / 8)
  let b3 = floor(mid / 8)
  alter vtt0 dc = $&b0
  alter vtt1 dc = $&b1
  alter vtt2 dc = $&b2
  alter vtt3 dc = $&b3
  tran 0.5n 85n uic
  let t4v = v(t4)[length(v(t4)) - 1]
  set tstr = "$&t4v"
  destroy all
  setplot const
  let t4set = $tstr
  if t4set > vh
    let lo = mid
  else
    let hi = mid
  end
  echo "trim probe code $&mid: T4 $&t4set"
end
let trim = hi
if trim > 15
  let trim = 15
end
echo "tdc_trim_code = $&trim"

* hold the code and return to the corner's supply and temperature
alterparam vdd=$vcorner
reset
option temp=$tcorner
let vsup = $vcorner
let vh = vsup / 2
let b0 = trim - 2 * floor(trim / 2)
let b1 = floor(trim / 2) - 2 * floor(trim / 4)
let b2 = floor(trim / 4) - 2 * floor(trim / 8)
let b3 = floor(trim / 8)
alter vtt0 dc = $&b0
alter vtt1 dc = $&b1
alter vtt2 dc = $&b2
alter vtt3 dc = $&b3

* search each threshold of T_k in octaves around Vtop/2^(k-1)
let k = 1
while k <= 8
  let lo = -0.75
  let hi = 1.25
  let n = 0
  while n < 4
    let x = (lo + hi) / 2
    let r = vtop * 2 ^ (x - (k - 1))
    let vp = vc + r / 2
    let vn = vc - r / 2
    alter vinp dc = $&vp
    alter vinn dc = $&vn
    tran 0.5n 85n uic
    let last = length(v(t1)) - 1
    let tk = v(t1)[last]
    if k = 2
      let tk = v(t2)[last]
    end
    if k = 3
      let tk = v(t3)[last]
    end
    if k = 4
      let tk = v(t4)[last]
    end
    if k = 5
      let tk = v(t5)[last]
    end
    if k = 6
      let tk = v(t6)[last]
    end
    if k = 7
      let tk = v(t7)[last]
    end
    if k = 8
      let tk = v(t8)[last]
    end
    set tstr = "$&tk"
    destroy all
    setplot const
    let tkv = $tstr
    if tkv > vh
      let lo = x
    else
      let hi = x
    end
    let n = n + 1
  end
  let err[k - 1] = (lo + hi) / 2 - 0.25
  let e = err[k - 1]
  echo "threshold $&k searched"
  let k = k + 1
end

* report each threshold against the +0.25 code target
let e = err[0]
echo "threshold_error_1_codes = $&e"
let e = err[1]
echo "threshold_error_2_codes = $&e"
let e = err[2]
echo "threshold_error_3_codes = $&e"
let e = err[3]
echo "threshold_error_4_codes = $&e"
let e = err[4]
echo "threshold_error_5_codes = $&e"
let e = err[5]
echo "threshold_error_6_codes = $&e"
let e = err[6]
echo "threshold_error_7_codes = $&e"
let e = err[7]
echo "threshold_error_8_codes = $&e"
let emax = vecmax(abs(err))
echo "threshold_error_max_codes = $&emax"

* codes at a full-scale residue and a few between the thresholds, in LSB
let probes = vector(4)
let probes[0] = 256
let probes[1] = 48
let probes[2] = 12
let probes[3] = 0.75
let codes = vector(4)
let j = 0
while j < 4
  let r = probes[j] * vtop / 32
  let vp = vc + r / 2
  let vn = vc - r / 2
  alter vinp dc = $&vp
  alter vinn dc = $&vn
  tran 0.5n 85n uic
  let last = length(v(t1)) - 1
  let c = (v(t1)[last] gt vh) + (v(t2)[last] gt vh) + (v(t3)[last] gt vh) + (v(t4)[last] gt vh)
  let c = c + (v(t5)[last] gt vh) + (v(t6)[last] gt vh) + (v(t7)[last] gt vh) + (v(t8)[last] gt vh)
  set cstr = "$&c"
  destroy all
  setplot const
  let codes[j] = $cstr
  let j = j + 1
end
let c = codes[0]
echo "code_256lsb = $&c"
let c = codes[1]
echo "code_48lsb = $&c"
let c = codes[2]
echo "code_12lsb = $&c"
let c = codes[3]
echo "code_0p75lsb = $&c"
.endc
.end
