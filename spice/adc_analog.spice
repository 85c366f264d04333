* adc_analog

.subckt adc_analog VINP VINN CLK SAMPLE_EN CMP_EN
+ UP0 UP1 UP2 UP3 UP4 UP5 UP6 UP7 UP8 UP9
+ DN0 DN1 DN2 DN3 DN4 DN5 DN6 DN7 DN8 DN9
+ TRIMC0 TRIMC1 TRIMC2 TRIMC3 TRIMC4 TRIMC5 TRIMT0 TRIMT1 TRIMT2 TRIMT3
+ VREF DEC T1 T2 T3 T4 T5 T6 T7 T8 VDD VSS

* clocks and sample drive
xclk CLK SAMPLE_EN CMP_EN CK_CMP TRACK TRACK_BOT TRACK_BOT_B TDC_CLR VDD VSS clock_gate

* references
xref VREF VCM VRP VRN VTP VTN VSS vcm_divider

* top-plate sampling
xsp VINP TOPP TRACK VDD VSS sample_switch
xsn VINN TOPN TRACK VDD VSS sample_switch

* the 64-, 20- and 6-unit bottom plates follow the input while tracking; with a top-plate
* parasitic p the range is VREF/((1 + p) - 90/512), which stays above 1.02 V for p up to 15.3%
xbp2 VINP BP2 TRACK_BOT VDD VSS sample_switch
xbn2 VINN BN2 TRACK_BOT VDD VSS sample_switch
xbp4 VINP BP4 TRACK_BOT VDD VSS sample_switch
xbn4 VINN BN4 TRACK_BOT VDD VSS sample_switch
xbp6 VINP BP6 TRACK_BOT VDD VSS sample_switch
xbn6 VINN BN6 TRACK_BOT VDD VSS sample_switch

* common-mode units, 9 a side from VSS to VREF at the end of tracking
xcm TOPP TOPN TRACK_BOT TRACK_BOT_B VREF VCM VDD VSS cm_units

* capacitor arrays, dummy unit held at VCM
xarp TOPP BP0 BP1 BP2 BP3 BP4 BP5 BP6 BP7 BP8 BP9 VCM dac_array
xarn TOPN BN0 BN1 BN2 BN3 BN4 BN5 BN6 BN7 BN8 BN9 VCM dac_array

* bottom-plate switches, P side
xswp0 BP0 UP0 DN0 VSS VREF VCM VDD VSS dac_switch
xswp1 BP1 UP1 DN1 VSS VREF VCM VDD VSS dac_switch
xswp2 BP2 UP2 DN2 TRACK_BOT VREF VCM VDD VSS dac_switch
xswp3 BP3 UP3 DN3 VSS VREF VCM VDD VSS dac_switch
xswp4 BP4 UP4 DN4 TRACK_BOT VREF VCM VDD VSS dac_switch
xswp5 BP5 UP5 DN5 VSS VREF VCM VDD VSS dac_switch
xswp6 BP6 UP6 DN6 TRACK_BOT VREF VCM VDD VSS dac_switch
xswp7 BP7 UP7 DN7 VSS VREF VCM VDD VSS dac_switch
xswp8 BP8 UP8 DN8 VSS VREF VCM VDD VSS dac_switch
xswp9 BP9 UP9 DN9 VSS VREF VCM VDD VSS dac_switch

* bottom-plate switches, N side (up and down swapped)
xswn0 BN0 DN0 UP0 VSS VREF VCM VDD VSS dac_switch
xswn1 BN1 DN1 UP1 VSS VREF VCM VDD VSS dac_switch
xswn2 BN2 DN2 UP2 TRACK_BOT VREF VCM VDD VSS dac_switch
xswn3 BN3 DN3 UP3 VSS VREF VCM VDD VSS dac_switch
xswn4 BN4 DN4 UP4 TRACK_BOT VREF VCM VDD VSS dac_switch
xswn5 BN5 DN5 UP5 VSS VREF VCM VDD VSS dac_switch
xswn6 BN6 DN6 UP6 TRACK_BOT VREF VCM VDD VSS dac_switch
xswn7 BN7 DN7 UP7 VSS VREF VCM VDD VSS dac_switch
xswn8 BN8 DN8 UP8 VSS VREF VCM VDD VSS dac_switch
xswn9 BN9 DN9 UP9 VSS VREF VCM VDD VSS dac_switch

* comparator, replica and TDC
xcore TOPP TOPN CK_CMP TDC_CLR TRIMC0 TRIMC1 TRIMC2 TRIMC3 TRIMC4 TRIMC5
+ TRIMT0 TRIMT1 TRIMT2 TRIMT3 VRP VRN VTP VTN DEC T1 T2 T3 T4 T5 T6 T7 T8 VDD VSS adc_core

* estimated wiring: bottom plates to switches (20 um of Metal2 each, large weights longer)
cwbp0 BP0 VSS 6f
cwbp1 BP1 VSS 4f
cwbp2 BP2 VSS 3f
cwbp3 BP3 VSS 2f
cwbp4 BP4 VSS 2f
cwbp5 BP5 VSS 1.5f
cwbp6 BP6 VSS 1.5f
cwbp7 BP7 VSS 1f
cwbp8 BP8 VSS 1f
cwbp9 BP9 VSS 1f
cwbn0 BN0 VSS 6f
cwbn1 BN1 VSS 4f
cwbn2 BN2 VSS 3f
cwbn3 BN3 VSS 2f
cwbn4 BN4 VSS 2f
cwbn5 BN5 VSS 1.5f
cwbn6 BN6 VSS 1.5f
cwbn7 BN7 VSS 1f
cwbn8 BN8 VSS 1f
cwbn9 BN9 VSS 1f

* estimated wiring: references and clocks across the macro
cwvcm VCM VSS 30f
cwtrk TRACK VSS 15f
cwtrkb TRACK_BOT VSS 30f
cwclr TDC_CLR VSS 5f
.ends adc_analog
