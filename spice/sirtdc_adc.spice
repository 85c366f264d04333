* sirtdc_adc

.subckt sirtdc_adc VINP VINN CLK RST_N ASSIST_EN
+ TRIM_CMP0 TRIM_CMP1 TRIM_CMP2 TRIM_CMP3 TRIM_CMP4 TRIM_CMP5
+ TRIM_TDC0 TRIM_TDC1 TRIM_TDC2 TRIM_TDC3 VREF
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 CODE8 CODE9 EOC
+ DECISIONS0 DECISIONS1 DECISIONS2 DECISIONS3
+ FIRST_SIGN FIRST_TDC0 FIRST_TDC1 FIRST_TDC2 FIRST_TDC3 VDD VSS

xanalog VINP VINN CLK SAMPLE_EN CMP_EN
+ UP0 UP1 UP2 UP3 UP4 UP5 UP6 UP7 UP8 UP9
+ DN0 DN1 DN2 DN3 DN4 DN5 DN6 DN7 DN8 DN9
+ TRIM_CMP0 TRIM_CMP1 TRIM_CMP2 TRIM_CMP3 TRIM_CMP4 TRIM_CMP5
+ TRIM_TDC0 TRIM_TDC1 TRIM_TDC2 TRIM_TDC3
+ VREF DEC T1 T2 T3 T4 T5 T6 T7 T8 VDD VSS adc_analog

xctrl CLK RST_N ASSIST_EN DEC T1 T2 T3 T4 T5 T6 T7 T8 SAMPLE_EN CMP_EN
+ UP0 UP1 UP2 UP3 UP4 UP5 UP6 UP7 UP8 UP9
+ DN0 DN1 DN2 DN3 DN4 DN5 DN6 DN7 DN8 DN9
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 CODE8 CODE9 EOC
+ DECISIONS0 DECISIONS1 DECISIONS2 DECISIONS3
+ FIRST_SIGN FIRST_TDC0 FIRST_TDC1 FIRST_TDC2 FIRST_TDC3 VDD VSS sar_ctrl_cosim

* estimated wiring: controller to the DAC switches
cwup0 UP0 VSS 5f
cwup1 UP1 VSS 5f
cwup2 UP2 VSS 5f
cwup3 UP3 VSS 5f
cwup4 UP4 VSS 5f
cwup5 UP5 VSS 5f
cwup6 UP6 VSS 5f
cwup7 UP7 VSS 5f
cwup8 UP8 VSS 5f
cwup9 UP9 VSS 5f
cwdn0 DN0 VSS 5f
cwdn1 DN1 VSS 5f
cwdn2 DN2 VSS 5f
cwdn3 DN3 VSS 5f
cwdn4 DN4 VSS 5f
cwdn5 DN5 VSS 5f
cwdn6 DN6 VSS 5f
cwdn7 DN7 VSS 5f
cwdn8 DN8 VSS 5f
cwdn9 DN9 VSS 5f
.ends sirtdc_adc
