* sar_ctrl co-simulation harness
* Needs the Icarus image build/rtl/sar_ctrl.vvp and the deck parameter vdd.

.subckt sar_ctrl_cosim CLK RST_N ASSIST_EN DEC T1 T2 T3 T4
+ T5 T6 T7 T8 SAMPLE_EN CMP_EN UP0 UP1
+ UP2 UP3 UP4 UP5 UP6 UP7 UP8 UP9
+ DN0 DN1 DN2 DN3 DN4 DN5 DN6 DN7
+ DN8 DN9 CODE0 CODE1 CODE2 CODE3 CODE4 CODE5
+ CODE6 CODE7 CODE8 CODE9 EOC DECISIONS0 DECISIONS1 DECISIONS2
+ DECISIONS3 FIRST_SIGN FIRST_TDC0 FIRST_TDC1 FIRST_TDC2 FIRST_TDC3 VDD VSS

* Convert the inputs at half the supply
abridge_in [CLK RST_N ASSIST_EN DEC T1 T2 T3 T4 T5 T6 T7 T8]
+ [clk_d rst_n_d assist_en_d dec_d t1_d t2_d t3_d t4_d t5_d t6_d t7_d t8_d] ctrl_in_bridge
.model ctrl_in_bridge adc_bridge (in_low={vdd/2} in_high={vdd/2})

* Estimated pin and wire load of each input
cload_clk CLK VSS 5f
cload_rst_n RST_N VSS 5f
cload_assist_en ASSIST_EN VSS 5f
cload_dec DEC VSS 5f
cload_t1 T1 VSS 5f
cload_t2 T2 VSS 5f
cload_t3 T3 VSS 5f
cload_t4 T4 VSS 5f
cload_t5 T5 VSS 5f
cload_t6 T6 VSS 5f
cload_t7 T7 VSS 5f
cload_t8 T8 VSS 5f

* Run the controller on Icarus; buses go most significant bit first
acontroller [clk_d rst_n_d assist_en_d dec_d t8_d t7_d t6_d t5_d
+ t4_d t3_d t2_d t1_d]
+ [sample_en_d cmp_en_d up9_d up8_d up7_d up6_d up5_d up4_d
+ up3_d up2_d up1_d up0_d dn9_d dn8_d dn7_d dn6_d
+ dn5_d dn4_d dn3_d dn2_d dn1_d dn0_d code9_d code8_d
+ code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d
+ eoc_d decisions3_d decisions2_d decisions1_d decisions0_d first_sign_d first_tdc3_d first_tdc2_d
+ first_tdc1_d first_tdc0_d] ctrl_vvp
.model ctrl_vvp d_cosim (simulation="ivlng" sim_args=["$ROOT/build/rtl/sar_ctrl.vvp"])

* Drive the outputs with 0.5 ns edges at the deck's supply
abridge_out [sample_en_d cmp_en_d up0_d up1_d up2_d up3_d up4_d up5_d up6_d up7_d up8_d up9_d
+ dn0_d dn1_d dn2_d dn3_d dn4_d dn5_d dn6_d dn7_d dn8_d dn9_d code0_d code1_d
+ code2_d code3_d code4_d code5_d code6_d code7_d code8_d code9_d eoc_d decisions0_d decisions1_d decisions2_d
+ decisions3_d first_sign_d first_tdc0_d first_tdc1_d first_tdc2_d first_tdc3_d]
+ [SAMPLE_EN CMP_EN UP0 UP1 UP2 UP3 UP4 UP5 UP6 UP7 UP8 UP9
+ DN0 DN1 DN2 DN3 DN4 DN5 DN6 DN7 DN8 DN9 CODE0 CODE1
+ CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 CODE8 CODE9 EOC DECISIONS0 DECISIONS1 DECISIONS2
+ DECISIONS3 FIRST_SIGN FIRST_TDC0 FIRST_TDC1 FIRST_TDC2 FIRST_TDC3] ctrl_out_bridge
.model ctrl_out_bridge dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=0.5n t_fall=0.5n input_load=1e-15)

.ends sar_ctrl_cosim
