* comparator and TDC core, one decision
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/adc_core.spice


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

* comparator clock and TDC clear as clock_gate makes them, buffered from the supply under test
.subckt bench_buffer a y vdd vss
xn1 m a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xp1 m a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xn2 y m vss vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xp2 y m vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 m=1
.ends bench_buffer
vck ck_source 0 pwl(0 0 40n 0 40.1n 1.2)
vclr clr_source 0 pwl(0 0 8n 0 8.1n 1.2 18n 1.2 18.1n 0)
xbck ck_source ck_cmp vdd 0 bench_buffer
xbclr clr_source tdc_clr vdd 0 bench_buffer

* trim pins, with their wiring; a lone gate on an ideal source stalls the timestep
vtrim_cmp0 trimc0 0 0
vtrim_cmp1 trimc1 0 0
vtrim_cmp2 trimc2 0 0
vtrim_cmp3 trimc3 0 0
vtrim_cmp4 trimc4 0 0
vtrim_cmp5 trimc5 0 0
vtrim_tdc0 trimt0_source 0 0
vtrim_tdc1 trimt1_source 0 0
vtrim_tdc2 trimt2_source 0 0
vtrim_tdc3 trimt3_source 0 0
rtrim_tdc0 trimt0_source trimt0 1k
rtrim_tdc1 trimt1_source trimt1 1k
rtrim_tdc2 trimt2_source trimt2 1k
rtrim_tdc3 trimt3_source trimt3 1k
ctrim_tdc0 trimt0 0 20f
ctrim_tdc1 trimt1 0 20f
ctrim_tdc2 trimt2 0 20f
ctrim_tdc3 trimt3 0 20f

xcore inp inn ck_cmp tdc_clr trimc0 trimc1 trimc2 trimc3 trimc4 trimc5
+ trimt0 trimt1 trimt2 trimt3 vrp vrn vtp vtn dec t1 t2 t3 t4 t5 t6 t7 t8 vdd 0 adc_core

* outputs loaded as by the controller's input bridges and wiring
cdec dec 0 10f
ct1 t1 0 10f
ct2 t2 0 10f
ct3 t3 0 10f
ct4 t4 0 10f
ct5 t5 0 10f
ct6 t6 0 10f
ct7 t7 0 10f
ct8 t8 0 10f

.end
