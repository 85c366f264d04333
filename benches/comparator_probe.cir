* main and replica comparators on the arrays, one decision
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* supplies and reference
vdd vdd 0 {vdd}
vref vref_source 0 {vref}
rref vref_source vref 2
xref vref vcm vrp vrn vtp vtn 0 vcm_divider

* input held on the DAC arrays through 1 Mohm, so the top plates float during a decision
vinp inp_source 0 {vcm_in}
vinn inn_source 0 {vcm_in}
rin_p inp_source inp 1meg
rin_n inn_source inn 1meg
xarp inp vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm dac_array
xarn inn vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm dac_array

* comparator clock as clock_gate makes it, buffered from the supply under test
.subckt bench_buffer a y vdd vss
xn1 m a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xp1 m a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xn2 y m vss vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xp2 y m vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 m=1
.ends bench_buffer

* The edge can come 1 ns in, because the top plates and taps start at their operating point and
* the DEC latches start resolved (below)
vck ck_source 0 pwl(0 0 1n 0 1.1n 1.2)
xbck ck_source ck_cmp vdd 0 bench_buffer

* comparator trim pins
vtrim_cmp0 trimc0 0 0
vtrim_cmp1 trimc1 0 0
vtrim_cmp2 trimc2 0 0
vtrim_cmp3 trimc3 0 0
vtrim_cmp4 trimc4 0 0
vtrim_cmp5 trimc5 0 0

* the comparators as adc_core places them; the TDC, which reads only DONE, is left out
xmain inp inn ck_cmp trimc0 trimc1 trimc2 trimc3 trimc4 trimc5 vtp vtn dec stop vdd 0 comparator
xreplica vrp vrn ck_cmp 0 0 0 0 0 0 vtp vtn dec_replica start vdd 0 comparator
cwire_ck ck_cmp 0 15f
cwire_dec_replica dec_replica 0 10f

* DONE loaded by the TDC's line inputs and wiring
cstart start 0 8f
cstop stop 0 8f

* DEC loaded as by the controller's input bridge and wiring
cdec dec 0 10f

* Hold both DEC latches high in the operating point, because gmin stepping can leave a latch
* metastable and a latch that resolves after the clock edge moves the decision. The replica
* decides high, so its latch never toggles.
.ic v(xmain.decb)=0 v(xreplica.decb)=0

* Go straight to gmin stepping. The first Newton attempt never converges on this deck, and the
* stepping that follows a failed attempt takes up to 3000 iterations instead of about 90.
.option noopiter

.end
