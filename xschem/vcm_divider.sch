v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p0 lab=VREF}
C {opin.sym} -200 -360 0 0 {name=p1 lab=VCM}
C {opin.sym} -200 -320 0 0 {name=p2 lab=VRP}
C {opin.sym} -200 -280 0 0 {name=p3 lab=VRN}
C {iopin.sym} -200 -240 0 0 {name=p4 lab=VSS}
T {rhigh ladder, 160 equal units of VREF/160} 0 -560 0 0 0.3 0.3 {}
T {taps: VCM 80, VRN 91, VRP 101 units above VSS} 0 -530 0 0 0.25 0.25 {}
T {w/l 0.5/4.5 um: about 15 kohm a unit, 2.4 Mohm in all, 0.42 uW at 1.0 V} 0 -500 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 0 0 0 0 {name=R1 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l5 sig_type=std_logic lab=n1}
C {lab_pin.sym} 0 30 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rhigh.sym} 60 0 0 0 {name=R2 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 60 -30 0 0 {name=l7 sig_type=std_logic lab=n2}
C {lab_pin.sym} 60 30 0 0 {name=l8 sig_type=std_logic lab=n1}
C {sg13g2_pr/rhigh.sym} 120 0 0 0 {name=R3 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 -30 0 0 {name=l9 sig_type=std_logic lab=n3}
C {lab_pin.sym} 120 30 0 0 {name=l10 sig_type=std_logic lab=n2}
C {sg13g2_pr/rhigh.sym} 180 0 0 0 {name=R4 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 180 -30 0 0 {name=l11 sig_type=std_logic lab=n4}
C {lab_pin.sym} 180 30 0 0 {name=l12 sig_type=std_logic lab=n3}
C {sg13g2_pr/rhigh.sym} 240 0 0 0 {name=R5 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 -30 0 0 {name=l13 sig_type=std_logic lab=n5}
C {lab_pin.sym} 240 30 0 0 {name=l14 sig_type=std_logic lab=n4}
C {sg13g2_pr/rhigh.sym} 300 0 0 0 {name=R6 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -30 0 0 {name=l15 sig_type=std_logic lab=n6}
C {lab_pin.sym} 300 30 0 0 {name=l16 sig_type=std_logic lab=n5}
C {sg13g2_pr/rhigh.sym} 360 0 0 0 {name=R7 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 -30 0 0 {name=l17 sig_type=std_logic lab=n7}
C {lab_pin.sym} 360 30 0 0 {name=l18 sig_type=std_logic lab=n6}
C {sg13g2_pr/rhigh.sym} 420 0 0 0 {name=R8 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 -30 0 0 {name=l19 sig_type=std_logic lab=n8}
C {lab_pin.sym} 420 30 0 0 {name=l20 sig_type=std_logic lab=n7}
C {sg13g2_pr/rhigh.sym} 480 0 0 0 {name=R9 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 -30 0 0 {name=l21 sig_type=std_logic lab=n9}
C {lab_pin.sym} 480 30 0 0 {name=l22 sig_type=std_logic lab=n8}
C {sg13g2_pr/rhigh.sym} 540 0 0 0 {name=R10 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 540 -30 0 0 {name=l23 sig_type=std_logic lab=n10}
C {lab_pin.sym} 540 30 0 0 {name=l24 sig_type=std_logic lab=n9}
C {sg13g2_pr/rhigh.sym} 600 0 0 0 {name=R11 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l25 sig_type=std_logic lab=n11}
C {lab_pin.sym} 600 30 0 0 {name=l26 sig_type=std_logic lab=n10}
C {sg13g2_pr/rhigh.sym} 660 0 0 0 {name=R12 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 660 -30 0 0 {name=l27 sig_type=std_logic lab=n12}
C {lab_pin.sym} 660 30 0 0 {name=l28 sig_type=std_logic lab=n11}
C {sg13g2_pr/rhigh.sym} 720 0 0 0 {name=R13 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 -30 0 0 {name=l29 sig_type=std_logic lab=n13}
C {lab_pin.sym} 720 30 0 0 {name=l30 sig_type=std_logic lab=n12}
C {sg13g2_pr/rhigh.sym} 780 0 0 0 {name=R14 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 -30 0 0 {name=l31 sig_type=std_logic lab=n14}
C {lab_pin.sym} 780 30 0 0 {name=l32 sig_type=std_logic lab=n13}
C {sg13g2_pr/rhigh.sym} 840 0 0 0 {name=R15 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 -30 0 0 {name=l33 sig_type=std_logic lab=n15}
C {lab_pin.sym} 840 30 0 0 {name=l34 sig_type=std_logic lab=n14}
C {sg13g2_pr/rhigh.sym} 900 0 0 0 {name=R16 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -30 0 0 {name=l35 sig_type=std_logic lab=n16}
C {lab_pin.sym} 900 30 0 0 {name=l36 sig_type=std_logic lab=n15}
C {sg13g2_pr/rhigh.sym} 960 0 0 0 {name=R17 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 -30 0 0 {name=l37 sig_type=std_logic lab=n17}
C {lab_pin.sym} 960 30 0 0 {name=l38 sig_type=std_logic lab=n16}
C {sg13g2_pr/rhigh.sym} 1020 0 0 0 {name=R18 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1020 -30 0 0 {name=l39 sig_type=std_logic lab=n18}
C {lab_pin.sym} 1020 30 0 0 {name=l40 sig_type=std_logic lab=n17}
C {sg13g2_pr/rhigh.sym} 1080 0 0 0 {name=R19 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 -30 0 0 {name=l41 sig_type=std_logic lab=n19}
C {lab_pin.sym} 1080 30 0 0 {name=l42 sig_type=std_logic lab=n18}
C {sg13g2_pr/rhigh.sym} 1140 0 0 0 {name=R20 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1140 -30 0 0 {name=l43 sig_type=std_logic lab=n20}
C {lab_pin.sym} 1140 30 0 0 {name=l44 sig_type=std_logic lab=n19}
C {sg13g2_pr/rhigh.sym} 0 160 0 0 {name=R21 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 130 0 0 {name=l45 sig_type=std_logic lab=n21}
C {lab_pin.sym} 0 190 0 0 {name=l46 sig_type=std_logic lab=n20}
C {sg13g2_pr/rhigh.sym} 60 160 0 0 {name=R22 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 60 130 0 0 {name=l47 sig_type=std_logic lab=n22}
C {lab_pin.sym} 60 190 0 0 {name=l48 sig_type=std_logic lab=n21}
C {sg13g2_pr/rhigh.sym} 120 160 0 0 {name=R23 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 130 0 0 {name=l49 sig_type=std_logic lab=n23}
C {lab_pin.sym} 120 190 0 0 {name=l50 sig_type=std_logic lab=n22}
C {sg13g2_pr/rhigh.sym} 180 160 0 0 {name=R24 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 180 130 0 0 {name=l51 sig_type=std_logic lab=n24}
C {lab_pin.sym} 180 190 0 0 {name=l52 sig_type=std_logic lab=n23}
C {sg13g2_pr/rhigh.sym} 240 160 0 0 {name=R25 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 130 0 0 {name=l53 sig_type=std_logic lab=n25}
C {lab_pin.sym} 240 190 0 0 {name=l54 sig_type=std_logic lab=n24}
C {sg13g2_pr/rhigh.sym} 300 160 0 0 {name=R26 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 130 0 0 {name=l55 sig_type=std_logic lab=n26}
C {lab_pin.sym} 300 190 0 0 {name=l56 sig_type=std_logic lab=n25}
C {sg13g2_pr/rhigh.sym} 360 160 0 0 {name=R27 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 130 0 0 {name=l57 sig_type=std_logic lab=n27}
C {lab_pin.sym} 360 190 0 0 {name=l58 sig_type=std_logic lab=n26}
C {sg13g2_pr/rhigh.sym} 420 160 0 0 {name=R28 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 130 0 0 {name=l59 sig_type=std_logic lab=n28}
C {lab_pin.sym} 420 190 0 0 {name=l60 sig_type=std_logic lab=n27}
C {sg13g2_pr/rhigh.sym} 480 160 0 0 {name=R29 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 130 0 0 {name=l61 sig_type=std_logic lab=n29}
C {lab_pin.sym} 480 190 0 0 {name=l62 sig_type=std_logic lab=n28}
C {sg13g2_pr/rhigh.sym} 540 160 0 0 {name=R30 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 540 130 0 0 {name=l63 sig_type=std_logic lab=n30}
C {lab_pin.sym} 540 190 0 0 {name=l64 sig_type=std_logic lab=n29}
C {sg13g2_pr/rhigh.sym} 600 160 0 0 {name=R31 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 130 0 0 {name=l65 sig_type=std_logic lab=n31}
C {lab_pin.sym} 600 190 0 0 {name=l66 sig_type=std_logic lab=n30}
C {sg13g2_pr/rhigh.sym} 660 160 0 0 {name=R32 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 660 130 0 0 {name=l67 sig_type=std_logic lab=n32}
C {lab_pin.sym} 660 190 0 0 {name=l68 sig_type=std_logic lab=n31}
C {sg13g2_pr/rhigh.sym} 720 160 0 0 {name=R33 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 130 0 0 {name=l69 sig_type=std_logic lab=n33}
C {lab_pin.sym} 720 190 0 0 {name=l70 sig_type=std_logic lab=n32}
C {sg13g2_pr/rhigh.sym} 780 160 0 0 {name=R34 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 130 0 0 {name=l71 sig_type=std_logic lab=n34}
C {lab_pin.sym} 780 190 0 0 {name=l72 sig_type=std_logic lab=n33}
C {sg13g2_pr/rhigh.sym} 840 160 0 0 {name=R35 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 130 0 0 {name=l73 sig_type=std_logic lab=n35}
C {lab_pin.sym} 840 190 0 0 {name=l74 sig_type=std_logic lab=n34}
C {sg13g2_pr/rhigh.sym} 900 160 0 0 {name=R36 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 130 0 0 {name=l75 sig_type=std_logic lab=n36}
C {lab_pin.sym} 900 190 0 0 {name=l76 sig_type=std_logic lab=n35}
C {sg13g2_pr/rhigh.sym} 960 160 0 0 {name=R37 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 130 0 0 {name=l77 sig_type=std_logic lab=n37}
C {lab_pin.sym} 960 190 0 0 {name=l78 sig_type=std_logic lab=n36}
C {sg13g2_pr/rhigh.sym} 1020 160 0 0 {name=R38 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1020 130 0 0 {name=l79 sig_type=std_logic lab=n38}
C {lab_pin.sym} 1020 190 0 0 {name=l80 sig_type=std_logic lab=n37}
C {sg13g2_pr/rhigh.sym} 1080 160 0 0 {name=R39 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 130 0 0 {name=l81 sig_type=std_logic lab=n39}
C {lab_pin.sym} 1080 190 0 0 {name=l82 sig_type=std_logic lab=n38}
C {sg13g2_pr/rhigh.sym} 1140 160 0 0 {name=R40 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1140 130 0 0 {name=l83 sig_type=std_logic lab=n40}
C {lab_pin.sym} 1140 190 0 0 {name=l84 sig_type=std_logic lab=n39}
C {sg13g2_pr/rhigh.sym} 0 320 0 0 {name=R41 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 290 0 0 {name=l85 sig_type=std_logic lab=n41}
C {lab_pin.sym} 0 350 0 0 {name=l86 sig_type=std_logic lab=n40}
C {sg13g2_pr/rhigh.sym} 60 320 0 0 {name=R42 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 60 290 0 0 {name=l87 sig_type=std_logic lab=n42}
C {lab_pin.sym} 60 350 0 0 {name=l88 sig_type=std_logic lab=n41}
C {sg13g2_pr/rhigh.sym} 120 320 0 0 {name=R43 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 290 0 0 {name=l89 sig_type=std_logic lab=n43}
C {lab_pin.sym} 120 350 0 0 {name=l90 sig_type=std_logic lab=n42}
C {sg13g2_pr/rhigh.sym} 180 320 0 0 {name=R44 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 180 290 0 0 {name=l91 sig_type=std_logic lab=n44}
C {lab_pin.sym} 180 350 0 0 {name=l92 sig_type=std_logic lab=n43}
C {sg13g2_pr/rhigh.sym} 240 320 0 0 {name=R45 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 290 0 0 {name=l93 sig_type=std_logic lab=n45}
C {lab_pin.sym} 240 350 0 0 {name=l94 sig_type=std_logic lab=n44}
C {sg13g2_pr/rhigh.sym} 300 320 0 0 {name=R46 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 290 0 0 {name=l95 sig_type=std_logic lab=n46}
C {lab_pin.sym} 300 350 0 0 {name=l96 sig_type=std_logic lab=n45}
C {sg13g2_pr/rhigh.sym} 360 320 0 0 {name=R47 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 290 0 0 {name=l97 sig_type=std_logic lab=n47}
C {lab_pin.sym} 360 350 0 0 {name=l98 sig_type=std_logic lab=n46}
C {sg13g2_pr/rhigh.sym} 420 320 0 0 {name=R48 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 290 0 0 {name=l99 sig_type=std_logic lab=n48}
C {lab_pin.sym} 420 350 0 0 {name=l100 sig_type=std_logic lab=n47}
C {sg13g2_pr/rhigh.sym} 480 320 0 0 {name=R49 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 290 0 0 {name=l101 sig_type=std_logic lab=n49}
C {lab_pin.sym} 480 350 0 0 {name=l102 sig_type=std_logic lab=n48}
C {sg13g2_pr/rhigh.sym} 540 320 0 0 {name=R50 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 540 290 0 0 {name=l103 sig_type=std_logic lab=n50}
C {lab_pin.sym} 540 350 0 0 {name=l104 sig_type=std_logic lab=n49}
C {sg13g2_pr/rhigh.sym} 600 320 0 0 {name=R51 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 290 0 0 {name=l105 sig_type=std_logic lab=n51}
C {lab_pin.sym} 600 350 0 0 {name=l106 sig_type=std_logic lab=n50}
C {sg13g2_pr/rhigh.sym} 660 320 0 0 {name=R52 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 660 290 0 0 {name=l107 sig_type=std_logic lab=n52}
C {lab_pin.sym} 660 350 0 0 {name=l108 sig_type=std_logic lab=n51}
C {sg13g2_pr/rhigh.sym} 720 320 0 0 {name=R53 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 290 0 0 {name=l109 sig_type=std_logic lab=n53}
C {lab_pin.sym} 720 350 0 0 {name=l110 sig_type=std_logic lab=n52}
C {sg13g2_pr/rhigh.sym} 780 320 0 0 {name=R54 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 290 0 0 {name=l111 sig_type=std_logic lab=n54}
C {lab_pin.sym} 780 350 0 0 {name=l112 sig_type=std_logic lab=n53}
C {sg13g2_pr/rhigh.sym} 840 320 0 0 {name=R55 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 290 0 0 {name=l113 sig_type=std_logic lab=n55}
C {lab_pin.sym} 840 350 0 0 {name=l114 sig_type=std_logic lab=n54}
C {sg13g2_pr/rhigh.sym} 900 320 0 0 {name=R56 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 290 0 0 {name=l115 sig_type=std_logic lab=n56}
C {lab_pin.sym} 900 350 0 0 {name=l116 sig_type=std_logic lab=n55}
C {sg13g2_pr/rhigh.sym} 960 320 0 0 {name=R57 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 290 0 0 {name=l117 sig_type=std_logic lab=n57}
C {lab_pin.sym} 960 350 0 0 {name=l118 sig_type=std_logic lab=n56}
C {sg13g2_pr/rhigh.sym} 1020 320 0 0 {name=R58 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1020 290 0 0 {name=l119 sig_type=std_logic lab=n58}
C {lab_pin.sym} 1020 350 0 0 {name=l120 sig_type=std_logic lab=n57}
C {sg13g2_pr/rhigh.sym} 1080 320 0 0 {name=R59 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 290 0 0 {name=l121 sig_type=std_logic lab=n59}
C {lab_pin.sym} 1080 350 0 0 {name=l122 sig_type=std_logic lab=n58}
C {sg13g2_pr/rhigh.sym} 1140 320 0 0 {name=R60 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1140 290 0 0 {name=l123 sig_type=std_logic lab=n60}
C {lab_pin.sym} 1140 350 0 0 {name=l124 sig_type=std_logic lab=n59}
C {sg13g2_pr/rhigh.sym} 0 480 0 0 {name=R61 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 450 0 0 {name=l125 sig_type=std_logic lab=n61}
C {lab_pin.sym} 0 510 0 0 {name=l126 sig_type=std_logic lab=n60}
C {sg13g2_pr/rhigh.sym} 60 480 0 0 {name=R62 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 60 450 0 0 {name=l127 sig_type=std_logic lab=n62}
C {lab_pin.sym} 60 510 0 0 {name=l128 sig_type=std_logic lab=n61}
C {sg13g2_pr/rhigh.sym} 120 480 0 0 {name=R63 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 450 0 0 {name=l129 sig_type=std_logic lab=n63}
C {lab_pin.sym} 120 510 0 0 {name=l130 sig_type=std_logic lab=n62}
C {sg13g2_pr/rhigh.sym} 180 480 0 0 {name=R64 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 180 450 0 0 {name=l131 sig_type=std_logic lab=n64}
C {lab_pin.sym} 180 510 0 0 {name=l132 sig_type=std_logic lab=n63}
C {sg13g2_pr/rhigh.sym} 240 480 0 0 {name=R65 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 450 0 0 {name=l133 sig_type=std_logic lab=n65}
C {lab_pin.sym} 240 510 0 0 {name=l134 sig_type=std_logic lab=n64}
C {sg13g2_pr/rhigh.sym} 300 480 0 0 {name=R66 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 450 0 0 {name=l135 sig_type=std_logic lab=n66}
C {lab_pin.sym} 300 510 0 0 {name=l136 sig_type=std_logic lab=n65}
C {sg13g2_pr/rhigh.sym} 360 480 0 0 {name=R67 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 450 0 0 {name=l137 sig_type=std_logic lab=n67}
C {lab_pin.sym} 360 510 0 0 {name=l138 sig_type=std_logic lab=n66}
C {sg13g2_pr/rhigh.sym} 420 480 0 0 {name=R68 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 450 0 0 {name=l139 sig_type=std_logic lab=n68}
C {lab_pin.sym} 420 510 0 0 {name=l140 sig_type=std_logic lab=n67}
C {sg13g2_pr/rhigh.sym} 480 480 0 0 {name=R69 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 450 0 0 {name=l141 sig_type=std_logic lab=n69}
C {lab_pin.sym} 480 510 0 0 {name=l142 sig_type=std_logic lab=n68}
C {sg13g2_pr/rhigh.sym} 540 480 0 0 {name=R70 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 540 450 0 0 {name=l143 sig_type=std_logic lab=n70}
C {lab_pin.sym} 540 510 0 0 {name=l144 sig_type=std_logic lab=n69}
C {sg13g2_pr/rhigh.sym} 600 480 0 0 {name=R71 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 450 0 0 {name=l145 sig_type=std_logic lab=n71}
C {lab_pin.sym} 600 510 0 0 {name=l146 sig_type=std_logic lab=n70}
C {sg13g2_pr/rhigh.sym} 660 480 0 0 {name=R72 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 660 450 0 0 {name=l147 sig_type=std_logic lab=n72}
C {lab_pin.sym} 660 510 0 0 {name=l148 sig_type=std_logic lab=n71}
C {sg13g2_pr/rhigh.sym} 720 480 0 0 {name=R73 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 450 0 0 {name=l149 sig_type=std_logic lab=n73}
C {lab_pin.sym} 720 510 0 0 {name=l150 sig_type=std_logic lab=n72}
C {sg13g2_pr/rhigh.sym} 780 480 0 0 {name=R74 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 450 0 0 {name=l151 sig_type=std_logic lab=n74}
C {lab_pin.sym} 780 510 0 0 {name=l152 sig_type=std_logic lab=n73}
C {sg13g2_pr/rhigh.sym} 840 480 0 0 {name=R75 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 450 0 0 {name=l153 sig_type=std_logic lab=n75}
C {lab_pin.sym} 840 510 0 0 {name=l154 sig_type=std_logic lab=n74}
C {sg13g2_pr/rhigh.sym} 900 480 0 0 {name=R76 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 450 0 0 {name=l155 sig_type=std_logic lab=n76}
C {lab_pin.sym} 900 510 0 0 {name=l156 sig_type=std_logic lab=n75}
C {sg13g2_pr/rhigh.sym} 960 480 0 0 {name=R77 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 450 0 0 {name=l157 sig_type=std_logic lab=n77}
C {lab_pin.sym} 960 510 0 0 {name=l158 sig_type=std_logic lab=n76}
C {sg13g2_pr/rhigh.sym} 1020 480 0 0 {name=R78 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1020 450 0 0 {name=l159 sig_type=std_logic lab=n78}
C {lab_pin.sym} 1020 510 0 0 {name=l160 sig_type=std_logic lab=n77}
C {sg13g2_pr/rhigh.sym} 1080 480 0 0 {name=R79 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 450 0 0 {name=l161 sig_type=std_logic lab=n79}
C {lab_pin.sym} 1080 510 0 0 {name=l162 sig_type=std_logic lab=n78}
C {sg13g2_pr/rhigh.sym} 1140 480 0 0 {name=R80 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1140 450 0 0 {name=l163 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1140 510 0 0 {name=l164 sig_type=std_logic lab=n79}
C {sg13g2_pr/rhigh.sym} 0 640 0 0 {name=R81 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 610 0 0 {name=l165 sig_type=std_logic lab=n81}
C {lab_pin.sym} 0 670 0 0 {name=l166 sig_type=std_logic lab=VCM}
C {sg13g2_pr/rhigh.sym} 60 640 0 0 {name=R82 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 60 610 0 0 {name=l167 sig_type=std_logic lab=n82}
C {lab_pin.sym} 60 670 0 0 {name=l168 sig_type=std_logic lab=n81}
C {sg13g2_pr/rhigh.sym} 120 640 0 0 {name=R83 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 610 0 0 {name=l169 sig_type=std_logic lab=n83}
C {lab_pin.sym} 120 670 0 0 {name=l170 sig_type=std_logic lab=n82}
C {sg13g2_pr/rhigh.sym} 180 640 0 0 {name=R84 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 180 610 0 0 {name=l171 sig_type=std_logic lab=n84}
C {lab_pin.sym} 180 670 0 0 {name=l172 sig_type=std_logic lab=n83}
C {sg13g2_pr/rhigh.sym} 240 640 0 0 {name=R85 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 610 0 0 {name=l173 sig_type=std_logic lab=n85}
C {lab_pin.sym} 240 670 0 0 {name=l174 sig_type=std_logic lab=n84}
C {sg13g2_pr/rhigh.sym} 300 640 0 0 {name=R86 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 610 0 0 {name=l175 sig_type=std_logic lab=n86}
C {lab_pin.sym} 300 670 0 0 {name=l176 sig_type=std_logic lab=n85}
C {sg13g2_pr/rhigh.sym} 360 640 0 0 {name=R87 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 610 0 0 {name=l177 sig_type=std_logic lab=n87}
C {lab_pin.sym} 360 670 0 0 {name=l178 sig_type=std_logic lab=n86}
C {sg13g2_pr/rhigh.sym} 420 640 0 0 {name=R88 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 610 0 0 {name=l179 sig_type=std_logic lab=n88}
C {lab_pin.sym} 420 670 0 0 {name=l180 sig_type=std_logic lab=n87}
C {sg13g2_pr/rhigh.sym} 480 640 0 0 {name=R89 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 610 0 0 {name=l181 sig_type=std_logic lab=n89}
C {lab_pin.sym} 480 670 0 0 {name=l182 sig_type=std_logic lab=n88}
C {sg13g2_pr/rhigh.sym} 540 640 0 0 {name=R90 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 540 610 0 0 {name=l183 sig_type=std_logic lab=n90}
C {lab_pin.sym} 540 670 0 0 {name=l184 sig_type=std_logic lab=n89}
C {sg13g2_pr/rhigh.sym} 600 640 0 0 {name=R91 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 610 0 0 {name=l185 sig_type=std_logic lab=VRN}
C {lab_pin.sym} 600 670 0 0 {name=l186 sig_type=std_logic lab=n90}
C {sg13g2_pr/rhigh.sym} 660 640 0 0 {name=R92 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 660 610 0 0 {name=l187 sig_type=std_logic lab=n92}
C {lab_pin.sym} 660 670 0 0 {name=l188 sig_type=std_logic lab=VRN}
C {sg13g2_pr/rhigh.sym} 720 640 0 0 {name=R93 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 610 0 0 {name=l189 sig_type=std_logic lab=n93}
C {lab_pin.sym} 720 670 0 0 {name=l190 sig_type=std_logic lab=n92}
C {sg13g2_pr/rhigh.sym} 780 640 0 0 {name=R94 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 610 0 0 {name=l191 sig_type=std_logic lab=n94}
C {lab_pin.sym} 780 670 0 0 {name=l192 sig_type=std_logic lab=n93}
C {sg13g2_pr/rhigh.sym} 840 640 0 0 {name=R95 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 610 0 0 {name=l193 sig_type=std_logic lab=n95}
C {lab_pin.sym} 840 670 0 0 {name=l194 sig_type=std_logic lab=n94}
C {sg13g2_pr/rhigh.sym} 900 640 0 0 {name=R96 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 610 0 0 {name=l195 sig_type=std_logic lab=n96}
C {lab_pin.sym} 900 670 0 0 {name=l196 sig_type=std_logic lab=n95}
C {sg13g2_pr/rhigh.sym} 960 640 0 0 {name=R97 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 610 0 0 {name=l197 sig_type=std_logic lab=n97}
C {lab_pin.sym} 960 670 0 0 {name=l198 sig_type=std_logic lab=n96}
C {sg13g2_pr/rhigh.sym} 1020 640 0 0 {name=R98 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1020 610 0 0 {name=l199 sig_type=std_logic lab=n98}
C {lab_pin.sym} 1020 670 0 0 {name=l200 sig_type=std_logic lab=n97}
C {sg13g2_pr/rhigh.sym} 1080 640 0 0 {name=R99 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 610 0 0 {name=l201 sig_type=std_logic lab=n99}
C {lab_pin.sym} 1080 670 0 0 {name=l202 sig_type=std_logic lab=n98}
C {sg13g2_pr/rhigh.sym} 1140 640 0 0 {name=R100 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1140 610 0 0 {name=l203 sig_type=std_logic lab=n100}
C {lab_pin.sym} 1140 670 0 0 {name=l204 sig_type=std_logic lab=n99}
C {sg13g2_pr/rhigh.sym} 0 800 0 0 {name=R101 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 770 0 0 {name=l205 sig_type=std_logic lab=VRP}
C {lab_pin.sym} 0 830 0 0 {name=l206 sig_type=std_logic lab=n100}
C {sg13g2_pr/rhigh.sym} 60 800 0 0 {name=R102 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 60 770 0 0 {name=l207 sig_type=std_logic lab=n102}
C {lab_pin.sym} 60 830 0 0 {name=l208 sig_type=std_logic lab=VRP}
C {sg13g2_pr/rhigh.sym} 120 800 0 0 {name=R103 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 770 0 0 {name=l209 sig_type=std_logic lab=n103}
C {lab_pin.sym} 120 830 0 0 {name=l210 sig_type=std_logic lab=n102}
C {sg13g2_pr/rhigh.sym} 180 800 0 0 {name=R104 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 180 770 0 0 {name=l211 sig_type=std_logic lab=n104}
C {lab_pin.sym} 180 830 0 0 {name=l212 sig_type=std_logic lab=n103}
C {sg13g2_pr/rhigh.sym} 240 800 0 0 {name=R105 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 770 0 0 {name=l213 sig_type=std_logic lab=n105}
C {lab_pin.sym} 240 830 0 0 {name=l214 sig_type=std_logic lab=n104}
C {sg13g2_pr/rhigh.sym} 300 800 0 0 {name=R106 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 770 0 0 {name=l215 sig_type=std_logic lab=n106}
C {lab_pin.sym} 300 830 0 0 {name=l216 sig_type=std_logic lab=n105}
C {sg13g2_pr/rhigh.sym} 360 800 0 0 {name=R107 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 770 0 0 {name=l217 sig_type=std_logic lab=n107}
C {lab_pin.sym} 360 830 0 0 {name=l218 sig_type=std_logic lab=n106}
C {sg13g2_pr/rhigh.sym} 420 800 0 0 {name=R108 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 770 0 0 {name=l219 sig_type=std_logic lab=n108}
C {lab_pin.sym} 420 830 0 0 {name=l220 sig_type=std_logic lab=n107}
C {sg13g2_pr/rhigh.sym} 480 800 0 0 {name=R109 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 770 0 0 {name=l221 sig_type=std_logic lab=n109}
C {lab_pin.sym} 480 830 0 0 {name=l222 sig_type=std_logic lab=n108}
C {sg13g2_pr/rhigh.sym} 540 800 0 0 {name=R110 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 540 770 0 0 {name=l223 sig_type=std_logic lab=n110}
C {lab_pin.sym} 540 830 0 0 {name=l224 sig_type=std_logic lab=n109}
C {sg13g2_pr/rhigh.sym} 600 800 0 0 {name=R111 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 770 0 0 {name=l225 sig_type=std_logic lab=n111}
C {lab_pin.sym} 600 830 0 0 {name=l226 sig_type=std_logic lab=n110}
C {sg13g2_pr/rhigh.sym} 660 800 0 0 {name=R112 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 660 770 0 0 {name=l227 sig_type=std_logic lab=n112}
C {lab_pin.sym} 660 830 0 0 {name=l228 sig_type=std_logic lab=n111}
C {sg13g2_pr/rhigh.sym} 720 800 0 0 {name=R113 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 770 0 0 {name=l229 sig_type=std_logic lab=n113}
C {lab_pin.sym} 720 830 0 0 {name=l230 sig_type=std_logic lab=n112}
C {sg13g2_pr/rhigh.sym} 780 800 0 0 {name=R114 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 770 0 0 {name=l231 sig_type=std_logic lab=n114}
C {lab_pin.sym} 780 830 0 0 {name=l232 sig_type=std_logic lab=n113}
C {sg13g2_pr/rhigh.sym} 840 800 0 0 {name=R115 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 770 0 0 {name=l233 sig_type=std_logic lab=n115}
C {lab_pin.sym} 840 830 0 0 {name=l234 sig_type=std_logic lab=n114}
C {sg13g2_pr/rhigh.sym} 900 800 0 0 {name=R116 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 770 0 0 {name=l235 sig_type=std_logic lab=n116}
C {lab_pin.sym} 900 830 0 0 {name=l236 sig_type=std_logic lab=n115}
C {sg13g2_pr/rhigh.sym} 960 800 0 0 {name=R117 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 770 0 0 {name=l237 sig_type=std_logic lab=n117}
C {lab_pin.sym} 960 830 0 0 {name=l238 sig_type=std_logic lab=n116}
C {sg13g2_pr/rhigh.sym} 1020 800 0 0 {name=R118 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1020 770 0 0 {name=l239 sig_type=std_logic lab=n118}
C {lab_pin.sym} 1020 830 0 0 {name=l240 sig_type=std_logic lab=n117}
C {sg13g2_pr/rhigh.sym} 1080 800 0 0 {name=R119 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 770 0 0 {name=l241 sig_type=std_logic lab=n119}
C {lab_pin.sym} 1080 830 0 0 {name=l242 sig_type=std_logic lab=n118}
C {sg13g2_pr/rhigh.sym} 1140 800 0 0 {name=R120 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1140 770 0 0 {name=l243 sig_type=std_logic lab=n120}
C {lab_pin.sym} 1140 830 0 0 {name=l244 sig_type=std_logic lab=n119}
C {sg13g2_pr/rhigh.sym} 0 960 0 0 {name=R121 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 930 0 0 {name=l245 sig_type=std_logic lab=n121}
C {lab_pin.sym} 0 990 0 0 {name=l246 sig_type=std_logic lab=n120}
C {sg13g2_pr/rhigh.sym} 60 960 0 0 {name=R122 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 60 930 0 0 {name=l247 sig_type=std_logic lab=n122}
C {lab_pin.sym} 60 990 0 0 {name=l248 sig_type=std_logic lab=n121}
C {sg13g2_pr/rhigh.sym} 120 960 0 0 {name=R123 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 930 0 0 {name=l249 sig_type=std_logic lab=n123}
C {lab_pin.sym} 120 990 0 0 {name=l250 sig_type=std_logic lab=n122}
C {sg13g2_pr/rhigh.sym} 180 960 0 0 {name=R124 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 180 930 0 0 {name=l251 sig_type=std_logic lab=n124}
C {lab_pin.sym} 180 990 0 0 {name=l252 sig_type=std_logic lab=n123}
C {sg13g2_pr/rhigh.sym} 240 960 0 0 {name=R125 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 930 0 0 {name=l253 sig_type=std_logic lab=n125}
C {lab_pin.sym} 240 990 0 0 {name=l254 sig_type=std_logic lab=n124}
C {sg13g2_pr/rhigh.sym} 300 960 0 0 {name=R126 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 930 0 0 {name=l255 sig_type=std_logic lab=n126}
C {lab_pin.sym} 300 990 0 0 {name=l256 sig_type=std_logic lab=n125}
C {sg13g2_pr/rhigh.sym} 360 960 0 0 {name=R127 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 930 0 0 {name=l257 sig_type=std_logic lab=n127}
C {lab_pin.sym} 360 990 0 0 {name=l258 sig_type=std_logic lab=n126}
C {sg13g2_pr/rhigh.sym} 420 960 0 0 {name=R128 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 930 0 0 {name=l259 sig_type=std_logic lab=n128}
C {lab_pin.sym} 420 990 0 0 {name=l260 sig_type=std_logic lab=n127}
C {sg13g2_pr/rhigh.sym} 480 960 0 0 {name=R129 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 930 0 0 {name=l261 sig_type=std_logic lab=n129}
C {lab_pin.sym} 480 990 0 0 {name=l262 sig_type=std_logic lab=n128}
C {sg13g2_pr/rhigh.sym} 540 960 0 0 {name=R130 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 540 930 0 0 {name=l263 sig_type=std_logic lab=n130}
C {lab_pin.sym} 540 990 0 0 {name=l264 sig_type=std_logic lab=n129}
C {sg13g2_pr/rhigh.sym} 600 960 0 0 {name=R131 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 930 0 0 {name=l265 sig_type=std_logic lab=n131}
C {lab_pin.sym} 600 990 0 0 {name=l266 sig_type=std_logic lab=n130}
C {sg13g2_pr/rhigh.sym} 660 960 0 0 {name=R132 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 660 930 0 0 {name=l267 sig_type=std_logic lab=n132}
C {lab_pin.sym} 660 990 0 0 {name=l268 sig_type=std_logic lab=n131}
C {sg13g2_pr/rhigh.sym} 720 960 0 0 {name=R133 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 930 0 0 {name=l269 sig_type=std_logic lab=n133}
C {lab_pin.sym} 720 990 0 0 {name=l270 sig_type=std_logic lab=n132}
C {sg13g2_pr/rhigh.sym} 780 960 0 0 {name=R134 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 930 0 0 {name=l271 sig_type=std_logic lab=n134}
C {lab_pin.sym} 780 990 0 0 {name=l272 sig_type=std_logic lab=n133}
C {sg13g2_pr/rhigh.sym} 840 960 0 0 {name=R135 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 930 0 0 {name=l273 sig_type=std_logic lab=n135}
C {lab_pin.sym} 840 990 0 0 {name=l274 sig_type=std_logic lab=n134}
C {sg13g2_pr/rhigh.sym} 900 960 0 0 {name=R136 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 930 0 0 {name=l275 sig_type=std_logic lab=n136}
C {lab_pin.sym} 900 990 0 0 {name=l276 sig_type=std_logic lab=n135}
C {sg13g2_pr/rhigh.sym} 960 960 0 0 {name=R137 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 930 0 0 {name=l277 sig_type=std_logic lab=n137}
C {lab_pin.sym} 960 990 0 0 {name=l278 sig_type=std_logic lab=n136}
C {sg13g2_pr/rhigh.sym} 1020 960 0 0 {name=R138 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1020 930 0 0 {name=l279 sig_type=std_logic lab=n138}
C {lab_pin.sym} 1020 990 0 0 {name=l280 sig_type=std_logic lab=n137}
C {sg13g2_pr/rhigh.sym} 1080 960 0 0 {name=R139 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 930 0 0 {name=l281 sig_type=std_logic lab=n139}
C {lab_pin.sym} 1080 990 0 0 {name=l282 sig_type=std_logic lab=n138}
C {sg13g2_pr/rhigh.sym} 1140 960 0 0 {name=R140 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1140 930 0 0 {name=l283 sig_type=std_logic lab=n140}
C {lab_pin.sym} 1140 990 0 0 {name=l284 sig_type=std_logic lab=n139}
C {sg13g2_pr/rhigh.sym} 0 1120 0 0 {name=R141 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1090 0 0 {name=l285 sig_type=std_logic lab=n141}
C {lab_pin.sym} 0 1150 0 0 {name=l286 sig_type=std_logic lab=n140}
C {sg13g2_pr/rhigh.sym} 60 1120 0 0 {name=R142 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 60 1090 0 0 {name=l287 sig_type=std_logic lab=n142}
C {lab_pin.sym} 60 1150 0 0 {name=l288 sig_type=std_logic lab=n141}
C {sg13g2_pr/rhigh.sym} 120 1120 0 0 {name=R143 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 1090 0 0 {name=l289 sig_type=std_logic lab=n143}
C {lab_pin.sym} 120 1150 0 0 {name=l290 sig_type=std_logic lab=n142}
C {sg13g2_pr/rhigh.sym} 180 1120 0 0 {name=R144 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 180 1090 0 0 {name=l291 sig_type=std_logic lab=n144}
C {lab_pin.sym} 180 1150 0 0 {name=l292 sig_type=std_logic lab=n143}
C {sg13g2_pr/rhigh.sym} 240 1120 0 0 {name=R145 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 1090 0 0 {name=l293 sig_type=std_logic lab=n145}
C {lab_pin.sym} 240 1150 0 0 {name=l294 sig_type=std_logic lab=n144}
C {sg13g2_pr/rhigh.sym} 300 1120 0 0 {name=R146 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 1090 0 0 {name=l295 sig_type=std_logic lab=n146}
C {lab_pin.sym} 300 1150 0 0 {name=l296 sig_type=std_logic lab=n145}
C {sg13g2_pr/rhigh.sym} 360 1120 0 0 {name=R147 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 1090 0 0 {name=l297 sig_type=std_logic lab=n147}
C {lab_pin.sym} 360 1150 0 0 {name=l298 sig_type=std_logic lab=n146}
C {sg13g2_pr/rhigh.sym} 420 1120 0 0 {name=R148 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 1090 0 0 {name=l299 sig_type=std_logic lab=n148}
C {lab_pin.sym} 420 1150 0 0 {name=l300 sig_type=std_logic lab=n147}
C {sg13g2_pr/rhigh.sym} 480 1120 0 0 {name=R149 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 1090 0 0 {name=l301 sig_type=std_logic lab=n149}
C {lab_pin.sym} 480 1150 0 0 {name=l302 sig_type=std_logic lab=n148}
C {sg13g2_pr/rhigh.sym} 540 1120 0 0 {name=R150 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 540 1090 0 0 {name=l303 sig_type=std_logic lab=n150}
C {lab_pin.sym} 540 1150 0 0 {name=l304 sig_type=std_logic lab=n149}
C {sg13g2_pr/rhigh.sym} 600 1120 0 0 {name=R151 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1090 0 0 {name=l305 sig_type=std_logic lab=n151}
C {lab_pin.sym} 600 1150 0 0 {name=l306 sig_type=std_logic lab=n150}
C {sg13g2_pr/rhigh.sym} 660 1120 0 0 {name=R152 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 660 1090 0 0 {name=l307 sig_type=std_logic lab=n152}
C {lab_pin.sym} 660 1150 0 0 {name=l308 sig_type=std_logic lab=n151}
C {sg13g2_pr/rhigh.sym} 720 1120 0 0 {name=R153 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 1090 0 0 {name=l309 sig_type=std_logic lab=n153}
C {lab_pin.sym} 720 1150 0 0 {name=l310 sig_type=std_logic lab=n152}
C {sg13g2_pr/rhigh.sym} 780 1120 0 0 {name=R154 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 1090 0 0 {name=l311 sig_type=std_logic lab=n154}
C {lab_pin.sym} 780 1150 0 0 {name=l312 sig_type=std_logic lab=n153}
C {sg13g2_pr/rhigh.sym} 840 1120 0 0 {name=R155 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 1090 0 0 {name=l313 sig_type=std_logic lab=n155}
C {lab_pin.sym} 840 1150 0 0 {name=l314 sig_type=std_logic lab=n154}
C {sg13g2_pr/rhigh.sym} 900 1120 0 0 {name=R156 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 1090 0 0 {name=l315 sig_type=std_logic lab=n156}
C {lab_pin.sym} 900 1150 0 0 {name=l316 sig_type=std_logic lab=n155}
C {sg13g2_pr/rhigh.sym} 960 1120 0 0 {name=R157 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 1090 0 0 {name=l317 sig_type=std_logic lab=n157}
C {lab_pin.sym} 960 1150 0 0 {name=l318 sig_type=std_logic lab=n156}
C {sg13g2_pr/rhigh.sym} 1020 1120 0 0 {name=R158 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1020 1090 0 0 {name=l319 sig_type=std_logic lab=n158}
C {lab_pin.sym} 1020 1150 0 0 {name=l320 sig_type=std_logic lab=n157}
C {sg13g2_pr/rhigh.sym} 1080 1120 0 0 {name=R159 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 1090 0 0 {name=l321 sig_type=std_logic lab=n159}
C {lab_pin.sym} 1080 1150 0 0 {name=l322 sig_type=std_logic lab=n158}
C {sg13g2_pr/rhigh.sym} 1140 1120 0 0 {name=R160 w=0.5e-6 l=4.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1140 1090 0 0 {name=l323 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1140 1150 0 0 {name=l324 sig_type=std_logic lab=n159}
T {decoupling: the three taps sit close on the ladder, so their caps add in the slowest mode} 0 1400 0 0 0.3 0.3 {}
T {0.8 + 0.4 + 0.4 pF on about 0.6 Mohm keeps power-up under 10 us at wcs} 0 1430 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 1500 0 0 {name=C1 model=cap_cmim w=23.1e-6 l=23.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1470 0 0 {name=l325 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 0 1530 0 0 {name=l326 sig_type=std_logic lab=VSS}
T {0.80 pF} 20 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 1500 0 0 {name=C2 model=cap_cmim w=16.3e-6 l=16.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 1470 0 0 {name=l327 sig_type=std_logic lab=VRP}
C {lab_pin.sym} 200 1530 0 0 {name=l328 sig_type=std_logic lab=VSS}
T {0.40 pF} 220 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 1500 0 0 {name=C3 model=cap_cmim w=16.3e-6 l=16.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 1470 0 0 {name=l329 sig_type=std_logic lab=VRN}
C {lab_pin.sym} 400 1530 0 0 {name=l330 sig_type=std_logic lab=VSS}
T {0.40 pF} 420 1480 0 0 0.2 0.2 {}
