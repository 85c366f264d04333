* comparator and TDC core

.subckt adc_core INP INN CK_CMP TDC_CLR TRIMC0 TRIMC1 TRIMC2 TRIMC3 TRIMC4 TRIMC5
+ TRIMT0 TRIMT1 TRIMT2 TRIMT3 VRP VRN VTP VTN DEC T1 T2 T3 T4 T5 T6 T7 T8 VDD VSS

* main comparator, its DONE stops the TDC; VTP and VTN are the trim levels
xmain INP INN CK_CMP TRIMC0 TRIMC1 TRIMC2 TRIMC3 TRIMC4 TRIMC5 VTP VTN DEC STOP VDD VSS comparator

* replica comparator at the fixed overdrive VRP-VRN, trim tied to code 0, its DONE starts the TDC
xreplica VRP VRN CK_CMP VSS VSS VSS VSS VSS VSS VTP VTN DEC_REPLICA START VDD VSS comparator

xtdc START STOP TDC_CLR TRIMT0 TRIMT1 TRIMT2 TRIMT3 T1 T2 T3 T4 T5 T6 T7 T8 VDD VSS tdc

* estimated wiring: CK_CMP across the core, DONE to the TDC, and the replica's DEC loaded like the main DEC
cwire_ck CK_CMP VSS 15f
cwire_start START VSS 5f
cwire_stop STOP VSS 5f
cwire_dec_replica DEC_REPLICA VSS 10f
.ends
