* clock gate timing on the core and sample switch loads

* supplies and divider taps. The run starts with uic from all nodes at 0 V and ramps the supplies,
* because the core has no DC solution at ss and -40 C (see the design notes). The first CLK edge
* then clears the TDC, so the decision starts from a reset reached by the circuit itself.
vdd vdd 0 pwl(0 0 1n {vdd})
vss vss 0 0
vddb vddb 0 pwl(0 0 1n {vdd})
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

* CLK and the controller's enables through buffers, enables change 1 ns after the CLK rising edge
.subckt bench_inv a y vdd vss
xn y a vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xp y a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
.ends
vclk clk_n 0 pulse({vdd} 0 10n 100p 100p 250n 500n)
xbclk clk_n clk vddb vss bench_inv
* tracking until the first CLK rising edge, comparator enabled from it
vse se_n 0 pwl(0 0 11n 0 11.1n {vdd})
xbse se_n sample_en vddb vss bench_inv
ven en_n 0 pwl(0 {vdd} 11n {vdd} 11.1n 0)
xben en_n cmp_en vddb vss bench_inv

* a 10 LSB residue on the top plates
vinp inp_src 0 {vcm_in + 0.01}
vinn inn_src 0 {vcm_in - 0.01}
rinp inp_src inp 2k
rinn inn_src inn 2k
cinp inp 0 1.1p
cinn inn 0 1.1p

xcg clk sample_en cmp_en ck_cmp track track_bot track_bot_b tdc_clr vdd vss clock_gate
* the core on its own supply, to take its energy per decision
vddcore vddc 0 pwl(0 0 1n {vdd})
xcore inp inn ck_cmp tdc_clr vss vss vss vss vss vss vss vss vss vddc vrp vrn vtp vtn dec
+ t1 t2 t3 t4 t5 t6 t7 t8 vddc vss adc_core
.include $ROOT/spice/adc_core.spice

* loads: two top-plate and six bottom-plate sample switches (50 fF each), six dac_switch TRACK pins,
* and the two common-mode units' dac_switch inputs on TRACK_BOT and TRACK_BOT_B
ctrack track 0 100f
ctrack_bot track_bot 0 430f
ctrack_bot_b track_bot_b 0 10f
cdec dec 0 10f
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
save v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(dec) i(vddcore) i(vdd) v(clk) v(ck_cmp) v(track) v(track_bot) v(tdc_clr) v(sample_en) v(vdd) v(xcore.xmain.ckb) v(xcore.xreplica.ckb)
tran 0.2n 545n uic
let vsup = v(vdd)[length(v(vdd)) - 1]
let vh = vsup / 2
* TDC_CLR after the first decision's edge and after the capture edge. The pulse generator waits
* for CMP_EN, which rises after the first edge, so only the capture edge's pulse bounds the hold.
let clr_first = -1
let clr_first_end = -1
let clr_start = -1
let clr_end = -1
meas tran clr_first trig v(clk) val=$&vh rise=1 targ v(tdc_clr) val=$&vh rise=1
meas tran clr_first_end trig v(clk) val=$&vh rise=1 targ v(tdc_clr) val=$&vh fall=1
meas tran clr_start trig v(clk) val=$&vh rise=2 targ v(tdc_clr) val=$&vh rise=2
meas tran clr_end trig v(clk) val=$&vh rise=2 targ v(tdc_clr) val=$&vh fall=2
let tdc_clr_first_start_ns = clr_first * 1e9
let tdc_clr_first_width_ns = (clr_first_end - clr_first) * 1e9
let starts = vector(2)
let starts[0] = clr_start
let starts[1] = clr_first
let tdc_clr_start_ns = vecmin(starts) * 1e9
let tdc_clr_width_ns = (clr_end - clr_start) * 1e9
* CK_CMP after the CLK falling edge, and each comparator's own latch clock, which includes its CK load
let ck = -1
let ckm = -1
let ckr = -1
let ckmf = -1
let ckrf = -1
meas tran ck trig v(clk) val=$&vh fall=1 targ v(ck_cmp) val=$&vh rise=1
meas tran ckm trig v(clk) val=$&vh fall=1 targ v(xcore.xmain.ckb) val=$&vh fall=1
meas tran ckr trig v(clk) val=$&vh fall=1 targ v(xcore.xreplica.ckb) val=$&vh fall=1
meas tran ckmf trig v(clk) val=$&vh rise=2 targ v(xcore.xmain.ckb) val=$&vh rise=1 td=300n
meas tran ckrf trig v(clk) val=$&vh rise=2 targ v(xcore.xreplica.ckb) val=$&vh rise=1 td=300n
let ck_cmp_delay_ns = ck * 1e9
let ck_cmp_skew_ps = abs(ckm - ckr) * 1e12
let ck_cmp_skew_fall_ps = abs(ckmf - ckrf) * 1e12
* TRACK_BOT lag on the falling edge, and both edges' slopes
let trk = -1
let bot = -1
meas tran trk trig v(sample_en) val=$&vh fall=1 targ v(track) val=$&vh fall=1
meas tran bot trig v(sample_en) val=$&vh fall=1 targ v(track_bot) val=$&vh fall=1
let track_bot_lag_ns = (bot - trk) * 1e9
let track_delay_ns = trk * 1e9
* energy of one cycle from the CLK falling edge, through the decision, reset and clear
let qcore = -1
let qgate = -1
meas tran qcore integ i(vddcore) from=255n to=545n
meas tran qgate integ i(vdd) from=255n to=545n
let core_energy_pj = -qcore * vsup * 1e12
let clock_gate_energy_pj = -qgate * vsup * 1e12
* hold of T and DEC: first crossing of each after the capture edge, 35 ns if none before the run ends
let tcap = -1
meas tran tcap when v(clk)=$&vh rise=2
let hold = vector(9)
let names = 0
let j = 0
while j < 9
  let tx = -1
  if j = 0
    meas tran tx when v(dec)=$&vh cross=1 from=$&tcap
  end
  if j = 1
    meas tran tx when v(t1)=$&vh cross=1 from=$&tcap
  end
  if j = 2
    meas tran tx when v(t2)=$&vh cross=1 from=$&tcap
  end
  if j = 3
    meas tran tx when v(t3)=$&vh cross=1 from=$&tcap
  end
  if j = 4
    meas tran tx when v(t4)=$&vh cross=1 from=$&tcap
  end
  if j = 5
    meas tran tx when v(t5)=$&vh cross=1 from=$&tcap
  end
  if j = 6
    meas tran tx when v(t6)=$&vh cross=1 from=$&tcap
  end
  if j = 7
    meas tran tx when v(t7)=$&vh cross=1 from=$&tcap
  end
  if j = 8
    meas tran tx when v(t8)=$&vh cross=1 from=$&tcap
  end
  if tx > tcap
    let hold[j] = (tx - tcap) * 1e9
  else
    let hold[j] = 35
  end
  let j = j + 1
