v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Clock gate} -400 -560 0 0 0.5 0.5 {}
C {ipin.sym} -400 -480 0 0 {name=p1 lab=CLK}
C {ipin.sym} -400 -450 0 0 {name=p2 lab=SAMPLE_EN}
C {ipin.sym} -400 -420 0 0 {name=p3 lab=CMP_EN}
C {opin.sym} -400 -390 0 0 {name=p4 lab=CK_CMP}
C {opin.sym} -400 -360 0 0 {name=p5 lab=TRACK}
C {opin.sym} -400 -330 0 0 {name=p6 lab=TRACK_BOT}
C {opin.sym} -400 -315 0 0 {name=p10 lab=TRACK_BOT_B}
C {opin.sym} -400 -300 0 0 {name=p7 lab=TDC_CLR}
C {iopin.sym} -400 -270 0 0 {name=p8 lab=VDD}
C {iopin.sym} -400 -240 0 0 {name=p9 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -400 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l_M1_D sig_type=std_logic lab=CLKB}
C {lab_pin.sym} -20 -400 0 0 {name=l_M1_G sig_type=std_logic lab=CLK}
C {lab_pin.sym} 20 -370 0 1 {name=l_M1_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -400 0 1 {name=l_M1_B sig_type=std_logic lab=VSS}
T {input buffers} -20 -360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -400 0 0 {name=M2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -370 0 1 {name=l_M2_D sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 180 -400 0 0 {name=l_M2_G sig_type=std_logic lab=CLK}
C {lab_pin.sym} 220 -430 0 1 {name=l_M2_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -400 0 1 {name=l_M2_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -400 0 0 {name=M3 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -430 0 1 {name=l_M3_D sig_type=std_logic lab=CLKD}
C {lab_pin.sym} 380 -400 0 0 {name=l_M3_G sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 420 -370 0 1 {name=l_M3_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -400 0 1 {name=l_M3_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -400 0 0 {name=M4 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -370 0 1 {name=l_M4_D sig_type=std_logic lab=CLKD}
C {lab_pin.sym} 580 -400 0 0 {name=l_M4_G sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 620 -430 0 1 {name=l_M4_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -400 0 1 {name=l_M4_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -400 0 0 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -430 0 1 {name=l_M5_D sig_type=std_logic lab=ENB}
C {lab_pin.sym} 780 -400 0 0 {name=l_M5_G sig_type=std_logic lab=CMP_EN}
C {lab_pin.sym} 820 -370 0 1 {name=l_M5_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 -400 0 1 {name=l_M5_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -400 0 0 {name=M6 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -370 0 1 {name=l_M6_D sig_type=std_logic lab=ENB}
C {lab_pin.sym} 980 -400 0 0 {name=l_M6_G sig_type=std_logic lab=CMP_EN}
C {lab_pin.sym} 1020 -430 0 1 {name=l_M6_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 -400 0 1 {name=l_M6_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -400 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 1 {name=l_M7_D sig_type=std_logic lab=SEB}
C {lab_pin.sym} 1180 -400 0 0 {name=l_M7_G sig_type=std_logic lab=SAMPLE_EN}
C {lab_pin.sym} 1220 -370 0 1 {name=l_M7_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 -400 0 1 {name=l_M7_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -400 0 0 {name=M8 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -370 0 1 {name=l_M8_D sig_type=std_logic lab=SEB}
C {lab_pin.sym} 1380 -400 0 0 {name=l_M8_G sig_type=std_logic lab=SAMPLE_EN}
C {lab_pin.sym} 1420 -430 0 1 {name=l_M8_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 -400 0 1 {name=l_M8_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -240 0 0 {name=M9 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -270 0 1 {name=l_M9_D sig_type=std_logic lab=SED}
C {lab_pin.sym} -20 -240 0 0 {name=l_M9_G sig_type=std_logic lab=SEB}
C {lab_pin.sym} 20 -210 0 1 {name=l_M9_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -240 0 1 {name=l_M9_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -240 0 0 {name=M10 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -210 0 1 {name=l_M10_D sig_type=std_logic lab=SED}
C {lab_pin.sym} 180 -240 0 0 {name=l_M10_G sig_type=std_logic lab=SEB}
C {lab_pin.sym} 220 -270 0 1 {name=l_M10_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -240 0 1 {name=l_M10_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -240 0 0 {name=M11 l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -210 0 1 {name=l_M11_D sig_type=std_logic lab=CKN_pm}
C {lab_pin.sym} 380 -240 0 0 {name=l_M11_G sig_type=std_logic lab=CLKD}
C {lab_pin.sym} 420 -270 0 1 {name=l_M11_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 -240 0 1 {name=l_M11_B sig_type=std_logic lab=VDD}
T {CK_CMP = !CLK & CMP_EN} 380 -200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -240 0 0 {name=M12 l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -210 0 1 {name=l_M12_D sig_type=std_logic lab=CKN}
C {lab_pin.sym} 580 -240 0 0 {name=l_M12_G sig_type=std_logic lab=ENB}
C {lab_pin.sym} 620 -270 0 1 {name=l_M12_S sig_type=std_logic lab=CKN_pm}
C {lab_pin.sym} 620 -240 0 1 {name=l_M12_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -240 0 0 {name=M13 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -270 0 1 {name=l_M13_D sig_type=std_logic lab=CKN}
C {lab_pin.sym} 780 -240 0 0 {name=l_M13_G sig_type=std_logic lab=CLKD}
C {lab_pin.sym} 820 -210 0 1 {name=l_M13_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 -240 0 1 {name=l_M13_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -240 0 0 {name=M14 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -270 0 1 {name=l_M14_D sig_type=std_logic lab=CKN}
C {lab_pin.sym} 980 -240 0 0 {name=l_M14_G sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1020 -210 0 1 {name=l_M14_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 -240 0 1 {name=l_M14_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -240 0 0 {name=M15 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -270 0 1 {name=l_M15_D sig_type=std_logic lab=CKX}
C {lab_pin.sym} 1180 -240 0 0 {name=l_M15_G sig_type=std_logic lab=CKN}
C {lab_pin.sym} 1220 -210 0 1 {name=l_M15_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 -240 0 1 {name=l_M15_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -240 0 0 {name=M16 l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -210 0 1 {name=l_M16_D sig_type=std_logic lab=CKX}
C {lab_pin.sym} 1380 -240 0 0 {name=l_M16_G sig_type=std_logic lab=CKN}
C {lab_pin.sym} 1420 -270 0 1 {name=l_M16_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 -240 0 1 {name=l_M16_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -80 0 0 {name=M17 l=0.13u w=6.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -110 0 1 {name=l_M17_D sig_type=std_logic lab=CK_CMP}
C {lab_pin.sym} -20 -80 0 0 {name=l_M17_G sig_type=std_logic lab=CKX}
C {lab_pin.sym} 20 -50 0 1 {name=l_M17_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -80 0 1 {name=l_M17_B sig_type=std_logic lab=VSS}
T {drives both comparators' CK and the wire, one net so the skew is the wiring's} -20 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -80 0 0 {name=M18 l=0.13u w=12.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -50 0 1 {name=l_M18_D sig_type=std_logic lab=CK_CMP}
C {lab_pin.sym} 180 -80 0 0 {name=l_M18_G sig_type=std_logic lab=CKX}
C {lab_pin.sym} 220 -110 0 1 {name=l_M18_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -80 0 1 {name=l_M18_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -80 0 0 {name=M19 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -110 0 1 {name=l_M19_D sig_type=std_logic lab=TRN1}
C {lab_pin.sym} 380 -80 0 0 {name=l_M19_G sig_type=std_logic lab=SED}
C {lab_pin.sym} 420 -50 0 1 {name=l_M19_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -80 0 1 {name=l_M19_B sig_type=std_logic lab=VSS}
T {TRACK driver, four bootstrapped switch inputs} 380 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -80 0 0 {name=M20 l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -50 0 1 {name=l_M20_D sig_type=std_logic lab=TRN1}
C {lab_pin.sym} 580 -80 0 0 {name=l_M20_G sig_type=std_logic lab=SED}
C {lab_pin.sym} 620 -110 0 1 {name=l_M20_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -80 0 1 {name=l_M20_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -80 0 0 {name=M21 l=0.13u w=6.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -110 0 1 {name=l_M21_D sig_type=std_logic lab=TRACK}
C {lab_pin.sym} 780 -80 0 0 {name=l_M21_G sig_type=std_logic lab=TRN1}
C {lab_pin.sym} 820 -50 0 1 {name=l_M21_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 -80 0 1 {name=l_M21_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -80 0 0 {name=M22 l=0.13u w=12.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -50 0 1 {name=l_M22_D sig_type=std_logic lab=TRACK}
C {lab_pin.sym} 980 -80 0 0 {name=l_M22_G sig_type=std_logic lab=TRN1}
C {lab_pin.sym} 1020 -110 0 1 {name=l_M22_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 -80 0 1 {name=l_M22_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -80 0 0 {name=M23 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -110 0 1 {name=l_M23_D sig_type=std_logic lab=BD1}
C {lab_pin.sym} 1180 -80 0 0 {name=l_M23_G sig_type=std_logic lab=SED}
C {lab_pin.sym} 1220 -50 0 1 {name=l_M23_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 -80 0 1 {name=l_M23_B sig_type=std_logic lab=VSS}
T {delay stage 0.3/1 into 3 um cmim, about 0.8 ns at tt} 1180 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -80 0 0 {name=M24 l=1u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -50 0 1 {name=l_M24_D sig_type=std_logic lab=BD1}
C {lab_pin.sym} 1380 -80 0 0 {name=l_M24_G sig_type=std_logic lab=SED}
C {lab_pin.sym} 1420 -110 0 1 {name=l_M24_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 -80 0 1 {name=l_M24_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 0 80 0 0 {name=C1 model=cap_cmim w=3e-6 l=3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 50 0 0 {name=l_C1_c0 sig_type=std_logic lab=BD1}
C {lab_pin.sym} 0 110 0 0 {name=l_C1_c1 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 80 0 0 {name=M25 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 50 0 1 {name=l_M25_D sig_type=std_logic lab=SEDLY}
C {lab_pin.sym} 180 80 0 0 {name=l_M25_G sig_type=std_logic lab=BD1}
C {lab_pin.sym} 220 110 0 1 {name=l_M25_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 80 0 1 {name=l_M25_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 80 0 0 {name=M26 l=1u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 110 0 1 {name=l_M26_D sig_type=std_logic lab=SEDLY}
C {lab_pin.sym} 380 80 0 0 {name=l_M26_G sig_type=std_logic lab=BD1}
C {lab_pin.sym} 420 50 0 1 {name=l_M26_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 80 0 1 {name=l_M26_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 600 80 0 0 {name=C2 model=cap_cmim w=3e-6 l=3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 50 0 0 {name=l_C2_c0 sig_type=std_logic lab=SEDLY}
C {lab_pin.sym} 600 110 0 0 {name=l_C2_c1 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 80 0 0 {name=M27 l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 110 0 1 {name=l_M27_D sig_type=std_logic lab=TBN_pm}
C {lab_pin.sym} 780 80 0 0 {name=l_M27_G sig_type=std_logic lab=SED}
C {lab_pin.sym} 820 50 0 1 {name=l_M27_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 80 0 1 {name=l_M27_B sig_type=std_logic lab=VDD}
T {TRACK_BOT = TRACK or delayed TRACK} 780 120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 80 0 0 {name=M28 l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 110 0 1 {name=l_M28_D sig_type=std_logic lab=TBN}
C {lab_pin.sym} 980 80 0 0 {name=l_M28_G sig_type=std_logic lab=SEDLY}
C {lab_pin.sym} 1020 50 0 1 {name=l_M28_S sig_type=std_logic lab=TBN_pm}
C {lab_pin.sym} 1020 80 0 1 {name=l_M28_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 80 0 0 {name=M29 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 50 0 1 {name=l_M29_D sig_type=std_logic lab=TBN}
C {lab_pin.sym} 1180 80 0 0 {name=l_M29_G sig_type=std_logic lab=SED}
C {lab_pin.sym} 1220 110 0 1 {name=l_M29_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 80 0 1 {name=l_M29_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 80 0 0 {name=M30 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 50 0 1 {name=l_M30_D sig_type=std_logic lab=TBN}
C {lab_pin.sym} 1380 80 0 0 {name=l_M30_G sig_type=std_logic lab=SEDLY}
C {lab_pin.sym} 1420 110 0 1 {name=l_M30_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 80 0 1 {name=l_M30_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=M31 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l_M31_D sig_type=std_logic lab=TBI}
C {lab_pin.sym} -20 240 0 0 {name=l_M31_G sig_type=std_logic lab=TBN}
C {lab_pin.sym} 20 270 0 1 {name=l_M31_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 240 0 1 {name=l_M31_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 240 0 0 {name=M32 l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 1 {name=l_M32_D sig_type=std_logic lab=TBI}
C {lab_pin.sym} 180 240 0 0 {name=l_M32_G sig_type=std_logic lab=TBN}
C {lab_pin.sym} 220 210 0 1 {name=l_M32_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 240 0 1 {name=l_M32_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 240 0 0 {name=M33 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 210 0 1 {name=l_M33_D sig_type=std_logic lab=TRACK_BOT_B}
C {lab_pin.sym} 380 240 0 0 {name=l_M33_G sig_type=std_logic lab=TBI}
C {lab_pin.sym} 420 270 0 1 {name=l_M33_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 240 0 1 {name=l_M33_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 240 0 0 {name=M34 l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l_M34_D sig_type=std_logic lab=TRACK_BOT_B}
C {lab_pin.sym} 580 240 0 0 {name=l_M34_G sig_type=std_logic lab=TBI}
C {lab_pin.sym} 620 210 0 1 {name=l_M34_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 240 0 1 {name=l_M34_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 240 0 0 {name=M35 l=0.13u w=6.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 210 0 1 {name=l_M35_D sig_type=std_logic lab=TRACK_BOT}
C {lab_pin.sym} 780 240 0 0 {name=l_M35_G sig_type=std_logic lab=TRACK_BOT_B}
C {lab_pin.sym} 820 270 0 1 {name=l_M35_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 240 0 1 {name=l_M35_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 240 0 0 {name=M36 l=0.13u w=12.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 270 0 1 {name=l_M36_D sig_type=std_logic lab=TRACK_BOT}
C {lab_pin.sym} 980 240 0 0 {name=l_M36_G sig_type=std_logic lab=TRACK_BOT_B}
C {lab_pin.sym} 1020 210 0 1 {name=l_M36_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 240 0 1 {name=l_M36_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 240 0 0 {name=M37 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 210 0 1 {name=l_M37_D sig_type=std_logic lab=DA1}
C {lab_pin.sym} 1180 240 0 0 {name=l_M37_G sig_type=std_logic lab=CLR_CK}
C {lab_pin.sym} 1220 270 0 1 {name=l_M37_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 240 0 1 {name=l_M37_B sig_type=std_logic lab=VSS}
T {start delay after the CLK rising edge} 1180 280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 240 0 0 {name=M38 l=1u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 270 0 1 {name=l_M38_D sig_type=std_logic lab=DA1}
C {lab_pin.sym} 1380 240 0 0 {name=l_M38_G sig_type=std_logic lab=CLR_CK}
C {lab_pin.sym} 1420 210 0 1 {name=l_M38_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 240 0 1 {name=l_M38_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=C3 model=cap_cmim w=3e-6 l=3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=l_C3_c0 sig_type=std_logic lab=DA1}
C {lab_pin.sym} 0 430 0 0 {name=l_C3_c1 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=M39 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l_M39_D sig_type=std_logic lab=DA2}
C {lab_pin.sym} 180 400 0 0 {name=l_M39_G sig_type=std_logic lab=DA1}
C {lab_pin.sym} 220 430 0 1 {name=l_M39_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 400 0 1 {name=l_M39_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 400 0 0 {name=M40 l=1u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 430 0 1 {name=l_M40_D sig_type=std_logic lab=DA2}
C {lab_pin.sym} 380 400 0 0 {name=l_M40_G sig_type=std_logic lab=DA1}
C {lab_pin.sym} 420 370 0 1 {name=l_M40_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 400 0 1 {name=l_M40_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 600 400 0 0 {name=C4 model=cap_cmim w=3e-6 l=3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 370 0 0 {name=l_C4_c0 sig_type=std_logic lab=DA2}
C {lab_pin.sym} 600 430 0 0 {name=l_C4_c1 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=M41 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l_M41_D sig_type=std_logic lab=DA3}
C {lab_pin.sym} 780 400 0 0 {name=l_M41_G sig_type=std_logic lab=DA2}
C {lab_pin.sym} 820 430 0 1 {name=l_M41_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 400 0 1 {name=l_M41_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 400 0 0 {name=M42 l=1u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 430 0 1 {name=l_M42_D sig_type=std_logic lab=DA3}
C {lab_pin.sym} 980 400 0 0 {name=l_M42_G sig_type=std_logic lab=DA2}
C {lab_pin.sym} 1020 370 0 1 {name=l_M42_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 400 0 1 {name=l_M42_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1200 400 0 0 {name=C5 model=cap_cmim w=3e-6 l=3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 370 0 0 {name=l_C5_c0 sig_type=std_logic lab=DA3}
C {lab_pin.sym} 1200 430 0 0 {name=l_C5_c1 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 400 0 0 {name=M43 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 370 0 1 {name=l_M43_D sig_type=std_logic lab=DA4}
C {lab_pin.sym} 1380 400 0 0 {name=l_M43_G sig_type=std_logic lab=DA3}
C {lab_pin.sym} 1420 430 0 1 {name=l_M43_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 400 0 1 {name=l_M43_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 560 0 0 {name=M44 l=1u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 590 0 1 {name=l_M44_D sig_type=std_logic lab=DA4}
C {lab_pin.sym} -20 560 0 0 {name=l_M44_G sig_type=std_logic lab=DA3}
C {lab_pin.sym} 20 530 0 1 {name=l_M44_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 560 0 1 {name=l_M44_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 200 560 0 0 {name=C6 model=cap_cmim w=3e-6 l=3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 530 0 0 {name=l_C6_c0 sig_type=std_logic lab=DA4}
C {lab_pin.sym} 200 590 0 0 {name=l_C6_c1 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 560 0 0 {name=M45 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 530 0 1 {name=l_M45_D sig_type=std_logic lab=DA5}
C {lab_pin.sym} 380 560 0 0 {name=l_M45_G sig_type=std_logic lab=DA4}
C {lab_pin.sym} 420 590 0 1 {name=l_M45_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 560 0 1 {name=l_M45_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 560 0 0 {name=M46 l=1u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 590 0 1 {name=l_M46_D sig_type=std_logic lab=DA5}
C {lab_pin.sym} 580 560 0 0 {name=l_M46_G sig_type=std_logic lab=DA4}
C {lab_pin.sym} 620 530 0 1 {name=l_M46_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 560 0 1 {name=l_M46_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 800 560 0 0 {name=C7 model=cap_cmim w=3e-6 l=3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 530 0 0 {name=l_C7_c0 sig_type=std_logic lab=DA5}
C {lab_pin.sym} 800 590 0 0 {name=l_C7_c1 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 560 0 0 {name=M47 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 530 0 1 {name=l_M47_D sig_type=std_logic lab=CA}
C {lab_pin.sym} 980 560 0 0 {name=l_M47_G sig_type=std_logic lab=DA5}
C {lab_pin.sym} 1020 590 0 1 {name=l_M47_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 560 0 1 {name=l_M47_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 560 0 0 {name=M48 l=1u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 590 0 1 {name=l_M48_D sig_type=std_logic lab=CA}
C {lab_pin.sym} 1180 560 0 0 {name=l_M48_G sig_type=std_logic lab=DA5}
C {lab_pin.sym} 1220 530 0 1 {name=l_M48_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 560 0 1 {name=l_M48_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1400 560 0 0 {name=C8 model=cap_cmim w=3e-6 l=3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 530 0 0 {name=l_C8_c0 sig_type=std_logic lab=CA}
C {lab_pin.sym} 1400 590 0 0 {name=l_C8_c1 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 720 0 0 {name=M49 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l_M49_D sig_type=std_logic lab=DB1}
C {lab_pin.sym} -20 720 0 0 {name=l_M49_G sig_type=std_logic lab=CA}
C {lab_pin.sym} 20 750 0 1 {name=l_M49_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 720 0 1 {name=l_M49_B sig_type=std_logic lab=VSS}
T {pulse width} -20 760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 720 0 0 {name=M50 l=1u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 750 0 1 {name=l_M50_D sig_type=std_logic lab=DB1}
C {lab_pin.sym} 180 720 0 0 {name=l_M50_G sig_type=std_logic lab=CA}
C {lab_pin.sym} 220 690 0 1 {name=l_M50_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 720 0 1 {name=l_M50_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 400 720 0 0 {name=C9 model=cap_cmim w=3e-6 l=3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 690 0 0 {name=l_C9_c0 sig_type=std_logic lab=DB1}
C {lab_pin.sym} 400 750 0 0 {name=l_C9_c1 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 720 0 0 {name=M51 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 690 0 1 {name=l_M51_D sig_type=std_logic lab=DB2}
C {lab_pin.sym} 580 720 0 0 {name=l_M51_G sig_type=std_logic lab=DB1}
C {lab_pin.sym} 620 750 0 1 {name=l_M51_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 720 0 1 {name=l_M51_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 720 0 0 {name=M52 l=1u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 750 0 1 {name=l_M52_D sig_type=std_logic lab=DB2}
C {lab_pin.sym} 780 720 0 0 {name=l_M52_G sig_type=std_logic lab=DB1}
C {lab_pin.sym} 820 690 0 1 {name=l_M52_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 720 0 1 {name=l_M52_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1000 720 0 0 {name=C10 model=cap_cmim w=3e-6 l=3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 690 0 0 {name=l_C10_c0 sig_type=std_logic lab=DB2}
C {lab_pin.sym} 1000 750 0 0 {name=l_C10_c1 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 720 0 0 {name=M53 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 690 0 1 {name=l_M53_D sig_type=std_logic lab=DB3}
C {lab_pin.sym} 1180 720 0 0 {name=l_M53_G sig_type=std_logic lab=DB2}
C {lab_pin.sym} 1220 750 0 1 {name=l_M53_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 720 0 1 {name=l_M53_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 720 0 0 {name=M54 l=1u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 750 0 1 {name=l_M54_D sig_type=std_logic lab=DB3}
C {lab_pin.sym} 1380 720 0 0 {name=l_M54_G sig_type=std_logic lab=DB2}
C {lab_pin.sym} 1420 690 0 1 {name=l_M54_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 720 0 1 {name=l_M54_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 0 880 0 0 {name=C11 model=cap_cmim w=3e-6 l=3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 850 0 0 {name=l_C11_c0 sig_type=std_logic lab=DB3}
C {lab_pin.sym} 0 910 0 0 {name=l_C11_c1 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 880 0 0 {name=M55 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 850 0 1 {name=l_M55_D sig_type=std_logic lab=DB4}
C {lab_pin.sym} 180 880 0 0 {name=l_M55_G sig_type=std_logic lab=DB3}
C {lab_pin.sym} 220 910 0 1 {name=l_M55_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 880 0 1 {name=l_M55_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 880 0 0 {name=M56 l=1u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 910 0 1 {name=l_M56_D sig_type=std_logic lab=DB4}
C {lab_pin.sym} 380 880 0 0 {name=l_M56_G sig_type=std_logic lab=DB3}
C {lab_pin.sym} 420 850 0 1 {name=l_M56_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 880 0 1 {name=l_M56_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 600 880 0 0 {name=C12 model=cap_cmim w=3e-6 l=3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 850 0 0 {name=l_C12_c0 sig_type=std_logic lab=DB4}
C {lab_pin.sym} 600 910 0 0 {name=l_C12_c1 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 880 0 0 {name=M57 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 850 0 1 {name=l_M57_D sig_type=std_logic lab=DB5}
C {lab_pin.sym} 780 880 0 0 {name=l_M57_G sig_type=std_logic lab=DB4}
C {lab_pin.sym} 820 910 0 1 {name=l_M57_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 880 0 1 {name=l_M57_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 880 0 0 {name=M58 l=1u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 910 0 1 {name=l_M58_D sig_type=std_logic lab=DB5}
C {lab_pin.sym} 980 880 0 0 {name=l_M58_G sig_type=std_logic lab=DB4}
C {lab_pin.sym} 1020 850 0 1 {name=l_M58_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 880 0 1 {name=l_M58_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1200 880 0 0 {name=C13 model=cap_cmim w=3e-6 l=3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 850 0 0 {name=l_C13_c0 sig_type=std_logic lab=DB5}
C {lab_pin.sym} 1200 910 0 0 {name=l_C13_c1 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 880 0 0 {name=M59 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 850 0 1 {name=l_M59_D sig_type=std_logic lab=DB6}
C {lab_pin.sym} 1380 880 0 0 {name=l_M59_G sig_type=std_logic lab=DB5}
C {lab_pin.sym} 1420 910 0 1 {name=l_M59_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 880 0 1 {name=l_M59_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1040 0 0 {name=M60 l=1u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l_M60_D sig_type=std_logic lab=DB6}
C {lab_pin.sym} -20 1040 0 0 {name=l_M60_G sig_type=std_logic lab=DB5}
C {lab_pin.sym} 20 1010 0 1 {name=l_M60_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1040 0 1 {name=l_M60_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 200 1040 0 0 {name=C14 model=cap_cmim w=3e-6 l=3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 1010 0 0 {name=l_C14_c0 sig_type=std_logic lab=DB6}
C {lab_pin.sym} 200 1070 0 0 {name=l_C14_c1 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1040 0 0 {name=M61 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1010 0 1 {name=l_M61_D sig_type=std_logic lab=DB7}
C {lab_pin.sym} 380 1040 0 0 {name=l_M61_G sig_type=std_logic lab=DB6}
C {lab_pin.sym} 420 1070 0 1 {name=l_M61_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 1040 0 1 {name=l_M61_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1040 0 0 {name=M62 l=1u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1070 0 1 {name=l_M62_D sig_type=std_logic lab=DB7}
C {lab_pin.sym} 580 1040 0 0 {name=l_M62_G sig_type=std_logic lab=DB6}
C {lab_pin.sym} 620 1010 0 1 {name=l_M62_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 1040 0 1 {name=l_M62_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 800 1040 0 0 {name=C15 model=cap_cmim w=3e-6 l=3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 1010 0 0 {name=l_C15_c0 sig_type=std_logic lab=DB7}
C {lab_pin.sym} 800 1070 0 0 {name=l_C15_c1 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1040 0 0 {name=M63 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1010 0 1 {name=l_M63_D sig_type=std_logic lab=DB8}
C {lab_pin.sym} 980 1040 0 0 {name=l_M63_G sig_type=std_logic lab=DB7}
C {lab_pin.sym} 1020 1070 0 1 {name=l_M63_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 1040 0 1 {name=l_M63_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1040 0 0 {name=M64 l=1u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1070 0 1 {name=l_M64_D sig_type=std_logic lab=DB8}
C {lab_pin.sym} 1180 1040 0 0 {name=l_M64_G sig_type=std_logic lab=DB7}
C {lab_pin.sym} 1220 1010 0 1 {name=l_M64_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 1040 0 1 {name=l_M64_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1400 1040 0 0 {name=C16 model=cap_cmim w=3e-6 l=3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 1010 0 0 {name=l_C16_c0 sig_type=std_logic lab=DB8}
C {lab_pin.sym} 1400 1070 0 0 {name=l_C16_c1 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=M65 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l_M65_D sig_type=std_logic lab=DB9}
C {lab_pin.sym} -20 1200 0 0 {name=l_M65_G sig_type=std_logic lab=DB8}
C {lab_pin.sym} 20 1230 0 1 {name=l_M65_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1200 0 1 {name=l_M65_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1200 0 0 {name=M66 l=1u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1230 0 1 {name=l_M66_D sig_type=std_logic lab=DB9}
C {lab_pin.sym} 180 1200 0 0 {name=l_M66_G sig_type=std_logic lab=DB8}
C {lab_pin.sym} 220 1170 0 1 {name=l_M66_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 1200 0 1 {name=l_M66_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 400 1200 0 0 {name=C17 model=cap_cmim w=3e-6 l=3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 1170 0 0 {name=l_C17_c0 sig_type=std_logic lab=DB9}
C {lab_pin.sym} 400 1230 0 0 {name=l_C17_c1 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1200 0 0 {name=M67 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1170 0 1 {name=l_M67_D sig_type=std_logic lab=CB}
C {lab_pin.sym} 580 1200 0 0 {name=l_M67_G sig_type=std_logic lab=DB9}
C {lab_pin.sym} 620 1230 0 1 {name=l_M67_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 1200 0 1 {name=l_M67_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1200 0 0 {name=M68 l=1u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1230 0 1 {name=l_M68_D sig_type=std_logic lab=CB}
C {lab_pin.sym} 780 1200 0 0 {name=l_M68_G sig_type=std_logic lab=DB9}
C {lab_pin.sym} 820 1170 0 1 {name=l_M68_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 1200 0 1 {name=l_M68_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1000 1200 0 0 {name=C18 model=cap_cmim w=3e-6 l=3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 1170 0 0 {name=l_C18_c0 sig_type=std_logic lab=CB}
C {lab_pin.sym} 1000 1230 0 0 {name=l_C18_c1 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=M69 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=l_M69_D sig_type=std_logic lab=CBB}
C {lab_pin.sym} 1180 1200 0 0 {name=l_M69_G sig_type=std_logic lab=CB}
C {lab_pin.sym} 1220 1230 0 1 {name=l_M69_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 1200 0 1 {name=l_M69_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1200 0 0 {name=M70 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1230 0 1 {name=l_M70_D sig_type=std_logic lab=CBB}
C {lab_pin.sym} 1380 1200 0 0 {name=l_M70_G sig_type=std_logic lab=CB}
C {lab_pin.sym} 1420 1170 0 1 {name=l_M70_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 1200 0 1 {name=l_M70_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1360 0 0 {name=M71 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1330 0 1 {name=l_M71_D sig_type=std_logic lab=CLRN}
C {lab_pin.sym} -20 1360 0 0 {name=l_M71_G sig_type=std_logic lab=CA}
C {lab_pin.sym} 20 1390 0 1 {name=l_M71_S sig_type=std_logic lab=CLRN_nm}
C {lab_pin.sym} 20 1360 0 1 {name=l_M71_B sig_type=std_logic lab=VSS}
T {TDC_CLR = CA and not CB} -20 1400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1360 0 0 {name=M72 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1330 0 1 {name=l_M72_D sig_type=std_logic lab=CLRN_nm}
C {lab_pin.sym} 180 1360 0 0 {name=l_M72_G sig_type=std_logic lab=CBB}
C {lab_pin.sym} 220 1390 0 1 {name=l_M72_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 1360 0 1 {name=l_M72_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1360 0 0 {name=M73 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1390 0 1 {name=l_M73_D sig_type=std_logic lab=CLRN}
C {lab_pin.sym} 380 1360 0 0 {name=l_M73_G sig_type=std_logic lab=CA}
C {lab_pin.sym} 420 1330 0 1 {name=l_M73_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 1360 0 1 {name=l_M73_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1360 0 0 {name=M74 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1390 0 1 {name=l_M74_D sig_type=std_logic lab=CLRN}
C {lab_pin.sym} 580 1360 0 0 {name=l_M74_G sig_type=std_logic lab=CBB}
C {lab_pin.sym} 620 1330 0 1 {name=l_M74_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 1360 0 1 {name=l_M74_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1360 0 0 {name=M75 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1330 0 1 {name=l_M75_D sig_type=std_logic lab=TDC_CLR}
C {lab_pin.sym} 780 1360 0 0 {name=l_M75_G sig_type=std_logic lab=CLRN}
C {lab_pin.sym} 820 1390 0 1 {name=l_M75_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 1360 0 1 {name=l_M75_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1360 0 0 {name=M76 l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1390 0 1 {name=l_M76_D sig_type=std_logic lab=TDC_CLR}
C {lab_pin.sym} 980 1360 0 0 {name=l_M76_G sig_type=std_logic lab=CLRN}
C {lab_pin.sym} 1020 1330 0 1 {name=l_M76_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 1360 0 1 {name=l_M76_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1360 0 0 {name=M77 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1330 0 1 {name=l_M77_D sig_type=std_logic lab=CLR_CKB}
C {lab_pin.sym} 1180 1360 0 0 {name=l_M77_G sig_type=std_logic lab=CLKD}
C {lab_pin.sym} 1220 1390 0 1 {name=l_M77_S sig_type=std_logic lab=CLR_CKB_nm}
C {lab_pin.sym} 1220 1360 0 1 {name=l_M77_B sig_type=std_logic lab=VSS}
T {TDC_CLR pulse only at decision edges. The latch sets when CLKD and CMP_EN are both high and holds until CLK falls, so the first decision's edge, where CMP_EN rises after CLK, gets a whole pulse a little later, and the edge where CMP_EN falls gets a whole pulse rather than a runt.} 1180 1400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1360 0 0 {name=M78 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1330 0 1 {name=l_M78_D sig_type=std_logic lab=CLR_CKB_nm}
C {lab_pin.sym} 1380 1360 0 0 {name=l_M78_G sig_type=std_logic lab=CMP_EN}
C {lab_pin.sym} 1420 1390 0 1 {name=l_M78_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 1360 0 1 {name=l_M78_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1520 0 0 {name=M79 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1490 0 1 {name=l_M79_D sig_type=std_logic lab=CLR_CKB_nm}
C {lab_pin.sym} -20 1520 0 0 {name=l_M79_G sig_type=std_logic lab=CLR_CK}
C {lab_pin.sym} 20 1550 0 1 {name=l_M79_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1520 0 1 {name=l_M79_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1520 0 0 {name=M80 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1550 0 1 {name=l_M80_D sig_type=std_logic lab=CLR_CKB}
C {lab_pin.sym} 180 1520 0 0 {name=l_M80_G sig_type=std_logic lab=CLKD}
C {lab_pin.sym} 220 1490 0 1 {name=l_M80_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 1520 0 1 {name=l_M80_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1520 0 0 {name=M81 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1550 0 1 {name=l_M81_D sig_type=std_logic lab=CLR_CKB_pm}
C {lab_pin.sym} 380 1520 0 0 {name=l_M81_G sig_type=std_logic lab=CMP_EN}
C {lab_pin.sym} 420 1490 0 1 {name=l_M81_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 1520 0 1 {name=l_M81_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1520 0 0 {name=M82 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1550 0 1 {name=l_M82_D sig_type=std_logic lab=CLR_CKB}
C {lab_pin.sym} 580 1520 0 0 {name=l_M82_G sig_type=std_logic lab=CLR_CK}
C {lab_pin.sym} 620 1490 0 1 {name=l_M82_S sig_type=std_logic lab=CLR_CKB_pm}
C {lab_pin.sym} 620 1520 0 1 {name=l_M82_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1520 0 0 {name=M83 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1490 0 1 {name=l_M83_D sig_type=std_logic lab=CLR_CK}
C {lab_pin.sym} 780 1520 0 0 {name=l_M83_G sig_type=std_logic lab=CLR_CKB}
C {lab_pin.sym} 820 1550 0 1 {name=l_M83_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 1520 0 1 {name=l_M83_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1520 0 0 {name=M84 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1550 0 1 {name=l_M84_D sig_type=std_logic lab=CLR_CK}
C {lab_pin.sym} 980 1520 0 0 {name=l_M84_G sig_type=std_logic lab=CLR_CKB}
C {lab_pin.sym} 1020 1490 0 1 {name=l_M84_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 1520 0 1 {name=l_M84_B sig_type=std_logic lab=VDD}
