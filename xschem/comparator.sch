v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Double-tail comparator, dynamic tail, drain-steered trim} -400 -560 0 0 0.5 0.5 {}
C {ipin.sym} -400 -480 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 -450 0 0 {name=p2 lab=INN}
C {ipin.sym} -400 -420 0 0 {name=p3 lab=CK}
C {ipin.sym} -400 -390 0 0 {name=p4 lab=TRIM0}
C {ipin.sym} -400 -360 0 0 {name=p5 lab=TRIM1}
C {ipin.sym} -400 -330 0 0 {name=p6 lab=TRIM2}
C {ipin.sym} -400 -300 0 0 {name=p7 lab=TRIM3}
C {ipin.sym} -400 -270 0 0 {name=p8 lab=TRIM4}
C {ipin.sym} -400 -240 0 0 {name=p9 lab=TRIM5}
C {ipin.sym} -400 -210 0 0 {name=p10 lab=TRP}
C {ipin.sym} -400 -180 0 0 {name=p11 lab=TRN}
C {opin.sym} -400 -150 0 0 {name=p12 lab=DEC}
C {opin.sym} -400 -120 0 0 {name=p13 lab=DONE}
C {iopin.sym} -400 -90 0 0 {name=p14 lab=VDD}
C {iopin.sym} -400 -60 0 0 {name=p15 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -400 0 0 {name=M1 l=1u w=15u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l_M1_D sig_type=std_logic lab=FN}
C {lab_pin.sym} -20 -400 0 0 {name=l_M1_G sig_type=std_logic lab=INP}
C {lab_pin.sym} 20 -370 0 1 {name=l_M1_S sig_type=std_logic lab=TS}
C {lab_pin.sym} 20 -400 0 1 {name=l_M1_B sig_type=std_logic lab=VSS}
T {pair quarter W/L 15/1, 30 um2 a side: sigma(Vos) 1.0 mV, gm/Id about 20} -20 -360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -400 0 0 {name=M2 l=1u w=15u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -430 0 1 {name=l_M2_D sig_type=std_logic lab=FN}
C {lab_pin.sym} 180 -400 0 0 {name=l_M2_G sig_type=std_logic lab=INP}
C {lab_pin.sym} 220 -370 0 1 {name=l_M2_S sig_type=std_logic lab=TS}
C {lab_pin.sym} 220 -400 0 1 {name=l_M2_B sig_type=std_logic lab=VSS}
T {as M1} 180 -360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -400 0 0 {name=M3 l=1u w=15u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -430 0 1 {name=l_M3_D sig_type=std_logic lab=FP}
C {lab_pin.sym} 380 -400 0 0 {name=l_M3_G sig_type=std_logic lab=INN}
C {lab_pin.sym} 420 -370 0 1 {name=l_M3_S sig_type=std_logic lab=TS}
C {lab_pin.sym} 420 -400 0 1 {name=l_M3_B sig_type=std_logic lab=VSS}
T {as M1} 380 -360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -400 0 0 {name=M4 l=1u w=15u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -430 0 1 {name=l_M4_D sig_type=std_logic lab=FP}
C {lab_pin.sym} 580 -400 0 0 {name=l_M4_G sig_type=std_logic lab=INN}
C {lab_pin.sym} 620 -370 0 1 {name=l_M4_S sig_type=std_logic lab=TS}
C {lab_pin.sym} 620 -400 0 1 {name=l_M4_B sig_type=std_logic lab=VSS}
T {as M1} 580 -360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -400 0 0 {name=M5 l=1u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -430 0 1 {name=l_M5_D sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 -400 0 0 {name=l_M5_G sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 -370 0 1 {name=l_M5_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 -400 0 1 {name=l_M5_B sig_type=std_logic lab=VSS}
T {quad end dummies, one finger each} 780 -360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -400 0 0 {name=M6 l=1u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -430 0 1 {name=l_M6_D sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 -400 0 0 {name=l_M6_G sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 -370 0 1 {name=l_M6_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 -400 0 1 {name=l_M6_B sig_type=std_logic lab=VSS}
T {as M5} 980 -360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -400 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 1 {name=l_M7_D sig_type=std_logic lab=TS}
C {lab_pin.sym} 1180 -400 0 0 {name=l_M7_G sig_type=std_logic lab=CK}
C {lab_pin.sym} 1220 -370 0 1 {name=l_M7_S sig_type=std_logic lab=TC}
C {lab_pin.sym} 1220 -400 0 1 {name=l_M7_B sig_type=std_logic lab=VSS}
T {tail switch 2/0.13: not the current limit, Ctail is} 1180 -360 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1400 -400 0 0 {name=C1 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -430 0 0 {name=l_C1_c0 sig_type=std_logic lab=TC}
C {lab_pin.sym} 1400 -370 0 0 {name=l_C1_c1 sig_type=std_logic lab=VSS}
T {Ctail 20x20 um: charge sets the CM drop to about 0.8 V and stops the pair} 1380 -360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l_M8_D sig_type=std_logic lab=TC}
C {lab_pin.sym} -20 -200 0 0 {name=l_M8_G sig_type=std_logic lab=CKB}
C {lab_pin.sym} 20 -170 0 1 {name=l_M8_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -200 0 1 {name=l_M8_B sig_type=std_logic lab=VSS}
T {empties Ctail in reset} -20 -160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -170 0 1 {name=l_M9_D sig_type=std_logic lab=FN}
C {lab_pin.sym} 180 -200 0 0 {name=l_M9_G sig_type=std_logic lab=CK}
C {lab_pin.sym} 220 -230 0 1 {name=l_M9_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -200 0 1 {name=l_M9_B sig_type=std_logic lab=VDD}
T {precharge 1/0.13: FN, FP to VDD well inside reset} 180 -160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -170 0 1 {name=l_M10_D sig_type=std_logic lab=FP}
C {lab_pin.sym} 380 -200 0 0 {name=l_M10_G sig_type=std_logic lab=CK}
C {lab_pin.sym} 420 -230 0 1 {name=l_M10_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 -200 0 1 {name=l_M10_B sig_type=std_logic lab=VDD}
T {as M9} 380 -160 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 600 -200 0 0 {name=C2 model=cap_cmim w=2.75e-6 l=2.75e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -230 0 0 {name=l_C2_c0 sig_type=std_logic lab=INP}
C {lab_pin.sym} 600 -170 0 0 {name=l_C2_c1 sig_type=std_logic lab=CK}
T {kick cancel 2.75x2.75 um: CK edge charge equals the pair's settled gate charge step} 580 -160 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 800 -200 0 0 {name=C3 model=cap_cmim w=2.75e-6 l=2.75e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -230 0 0 {name=l_C3_c0 sig_type=std_logic lab=INN}
C {lab_pin.sym} 800 -170 0 0 {name=l_C3_c1 sig_type=std_logic lab=CK}
T {as C2} 780 -160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -200 0 0 {name=M11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 1 {name=l_M11_D sig_type=std_logic lab=TB0}
C {lab_pin.sym} 980 -200 0 0 {name=l_M11_G sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} 1020 -170 0 1 {name=l_M11_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 -200 0 1 {name=l_M11_B sig_type=std_logic lab=VSS}
T {bit 0 inverter} 980 -160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -200 0 0 {name=M12 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -170 0 1 {name=l_M12_D sig_type=std_logic lab=TB0}
C {lab_pin.sym} 1180 -200 0 0 {name=l_M12_G sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} 1220 -230 0 1 {name=l_M12_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 -200 0 1 {name=l_M12_B sig_type=std_logic lab=VDD}
T {as M11} 1180 -160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -200 0 0 {name=M13 l=2u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -230 0 1 {name=l_M13_D sig_type=std_logic lab=XP0}
C {lab_pin.sym} 1380 -200 0 0 {name=l_M13_G sig_type=std_logic lab=TRP}
C {lab_pin.sym} 1420 -170 0 1 {name=l_M13_S sig_type=std_logic lab=TS}
C {lab_pin.sym} 1420 -200 0 1 {name=l_M13_B sig_type=std_logic lab=VSS}
T {trim unit 0.75/2 a finger: 0.0125 of a pair side times 25 mV gives a 0.38 mV step, L 2 um keeps the units near 0.4 mV of sigma} 1380 -160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M14 l=2u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l_M14_D sig_type=std_logic lab=XN0}
C {lab_pin.sym} -20 0 0 0 {name=l_M14_G sig_type=std_logic lab=TRN}
C {lab_pin.sym} 20 30 0 1 {name=l_M14_S sig_type=std_logic lab=TS}
C {lab_pin.sym} 20 0 0 1 {name=l_M14_B sig_type=std_logic lab=VSS}
T {as M13} -20 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l_M15_D sig_type=std_logic lab=XP0}
C {lab_pin.sym} 180 0 0 0 {name=l_M15_G sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} 220 30 0 1 {name=l_M15_S sig_type=std_logic lab=FN}
C {lab_pin.sym} 220 0 0 1 {name=l_M15_B sig_type=std_logic lab=VSS}
T {drain steering, gates stay on the decoupled taps} 180 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l_M16_D sig_type=std_logic lab=XP0}
C {lab_pin.sym} 380 0 0 0 {name=l_M16_G sig_type=std_logic lab=TB0}
C {lab_pin.sym} 420 30 0 1 {name=l_M16_S sig_type=std_logic lab=FP}
C {lab_pin.sym} 420 0 0 1 {name=l_M16_B sig_type=std_logic lab=VSS}
T {as M15} 380 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M17 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l_M17_D sig_type=std_logic lab=XN0}
C {lab_pin.sym} 580 0 0 0 {name=l_M17_G sig_type=std_logic lab=TB0}
C {lab_pin.sym} 620 30 0 1 {name=l_M17_S sig_type=std_logic lab=FN}
C {lab_pin.sym} 620 0 0 1 {name=l_M17_B sig_type=std_logic lab=VSS}
T {as M15} 580 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M18 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l_M18_D sig_type=std_logic lab=XN0}
C {lab_pin.sym} 780 0 0 0 {name=l_M18_G sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} 820 30 0 1 {name=l_M18_S sig_type=std_logic lab=FP}
C {lab_pin.sym} 820 0 0 1 {name=l_M18_B sig_type=std_logic lab=VSS}
T {as M15} 780 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=M19 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l_M19_D sig_type=std_logic lab=TB1}
C {lab_pin.sym} 980 0 0 0 {name=l_M19_G sig_type=std_logic lab=TRIM1}
C {lab_pin.sym} 1020 30 0 1 {name=l_M19_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 0 0 1 {name=l_M19_B sig_type=std_logic lab=VSS}
T {as M15} 980 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M20 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l_M20_D sig_type=std_logic lab=TB1}
C {lab_pin.sym} 1180 0 0 0 {name=l_M20_G sig_type=std_logic lab=TRIM1}
C {lab_pin.sym} 1220 -30 0 1 {name=l_M20_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 0 0 1 {name=l_M20_B sig_type=std_logic lab=VDD}
T {as M15} 1180 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=M21 l=2u w=1.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l_M21_D sig_type=std_logic lab=XP1}
C {lab_pin.sym} 1380 0 0 0 {name=l_M21_G sig_type=std_logic lab=TRP}
C {lab_pin.sym} 1420 30 0 1 {name=l_M21_S sig_type=std_logic lab=TS}
C {lab_pin.sym} 1420 0 0 1 {name=l_M21_B sig_type=std_logic lab=VSS}
T {trim bit 1, 2 unit fingers} 1380 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M22 l=2u w=1.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l_M22_D sig_type=std_logic lab=XN1}
C {lab_pin.sym} -20 200 0 0 {name=l_M22_G sig_type=std_logic lab=TRN}
C {lab_pin.sym} 20 230 0 1 {name=l_M22_S sig_type=std_logic lab=TS}
C {lab_pin.sym} 20 200 0 1 {name=l_M22_B sig_type=std_logic lab=VSS}
T {as M21} -20 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=M23 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l_M23_D sig_type=std_logic lab=XP1}
C {lab_pin.sym} 180 200 0 0 {name=l_M23_G sig_type=std_logic lab=TRIM1}
C {lab_pin.sym} 220 230 0 1 {name=l_M23_S sig_type=std_logic lab=FN}
C {lab_pin.sym} 220 200 0 1 {name=l_M23_B sig_type=std_logic lab=VSS}
T {as M21} 180 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=M24 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l_M24_D sig_type=std_logic lab=XP1}
C {lab_pin.sym} 380 200 0 0 {name=l_M24_G sig_type=std_logic lab=TB1}
C {lab_pin.sym} 420 230 0 1 {name=l_M24_S sig_type=std_logic lab=FP}
C {lab_pin.sym} 420 200 0 1 {name=l_M24_B sig_type=std_logic lab=VSS}
T {as M21} 380 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M25 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l_M25_D sig_type=std_logic lab=XN1}
C {lab_pin.sym} 580 200 0 0 {name=l_M25_G sig_type=std_logic lab=TB1}
C {lab_pin.sym} 620 230 0 1 {name=l_M25_S sig_type=std_logic lab=FN}
C {lab_pin.sym} 620 200 0 1 {name=l_M25_B sig_type=std_logic lab=VSS}
T {as M21} 580 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=M26 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l_M26_D sig_type=std_logic lab=XN1}
C {lab_pin.sym} 780 200 0 0 {name=l_M26_G sig_type=std_logic lab=TRIM1}
C {lab_pin.sym} 820 230 0 1 {name=l_M26_S sig_type=std_logic lab=FP}
C {lab_pin.sym} 820 200 0 1 {name=l_M26_B sig_type=std_logic lab=VSS}
T {as M21} 780 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=M27 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l_M27_D sig_type=std_logic lab=TB2}
C {lab_pin.sym} 980 200 0 0 {name=l_M27_G sig_type=std_logic lab=TRIM2}
C {lab_pin.sym} 1020 230 0 1 {name=l_M27_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 200 0 1 {name=l_M27_B sig_type=std_logic lab=VSS}
T {as M21} 980 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=M28 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 230 0 1 {name=l_M28_D sig_type=std_logic lab=TB2}
C {lab_pin.sym} 1180 200 0 0 {name=l_M28_G sig_type=std_logic lab=TRIM2}
C {lab_pin.sym} 1220 170 0 1 {name=l_M28_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 200 0 1 {name=l_M28_B sig_type=std_logic lab=VDD}
T {as M21} 1180 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=M29 l=2u w=3u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 170 0 1 {name=l_M29_D sig_type=std_logic lab=XP2}
C {lab_pin.sym} 1380 200 0 0 {name=l_M29_G sig_type=std_logic lab=TRP}
C {lab_pin.sym} 1420 230 0 1 {name=l_M29_S sig_type=std_logic lab=TS}
C {lab_pin.sym} 1420 200 0 1 {name=l_M29_B sig_type=std_logic lab=VSS}
T {trim bit 2, 4 unit fingers} 1380 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M30 l=2u w=3u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l_M30_D sig_type=std_logic lab=XN2}
C {lab_pin.sym} -20 400 0 0 {name=l_M30_G sig_type=std_logic lab=TRN}
C {lab_pin.sym} 20 430 0 1 {name=l_M30_S sig_type=std_logic lab=TS}
C {lab_pin.sym} 20 400 0 1 {name=l_M30_B sig_type=std_logic lab=VSS}
T {as M29} -20 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=M31 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l_M31_D sig_type=std_logic lab=XP2}
C {lab_pin.sym} 180 400 0 0 {name=l_M31_G sig_type=std_logic lab=TRIM2}
C {lab_pin.sym} 220 430 0 1 {name=l_M31_S sig_type=std_logic lab=FN}
C {lab_pin.sym} 220 400 0 1 {name=l_M31_B sig_type=std_logic lab=VSS}
T {as M29} 180 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=M32 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l_M32_D sig_type=std_logic lab=XP2}
C {lab_pin.sym} 380 400 0 0 {name=l_M32_G sig_type=std_logic lab=TB2}
C {lab_pin.sym} 420 430 0 1 {name=l_M32_S sig_type=std_logic lab=FP}
C {lab_pin.sym} 420 400 0 1 {name=l_M32_B sig_type=std_logic lab=VSS}
T {as M29} 380 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=M33 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l_M33_D sig_type=std_logic lab=XN2}
C {lab_pin.sym} 580 400 0 0 {name=l_M33_G sig_type=std_logic lab=TB2}
C {lab_pin.sym} 620 430 0 1 {name=l_M33_S sig_type=std_logic lab=FN}
C {lab_pin.sym} 620 400 0 1 {name=l_M33_B sig_type=std_logic lab=VSS}
T {as M29} 580 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=M34 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l_M34_D sig_type=std_logic lab=XN2}
C {lab_pin.sym} 780 400 0 0 {name=l_M34_G sig_type=std_logic lab=TRIM2}
C {lab_pin.sym} 820 430 0 1 {name=l_M34_S sig_type=std_logic lab=FP}
C {lab_pin.sym} 820 400 0 1 {name=l_M34_B sig_type=std_logic lab=VSS}
T {as M29} 780 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 400 0 0 {name=M35 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 370 0 1 {name=l_M35_D sig_type=std_logic lab=TB3}
C {lab_pin.sym} 980 400 0 0 {name=l_M35_G sig_type=std_logic lab=TRIM3}
C {lab_pin.sym} 1020 430 0 1 {name=l_M35_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 400 0 1 {name=l_M35_B sig_type=std_logic lab=VSS}
T {as M29} 980 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=M36 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 430 0 1 {name=l_M36_D sig_type=std_logic lab=TB3}
C {lab_pin.sym} 1180 400 0 0 {name=l_M36_G sig_type=std_logic lab=TRIM3}
C {lab_pin.sym} 1220 370 0 1 {name=l_M36_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 400 0 1 {name=l_M36_B sig_type=std_logic lab=VDD}
T {as M29} 1180 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 400 0 0 {name=M37 l=2u w=6u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 370 0 1 {name=l_M37_D sig_type=std_logic lab=XP3}
C {lab_pin.sym} 1380 400 0 0 {name=l_M37_G sig_type=std_logic lab=TRP}
C {lab_pin.sym} 1420 430 0 1 {name=l_M37_S sig_type=std_logic lab=TS}
C {lab_pin.sym} 1420 400 0 1 {name=l_M37_B sig_type=std_logic lab=VSS}
T {trim bit 3, 8 unit fingers} 1380 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M38 l=2u w=6u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l_M38_D sig_type=std_logic lab=XN3}
C {lab_pin.sym} -20 600 0 0 {name=l_M38_G sig_type=std_logic lab=TRN}
C {lab_pin.sym} 20 630 0 1 {name=l_M38_S sig_type=std_logic lab=TS}
C {lab_pin.sym} 20 600 0 1 {name=l_M38_B sig_type=std_logic lab=VSS}
T {as M37} -20 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=M39 l=0.13u w=0.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 1 {name=l_M39_D sig_type=std_logic lab=XP3}
C {lab_pin.sym} 180 600 0 0 {name=l_M39_G sig_type=std_logic lab=TRIM3}
C {lab_pin.sym} 220 630 0 1 {name=l_M39_S sig_type=std_logic lab=FN}
C {lab_pin.sym} 220 600 0 1 {name=l_M39_B sig_type=std_logic lab=VSS}
T {as M37} 180 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=M40 l=0.13u w=0.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l_M40_D sig_type=std_logic lab=XP3}
C {lab_pin.sym} 380 600 0 0 {name=l_M40_G sig_type=std_logic lab=TB3}
C {lab_pin.sym} 420 630 0 1 {name=l_M40_S sig_type=std_logic lab=FP}
C {lab_pin.sym} 420 600 0 1 {name=l_M40_B sig_type=std_logic lab=VSS}
T {as M37} 380 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=M41 l=0.13u w=0.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l_M41_D sig_type=std_logic lab=XN3}
C {lab_pin.sym} 580 600 0 0 {name=l_M41_G sig_type=std_logic lab=TB3}
C {lab_pin.sym} 620 630 0 1 {name=l_M41_S sig_type=std_logic lab=FN}
C {lab_pin.sym} 620 600 0 1 {name=l_M41_B sig_type=std_logic lab=VSS}
T {as M37} 580 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=M42 l=0.13u w=0.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l_M42_D sig_type=std_logic lab=XN3}
C {lab_pin.sym} 780 600 0 0 {name=l_M42_G sig_type=std_logic lab=TRIM3}
C {lab_pin.sym} 820 630 0 1 {name=l_M42_S sig_type=std_logic lab=FP}
C {lab_pin.sym} 820 600 0 1 {name=l_M42_B sig_type=std_logic lab=VSS}
T {as M37} 780 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 600 0 0 {name=M43 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 570 0 1 {name=l_M43_D sig_type=std_logic lab=TB4}
C {lab_pin.sym} 980 600 0 0 {name=l_M43_G sig_type=std_logic lab=TRIM4}
C {lab_pin.sym} 1020 630 0 1 {name=l_M43_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 600 0 1 {name=l_M43_B sig_type=std_logic lab=VSS}
T {as M37} 980 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=M44 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 630 0 1 {name=l_M44_D sig_type=std_logic lab=TB4}
C {lab_pin.sym} 1180 600 0 0 {name=l_M44_G sig_type=std_logic lab=TRIM4}
C {lab_pin.sym} 1220 570 0 1 {name=l_M44_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 600 0 1 {name=l_M44_B sig_type=std_logic lab=VDD}
T {as M37} 1180 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 600 0 0 {name=M45 l=2u w=12u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 570 0 1 {name=l_M45_D sig_type=std_logic lab=XP4}
C {lab_pin.sym} 1380 600 0 0 {name=l_M45_G sig_type=std_logic lab=TRP}
C {lab_pin.sym} 1420 630 0 1 {name=l_M45_S sig_type=std_logic lab=TS}
C {lab_pin.sym} 1420 600 0 1 {name=l_M45_B sig_type=std_logic lab=VSS}
T {trim bit 4, 16 unit fingers} 1380 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=M46 l=2u w=12u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l_M46_D sig_type=std_logic lab=XN4}
C {lab_pin.sym} -20 800 0 0 {name=l_M46_G sig_type=std_logic lab=TRN}
C {lab_pin.sym} 20 830 0 1 {name=l_M46_S sig_type=std_logic lab=TS}
C {lab_pin.sym} 20 800 0 1 {name=l_M46_B sig_type=std_logic lab=VSS}
T {as M45} -20 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 800 0 0 {name=M47 l=0.13u w=1.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 770 0 1 {name=l_M47_D sig_type=std_logic lab=XP4}
C {lab_pin.sym} 180 800 0 0 {name=l_M47_G sig_type=std_logic lab=TRIM4}
C {lab_pin.sym} 220 830 0 1 {name=l_M47_S sig_type=std_logic lab=FN}
C {lab_pin.sym} 220 800 0 1 {name=l_M47_B sig_type=std_logic lab=VSS}
T {as M45} 180 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 800 0 0 {name=M48 l=0.13u w=1.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 770 0 1 {name=l_M48_D sig_type=std_logic lab=XP4}
C {lab_pin.sym} 380 800 0 0 {name=l_M48_G sig_type=std_logic lab=TB4}
C {lab_pin.sym} 420 830 0 1 {name=l_M48_S sig_type=std_logic lab=FP}
C {lab_pin.sym} 420 800 0 1 {name=l_M48_B sig_type=std_logic lab=VSS}
T {as M45} 380 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 800 0 0 {name=M49 l=0.13u w=1.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 770 0 1 {name=l_M49_D sig_type=std_logic lab=XN4}
C {lab_pin.sym} 580 800 0 0 {name=l_M49_G sig_type=std_logic lab=TB4}
C {lab_pin.sym} 620 830 0 1 {name=l_M49_S sig_type=std_logic lab=FN}
C {lab_pin.sym} 620 800 0 1 {name=l_M49_B sig_type=std_logic lab=VSS}
T {as M45} 580 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 800 0 0 {name=M50 l=0.13u w=1.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 770 0 1 {name=l_M50_D sig_type=std_logic lab=XN4}
C {lab_pin.sym} 780 800 0 0 {name=l_M50_G sig_type=std_logic lab=TRIM4}
C {lab_pin.sym} 820 830 0 1 {name=l_M50_S sig_type=std_logic lab=FP}
C {lab_pin.sym} 820 800 0 1 {name=l_M50_B sig_type=std_logic lab=VSS}
T {as M45} 780 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 800 0 0 {name=M51 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 770 0 1 {name=l_M51_D sig_type=std_logic lab=TB5}
C {lab_pin.sym} 980 800 0 0 {name=l_M51_G sig_type=std_logic lab=TRIM5}
C {lab_pin.sym} 1020 830 0 1 {name=l_M51_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 800 0 1 {name=l_M51_B sig_type=std_logic lab=VSS}
T {as M45} 980 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 800 0 0 {name=M52 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 830 0 1 {name=l_M52_D sig_type=std_logic lab=TB5}
C {lab_pin.sym} 1180 800 0 0 {name=l_M52_G sig_type=std_logic lab=TRIM5}
C {lab_pin.sym} 1220 770 0 1 {name=l_M52_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 800 0 1 {name=l_M52_B sig_type=std_logic lab=VDD}
T {as M45} 1180 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 800 0 0 {name=M53 l=2u w=24u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 770 0 1 {name=l_M53_D sig_type=std_logic lab=XP5}
C {lab_pin.sym} 1380 800 0 0 {name=l_M53_G sig_type=std_logic lab=TRP}
C {lab_pin.sym} 1420 830 0 1 {name=l_M53_S sig_type=std_logic lab=TS}
C {lab_pin.sym} 1420 800 0 1 {name=l_M53_B sig_type=std_logic lab=VSS}
T {trim bit 5, 32 unit fingers} 1380 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=M54 l=2u w=24u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l_M54_D sig_type=std_logic lab=XN5}
C {lab_pin.sym} -20 1000 0 0 {name=l_M54_G sig_type=std_logic lab=TRN}
C {lab_pin.sym} 20 1030 0 1 {name=l_M54_S sig_type=std_logic lab=TS}
C {lab_pin.sym} 20 1000 0 1 {name=l_M54_B sig_type=std_logic lab=VSS}
T {as M53} -20 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1000 0 0 {name=M55 l=0.13u w=2.4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 970 0 1 {name=l_M55_D sig_type=std_logic lab=XP5}
C {lab_pin.sym} 180 1000 0 0 {name=l_M55_G sig_type=std_logic lab=TB5}
C {lab_pin.sym} 220 1030 0 1 {name=l_M55_S sig_type=std_logic lab=FN}
C {lab_pin.sym} 220 1000 0 1 {name=l_M55_B sig_type=std_logic lab=VSS}
T {as M53} 180 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1000 0 0 {name=M56 l=0.13u w=2.4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 970 0 1 {name=l_M56_D sig_type=std_logic lab=XP5}
C {lab_pin.sym} 380 1000 0 0 {name=l_M56_G sig_type=std_logic lab=TRIM5}
C {lab_pin.sym} 420 1030 0 1 {name=l_M56_S sig_type=std_logic lab=FP}
C {lab_pin.sym} 420 1000 0 1 {name=l_M56_B sig_type=std_logic lab=VSS}
T {as M53} 380 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1000 0 0 {name=M57 l=0.13u w=2.4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 970 0 1 {name=l_M57_D sig_type=std_logic lab=XN5}
C {lab_pin.sym} 580 1000 0 0 {name=l_M57_G sig_type=std_logic lab=TRIM5}
C {lab_pin.sym} 620 1030 0 1 {name=l_M57_S sig_type=std_logic lab=FN}
C {lab_pin.sym} 620 1000 0 1 {name=l_M57_B sig_type=std_logic lab=VSS}
T {as M53} 580 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1000 0 0 {name=M58 l=0.13u w=2.4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 970 0 1 {name=l_M58_D sig_type=std_logic lab=XN5}
C {lab_pin.sym} 780 1000 0 0 {name=l_M58_G sig_type=std_logic lab=TB5}
C {lab_pin.sym} 820 1030 0 1 {name=l_M58_S sig_type=std_logic lab=FP}
C {lab_pin.sym} 820 1000 0 1 {name=l_M58_B sig_type=std_logic lab=VSS}
T {as M53} 780 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1000 0 0 {name=M59 l=2u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 970 0 1 {name=l_M59_D sig_type=std_logic lab=FP}
C {lab_pin.sym} 980 1000 0 0 {name=l_M59_G sig_type=std_logic lab=TRP}
C {lab_pin.sym} 1020 1030 0 1 {name=l_M59_S sig_type=std_logic lab=TS}
C {lab_pin.sym} 1020 1000 0 1 {name=l_M59_B sig_type=std_logic lab=VSS}
T {fixed unit pair takes the odd unit out of code 0} 980 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1000 0 0 {name=M60 l=2u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 970 0 1 {name=l_M60_D sig_type=std_logic lab=FN}
C {lab_pin.sym} 1180 1000 0 0 {name=l_M60_G sig_type=std_logic lab=TRN}
C {lab_pin.sym} 1220 1030 0 1 {name=l_M60_S sig_type=std_logic lab=TS}
C {lab_pin.sym} 1220 1000 0 1 {name=l_M60_B sig_type=std_logic lab=VSS}
T {as M59} 1180 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1000 0 0 {name=M61 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 970 0 1 {name=l_M61_D sig_type=std_logic lab=CKB}
C {lab_pin.sym} 1380 1000 0 0 {name=l_M61_G sig_type=std_logic lab=CK}
C {lab_pin.sym} 1420 1030 0 1 {name=l_M61_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 1000 0 1 {name=l_M61_B sig_type=std_logic lab=VSS}
T {CKB for the latch tail and Ctail reset} 1380 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=M62 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 1 {name=l_M62_D sig_type=std_logic lab=CKB}
C {lab_pin.sym} -20 1200 0 0 {name=l_M62_G sig_type=std_logic lab=CK}
C {lab_pin.sym} 20 1170 0 1 {name=l_M62_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1200 0 1 {name=l_M62_B sig_type=std_logic lab=VDD}
T {as M61} -20 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1200 0 0 {name=M63 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1230 0 1 {name=l_M63_D sig_type=std_logic lab=LT}
C {lab_pin.sym} 180 1200 0 0 {name=l_M63_G sig_type=std_logic lab=CKB}
C {lab_pin.sym} 220 1170 0 1 {name=l_M63_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 1200 0 1 {name=l_M63_B sig_type=std_logic lab=VDD}
T {latch tail switch} 180 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=M64 l=2u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1230 0 1 {name=l_M64_D sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 380 1200 0 0 {name=l_M64_G sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 420 1170 0 1 {name=l_M64_S sig_type=std_logic lab=LT}
C {lab_pin.sym} 420 1200 0 1 {name=l_M64_B sig_type=std_logic lab=VDD}
T {latch PMOS 3/2, 6 um2: 0.2 mV input referred each at tt} 380 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1200 0 0 {name=M65 l=2u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1230 0 1 {name=l_M65_D sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 580 1200 0 0 {name=l_M65_G sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 620 1170 0 1 {name=l_M65_S sig_type=std_logic lab=LT}
C {lab_pin.sym} 620 1200 0 1 {name=l_M65_B sig_type=std_logic lab=VDD}
T {as M64} 580 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1200 0 0 {name=M66 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 1 {name=l_M66_D sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 780 1200 0 0 {name=l_M66_G sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 820 1230 0 1 {name=l_M66_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 1200 0 1 {name=l_M66_B sig_type=std_logic lab=VSS}
T {latch NMOS 4/2, 8 um2: under 0.2 mV input referred} 780 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1200 0 0 {name=M67 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1170 0 1 {name=l_M67_D sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 980 1200 0 0 {name=l_M67_G sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1020 1230 0 1 {name=l_M67_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 1200 0 1 {name=l_M67_B sig_type=std_logic lab=VSS}
T {as M66} 980 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=M68 l=2.25u w=1.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=l_M68_D sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1180 1200 0 0 {name=l_M68_G sig_type=std_logic lab=FN}
C {lab_pin.sym} 1220 1230 0 1 {name=l_M68_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 1200 0 1 {name=l_M68_B sig_type=std_logic lab=VSS}
T {second-stage input 1.8/2.25: weak, fires at a 0.26 V drop, gain 5} 1180 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1200 0 0 {name=M69 l=2.25u w=1.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1170 0 1 {name=l_M69_D sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1380 1200 0 0 {name=l_M69_G sig_type=std_logic lab=FP}
C {lab_pin.sym} 1420 1230 0 1 {name=l_M69_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 1200 0 1 {name=l_M69_B sig_type=std_logic lab=VSS}
T {as M68} 1380 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=M70 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l_M70_D sig_type=std_logic lab=OPB}
C {lab_pin.sym} -20 1400 0 0 {name=l_M70_G sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 20 1430 0 1 {name=l_M70_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1400 0 1 {name=l_M70_B sig_type=std_logic lab=VSS}
T {output inverters, equal load on both latch nodes} -20 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1400 0 0 {name=M71 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1430 0 1 {name=l_M71_D sig_type=std_logic lab=OPB}
C {lab_pin.sym} 180 1400 0 0 {name=l_M71_G sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 220 1370 0 1 {name=l_M71_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 1400 0 1 {name=l_M71_B sig_type=std_logic lab=VDD}
T {as M70} 180 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1400 0 0 {name=M72 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1370 0 1 {name=l_M72_D sig_type=std_logic lab=ONB}
C {lab_pin.sym} 380 1400 0 0 {name=l_M72_G sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 420 1430 0 1 {name=l_M72_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 1400 0 1 {name=l_M72_B sig_type=std_logic lab=VSS}
T {as M70} 380 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1400 0 0 {name=M73 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1430 0 1 {name=l_M73_D sig_type=std_logic lab=ONB}
C {lab_pin.sym} 580 1400 0 0 {name=l_M73_G sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 620 1370 0 1 {name=l_M73_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 1400 0 1 {name=l_M73_B sig_type=std_logic lab=VDD}
T {as M70} 580 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1400 0 0 {name=M74 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1370 0 1 {name=l_M74_D sig_type=std_logic lab=DECI}
C {lab_pin.sym} 780 1400 0 0 {name=l_M74_G sig_type=std_logic lab=OPB}
C {lab_pin.sym} 820 1430 0 1 {name=l_M74_S sig_type=std_logic lab=DECI_nm}
C {lab_pin.sym} 820 1400 0 1 {name=l_M74_B sig_type=std_logic lab=VSS}
T {SR latch holds DEC through reset} 780 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1400 0 0 {name=M75 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1370 0 1 {name=l_M75_D sig_type=std_logic lab=DECI_nm}
C {lab_pin.sym} 980 1400 0 0 {name=l_M75_G sig_type=std_logic lab=DECB}
C {lab_pin.sym} 1020 1430 0 1 {name=l_M75_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 1400 0 1 {name=l_M75_B sig_type=std_logic lab=VSS}
T {as M74} 980 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1400 0 0 {name=M76 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1430 0 1 {name=l_M76_D sig_type=std_logic lab=DECI}
C {lab_pin.sym} 1180 1400 0 0 {name=l_M76_G sig_type=std_logic lab=OPB}
C {lab_pin.sym} 1220 1370 0 1 {name=l_M76_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 1400 0 1 {name=l_M76_B sig_type=std_logic lab=VDD}
T {as M74} 1180 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1400 0 0 {name=M77 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1430 0 1 {name=l_M77_D sig_type=std_logic lab=DECI}
C {lab_pin.sym} 1380 1400 0 0 {name=l_M77_G sig_type=std_logic lab=DECB}
C {lab_pin.sym} 1420 1370 0 1 {name=l_M77_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 1400 0 1 {name=l_M77_B sig_type=std_logic lab=VDD}
T {as M74} 1380 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=M78 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l_M78_D sig_type=std_logic lab=DECB}
C {lab_pin.sym} -20 1600 0 0 {name=l_M78_G sig_type=std_logic lab=ONB}
C {lab_pin.sym} 20 1630 0 1 {name=l_M78_S sig_type=std_logic lab=DECB_nm}
C {lab_pin.sym} 20 1600 0 1 {name=l_M78_B sig_type=std_logic lab=VSS}
T {as M74} -20 1640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1600 0 0 {name=M79 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1570 0 1 {name=l_M79_D sig_type=std_logic lab=DECB_nm}
C {lab_pin.sym} 180 1600 0 0 {name=l_M79_G sig_type=std_logic lab=DECI}
C {lab_pin.sym} 220 1630 0 1 {name=l_M79_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 1600 0 1 {name=l_M79_B sig_type=std_logic lab=VSS}
T {as M74} 180 1640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1600 0 0 {name=M80 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1630 0 1 {name=l_M80_D sig_type=std_logic lab=DECB}
C {lab_pin.sym} 380 1600 0 0 {name=l_M80_G sig_type=std_logic lab=ONB}
C {lab_pin.sym} 420 1570 0 1 {name=l_M80_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 1600 0 1 {name=l_M80_B sig_type=std_logic lab=VDD}
T {as M74} 380 1640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1600 0 0 {name=M81 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1630 0 1 {name=l_M81_D sig_type=std_logic lab=DECB}
C {lab_pin.sym} 580 1600 0 0 {name=l_M81_G sig_type=std_logic lab=DECI}
C {lab_pin.sym} 620 1570 0 1 {name=l_M81_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 1600 0 1 {name=l_M81_B sig_type=std_logic lab=VDD}
T {as M74} 580 1640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1600 0 0 {name=M82 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1570 0 1 {name=l_M82_D sig_type=std_logic lab=DEC}
C {lab_pin.sym} 780 1600 0 0 {name=l_M82_G sig_type=std_logic lab=DECB}
C {lab_pin.sym} 820 1630 0 1 {name=l_M82_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 1600 0 1 {name=l_M82_B sig_type=std_logic lab=VSS}
T {as M74} 780 1640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1600 0 0 {name=M83 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1630 0 1 {name=l_M83_D sig_type=std_logic lab=DEC}
C {lab_pin.sym} 980 1600 0 0 {name=l_M83_G sig_type=std_logic lab=DECB}
C {lab_pin.sym} 1020 1570 0 1 {name=l_M83_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 1600 0 1 {name=l_M83_B sig_type=std_logic lab=VDD}
T {as M74} 980 1640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1600 0 0 {name=M84 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1570 0 1 {name=l_M84_D sig_type=std_logic lab=DONEI}
C {lab_pin.sym} 1180 1600 0 0 {name=l_M84_G sig_type=std_logic lab=OPB}
C {lab_pin.sym} 1220 1630 0 1 {name=l_M84_S sig_type=std_logic lab=DONEI_nm}
C {lab_pin.sym} 1220 1600 0 1 {name=l_M84_B sig_type=std_logic lab=VSS}
T {DONE rises on either decision} 1180 1640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1600 0 0 {name=M85 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1570 0 1 {name=l_M85_D sig_type=std_logic lab=DONEI_nm}
C {lab_pin.sym} 1380 1600 0 0 {name=l_M85_G sig_type=std_logic lab=ONB}
C {lab_pin.sym} 1420 1630 0 1 {name=l_M85_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 1600 0 1 {name=l_M85_B sig_type=std_logic lab=VSS}
T {as M84} 1380 1640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=M86 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1830 0 1 {name=l_M86_D sig_type=std_logic lab=DONEI}
C {lab_pin.sym} -20 1800 0 0 {name=l_M86_G sig_type=std_logic lab=OPB}
C {lab_pin.sym} 20 1770 0 1 {name=l_M86_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1800 0 1 {name=l_M86_B sig_type=std_logic lab=VDD}
T {as M84} -20 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1800 0 0 {name=M87 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1830 0 1 {name=l_M87_D sig_type=std_logic lab=DONEI}
C {lab_pin.sym} 180 1800 0 0 {name=l_M87_G sig_type=std_logic lab=ONB}
C {lab_pin.sym} 220 1770 0 1 {name=l_M87_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 1800 0 1 {name=l_M87_B sig_type=std_logic lab=VDD}
T {as M84} 180 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1800 0 0 {name=M88 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1770 0 1 {name=l_M88_D sig_type=std_logic lab=DONEB}
C {lab_pin.sym} 380 1800 0 0 {name=l_M88_G sig_type=std_logic lab=DONEI}
C {lab_pin.sym} 420 1830 0 1 {name=l_M88_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 1800 0 1 {name=l_M88_B sig_type=std_logic lab=VSS}
T {as M84} 380 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1800 0 0 {name=M89 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1830 0 1 {name=l_M89_D sig_type=std_logic lab=DONEB}
C {lab_pin.sym} 580 1800 0 0 {name=l_M89_G sig_type=std_logic lab=DONEI}
C {lab_pin.sym} 620 1770 0 1 {name=l_M89_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 1800 0 1 {name=l_M89_B sig_type=std_logic lab=VDD}
T {as M84} 580 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1800 0 0 {name=M90 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1770 0 1 {name=l_M90_D sig_type=std_logic lab=DONE}
C {lab_pin.sym} 780 1800 0 0 {name=l_M90_G sig_type=std_logic lab=DONEB}
C {lab_pin.sym} 820 1830 0 1 {name=l_M90_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 1800 0 1 {name=l_M90_B sig_type=std_logic lab=VSS}
T {as M84} 780 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1800 0 0 {name=M91 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1830 0 1 {name=l_M91_D sig_type=std_logic lab=DONE}
C {lab_pin.sym} 980 1800 0 0 {name=l_M91_G sig_type=std_logic lab=DONEB}
C {lab_pin.sym} 1020 1770 0 1 {name=l_M91_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 1800 0 1 {name=l_M91_B sig_type=std_logic lab=VDD}
T {as M84} 980 1840 0 0 0.15 0.15 {}
