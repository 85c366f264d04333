v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p0 lab=VREF}
C {opin.sym} -400 -360 0 0 {name=p1 lab=VCM}
C {opin.sym} -400 -320 0 0 {name=p2 lab=VRP}
C {opin.sym} -400 -280 0 0 {name=p3 lab=VRN}
C {opin.sym} -400 -240 0 0 {name=p4 lab=VTP}
C {opin.sym} -400 -200 0 0 {name=p5 lab=VTN}
C {iopin.sym} -400 -160 0 0 {name=p6 lab=VSS}
T {rppd ladder, 160 equal units of VREF/160} 0 -560 0 0 0.3 0.3 {}
T {taps: VCM 80, VRN 91, VTN 94, VTP 98, VRP 101 units above VSS} 0 -530 0 0 0.25 0.25 {}
T {w/l 0.5/30 um, about 16 kohm a unit at tt: 0.45 uW at ff_hot. rppd, not rhigh, because its spread over process and temperature is 1.2 to 1 against 2.2 to 1, so the ladder that meets the power at ff_hot still settles at ss_cold} 0 -500 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l0 sig_type=std_logic lab=n1}
C {lab_pin.sym} 0 30 0 0 {name=l1 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 60 0 0 0 {name=R2 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 60 -30 0 0 {name=l2 sig_type=std_logic lab=n2}
C {lab_pin.sym} 60 30 0 0 {name=l3 sig_type=std_logic lab=n1}
C {sg13g2_pr/rppd.sym} 120 0 0 0 {name=R3 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 -30 0 0 {name=l4 sig_type=std_logic lab=n3}
C {lab_pin.sym} 120 30 0 0 {name=l5 sig_type=std_logic lab=n2}
C {sg13g2_pr/rppd.sym} 180 0 0 0 {name=R4 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 180 -30 0 0 {name=l6 sig_type=std_logic lab=n4}
C {lab_pin.sym} 180 30 0 0 {name=l7 sig_type=std_logic lab=n3}
C {sg13g2_pr/rppd.sym} 240 0 0 0 {name=R5 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 -30 0 0 {name=l8 sig_type=std_logic lab=n5}
C {lab_pin.sym} 240 30 0 0 {name=l9 sig_type=std_logic lab=n4}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=R6 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -30 0 0 {name=l10 sig_type=std_logic lab=n6}
C {lab_pin.sym} 300 30 0 0 {name=l11 sig_type=std_logic lab=n5}
C {sg13g2_pr/rppd.sym} 360 0 0 0 {name=R7 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 -30 0 0 {name=l12 sig_type=std_logic lab=n7}
C {lab_pin.sym} 360 30 0 0 {name=l13 sig_type=std_logic lab=n6}
C {sg13g2_pr/rppd.sym} 420 0 0 0 {name=R8 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 -30 0 0 {name=l14 sig_type=std_logic lab=n8}
C {lab_pin.sym} 420 30 0 0 {name=l15 sig_type=std_logic lab=n7}
C {sg13g2_pr/rppd.sym} 480 0 0 0 {name=R9 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 -30 0 0 {name=l16 sig_type=std_logic lab=n9}
C {lab_pin.sym} 480 30 0 0 {name=l17 sig_type=std_logic lab=n8}
C {sg13g2_pr/rppd.sym} 540 0 0 0 {name=R10 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 540 -30 0 0 {name=l18 sig_type=std_logic lab=n10}
C {lab_pin.sym} 540 30 0 0 {name=l19 sig_type=std_logic lab=n9}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=R11 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l20 sig_type=std_logic lab=n11}
C {lab_pin.sym} 600 30 0 0 {name=l21 sig_type=std_logic lab=n10}
C {sg13g2_pr/rppd.sym} 660 0 0 0 {name=R12 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 660 -30 0 0 {name=l22 sig_type=std_logic lab=n12}
C {lab_pin.sym} 660 30 0 0 {name=l23 sig_type=std_logic lab=n11}
C {sg13g2_pr/rppd.sym} 720 0 0 0 {name=R13 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 -30 0 0 {name=l24 sig_type=std_logic lab=n13}
C {lab_pin.sym} 720 30 0 0 {name=l25 sig_type=std_logic lab=n12}
C {sg13g2_pr/rppd.sym} 780 0 0 0 {name=R14 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 -30 0 0 {name=l26 sig_type=std_logic lab=n14}
C {lab_pin.sym} 780 30 0 0 {name=l27 sig_type=std_logic lab=n13}
C {sg13g2_pr/rppd.sym} 840 0 0 0 {name=R15 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 -30 0 0 {name=l28 sig_type=std_logic lab=n15}
C {lab_pin.sym} 840 30 0 0 {name=l29 sig_type=std_logic lab=n14}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=R16 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -30 0 0 {name=l30 sig_type=std_logic lab=n16}
C {lab_pin.sym} 900 30 0 0 {name=l31 sig_type=std_logic lab=n15}
C {sg13g2_pr/rppd.sym} 960 0 0 0 {name=R17 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 -30 0 0 {name=l32 sig_type=std_logic lab=n17}
C {lab_pin.sym} 960 30 0 0 {name=l33 sig_type=std_logic lab=n16}
C {sg13g2_pr/rppd.sym} 1020 0 0 0 {name=R18 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1020 -30 0 0 {name=l34 sig_type=std_logic lab=n18}
C {lab_pin.sym} 1020 30 0 0 {name=l35 sig_type=std_logic lab=n17}
C {sg13g2_pr/rppd.sym} 1080 0 0 0 {name=R19 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 -30 0 0 {name=l36 sig_type=std_logic lab=n19}
C {lab_pin.sym} 1080 30 0 0 {name=l37 sig_type=std_logic lab=n18}
C {sg13g2_pr/rppd.sym} 1140 0 0 0 {name=R20 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1140 -30 0 0 {name=l38 sig_type=std_logic lab=n20}
C {lab_pin.sym} 1140 30 0 0 {name=l39 sig_type=std_logic lab=n19}
C {sg13g2_pr/rppd.sym} 0 120 0 0 {name=R21 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 90 0 0 {name=l40 sig_type=std_logic lab=n21}
C {lab_pin.sym} 0 150 0 0 {name=l41 sig_type=std_logic lab=n20}
C {sg13g2_pr/rppd.sym} 60 120 0 0 {name=R22 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 60 90 0 0 {name=l42 sig_type=std_logic lab=n22}
C {lab_pin.sym} 60 150 0 0 {name=l43 sig_type=std_logic lab=n21}
C {sg13g2_pr/rppd.sym} 120 120 0 0 {name=R23 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 90 0 0 {name=l44 sig_type=std_logic lab=n23}
C {lab_pin.sym} 120 150 0 0 {name=l45 sig_type=std_logic lab=n22}
C {sg13g2_pr/rppd.sym} 180 120 0 0 {name=R24 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 180 90 0 0 {name=l46 sig_type=std_logic lab=n24}
C {lab_pin.sym} 180 150 0 0 {name=l47 sig_type=std_logic lab=n23}
C {sg13g2_pr/rppd.sym} 240 120 0 0 {name=R25 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 90 0 0 {name=l48 sig_type=std_logic lab=n25}
C {lab_pin.sym} 240 150 0 0 {name=l49 sig_type=std_logic lab=n24}
C {sg13g2_pr/rppd.sym} 300 120 0 0 {name=R26 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 90 0 0 {name=l50 sig_type=std_logic lab=n26}
C {lab_pin.sym} 300 150 0 0 {name=l51 sig_type=std_logic lab=n25}
C {sg13g2_pr/rppd.sym} 360 120 0 0 {name=R27 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 90 0 0 {name=l52 sig_type=std_logic lab=n27}
C {lab_pin.sym} 360 150 0 0 {name=l53 sig_type=std_logic lab=n26}
C {sg13g2_pr/rppd.sym} 420 120 0 0 {name=R28 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 90 0 0 {name=l54 sig_type=std_logic lab=n28}
C {lab_pin.sym} 420 150 0 0 {name=l55 sig_type=std_logic lab=n27}
C {sg13g2_pr/rppd.sym} 480 120 0 0 {name=R29 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 90 0 0 {name=l56 sig_type=std_logic lab=n29}
C {lab_pin.sym} 480 150 0 0 {name=l57 sig_type=std_logic lab=n28}
C {sg13g2_pr/rppd.sym} 540 120 0 0 {name=R30 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 540 90 0 0 {name=l58 sig_type=std_logic lab=n30}
C {lab_pin.sym} 540 150 0 0 {name=l59 sig_type=std_logic lab=n29}
C {sg13g2_pr/rppd.sym} 600 120 0 0 {name=R31 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 90 0 0 {name=l60 sig_type=std_logic lab=n31}
C {lab_pin.sym} 600 150 0 0 {name=l61 sig_type=std_logic lab=n30}
C {sg13g2_pr/rppd.sym} 660 120 0 0 {name=R32 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 660 90 0 0 {name=l62 sig_type=std_logic lab=n32}
C {lab_pin.sym} 660 150 0 0 {name=l63 sig_type=std_logic lab=n31}
C {sg13g2_pr/rppd.sym} 720 120 0 0 {name=R33 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 90 0 0 {name=l64 sig_type=std_logic lab=n33}
C {lab_pin.sym} 720 150 0 0 {name=l65 sig_type=std_logic lab=n32}
C {sg13g2_pr/rppd.sym} 780 120 0 0 {name=R34 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 90 0 0 {name=l66 sig_type=std_logic lab=n34}
C {lab_pin.sym} 780 150 0 0 {name=l67 sig_type=std_logic lab=n33}
C {sg13g2_pr/rppd.sym} 840 120 0 0 {name=R35 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 90 0 0 {name=l68 sig_type=std_logic lab=n35}
C {lab_pin.sym} 840 150 0 0 {name=l69 sig_type=std_logic lab=n34}
C {sg13g2_pr/rppd.sym} 900 120 0 0 {name=R36 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 90 0 0 {name=l70 sig_type=std_logic lab=n36}
C {lab_pin.sym} 900 150 0 0 {name=l71 sig_type=std_logic lab=n35}
C {sg13g2_pr/rppd.sym} 960 120 0 0 {name=R37 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 90 0 0 {name=l72 sig_type=std_logic lab=n37}
C {lab_pin.sym} 960 150 0 0 {name=l73 sig_type=std_logic lab=n36}
C {sg13g2_pr/rppd.sym} 1020 120 0 0 {name=R38 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1020 90 0 0 {name=l74 sig_type=std_logic lab=n38}
C {lab_pin.sym} 1020 150 0 0 {name=l75 sig_type=std_logic lab=n37}
C {sg13g2_pr/rppd.sym} 1080 120 0 0 {name=R39 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 90 0 0 {name=l76 sig_type=std_logic lab=n39}
C {lab_pin.sym} 1080 150 0 0 {name=l77 sig_type=std_logic lab=n38}
C {sg13g2_pr/rppd.sym} 1140 120 0 0 {name=R40 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1140 90 0 0 {name=l78 sig_type=std_logic lab=n40}
C {lab_pin.sym} 1140 150 0 0 {name=l79 sig_type=std_logic lab=n39}
C {sg13g2_pr/rppd.sym} 0 240 0 0 {name=R41 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 210 0 0 {name=l80 sig_type=std_logic lab=n41}
C {lab_pin.sym} 0 270 0 0 {name=l81 sig_type=std_logic lab=n40}
C {sg13g2_pr/rppd.sym} 60 240 0 0 {name=R42 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 60 210 0 0 {name=l82 sig_type=std_logic lab=n42}
C {lab_pin.sym} 60 270 0 0 {name=l83 sig_type=std_logic lab=n41}
C {sg13g2_pr/rppd.sym} 120 240 0 0 {name=R43 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 210 0 0 {name=l84 sig_type=std_logic lab=n43}
C {lab_pin.sym} 120 270 0 0 {name=l85 sig_type=std_logic lab=n42}
C {sg13g2_pr/rppd.sym} 180 240 0 0 {name=R44 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 180 210 0 0 {name=l86 sig_type=std_logic lab=n44}
C {lab_pin.sym} 180 270 0 0 {name=l87 sig_type=std_logic lab=n43}
C {sg13g2_pr/rppd.sym} 240 240 0 0 {name=R45 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 210 0 0 {name=l88 sig_type=std_logic lab=n45}
C {lab_pin.sym} 240 270 0 0 {name=l89 sig_type=std_logic lab=n44}
C {sg13g2_pr/rppd.sym} 300 240 0 0 {name=R46 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 210 0 0 {name=l90 sig_type=std_logic lab=n46}
C {lab_pin.sym} 300 270 0 0 {name=l91 sig_type=std_logic lab=n45}
C {sg13g2_pr/rppd.sym} 360 240 0 0 {name=R47 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 210 0 0 {name=l92 sig_type=std_logic lab=n47}
C {lab_pin.sym} 360 270 0 0 {name=l93 sig_type=std_logic lab=n46}
C {sg13g2_pr/rppd.sym} 420 240 0 0 {name=R48 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 210 0 0 {name=l94 sig_type=std_logic lab=n48}
C {lab_pin.sym} 420 270 0 0 {name=l95 sig_type=std_logic lab=n47}
C {sg13g2_pr/rppd.sym} 480 240 0 0 {name=R49 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 210 0 0 {name=l96 sig_type=std_logic lab=n49}
C {lab_pin.sym} 480 270 0 0 {name=l97 sig_type=std_logic lab=n48}
C {sg13g2_pr/rppd.sym} 540 240 0 0 {name=R50 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 540 210 0 0 {name=l98 sig_type=std_logic lab=n50}
C {lab_pin.sym} 540 270 0 0 {name=l99 sig_type=std_logic lab=n49}
C {sg13g2_pr/rppd.sym} 600 240 0 0 {name=R51 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 210 0 0 {name=l100 sig_type=std_logic lab=n51}
C {lab_pin.sym} 600 270 0 0 {name=l101 sig_type=std_logic lab=n50}
C {sg13g2_pr/rppd.sym} 660 240 0 0 {name=R52 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 660 210 0 0 {name=l102 sig_type=std_logic lab=n52}
C {lab_pin.sym} 660 270 0 0 {name=l103 sig_type=std_logic lab=n51}
C {sg13g2_pr/rppd.sym} 720 240 0 0 {name=R53 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 210 0 0 {name=l104 sig_type=std_logic lab=n53}
C {lab_pin.sym} 720 270 0 0 {name=l105 sig_type=std_logic lab=n52}
C {sg13g2_pr/rppd.sym} 780 240 0 0 {name=R54 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 210 0 0 {name=l106 sig_type=std_logic lab=n54}
C {lab_pin.sym} 780 270 0 0 {name=l107 sig_type=std_logic lab=n53}
C {sg13g2_pr/rppd.sym} 840 240 0 0 {name=R55 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 210 0 0 {name=l108 sig_type=std_logic lab=n55}
C {lab_pin.sym} 840 270 0 0 {name=l109 sig_type=std_logic lab=n54}
C {sg13g2_pr/rppd.sym} 900 240 0 0 {name=R56 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 210 0 0 {name=l110 sig_type=std_logic lab=n56}
C {lab_pin.sym} 900 270 0 0 {name=l111 sig_type=std_logic lab=n55}
C {sg13g2_pr/rppd.sym} 960 240 0 0 {name=R57 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 210 0 0 {name=l112 sig_type=std_logic lab=n57}
C {lab_pin.sym} 960 270 0 0 {name=l113 sig_type=std_logic lab=n56}
C {sg13g2_pr/rppd.sym} 1020 240 0 0 {name=R58 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1020 210 0 0 {name=l114 sig_type=std_logic lab=n58}
C {lab_pin.sym} 1020 270 0 0 {name=l115 sig_type=std_logic lab=n57}
C {sg13g2_pr/rppd.sym} 1080 240 0 0 {name=R59 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 210 0 0 {name=l116 sig_type=std_logic lab=n59}
C {lab_pin.sym} 1080 270 0 0 {name=l117 sig_type=std_logic lab=n58}
C {sg13g2_pr/rppd.sym} 1140 240 0 0 {name=R60 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1140 210 0 0 {name=l118 sig_type=std_logic lab=n60}
C {lab_pin.sym} 1140 270 0 0 {name=l119 sig_type=std_logic lab=n59}
C {sg13g2_pr/rppd.sym} 0 360 0 0 {name=R61 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 330 0 0 {name=l120 sig_type=std_logic lab=n61}
C {lab_pin.sym} 0 390 0 0 {name=l121 sig_type=std_logic lab=n60}
C {sg13g2_pr/rppd.sym} 60 360 0 0 {name=R62 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 60 330 0 0 {name=l122 sig_type=std_logic lab=n62}
C {lab_pin.sym} 60 390 0 0 {name=l123 sig_type=std_logic lab=n61}
C {sg13g2_pr/rppd.sym} 120 360 0 0 {name=R63 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 330 0 0 {name=l124 sig_type=std_logic lab=n63}
C {lab_pin.sym} 120 390 0 0 {name=l125 sig_type=std_logic lab=n62}
C {sg13g2_pr/rppd.sym} 180 360 0 0 {name=R64 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 180 330 0 0 {name=l126 sig_type=std_logic lab=n64}
C {lab_pin.sym} 180 390 0 0 {name=l127 sig_type=std_logic lab=n63}
C {sg13g2_pr/rppd.sym} 240 360 0 0 {name=R65 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 330 0 0 {name=l128 sig_type=std_logic lab=n65}
C {lab_pin.sym} 240 390 0 0 {name=l129 sig_type=std_logic lab=n64}
C {sg13g2_pr/rppd.sym} 300 360 0 0 {name=R66 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 330 0 0 {name=l130 sig_type=std_logic lab=n66}
C {lab_pin.sym} 300 390 0 0 {name=l131 sig_type=std_logic lab=n65}
C {sg13g2_pr/rppd.sym} 360 360 0 0 {name=R67 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 330 0 0 {name=l132 sig_type=std_logic lab=n67}
C {lab_pin.sym} 360 390 0 0 {name=l133 sig_type=std_logic lab=n66}
C {sg13g2_pr/rppd.sym} 420 360 0 0 {name=R68 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 330 0 0 {name=l134 sig_type=std_logic lab=n68}
C {lab_pin.sym} 420 390 0 0 {name=l135 sig_type=std_logic lab=n67}
C {sg13g2_pr/rppd.sym} 480 360 0 0 {name=R69 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 330 0 0 {name=l136 sig_type=std_logic lab=n69}
C {lab_pin.sym} 480 390 0 0 {name=l137 sig_type=std_logic lab=n68}
C {sg13g2_pr/rppd.sym} 540 360 0 0 {name=R70 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 540 330 0 0 {name=l138 sig_type=std_logic lab=n70}
C {lab_pin.sym} 540 390 0 0 {name=l139 sig_type=std_logic lab=n69}
C {sg13g2_pr/rppd.sym} 600 360 0 0 {name=R71 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 330 0 0 {name=l140 sig_type=std_logic lab=n71}
C {lab_pin.sym} 600 390 0 0 {name=l141 sig_type=std_logic lab=n70}
C {sg13g2_pr/rppd.sym} 660 360 0 0 {name=R72 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 660 330 0 0 {name=l142 sig_type=std_logic lab=n72}
C {lab_pin.sym} 660 390 0 0 {name=l143 sig_type=std_logic lab=n71}
C {sg13g2_pr/rppd.sym} 720 360 0 0 {name=R73 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 330 0 0 {name=l144 sig_type=std_logic lab=n73}
C {lab_pin.sym} 720 390 0 0 {name=l145 sig_type=std_logic lab=n72}
C {sg13g2_pr/rppd.sym} 780 360 0 0 {name=R74 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 330 0 0 {name=l146 sig_type=std_logic lab=n74}
C {lab_pin.sym} 780 390 0 0 {name=l147 sig_type=std_logic lab=n73}
C {sg13g2_pr/rppd.sym} 840 360 0 0 {name=R75 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 330 0 0 {name=l148 sig_type=std_logic lab=n75}
C {lab_pin.sym} 840 390 0 0 {name=l149 sig_type=std_logic lab=n74}
C {sg13g2_pr/rppd.sym} 900 360 0 0 {name=R76 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 330 0 0 {name=l150 sig_type=std_logic lab=n76}
C {lab_pin.sym} 900 390 0 0 {name=l151 sig_type=std_logic lab=n75}
C {sg13g2_pr/rppd.sym} 960 360 0 0 {name=R77 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 330 0 0 {name=l152 sig_type=std_logic lab=n77}
C {lab_pin.sym} 960 390 0 0 {name=l153 sig_type=std_logic lab=n76}
C {sg13g2_pr/rppd.sym} 1020 360 0 0 {name=R78 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1020 330 0 0 {name=l154 sig_type=std_logic lab=n78}
C {lab_pin.sym} 1020 390 0 0 {name=l155 sig_type=std_logic lab=n77}
C {sg13g2_pr/rppd.sym} 1080 360 0 0 {name=R79 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 330 0 0 {name=l156 sig_type=std_logic lab=n79}
C {lab_pin.sym} 1080 390 0 0 {name=l157 sig_type=std_logic lab=n78}
C {sg13g2_pr/rppd.sym} 1140 360 0 0 {name=R80 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1140 330 0 0 {name=l158 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1140 390 0 0 {name=l159 sig_type=std_logic lab=n79}
C {sg13g2_pr/rppd.sym} 0 480 0 0 {name=R81 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 450 0 0 {name=l160 sig_type=std_logic lab=n81}
C {lab_pin.sym} 0 510 0 0 {name=l161 sig_type=std_logic lab=VCM}
C {sg13g2_pr/rppd.sym} 60 480 0 0 {name=R82 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 60 450 0 0 {name=l162 sig_type=std_logic lab=n82}
C {lab_pin.sym} 60 510 0 0 {name=l163 sig_type=std_logic lab=n81}
C {sg13g2_pr/rppd.sym} 120 480 0 0 {name=R83 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 450 0 0 {name=l164 sig_type=std_logic lab=n83}
C {lab_pin.sym} 120 510 0 0 {name=l165 sig_type=std_logic lab=n82}
C {sg13g2_pr/rppd.sym} 180 480 0 0 {name=R84 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 180 450 0 0 {name=l166 sig_type=std_logic lab=n84}
C {lab_pin.sym} 180 510 0 0 {name=l167 sig_type=std_logic lab=n83}
C {sg13g2_pr/rppd.sym} 240 480 0 0 {name=R85 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 450 0 0 {name=l168 sig_type=std_logic lab=n85}
C {lab_pin.sym} 240 510 0 0 {name=l169 sig_type=std_logic lab=n84}
C {sg13g2_pr/rppd.sym} 300 480 0 0 {name=R86 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 450 0 0 {name=l170 sig_type=std_logic lab=n86}
C {lab_pin.sym} 300 510 0 0 {name=l171 sig_type=std_logic lab=n85}
C {sg13g2_pr/rppd.sym} 360 480 0 0 {name=R87 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 450 0 0 {name=l172 sig_type=std_logic lab=n87}
C {lab_pin.sym} 360 510 0 0 {name=l173 sig_type=std_logic lab=n86}
C {sg13g2_pr/rppd.sym} 420 480 0 0 {name=R88 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 450 0 0 {name=l174 sig_type=std_logic lab=n88}
C {lab_pin.sym} 420 510 0 0 {name=l175 sig_type=std_logic lab=n87}
C {sg13g2_pr/rppd.sym} 480 480 0 0 {name=R89 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 450 0 0 {name=l176 sig_type=std_logic lab=n89}
C {lab_pin.sym} 480 510 0 0 {name=l177 sig_type=std_logic lab=n88}
C {sg13g2_pr/rppd.sym} 540 480 0 0 {name=R90 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 540 450 0 0 {name=l178 sig_type=std_logic lab=n90}
C {lab_pin.sym} 540 510 0 0 {name=l179 sig_type=std_logic lab=n89}
C {sg13g2_pr/rppd.sym} 600 480 0 0 {name=R91 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 450 0 0 {name=l180 sig_type=std_logic lab=VRN}
C {lab_pin.sym} 600 510 0 0 {name=l181 sig_type=std_logic lab=n90}
C {sg13g2_pr/rppd.sym} 660 480 0 0 {name=R92 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 660 450 0 0 {name=l182 sig_type=std_logic lab=n92}
C {lab_pin.sym} 660 510 0 0 {name=l183 sig_type=std_logic lab=VRN}
C {sg13g2_pr/rppd.sym} 720 480 0 0 {name=R93 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 450 0 0 {name=l184 sig_type=std_logic lab=n93}
C {lab_pin.sym} 720 510 0 0 {name=l185 sig_type=std_logic lab=n92}
C {sg13g2_pr/rppd.sym} 780 480 0 0 {name=R94 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 450 0 0 {name=l186 sig_type=std_logic lab=VTN}
C {lab_pin.sym} 780 510 0 0 {name=l187 sig_type=std_logic lab=n93}
C {sg13g2_pr/rppd.sym} 840 480 0 0 {name=R95 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 450 0 0 {name=l188 sig_type=std_logic lab=n95}
C {lab_pin.sym} 840 510 0 0 {name=l189 sig_type=std_logic lab=VTN}
C {sg13g2_pr/rppd.sym} 900 480 0 0 {name=R96 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 450 0 0 {name=l190 sig_type=std_logic lab=n96}
C {lab_pin.sym} 900 510 0 0 {name=l191 sig_type=std_logic lab=n95}
C {sg13g2_pr/rppd.sym} 960 480 0 0 {name=R97 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 450 0 0 {name=l192 sig_type=std_logic lab=n97}
C {lab_pin.sym} 960 510 0 0 {name=l193 sig_type=std_logic lab=n96}
C {sg13g2_pr/rppd.sym} 1020 480 0 0 {name=R98 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1020 450 0 0 {name=l194 sig_type=std_logic lab=VTP}
C {lab_pin.sym} 1020 510 0 0 {name=l195 sig_type=std_logic lab=n97}
C {sg13g2_pr/rppd.sym} 1080 480 0 0 {name=R99 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 450 0 0 {name=l196 sig_type=std_logic lab=n99}
C {lab_pin.sym} 1080 510 0 0 {name=l197 sig_type=std_logic lab=VTP}
C {sg13g2_pr/rppd.sym} 1140 480 0 0 {name=R100 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1140 450 0 0 {name=l198 sig_type=std_logic lab=n100}
C {lab_pin.sym} 1140 510 0 0 {name=l199 sig_type=std_logic lab=n99}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=R101 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 0 {name=l200 sig_type=std_logic lab=VRP}
C {lab_pin.sym} 0 630 0 0 {name=l201 sig_type=std_logic lab=n100}
C {sg13g2_pr/rppd.sym} 60 600 0 0 {name=R102 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 60 570 0 0 {name=l202 sig_type=std_logic lab=n102}
C {lab_pin.sym} 60 630 0 0 {name=l203 sig_type=std_logic lab=VRP}
C {sg13g2_pr/rppd.sym} 120 600 0 0 {name=R103 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 570 0 0 {name=l204 sig_type=std_logic lab=n103}
C {lab_pin.sym} 120 630 0 0 {name=l205 sig_type=std_logic lab=n102}
C {sg13g2_pr/rppd.sym} 180 600 0 0 {name=R104 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 180 570 0 0 {name=l206 sig_type=std_logic lab=n104}
C {lab_pin.sym} 180 630 0 0 {name=l207 sig_type=std_logic lab=n103}
C {sg13g2_pr/rppd.sym} 240 600 0 0 {name=R105 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 570 0 0 {name=l208 sig_type=std_logic lab=n105}
C {lab_pin.sym} 240 630 0 0 {name=l209 sig_type=std_logic lab=n104}
C {sg13g2_pr/rppd.sym} 300 600 0 0 {name=R106 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 570 0 0 {name=l210 sig_type=std_logic lab=n106}
C {lab_pin.sym} 300 630 0 0 {name=l211 sig_type=std_logic lab=n105}
C {sg13g2_pr/rppd.sym} 360 600 0 0 {name=R107 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 570 0 0 {name=l212 sig_type=std_logic lab=n107}
C {lab_pin.sym} 360 630 0 0 {name=l213 sig_type=std_logic lab=n106}
C {sg13g2_pr/rppd.sym} 420 600 0 0 {name=R108 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 570 0 0 {name=l214 sig_type=std_logic lab=n108}
C {lab_pin.sym} 420 630 0 0 {name=l215 sig_type=std_logic lab=n107}
C {sg13g2_pr/rppd.sym} 480 600 0 0 {name=R109 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 570 0 0 {name=l216 sig_type=std_logic lab=n109}
C {lab_pin.sym} 480 630 0 0 {name=l217 sig_type=std_logic lab=n108}
C {sg13g2_pr/rppd.sym} 540 600 0 0 {name=R110 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 540 570 0 0 {name=l218 sig_type=std_logic lab=n110}
C {lab_pin.sym} 540 630 0 0 {name=l219 sig_type=std_logic lab=n109}
C {sg13g2_pr/rppd.sym} 600 600 0 0 {name=R111 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 570 0 0 {name=l220 sig_type=std_logic lab=n111}
C {lab_pin.sym} 600 630 0 0 {name=l221 sig_type=std_logic lab=n110}
C {sg13g2_pr/rppd.sym} 660 600 0 0 {name=R112 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 660 570 0 0 {name=l222 sig_type=std_logic lab=n112}
C {lab_pin.sym} 660 630 0 0 {name=l223 sig_type=std_logic lab=n111}
C {sg13g2_pr/rppd.sym} 720 600 0 0 {name=R113 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 570 0 0 {name=l224 sig_type=std_logic lab=n113}
C {lab_pin.sym} 720 630 0 0 {name=l225 sig_type=std_logic lab=n112}
C {sg13g2_pr/rppd.sym} 780 600 0 0 {name=R114 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 570 0 0 {name=l226 sig_type=std_logic lab=n114}
C {lab_pin.sym} 780 630 0 0 {name=l227 sig_type=std_logic lab=n113}
C {sg13g2_pr/rppd.sym} 840 600 0 0 {name=R115 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 570 0 0 {name=l228 sig_type=std_logic lab=n115}
C {lab_pin.sym} 840 630 0 0 {name=l229 sig_type=std_logic lab=n114}
C {sg13g2_pr/rppd.sym} 900 600 0 0 {name=R116 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 570 0 0 {name=l230 sig_type=std_logic lab=n116}
C {lab_pin.sym} 900 630 0 0 {name=l231 sig_type=std_logic lab=n115}
C {sg13g2_pr/rppd.sym} 960 600 0 0 {name=R117 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 570 0 0 {name=l232 sig_type=std_logic lab=n117}
C {lab_pin.sym} 960 630 0 0 {name=l233 sig_type=std_logic lab=n116}
C {sg13g2_pr/rppd.sym} 1020 600 0 0 {name=R118 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1020 570 0 0 {name=l234 sig_type=std_logic lab=n118}
C {lab_pin.sym} 1020 630 0 0 {name=l235 sig_type=std_logic lab=n117}
C {sg13g2_pr/rppd.sym} 1080 600 0 0 {name=R119 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 570 0 0 {name=l236 sig_type=std_logic lab=n119}
C {lab_pin.sym} 1080 630 0 0 {name=l237 sig_type=std_logic lab=n118}
C {sg13g2_pr/rppd.sym} 1140 600 0 0 {name=R120 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1140 570 0 0 {name=l238 sig_type=std_logic lab=n120}
C {lab_pin.sym} 1140 630 0 0 {name=l239 sig_type=std_logic lab=n119}
C {sg13g2_pr/rppd.sym} 0 720 0 0 {name=R121 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 690 0 0 {name=l240 sig_type=std_logic lab=n121}
C {lab_pin.sym} 0 750 0 0 {name=l241 sig_type=std_logic lab=n120}
C {sg13g2_pr/rppd.sym} 60 720 0 0 {name=R122 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 60 690 0 0 {name=l242 sig_type=std_logic lab=n122}
C {lab_pin.sym} 60 750 0 0 {name=l243 sig_type=std_logic lab=n121}
C {sg13g2_pr/rppd.sym} 120 720 0 0 {name=R123 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 690 0 0 {name=l244 sig_type=std_logic lab=n123}
C {lab_pin.sym} 120 750 0 0 {name=l245 sig_type=std_logic lab=n122}
C {sg13g2_pr/rppd.sym} 180 720 0 0 {name=R124 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 180 690 0 0 {name=l246 sig_type=std_logic lab=n124}
C {lab_pin.sym} 180 750 0 0 {name=l247 sig_type=std_logic lab=n123}
C {sg13g2_pr/rppd.sym} 240 720 0 0 {name=R125 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 690 0 0 {name=l248 sig_type=std_logic lab=n125}
C {lab_pin.sym} 240 750 0 0 {name=l249 sig_type=std_logic lab=n124}
C {sg13g2_pr/rppd.sym} 300 720 0 0 {name=R126 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 690 0 0 {name=l250 sig_type=std_logic lab=n126}
C {lab_pin.sym} 300 750 0 0 {name=l251 sig_type=std_logic lab=n125}
C {sg13g2_pr/rppd.sym} 360 720 0 0 {name=R127 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 690 0 0 {name=l252 sig_type=std_logic lab=n127}
C {lab_pin.sym} 360 750 0 0 {name=l253 sig_type=std_logic lab=n126}
C {sg13g2_pr/rppd.sym} 420 720 0 0 {name=R128 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 690 0 0 {name=l254 sig_type=std_logic lab=n128}
C {lab_pin.sym} 420 750 0 0 {name=l255 sig_type=std_logic lab=n127}
C {sg13g2_pr/rppd.sym} 480 720 0 0 {name=R129 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 690 0 0 {name=l256 sig_type=std_logic lab=n129}
C {lab_pin.sym} 480 750 0 0 {name=l257 sig_type=std_logic lab=n128}
C {sg13g2_pr/rppd.sym} 540 720 0 0 {name=R130 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 540 690 0 0 {name=l258 sig_type=std_logic lab=n130}
C {lab_pin.sym} 540 750 0 0 {name=l259 sig_type=std_logic lab=n129}
C {sg13g2_pr/rppd.sym} 600 720 0 0 {name=R131 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 690 0 0 {name=l260 sig_type=std_logic lab=n131}
C {lab_pin.sym} 600 750 0 0 {name=l261 sig_type=std_logic lab=n130}
C {sg13g2_pr/rppd.sym} 660 720 0 0 {name=R132 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 660 690 0 0 {name=l262 sig_type=std_logic lab=n132}
C {lab_pin.sym} 660 750 0 0 {name=l263 sig_type=std_logic lab=n131}
C {sg13g2_pr/rppd.sym} 720 720 0 0 {name=R133 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 690 0 0 {name=l264 sig_type=std_logic lab=n133}
C {lab_pin.sym} 720 750 0 0 {name=l265 sig_type=std_logic lab=n132}
C {sg13g2_pr/rppd.sym} 780 720 0 0 {name=R134 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 690 0 0 {name=l266 sig_type=std_logic lab=n134}
C {lab_pin.sym} 780 750 0 0 {name=l267 sig_type=std_logic lab=n133}
C {sg13g2_pr/rppd.sym} 840 720 0 0 {name=R135 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 690 0 0 {name=l268 sig_type=std_logic lab=n135}
C {lab_pin.sym} 840 750 0 0 {name=l269 sig_type=std_logic lab=n134}
C {sg13g2_pr/rppd.sym} 900 720 0 0 {name=R136 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 690 0 0 {name=l270 sig_type=std_logic lab=n136}
C {lab_pin.sym} 900 750 0 0 {name=l271 sig_type=std_logic lab=n135}
C {sg13g2_pr/rppd.sym} 960 720 0 0 {name=R137 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 690 0 0 {name=l272 sig_type=std_logic lab=n137}
C {lab_pin.sym} 960 750 0 0 {name=l273 sig_type=std_logic lab=n136}
C {sg13g2_pr/rppd.sym} 1020 720 0 0 {name=R138 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1020 690 0 0 {name=l274 sig_type=std_logic lab=n138}
C {lab_pin.sym} 1020 750 0 0 {name=l275 sig_type=std_logic lab=n137}
C {sg13g2_pr/rppd.sym} 1080 720 0 0 {name=R139 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 690 0 0 {name=l276 sig_type=std_logic lab=n139}
C {lab_pin.sym} 1080 750 0 0 {name=l277 sig_type=std_logic lab=n138}
C {sg13g2_pr/rppd.sym} 1140 720 0 0 {name=R140 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1140 690 0 0 {name=l278 sig_type=std_logic lab=n140}
C {lab_pin.sym} 1140 750 0 0 {name=l279 sig_type=std_logic lab=n139}
C {sg13g2_pr/rppd.sym} 0 840 0 0 {name=R141 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 810 0 0 {name=l280 sig_type=std_logic lab=n141}
C {lab_pin.sym} 0 870 0 0 {name=l281 sig_type=std_logic lab=n140}
C {sg13g2_pr/rppd.sym} 60 840 0 0 {name=R142 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 60 810 0 0 {name=l282 sig_type=std_logic lab=n142}
C {lab_pin.sym} 60 870 0 0 {name=l283 sig_type=std_logic lab=n141}
C {sg13g2_pr/rppd.sym} 120 840 0 0 {name=R143 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 810 0 0 {name=l284 sig_type=std_logic lab=n143}
C {lab_pin.sym} 120 870 0 0 {name=l285 sig_type=std_logic lab=n142}
C {sg13g2_pr/rppd.sym} 180 840 0 0 {name=R144 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 180 810 0 0 {name=l286 sig_type=std_logic lab=n144}
C {lab_pin.sym} 180 870 0 0 {name=l287 sig_type=std_logic lab=n143}
C {sg13g2_pr/rppd.sym} 240 840 0 0 {name=R145 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 810 0 0 {name=l288 sig_type=std_logic lab=n145}
C {lab_pin.sym} 240 870 0 0 {name=l289 sig_type=std_logic lab=n144}
C {sg13g2_pr/rppd.sym} 300 840 0 0 {name=R146 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 810 0 0 {name=l290 sig_type=std_logic lab=n146}
C {lab_pin.sym} 300 870 0 0 {name=l291 sig_type=std_logic lab=n145}
C {sg13g2_pr/rppd.sym} 360 840 0 0 {name=R147 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 810 0 0 {name=l292 sig_type=std_logic lab=n147}
C {lab_pin.sym} 360 870 0 0 {name=l293 sig_type=std_logic lab=n146}
C {sg13g2_pr/rppd.sym} 420 840 0 0 {name=R148 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 810 0 0 {name=l294 sig_type=std_logic lab=n148}
C {lab_pin.sym} 420 870 0 0 {name=l295 sig_type=std_logic lab=n147}
C {sg13g2_pr/rppd.sym} 480 840 0 0 {name=R149 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 810 0 0 {name=l296 sig_type=std_logic lab=n149}
C {lab_pin.sym} 480 870 0 0 {name=l297 sig_type=std_logic lab=n148}
C {sg13g2_pr/rppd.sym} 540 840 0 0 {name=R150 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 540 810 0 0 {name=l298 sig_type=std_logic lab=n150}
C {lab_pin.sym} 540 870 0 0 {name=l299 sig_type=std_logic lab=n149}
C {sg13g2_pr/rppd.sym} 600 840 0 0 {name=R151 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 810 0 0 {name=l300 sig_type=std_logic lab=n151}
C {lab_pin.sym} 600 870 0 0 {name=l301 sig_type=std_logic lab=n150}
C {sg13g2_pr/rppd.sym} 660 840 0 0 {name=R152 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 660 810 0 0 {name=l302 sig_type=std_logic lab=n152}
C {lab_pin.sym} 660 870 0 0 {name=l303 sig_type=std_logic lab=n151}
C {sg13g2_pr/rppd.sym} 720 840 0 0 {name=R153 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 810 0 0 {name=l304 sig_type=std_logic lab=n153}
C {lab_pin.sym} 720 870 0 0 {name=l305 sig_type=std_logic lab=n152}
C {sg13g2_pr/rppd.sym} 780 840 0 0 {name=R154 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 810 0 0 {name=l306 sig_type=std_logic lab=n154}
C {lab_pin.sym} 780 870 0 0 {name=l307 sig_type=std_logic lab=n153}
C {sg13g2_pr/rppd.sym} 840 840 0 0 {name=R155 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 810 0 0 {name=l308 sig_type=std_logic lab=n155}
C {lab_pin.sym} 840 870 0 0 {name=l309 sig_type=std_logic lab=n154}
C {sg13g2_pr/rppd.sym} 900 840 0 0 {name=R156 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 810 0 0 {name=l310 sig_type=std_logic lab=n156}
C {lab_pin.sym} 900 870 0 0 {name=l311 sig_type=std_logic lab=n155}
C {sg13g2_pr/rppd.sym} 960 840 0 0 {name=R157 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 810 0 0 {name=l312 sig_type=std_logic lab=n157}
C {lab_pin.sym} 960 870 0 0 {name=l313 sig_type=std_logic lab=n156}
C {sg13g2_pr/rppd.sym} 1020 840 0 0 {name=R158 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1020 810 0 0 {name=l314 sig_type=std_logic lab=n158}
C {lab_pin.sym} 1020 870 0 0 {name=l315 sig_type=std_logic lab=n157}
C {sg13g2_pr/rppd.sym} 1080 840 0 0 {name=R159 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 810 0 0 {name=l316 sig_type=std_logic lab=n159}
C {lab_pin.sym} 1080 870 0 0 {name=l317 sig_type=std_logic lab=n158}
C {sg13g2_pr/rppd.sym} 1140 840 0 0 {name=R160 w=0.5e-6 l=30.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1140 810 0 0 {name=l318 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1140 870 0 0 {name=l319 sig_type=std_logic lab=n159}
T {decoupling: each tap has a cap to VREF and one to VSS in the ratio of its own tap,} 0 1300 0 0 0.3 0.3 {}
T {so the caps divide a VREF step exactly as the ladder does and no tap has to settle through megohms} 0 1330 0 0 0.3 0.3 {}
T {VREF is the bench's stiff reference, so the caps on both sides decouple the tap against kicks} 0 1360 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 1500 0 0 {name=CVCM1 model=cap_cmim w=19.2e-6 l=19.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1470 0 0 {name=l320 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 0 1530 0 0 {name=l321 sig_type=std_logic lab=VCM}
T {0.56 pF, one of six to VREF: with the two to VSS the 2 mV comparator kick moves VCM under 1 mV, and the four extra units to VREF balance the 2.2 pF of the two arrays, whose top plates track the input at power-up} 20 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 1500 0 0 {name=CVCM2 model=cap_cmim w=19.2e-6 l=19.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 1470 0 0 {name=l322 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 200 1530 0 0 {name=l323 sig_type=std_logic lab=VCM}
C {sg13g2_pr/cap_cmim.sym} 400 1500 0 0 {name=CVCM3 model=cap_cmim w=19.2e-6 l=19.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 1470 0 0 {name=l324 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 400 1530 0 0 {name=l325 sig_type=std_logic lab=VCM}
C {sg13g2_pr/cap_cmim.sym} 600 1500 0 0 {name=CVCM4 model=cap_cmim w=19.2e-6 l=19.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 1470 0 0 {name=l326 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 600 1530 0 0 {name=l327 sig_type=std_logic lab=VCM}
C {sg13g2_pr/cap_cmim.sym} 800 1500 0 0 {name=CVCM5 model=cap_cmim w=19.2e-6 l=19.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 1470 0 0 {name=l328 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 800 1530 0 0 {name=l329 sig_type=std_logic lab=VCM}
C {sg13g2_pr/cap_cmim.sym} 1000 1500 0 0 {name=CVCM6 model=cap_cmim w=19.2e-6 l=19.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 1470 0 0 {name=l330 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1000 1530 0 0 {name=l331 sig_type=std_logic lab=VCM}
C {sg13g2_pr/cap_cmim.sym} 1200 1500 0 0 {name=CVCM7 model=cap_cmim w=19.2e-6 l=19.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1470 0 0 {name=l332 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1200 1530 0 0 {name=l333 sig_type=std_logic lab=VSS}
T {0.56 pF, one of two to VSS, the same cell as those to VREF so the ratio holds at every cap corner} 1220 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 1500 0 0 {name=CVCM8 model=cap_cmim w=19.2e-6 l=19.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 1470 0 0 {name=l334 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1400 1530 0 0 {name=l335 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 1800 0 0 {name=CVRPU model=cap_cmim w=12.92e-6 l=12.92e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1770 0 0 {name=l336 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 0 1830 0 0 {name=l337 sig_type=std_logic lab=VRP}
T {252 fF: 101/160 of 0.4 pF, which holds Vtop within 5% against the replica's kick} 20 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 1800 0 0 {name=CVRPD model=cap_cmim w=9.86e-6 l=9.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 1770 0 0 {name=l338 sig_type=std_logic lab=VRP}
C {lab_pin.sym} 300 1830 0 0 {name=l339 sig_type=std_logic lab=VSS}
T {148 fF: the rest of 0.4 pF} 320 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 1800 0 0 {name=CVRNU model=cap_cmim w=12.26e-6 l=12.26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 1770 0 0 {name=l340 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 600 1830 0 0 {name=l341 sig_type=std_logic lab=VRN}
T {228 fF: 91/160 of 0.4 pF, which holds Vtop within 5% against the replica's kick} 620 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 1800 0 0 {name=CVRND model=cap_cmim w=10.67e-6 l=10.67e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 1770 0 0 {name=l342 sig_type=std_logic lab=VRN}
C {lab_pin.sym} 900 1830 0 0 {name=l343 sig_type=std_logic lab=VSS}
T {172 fF: the rest of 0.4 pF} 920 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1800 0 0 {name=CVTPU model=cap_cmim w=12.73e-6 l=12.73e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1770 0 0 {name=l344 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1200 1830 0 0 {name=l345 sig_type=std_logic lab=VTP}
T {245 fF: 98/160 of 0.4 pF, which holds Vtop within 5% against the replica's kick} 1220 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 1800 0 0 {name=CVTPD model=cap_cmim w=10.11e-6 l=10.11e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 1770 0 0 {name=l346 sig_type=std_logic lab=VTP}
C {lab_pin.sym} 1500 1830 0 0 {name=l347 sig_type=std_logic lab=VSS}
T {155 fF: the rest of 0.4 pF} 1520 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 1800 0 0 {name=CVTNU model=cap_cmim w=12.46e-6 l=12.46e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 1770 0 0 {name=l348 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1800 1830 0 0 {name=l349 sig_type=std_logic lab=VTN}
T {235 fF: 94/160 of 0.4 pF, which holds Vtop within 5% against the replica's kick} 1820 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 1800 0 0 {name=CVTND model=cap_cmim w=10.43e-6 l=10.43e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 1770 0 0 {name=l350 sig_type=std_logic lab=VTN}
C {lab_pin.sym} 2100 1830 0 0 {name=l351 sig_type=std_logic lab=VSS}
T {165 fF: the rest of 0.4 pF} 2120 1780 0 0 0.2 0.2 {}