end
let dec_first_change_ns = hold[0]
let t_first_change_ns = vecmin(hold[1,8])
let clr_start_margin_ns = tdc_clr_start_ns - 3.5
let clr_end_ns = clr_end * 1e9
let hold_margin_ns = vecmin(hold) - clr_start * 1e9
echo "t_first_change_ns = $&t_first_change_ns"
echo "dec_first_change_ns = $&dec_first_change_ns"
echo "hold_margin_ns = $&hold_margin_ns"
echo "tdc_clr_start_margin_ns = $&clr_start_margin_ns"
echo "tdc_clr_end_ns = $&clr_end_ns"
echo "core_energy_pj = $&core_energy_pj"
echo "clock_gate_energy_pj = $&clock_gate_energy_pj"
echo "tdc_clr_start_ns = $&tdc_clr_start_ns"
echo "tdc_clr_width_ns = $&tdc_clr_width_ns"
echo "tdc_clr_first_start_ns = $&tdc_clr_first_start_ns"
echo "tdc_clr_first_width_ns = $&tdc_clr_first_width_ns"
echo "ck_cmp_delay_ns = $&ck_cmp_delay_ns"
* count failed measurements
let bad = 0
let checks = vector(11)
let checks[0] = ck
let checks[1] = ckm
let checks[2] = ckr
let checks[3] = ckmf
let checks[4] = ckrf
let checks[5] = clr_start
let checks[6] = clr_end
let checks[7] = trk
let checks[8] = bot
let checks[9] = clr_first
let checks[10] = clr_first_end
if vecmin(checks) < 0
  echo "failed measurements"
end
echo "ck_cmp_skew_ps = $&ck_cmp_skew_ps"
echo "ck_cmp_skew_fall_ps = $&ck_cmp_skew_fall_ps"
echo "track_delay_ns = $&track_delay_ns"
echo "track_bot_lag_ns = $&track_bot_lag_ns"
.endc
.end
