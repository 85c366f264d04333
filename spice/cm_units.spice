* cm_units

* Common-mode units of the two top plates. When the 90 tracking units return from the input's
* 0.6 V to VCM, they pull the top plates down by 90 x 0.1 V over the array; 9 units a side
* stepping from VSS to VREF at the same edge push them back by 9 x 1.0 V, so both comparators
* see about the replica's 0.6 V. VREF rather than VCM drives them, since VCM would dip by their
* charge. The units are the array's unit capacitor (1.14 um square).
.subckt cm_units TOPP TOPN TRACK_BOT TRACK_BOT_B VREF VCM VDD VSS
xcmp0 TOPP BCP cap_cmim w=1.14e-6 l=1.14e-6 m=1
xcmp1 TOPP BCP cap_cmim w=1.14e-6 l=1.14e-6 m=1
xcmp2 TOPP BCP cap_cmim w=1.14e-6 l=1.14e-6 m=1
xcmp3 TOPP BCP cap_cmim w=1.14e-6 l=1.14e-6 m=1
xcmp4 TOPP BCP cap_cmim w=1.14e-6 l=1.14e-6 m=1
xcmp5 TOPP BCP cap_cmim w=1.14e-6 l=1.14e-6 m=1
xcmp6 TOPP BCP cap_cmim w=1.14e-6 l=1.14e-6 m=1
xcmp7 TOPP BCP cap_cmim w=1.14e-6 l=1.14e-6 m=1
xcmp8 TOPP BCP cap_cmim w=1.14e-6 l=1.14e-6 m=1
xcmn0 TOPN BCN cap_cmim w=1.14e-6 l=1.14e-6 m=1
xcmn1 TOPN BCN cap_cmim w=1.14e-6 l=1.14e-6 m=1
xcmn2 TOPN BCN cap_cmim w=1.14e-6 l=1.14e-6 m=1
xcmn3 TOPN BCN cap_cmim w=1.14e-6 l=1.14e-6 m=1
xcmn4 TOPN BCN cap_cmim w=1.14e-6 l=1.14e-6 m=1
xcmn5 TOPN BCN cap_cmim w=1.14e-6 l=1.14e-6 m=1
xcmn6 TOPN BCN cap_cmim w=1.14e-6 l=1.14e-6 m=1
xcmn7 TOPN BCN cap_cmim w=1.14e-6 l=1.14e-6 m=1
xcmn8 TOPN BCN cap_cmim w=1.14e-6 l=1.14e-6 m=1
* one bottom-plate switch a side: N = TRACK_BOT holds it on VSS while tracking, P = TRACK_BOT_B
* puts it on VREF after the sampling edge
xswpc BCP TRACK_BOT_B TRACK_BOT VSS VREF VCM VDD VSS dac_switch
xswnc BCN TRACK_BOT_B TRACK_BOT VSS VREF VCM VDD VSS dac_switch
* estimated wiring of the bottom plates
cwbcp BCP VSS 1f
cwbcn BCN VSS 1f
.ends cm_units
