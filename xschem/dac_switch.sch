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
T {P high: BOT to VREF. N high: BOT to VSS. Neither: BOT to VCM. TRACK high: all three open.} 0 -160 0 0 0.3 0.3 {}
T {The controller never raises P and N together and holds both low while TRACK is high.} 0 -130 0 0 0.3 0.3 {}
T {P and N drivers: each closes its switch slowly and opens it fast, so the VCM gate is open first} 0 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPI l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l0 sig_type=std_logic lab=ref_gate}
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=P}
C {lab_pin.sym} 20 -30 0 0 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l3 sig_type=std_logic lab=VDD}
T {near minimum: opens the VREF switch fast when P falls} 40 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MNI l=1.0u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l4 sig_type=std_logic lab=ref_gate}
C {lab_pin.sym} 280 0 0 0 {name=l5 sig_type=std_logic lab=P}
C {lab_pin.sym} 320 30 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 0 0 0 {name=l7 sig_type=std_logic lab=VSS}
T {1 um long: the VREF switch closes only after the VCM gate has opened} 340 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MPN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l8 sig_type=std_logic lab=n_b}
C {lab_pin.sym} 580 0 0 0 {name=l9 sig_type=std_logic lab=N}
C {lab_pin.sym} 620 -30 0 0 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 0 0 0 {name=l11 sig_type=std_logic lab=VDD}
T {near minimum: one small gate} 640 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MNN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l12 sig_type=std_logic lab=n_b}
C {lab_pin.sym} 880 0 0 0 {name=l13 sig_type=std_logic lab=N}
C {lab_pin.sym} 920 30 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 0 0 0 {name=l15 sig_type=std_logic lab=VSS}
T {minimum width} 940 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPN2 l=1.0u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l16 sig_type=std_logic lab=gnd_gate}
C {lab_pin.sym} 1180 0 0 0 {name=l17 sig_type=std_logic lab=n_b}
C {lab_pin.sym} 1220 -30 0 0 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 0 0 0 {name=l19 sig_type=std_logic lab=VDD}
T {1 um long: the VSS switch closes only after the VCM gate has opened} 1240 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MNN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l20 sig_type=std_logic lab=gnd_gate}
C {lab_pin.sym} 1480 0 0 0 {name=l21 sig_type=std_logic lab=n_b}
C {lab_pin.sym} 1520 30 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 0 0 0 {name=l23 sig_type=std_logic lab=VSS}
T {opens the VSS switch fast} 1540 -20 0 0 0.2 0.2 {}
T {VCM gate: NOR of P, N and TRACK, then its complement for the PMOS half} 0 140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MPO1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l24 sig_type=std_logic lab=nor_a}
C {lab_pin.sym} -20 200 0 0 {name=l25 sig_type=std_logic lab=P}
C {lab_pin.sym} 20 170 0 0 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 200 0 0 {name=l27 sig_type=std_logic lab=VDD}
T {three in series, so twice the inverter's width} 40 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 200 0 0 {name=MPO2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 230 0 0 {name=l28 sig_type=std_logic lab=nor_b}
C {lab_pin.sym} 280 200 0 0 {name=l29 sig_type=std_logic lab=N}
C {lab_pin.sym} 320 170 0 0 {name=l30 sig_type=std_logic lab=nor_a}
C {lab_pin.sym} 320 200 0 0 {name=l31 sig_type=std_logic lab=VDD}
T {as MPO1} 340 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=MPO3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 230 0 0 {name=l32 sig_type=std_logic lab=vcm_gate}
C {lab_pin.sym} 580 200 0 0 {name=l33 sig_type=std_logic lab=TRACK}
C {lab_pin.sym} 620 170 0 0 {name=l34 sig_type=std_logic lab=nor_b}
C {lab_pin.sym} 620 200 0 0 {name=l35 sig_type=std_logic lab=VDD}
T {as MPO1} 640 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=MNO1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=l36 sig_type=std_logic lab=vcm_gate}
C {lab_pin.sym} 880 200 0 0 {name=l37 sig_type=std_logic lab=P}
C {lab_pin.sym} 920 230 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 200 0 0 {name=l39 sig_type=std_logic lab=VSS}
T {twice minimum: pulls the VCM gate down within the first part of the P edge, before the VREF switch closes} 940 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MNO2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l40 sig_type=std_logic lab=vcm_gate}
C {lab_pin.sym} 1180 200 0 0 {name=l41 sig_type=std_logic lab=N}
C {lab_pin.sym} 1220 230 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 200 0 0 {name=l43 sig_type=std_logic lab=VSS}
T {as MNO1, for the N edge} 1240 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 200 0 0 {name=MNO3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 170 0 0 {name=l44 sig_type=std_logic lab=vcm_gate}
C {lab_pin.sym} 1480 200 0 0 {name=l45 sig_type=std_logic lab=TRACK}
C {lab_pin.sym} 1520 230 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 200 0 0 {name=l47 sig_type=std_logic lab=VSS}
T {minimum: TRACK is slow} 1540 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MPB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l48 sig_type=std_logic lab=vcm_gate_b}
C {lab_pin.sym} -20 400 0 0 {name=l49 sig_type=std_logic lab=vcm_gate}
C {lab_pin.sym} 20 370 0 0 {name=l50 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 400 0 0 {name=l51 sig_type=std_logic lab=VDD}
T {near minimum, one small gate} 40 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=MNB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=l52 sig_type=std_logic lab=vcm_gate_b}
C {lab_pin.sym} 280 400 0 0 {name=l53 sig_type=std_logic lab=vcm_gate}
C {lab_pin.sym} 320 430 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 400 0 0 {name=l55 sig_type=std_logic lab=VSS}
T {minimum width} 340 380 0 0 0.2 0.2 {}
T {bottom-plate switches, sized for the 240-unit plate at ss_cold and 1.08 V; the smaller weights use the same cell} 0 540 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MREF l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l56 sig_type=std_logic lab=drive}
C {lab_pin.sym} -20 600 0 0 {name=l57 sig_type=std_logic lab=ref_gate}
C {lab_pin.sym} 20 570 0 0 {name=l58 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 20 600 0 0 {name=l59 sig_type=std_logic lab=VDD}
T {2/0.13: a few hundred ohms at every corner, small against RS} 40 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MGND l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l60 sig_type=std_logic lab=drive}
C {lab_pin.sym} 380 600 0 0 {name=l61 sig_type=std_logic lab=gnd_gate}
C {lab_pin.sym} 420 630 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 600 0 0 {name=l63 sig_type=std_logic lab=VSS}
T {0.5/0.13: small against RS at every corner} 440 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=MVCMN l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l64 sig_type=std_logic lab=BOT}
C {lab_pin.sym} 780 600 0 0 {name=l65 sig_type=std_logic lab=vcm_gate}
C {lab_pin.sym} 820 630 0 0 {name=l66 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 820 600 0 0 {name=l67 sig_type=std_logic lab=VSS}
T {VCM half way leaves both halves near threshold at ss_cold, and the unswitched plates recover through this gate after every step} 840 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=MVCMP l=0.13u w=5.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 630 0 0 {name=l68 sig_type=std_logic lab=BOT}
C {lab_pin.sym} 1180 600 0 0 {name=l69 sig_type=std_logic lab=vcm_gate_b}
C {lab_pin.sym} 1220 570 0 0 {name=l70 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1220 600 0 0 {name=l71 sig_type=std_logic lab=VDD}
T {5 um: the unswitched plates kicked above VCM recover about as fast as those kicked below, from tt to ff_hot} 1240 580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 600 0 0 {name=RS w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 570 0 0 {name=l72 sig_type=std_logic lab=drive}
C {lab_pin.sym} 1600 630 0 0 {name=l73 sig_type=std_logic lab=BOT}
T {about 16 kohm in the VREF and VSS path only. Both plates of a step then move with this resistor's time constant (8 ns on the 240-unit plate), whatever the PMOS and NMOS strengths at the corner, and the plates left on VCM keep up with them, so the top plates' common mode and VCM stay still. Kept out of the VCM path, where it would slow that recovery.} 1640 580 0 0 0.2 0.2 {}
