v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p0 lab=BOT}
C {ipin.sym} -400 -360 0 0 {name=p1 lab=P}
C {ipin.sym} -400 -320 0 0 {name=p2 lab=N}
C {ipin.sym} -400 -280 0 0 {name=p3 lab=TRACK}
C {iopin.sym} -400 -240 0 0 {name=p4 lab=VREF}
C {iopin.sym} -400 -200 0 0 {name=p5 lab=VCM}
C {iopin.sym} -400 -160 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 -120 0 0 {name=p7 lab=VSS}
T {input buffers: P and N from the controller, TRACK from clock_gate} 0 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l9 sig_type=std_logic lab=TRACK}
C {lab_pin.sym} 20 30 0 0 {name=l10 sig_type=std_logic lab=track_b}
C {lab_pin.sym} 20 0 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 0 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -30 0 0 {name=l12 sig_type=std_logic lab=track_b}
C {lab_pin.sym} 140 0 0 0 {name=l13 sig_type=std_logic lab=TRACK}
C {lab_pin.sym} 180 30 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 0 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 0 0 0 {name=M3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 0 0 0 {name=l17 sig_type=std_logic lab=P}
C {lab_pin.sym} 340 30 0 0 {name=l18 sig_type=std_logic lab=p_b}
C {lab_pin.sym} 340 0 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 0 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=l20 sig_type=std_logic lab=p_b}
C {lab_pin.sym} 460 0 0 0 {name=l21 sig_type=std_logic lab=P}
C {lab_pin.sym} 500 30 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 0 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 0 0 0 {name=M5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 0 0 0 {name=l25 sig_type=std_logic lab=p_b}
C {lab_pin.sym} 660 30 0 0 {name=l26 sig_type=std_logic lab=p_buf}
C {lab_pin.sym} 660 0 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l28 sig_type=std_logic lab=p_buf}
C {lab_pin.sym} 780 0 0 0 {name=l29 sig_type=std_logic lab=p_b}
C {lab_pin.sym} 820 30 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 0 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 0 0 0 {name=M7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=l32 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 940 0 0 0 {name=l33 sig_type=std_logic lab=N}
C {lab_pin.sym} 980 30 0 0 {name=l34 sig_type=std_logic lab=n_b}
C {lab_pin.sym} 980 0 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 0 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 -30 0 0 {name=l36 sig_type=std_logic lab=n_b}
C {lab_pin.sym} 1100 0 0 0 {name=l37 sig_type=std_logic lab=N}
C {lab_pin.sym} 1140 30 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1140 0 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 0 0 0 {name=M9 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l40 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1260 0 0 0 {name=l41 sig_type=std_logic lab=n_b}
C {lab_pin.sym} 1300 30 0 0 {name=l42 sig_type=std_logic lab=n_buf}
C {lab_pin.sym} 1300 0 0 0 {name=l43 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 0 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 0 {name=l44 sig_type=std_logic lab=n_buf}
C {lab_pin.sym} 1420 0 0 0 {name=l45 sig_type=std_logic lab=n_b}
C {lab_pin.sym} 1460 30 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 0 0 0 {name=l47 sig_type=std_logic lab=VSS}
T {break-before-make: VREF and VSS wait for vcm_off, VCM waits for ref_gate high and gnd_off} 0 300 0 0 0.3 0.3 {}
T {vcm_off and gnd_off are taken after the gate drivers, so each path opens before the next one closes} 0 330 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=M11 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l48 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 400 0 0 {name=l49 sig_type=std_logic lab=p_buf}
C {lab_pin.sym} 20 430 0 0 {name=l50 sig_type=std_logic lab=ref_gate}
C {lab_pin.sym} 20 400 0 0 {name=l51 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 400 0 0 {name=M12 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 370 0 0 {name=l52 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 140 400 0 0 {name=l53 sig_type=std_logic lab=track_b}
C {lab_pin.sym} 180 430 0 0 {name=l54 sig_type=std_logic lab=ref_gate}
C {lab_pin.sym} 180 400 0 0 {name=l55 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 400 0 0 {name=M13 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 370 0 0 {name=l56 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 400 0 0 {name=l57 sig_type=std_logic lab=vcm_off}
C {lab_pin.sym} 340 430 0 0 {name=l58 sig_type=std_logic lab=ref_gate}
C {lab_pin.sym} 340 400 0 0 {name=l59 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 400 0 0 {name=M14 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 370 0 0 {name=l60 sig_type=std_logic lab=ref_gate}
C {lab_pin.sym} 460 400 0 0 {name=l61 sig_type=std_logic lab=p_buf}
C {lab_pin.sym} 500 430 0 0 {name=l62 sig_type=std_logic lab=nand_ref_s1}
C {lab_pin.sym} 500 400 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 400 0 0 {name=M15 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 370 0 0 {name=l64 sig_type=std_logic lab=nand_ref_s1}
C {lab_pin.sym} 620 400 0 0 {name=l65 sig_type=std_logic lab=track_b}
C {lab_pin.sym} 660 430 0 0 {name=l66 sig_type=std_logic lab=nand_ref_s2}
C {lab_pin.sym} 660 400 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=M16 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l68 sig_type=std_logic lab=nand_ref_s2}
C {lab_pin.sym} 780 400 0 0 {name=l69 sig_type=std_logic lab=vcm_off}
C {lab_pin.sym} 820 430 0 0 {name=l70 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 400 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 400 0 0 {name=M17 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 370 0 0 {name=l72 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 940 400 0 0 {name=l73 sig_type=std_logic lab=n_buf}
C {lab_pin.sym} 980 430 0 0 {name=l74 sig_type=std_logic lab=gnd_gate_b}
C {lab_pin.sym} 980 400 0 0 {name=l75 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 400 0 0 {name=M18 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 370 0 0 {name=l76 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1100 400 0 0 {name=l77 sig_type=std_logic lab=track_b}
C {lab_pin.sym} 1140 430 0 0 {name=l78 sig_type=std_logic lab=gnd_gate_b}
C {lab_pin.sym} 1140 400 0 0 {name=l79 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 400 0 0 {name=M19 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 370 0 0 {name=l80 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1260 400 0 0 {name=l81 sig_type=std_logic lab=vcm_off}
C {lab_pin.sym} 1300 430 0 0 {name=l82 sig_type=std_logic lab=gnd_gate_b}
C {lab_pin.sym} 1300 400 0 0 {name=l83 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 400 0 0 {name=M20 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 370 0 0 {name=l84 sig_type=std_logic lab=gnd_gate_b}
C {lab_pin.sym} 1420 400 0 0 {name=l85 sig_type=std_logic lab=n_buf}
C {lab_pin.sym} 1460 430 0 0 {name=l86 sig_type=std_logic lab=nand_gnd_s1}
C {lab_pin.sym} 1460 400 0 0 {name=l87 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 400 0 0 {name=M21 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 370 0 0 {name=l88 sig_type=std_logic lab=nand_gnd_s1}
C {lab_pin.sym} 1580 400 0 0 {name=l89 sig_type=std_logic lab=track_b}
C {lab_pin.sym} 1620 430 0 0 {name=l90 sig_type=std_logic lab=nand_gnd_s2}
C {lab_pin.sym} 1620 400 0 0 {name=l91 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M22 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l92 sig_type=std_logic lab=nand_gnd_s2}
C {lab_pin.sym} -20 600 0 0 {name=l93 sig_type=std_logic lab=vcm_off}
C {lab_pin.sym} 20 630 0 0 {name=l94 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 600 0 0 {name=l95 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 600 0 0 {name=M23 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 570 0 0 {name=l96 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 140 600 0 0 {name=l97 sig_type=std_logic lab=gnd_gate_b}
C {lab_pin.sym} 180 630 0 0 {name=l98 sig_type=std_logic lab=gnd_gate}
C {lab_pin.sym} 180 600 0 0 {name=l99 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 600 0 0 {name=M24 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 570 0 0 {name=l100 sig_type=std_logic lab=gnd_gate}
C {lab_pin.sym} 300 600 0 0 {name=l101 sig_type=std_logic lab=gnd_gate_b}
C {lab_pin.sym} 340 630 0 0 {name=l102 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 600 0 0 {name=l103 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 600 0 0 {name=M25 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 570 0 0 {name=l104 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 460 600 0 0 {name=l105 sig_type=std_logic lab=gnd_gate}
C {lab_pin.sym} 500 630 0 0 {name=l106 sig_type=std_logic lab=gnd_off}
C {lab_pin.sym} 500 600 0 0 {name=l107 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 600 0 0 {name=M26 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 570 0 0 {name=l108 sig_type=std_logic lab=gnd_off}
C {lab_pin.sym} 620 600 0 0 {name=l109 sig_type=std_logic lab=gnd_gate}
C {lab_pin.sym} 660 630 0 0 {name=l110 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 600 0 0 {name=l111 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=M27 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l112 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1000 0 0 {name=l113 sig_type=std_logic lab=p_b}
C {lab_pin.sym} 20 1030 0 0 {name=l114 sig_type=std_logic lab=vcm_gate_b}
C {lab_pin.sym} 20 1000 0 0 {name=l115 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 1000 0 0 {name=M28 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 970 0 0 {name=l116 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 140 1000 0 0 {name=l117 sig_type=std_logic lab=n_b}
C {lab_pin.sym} 180 1030 0 0 {name=l118 sig_type=std_logic lab=vcm_gate_b}
C {lab_pin.sym} 180 1000 0 0 {name=l119 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1000 0 0 {name=M29 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 970 0 0 {name=l120 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 1000 0 0 {name=l121 sig_type=std_logic lab=track_b}
C {lab_pin.sym} 340 1030 0 0 {name=l122 sig_type=std_logic lab=vcm_gate_b}
C {lab_pin.sym} 340 1000 0 0 {name=l123 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 1000 0 0 {name=M30 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 970 0 0 {name=l124 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 460 1000 0 0 {name=l125 sig_type=std_logic lab=ref_gate}
C {lab_pin.sym} 500 1030 0 0 {name=l126 sig_type=std_logic lab=vcm_gate_b}
C {lab_pin.sym} 500 1000 0 0 {name=l127 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1000 0 0 {name=M31 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 970 0 0 {name=l128 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 1000 0 0 {name=l129 sig_type=std_logic lab=gnd_off}
C {lab_pin.sym} 660 1030 0 0 {name=l130 sig_type=std_logic lab=vcm_gate_b}
C {lab_pin.sym} 660 1000 0 0 {name=l131 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1000 0 0 {name=M32 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 970 0 0 {name=l132 sig_type=std_logic lab=vcm_gate_b}
C {lab_pin.sym} 780 1000 0 0 {name=l133 sig_type=std_logic lab=p_b}
C {lab_pin.sym} 820 1030 0 0 {name=l134 sig_type=std_logic lab=nand_vcm_s1}
C {lab_pin.sym} 820 1000 0 0 {name=l135 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1000 0 0 {name=M33 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 970 0 0 {name=l136 sig_type=std_logic lab=nand_vcm_s1}
C {lab_pin.sym} 940 1000 0 0 {name=l137 sig_type=std_logic lab=n_b}
C {lab_pin.sym} 980 1030 0 0 {name=l138 sig_type=std_logic lab=nand_vcm_s2}
C {lab_pin.sym} 980 1000 0 0 {name=l139 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 1000 0 0 {name=M34 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 970 0 0 {name=l140 sig_type=std_logic lab=nand_vcm_s2}
C {lab_pin.sym} 1100 1000 0 0 {name=l141 sig_type=std_logic lab=track_b}
C {lab_pin.sym} 1140 1030 0 0 {name=l142 sig_type=std_logic lab=nand_vcm_s3}
C {lab_pin.sym} 1140 1000 0 0 {name=l143 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1000 0 0 {name=M35 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 970 0 0 {name=l144 sig_type=std_logic lab=nand_vcm_s3}
C {lab_pin.sym} 1260 1000 0 0 {name=l145 sig_type=std_logic lab=ref_gate}
C {lab_pin.sym} 1300 1030 0 0 {name=l146 sig_type=std_logic lab=nand_vcm_s4}
C {lab_pin.sym} 1300 1000 0 0 {name=l147 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1000 0 0 {name=M36 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 970 0 0 {name=l148 sig_type=std_logic lab=nand_vcm_s4}
C {lab_pin.sym} 1420 1000 0 0 {name=l149 sig_type=std_logic lab=gnd_off}
C {lab_pin.sym} 1460 1030 0 0 {name=l150 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 1000 0 0 {name=l151 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1000 0 0 {name=M37 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 970 0 0 {name=l152 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 1000 0 0 {name=l153 sig_type=std_logic lab=vcm_gate_b}
C {lab_pin.sym} 1620 1030 0 0 {name=l154 sig_type=std_logic lab=vcm_gate}
C {lab_pin.sym} 1620 1000 0 0 {name=l155 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=M38 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l156 sig_type=std_logic lab=vcm_gate}
C {lab_pin.sym} -20 1200 0 0 {name=l157 sig_type=std_logic lab=vcm_gate_b}
C {lab_pin.sym} 20 1230 0 0 {name=l158 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1200 0 0 {name=l159 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 1200 0 0 {name=M39 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 1170 0 0 {name=l160 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 140 1200 0 0 {name=l161 sig_type=std_logic lab=vcm_gate}
C {lab_pin.sym} 180 1230 0 0 {name=l162 sig_type=std_logic lab=vcm_off}
C {lab_pin.sym} 180 1200 0 0 {name=l163 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1200 0 0 {name=M40 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1170 0 0 {name=l164 sig_type=std_logic lab=vcm_off}
C {lab_pin.sym} 300 1200 0 0 {name=l165 sig_type=std_logic lab=vcm_gate}
C {lab_pin.sym} 340 1230 0 0 {name=l166 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 1200 0 0 {name=l167 sig_type=std_logic lab=VSS}
T {bottom-plate switches, sized for the 240-unit plate at ss_cold and 1.08 V} 0 1500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=MREF l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l168 sig_type=std_logic lab=VREF}
C {lab_pin.sym} -20 1600 0 0 {name=l169 sig_type=std_logic lab=ref_gate}
C {lab_pin.sym} 20 1630 0 0 {name=l170 sig_type=std_logic lab=BOT}
C {lab_pin.sym} 20 1600 0 0 {name=l171 sig_type=std_logic lab=VDD}
T {4/0.13: VREF has 1.0 V of gate drive at most; at twice the NMOS width the plate's RC to VREF comes near its RC to VSS, so a common-mode kick on the top plates moves both sides more nearly alike} 40 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1600 0 0 {name=MGND l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1570 0 0 {name=l172 sig_type=std_logic lab=BOT}
C {lab_pin.sym} 300 1600 0 0 {name=l173 sig_type=std_logic lab=gnd_gate}
C {lab_pin.sym} 340 1630 0 0 {name=l174 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 1600 0 0 {name=l175 sig_type=std_logic lab=VSS}
T {1/0.13: full VDD drive} 360 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1600 0 0 {name=MVCMN l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1570 0 0 {name=l176 sig_type=std_logic lab=BOT}
C {lab_pin.sym} 620 1600 0 0 {name=l177 sig_type=std_logic lab=vcm_gate}
C {lab_pin.sym} 660 1630 0 0 {name=l178 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 660 1600 0 0 {name=l179 sig_type=std_logic lab=VSS}
T {VCM = 0.5 V leaves both halves of the gate near threshold at ss_cold, so it is a wide pair} 680 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 1600 0 0 {name=MVCMP l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 1570 0 0 {name=l180 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1100 1600 0 0 {name=l181 sig_type=std_logic lab=vcm_gate_b}
C {lab_pin.sym} 1140 1630 0 0 {name=l182 sig_type=std_logic lab=BOT}
C {lab_pin.sym} 1140 1600 0 0 {name=l183 sig_type=std_logic lab=VDD}
T {4/0.13} 1160 1580 0 0 0.2 0.2 {}
