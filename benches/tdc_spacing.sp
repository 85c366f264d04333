* TDC threshold spacing from START and STOP edges

vdd vdd 0 {vdd}
vss vss 0 0

* START and STOP through inverters of the comparator's DONE driver size; STOP follows START by dly
.param dly=1n
.subckt done_driver a y vdd vss
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.095p ad=0.095p ps=1.38u pd=1.38u
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.19p ad=0.19p ps=2.38u pd=2.38u
.ends
vstart start_n 0 pwl(0 {vdd} 5n {vdd} 5.05n 0)
vstop stop_n 0 pwl(0 {vdd} {5n + dly} {vdd} {5.05n + dly} 0)
xbstart start_n start vdd vss done_driver
xbstop stop_n stop vdd vss done_driver
cstart start 0 5f
cstop stop 0 5f

* clear pulse before START, as TDC_CLR gives it after CLK rises
vclr clr 0 pwl(0 0 1n 0 1.05n {vdd} 3n {vdd} 3.05n 0)

* trim at code 0: the code shifts every threshold alike and leaves the spacing
xtdc start stop clr vss vss vss vss t1 t2 t3 t4 t5 t6 t7 t8 vdd vss tdc

* controller inputs on T
ct1 t1 0 10f
ct2 t2 0 10f
ct3 t3 0 10f
ct4 t4 0 10f
ct5 t5 0 10f
ct6 t6 0 10f
ct7 t7 0 10f
ct8 t8 0 10f

.control
set num_threads=1
save v(vdd) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8)
op
let vhalf = v(vdd) / 2
set vhstr = "$&vhalf"

* keep the search state in the const plot, which outlives each tran
setplot const
let vh = $vhstr
let thr = vector(8)
let code = 0

* scan STOP's delay in 0.5 ns steps; each threshold lies between the last step below it and the
* first above it
let bracket = vector(9)
let d = -2
let prev = -1
let found = 0
while found < 8
  let dsec = d * 1e-9
  alterparam dly = $&dsec
  reset
  tran 0.1n 60n
  let last = length(v(t1)) - 1
  let c = (v(t1)[last] gt vh) + (v(t2)[last] gt vh) + (v(t3)[last] gt vh) + (v(t4)[last] gt vh)
  let c = c + (v(t5)[last] gt vh) + (v(t6)[last] gt vh) + (v(t7)[last] gt vh) + (v(t8)[last] gt vh)
  set cstr = "$&c"
  destroy all
  setplot const
  let code = $cstr
  echo "scan delay $&d ns: code $&code"
  while found < code
    let bracket[found] = d
    let found = found + 1
  end
  if d > 12
    echo "scan stopped at 12 ns with code $&code"
    let found = 8
  end
  let d = d + 0.5
end

* bisect each threshold of T_k inside its bracket to 16 ps
let k = 1
while k <= 8
  let hi = bracket[k - 1]
  let lo = hi - 0.5
  let n = 0
  while n < 5
    let x = (lo + hi) / 2
    let xsec = x * 1e-9
    alterparam dly = $&xsec
    reset
    tran 0.1n 60n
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
    if tkv gt vh
      let hi = x
    else
      let lo = x
    end
    let n = n + 1
  end
  let thr[k - 1] = (lo + hi) / 2
  let t = thr[k - 1]
  echo "threshold_$&k = $&t ns"
  let k = k + 1
end

* straight line through the thresholds; its slope is the step
let kk = vector(8) + 1
let km = mean(kk)
let tm = mean(thr)
let step_ns = mean((kk - km) * (thr - tm)) / mean((kk - km) * (kk - km))
let fit = tm + step_ns * (kk - km)
let spacing_error_codes = vecmax(abs(thr - fit)) / step_ns
let offset_ns = thr[0] - step_ns
echo "step_ns = $&step_ns"
echo "offset_ns = $&offset_ns"
echo "spacing_error_codes = $&spacing_error_codes"
.endc
.end
