v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p0 lab=VIN}
C {iopin.sym} -400 -360 0 0 {name=p1 lab=OUT}
C {ipin.sym} -400 -320 0 0 {name=p2 lab=TRACK}
C {iopin.sym} -400 -280 0 0 {name=p3 lab=VDD}
C {iopin.sym} -400 -240 0 0 {name=p4 lab=VSS}
T {bootstrapped sampling switch: gate at VIN + VDD while TRACK is high, 0 in hold} 0 -620 0 0 0.3 0.3 {}
T {no device sees more than VDD from gate to source or drain in either phase, apart from switching kicks of a few tens of mV} 0 -590 0 0 0.25 0.25 {}
T {TRACK falls: gate pulled down first (off_gate), then pass_gate released (track_buf),} 0 -560 0 0 0.25 0.25 {}
T {then the cap bottom reset (track_slow), so VIN is never shorted to VSS; TRACK rises: the reverse order} 0 -535 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MS l=0.45u w=6.0u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {main switch, thick oxide: 0.5 pA/um off at ff_hot against about 100 pA/um for lv; 6/0.45 is under 2.5 kohm at ss_cold} 40 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l5 sig_type=std_logic lab=VIN}
C {lab_pin.sym} -20 0 0 0 {name=l6 sig_type=std_logic lab=gate}
C {lab_pin.sym} 20 30 0 0 {name=l7 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 20 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=MIN l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {puts VIN under the bootstrap cap; 1 um tracks the input within a nanosecond} 360 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 340 -30 0 0 {name=l9 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 300 0 0 0 {name=l10 sig_type=std_logic lab=gate}
C {lab_pin.sym} 340 30 0 0 {name=l11 sig_type=std_logic lab=cap_bot}
C {lab_pin.sym} 340 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=MCHB l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {recharges the cap bottom in hold; 1 um empties it within the 25 fF delay} 680 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 660 -30 0 0 {name=l13 sig_type=std_logic lab=cap_bot}
C {lab_pin.sym} 620 0 0 0 {name=l14 sig_type=std_logic lab=bot_reset}
C {lab_pin.sym} 660 30 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 0 0 0 {name=MCHT l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {recharges the cap top in hold; its own gate shuts it once the switch is on} 1000 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 980 -30 0 0 {name=l17 sig_type=std_logic lab=cap_top}
C {lab_pin.sym} 940 0 0 0 {name=l18 sig_type=std_logic lab=gate}
C {lab_pin.sym} 980 30 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 0 0 0 {name=l20 sig_type=std_logic lab=cap_top}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 0 0 0 {name=MTOP l=1.0u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {0.3/1: the gate rises in tens of ns, so OUT follows it and no Vgs overshoots VDD; also loses the fight at turn-off} 1320 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 1300 -30 0 0 {name=l21 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1260 0 0 0 {name=l22 sig_type=std_logic lab=pass_gate}
C {lab_pin.sym} 1300 30 0 0 {name=l23 sig_type=std_logic lab=cap_top}
C {lab_pin.sym} 1300 0 0 0 {name=l24 sig_type=std_logic lab=cap_top}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=MFOL l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds pass_gate at VIN, so MTOP sees VDD} 40 200 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 190 0 0 {name=l25 sig_type=std_logic lab=pass_gate}
C {lab_pin.sym} -20 220 0 0 {name=l26 sig_type=std_logic lab=gate}
C {lab_pin.sym} 20 250 0 0 {name=l27 sig_type=std_logic lab=cap_bot}
C {lab_pin.sym} 20 220 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 220 0 0 {name=MKICK l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {starts MTOP while the gate is still low; 0.5 um pulls pass_gate down within a nanosecond} 360 200 0 0 0.2 0.2 {}
C {lab_pin.sym} 340 190 0 0 {name=l29 sig_type=std_logic lab=pass_gate}
C {lab_pin.sym} 300 220 0 0 {name=l30 sig_type=std_logic lab=track_buf}
C {lab_pin.sym} 340 250 0 0 {name=l31 sig_type=std_logic lab=cap_bot}
C {lab_pin.sym} 340 220 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 220 0 0 {name=MPUP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {shuts MTOP in hold; 0.5 um lifts pass_gate to VDD before the cap is recharged} 680 200 0 0 0.2 0.2 {}
C {lab_pin.sym} 660 190 0 0 {name=l33 sig_type=std_logic lab=pass_gate}
C {lab_pin.sym} 620 220 0 0 {name=l34 sig_type=std_logic lab=track_buf}
C {lab_pin.sym} 660 250 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 220 0 0 {name=l36 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 220 0 0 {name=MCAS l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cascode: keeps the pull-down's drain below VDD while the gate sits at VDD + VIN} 1000 200 0 0 0.2 0.2 {}
C {lab_pin.sym} 980 190 0 0 {name=l37 sig_type=std_logic lab=gate}
C {lab_pin.sym} 940 220 0 0 {name=l38 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 250 0 0 {name=l39 sig_type=std_logic lab=gate_low}
C {lab_pin.sym} 980 220 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 220 0 0 {name=MOFF l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pull-down, first to act when TRACK falls} 1320 200 0 0 0.2 0.2 {}
C {lab_pin.sym} 1300 190 0 0 {name=l41 sig_type=std_logic lab=gate_low}
C {lab_pin.sym} 1260 220 0 0 {name=l42 sig_type=std_logic lab=off_gate}
C {lab_pin.sym} 1300 250 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1300 220 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 440 0 0 {name=MI1P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {TRACK buffer, first stage: twice the NMOS width for equal edges} 40 420 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 410 0 0 {name=l45 sig_type=std_logic lab=track_b}
C {lab_pin.sym} -20 440 0 0 {name=l46 sig_type=std_logic lab=TRACK}
C {lab_pin.sym} 20 470 0 0 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 440 0 0 {name=l48 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 440 0 0 {name=MI1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {TRACK buffer, first stage} 360 420 0 0 0.2 0.2 {}
C {lab_pin.sym} 340 410 0 0 {name=l49 sig_type=std_logic lab=track_b}
C {lab_pin.sym} 300 440 0 0 {name=l50 sig_type=std_logic lab=TRACK}
C {lab_pin.sym} 340 470 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 440 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 440 0 0 {name=MI2P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {TRACK buffer, second stage: drives MKICK and MPUP} 680 420 0 0 0.2 0.2 {}
C {lab_pin.sym} 660 410 0 0 {name=l53 sig_type=std_logic lab=track_buf}
C {lab_pin.sym} 620 440 0 0 {name=l54 sig_type=std_logic lab=track_b}
C {lab_pin.sym} 660 470 0 0 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 440 0 0 {name=l56 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 440 0 0 {name=MI2N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {TRACK buffer, second stage} 1000 420 0 0 0.2 0.2 {}
C {lab_pin.sym} 980 410 0 0 {name=l57 sig_type=std_logic lab=track_buf}
C {lab_pin.sym} 940 440 0 0 {name=l58 sig_type=std_logic lab=track_b}
C {lab_pin.sym} 980 470 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 440 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 440 0 0 {name=MD1P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {delay stages loaded by 25 fF each, not long channels, whose gate coupling kicks a light output past the rails} 1320 420 0 0 0.2 0.2 {}
C {lab_pin.sym} 1300 410 0 0 {name=l61 sig_type=std_logic lab=track_slow_b}
C {lab_pin.sym} 1260 440 0 0 {name=l62 sig_type=std_logic lab=track_buf}
C {lab_pin.sym} 1300 470 0 0 {name=l63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1300 440 0 0 {name=l64 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 660 0 0 {name=MD1N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum width: the 25 fF load sets the delay} 40 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 630 0 0 {name=l65 sig_type=std_logic lab=track_slow_b}
C {lab_pin.sym} -20 660 0 0 {name=l66 sig_type=std_logic lab=track_buf}
C {lab_pin.sym} 20 690 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 660 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 660 0 0 {name=MD2P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {second delay stage, as MD1P} 360 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 340 630 0 0 {name=l69 sig_type=std_logic lab=track_slow}
C {lab_pin.sym} 300 660 0 0 {name=l70 sig_type=std_logic lab=track_slow_b}
C {lab_pin.sym} 340 690 0 0 {name=l71 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 660 0 0 {name=l72 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 660 0 0 {name=MD2N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum width, as MD1N} 680 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 660 630 0 0 {name=l73 sig_type=std_logic lab=track_slow}
C {lab_pin.sym} 620 660 0 0 {name=l74 sig_type=std_logic lab=track_slow_b}
C {lab_pin.sym} 660 690 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 660 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 660 0 0 {name=MO1P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {NAND of TRACK and track_slow: the pull-down acts at once when TRACK falls, but lets go only after the kick} 1000 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 980 630 0 0 {name=l77 sig_type=std_logic lab=off_gate}
C {lab_pin.sym} 940 660 0 0 {name=l78 sig_type=std_logic lab=TRACK}
C {lab_pin.sym} 980 690 0 0 {name=l79 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 660 0 0 {name=l80 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 660 0 0 {name=MO2P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {NAND pull-up, as MO1P} 1320 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 1300 630 0 0 {name=l81 sig_type=std_logic lab=off_gate}
C {lab_pin.sym} 1260 660 0 0 {name=l82 sig_type=std_logic lab=track_slow}
C {lab_pin.sym} 1300 690 0 0 {name=l83 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1300 660 0 0 {name=l84 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 880 0 0 {name=MO1N l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NAND series pair, each as wide as a pull-up so off_gate falls as fast as it rises} 40 860 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 850 0 0 {name=l85 sig_type=std_logic lab=off_gate}
C {lab_pin.sym} -20 880 0 0 {name=l86 sig_type=std_logic lab=TRACK}
C {lab_pin.sym} 20 910 0 0 {name=l87 sig_type=std_logic lab=off_s}
C {lab_pin.sym} 20 880 0 0 {name=l88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 880 0 0 {name=MO2N l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NAND series pair, as MO1N} 360 860 0 0 0.2 0.2 {}
C {lab_pin.sym} 340 850 0 0 {name=l89 sig_type=std_logic lab=off_s}
C {lab_pin.sym} 300 880 0 0 {name=l90 sig_type=std_logic lab=track_slow}
C {lab_pin.sym} 340 910 0 0 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 880 0 0 {name=l92 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 880 0 0 {name=MR1P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {cap bottom reset follows the delayed track, so it opens after the kick and closes after the gate is down} 680 860 0 0 0.2 0.2 {}
C {lab_pin.sym} 660 850 0 0 {name=l93 sig_type=std_logic lab=bot_reset}
C {lab_pin.sym} 620 880 0 0 {name=l94 sig_type=std_logic lab=track_slow}
C {lab_pin.sym} 660 910 0 0 {name=l95 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 880 0 0 {name=l96 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 880 0 0 {name=MR1N l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1 um: holds bot_reset at VSS when the falling gate drags the cap bottom down through MCHB (kicked 37 mV below VSS at ff_hot with 0.3 um)} 1000 860 0 0 0.2 0.2 {}
C {lab_pin.sym} 980 850 0 0 {name=l97 sig_type=std_logic lab=bot_reset}
C {lab_pin.sym} 940 880 0 0 {name=l98 sig_type=std_logic lab=track_slow}
C {lab_pin.sym} 980 910 0 0 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 880 0 0 {name=l100 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 1000 0 0 {name=CB model=cap_cmim w=18.0e-6 l=18.0e-6 m=1 spiceprefix=X}
T {bootstrap cap, 0.49 pF: about ten times the gate load, so Vgs stays near 0.9 VDD; c1 (Metal5) on the driven bottom} 40 980 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 970 0 0 {name=l101 sig_type=std_logic lab=cap_top}
C {lab_pin.sym} 0 1030 0 0 {name=l102 sig_type=std_logic lab=cap_bot}
C {sg13g2_pr/cap_cmim.sym} 300 1000 0 0 {name=CD1 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
T {delay load, 25 fF} 340 980 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 970 0 0 {name=l103 sig_type=std_logic lab=track_slow_b}
C {lab_pin.sym} 300 1030 0 0 {name=l104 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 400 1000 0 0 {name=CD2 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
T {delay load, 25 fF} 440 980 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 970 0 0 {name=l105 sig_type=std_logic lab=track_slow}
C {lab_pin.sym} 400 1030 0 0 {name=l106 sig_type=std_logic lab=VSS}
