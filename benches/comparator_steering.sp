* comparator trim current at the second stage's firing

* One decision at zero input at code 0 and at code +16. The change of FP-FN between the two
* codes at the moment the second stage fires (the minimum of the latch outputs' common mode)
* is the part of a code's current that reached FN and FP in time. Bit 3's drain nets (XP3, XN3)
* show where the steered drains sit in reset and at that moment.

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

vinp inp 0 dc {vcm_in}
vinn inn 0 dc {vcm_in}
vt4 t4 0 dc 0
xdut inp inn ck vss vss vss vss t4 vss trp trn dec done vdd vss comparator
cdec dec 0 10f
cdone done 0 10f

.control
set num_threads=1
save v(ck) v(vdd) v(xdut.fn) v(xdut.fp) v(xdut.outp) v(xdut.outn) v(xdut.lt) v(xdut.xp3) v(xdut.xn3)
op
let vs0 = v(vdd)
set vstr = "$&vs0"
setplot const
let vsup = $vstr
let fd = vector(2)
let n = 0
while n < 2
  let lvl = n * vsup
  let code = n * 16
  alter vt4 dc = $&lvl
  echo "decision at code $&code"
  tran 0.01n 12n
  let vh = vsup / 2
  let vlt = 0.9 * vsup
  let om = (v(xdut.outp) + v(xdut.outn)) / 2
  let fm = (v(xdut.fn) + v(xdut.fp)) / 2
  let dfp = v(xdut.fp) - v(xdut.fn)
  meas tran t_ck when v(ck)=$&vh rise=1
  meas tran t_lt when v(xdut.lt)=$&vlt rise=1
  meas tran t_fire min_at om from=$&t_lt to=12n
  meas tran fm_fire find fm at=$&t_fire
  meas tran fd_fire find dfp at=$&t_fire
  meas tran xp3_reset find v(xdut.xp3) at=$&t_ck
  meas tran xn3_reset find v(xdut.xn3) at=$&t_ck
  meas tran xp3_fire find v(xdut.xp3) at=$&t_fire
  meas tran xn3_fire find v(xdut.xn3) at=$&t_fire
  let drop = vsup - fm_fire
  let fdmv = fd_fire * 1000
  echo "code $&code: fire drop $&drop V, FP-FN $&fdmv mV, XP3 $&xp3_reset to $&xp3_fire V, XN3 $&xn3_reset to $&xn3_fire V"
  set fdstr = "$&fd_fire"
  destroy all
  setplot const
  let fd[n] = $fdstr
  let n = n + 1
end
let trim16_at_fire_mv = (fd[1] - fd[0]) * 1000
echo "trim16_at_fire_mv = $&trim16_at_fire_mv"
.endc
.end
