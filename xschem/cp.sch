v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -400 0 0 {name=p1 lab=up}
C {ipin.sym} -200 -360 0 0 {name=p2 lab=dn}
C {ipin.sym} -200 -320 0 0 {name=p3 lab=iref}
C {ipin.sym} -200 -280 0 0 {name=p4 lab=icp3}
C {ipin.sym} -200 -240 0 0 {name=p5 lab=icp2}
C {ipin.sym} -200 -200 0 0 {name=p6 lab=icp1}
C {ipin.sym} -200 -160 0 0 {name=p7 lab=icp0}
C {ipin.sym} -200 -120 0 0 {name=p8 lab=hold}
C {ipin.sym} -200 -80 0 0 {name=p9 lab=hsel1}
C {ipin.sym} -200 -40 0 0 {name=p10 lab=hsel0}
C {iopin.sym} -200 0 0 0 {name=p11 lab=vcp}
C {iopin.sym} -200 40 0 0 {name=p12 lab=vdd}
C {iopin.sym} -200 80 0 0 {name=p13 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=N0 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l1 lab=iref}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=iref}
C {lab_pin.sym} 220 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=vss}
T {20 ua reference diode, 12.5 ua a unit at 2.5u} 240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=N1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l5 lab=pbias}
C {lab_pin.sym} 500 0 0 0 {name=l6 lab=iref}
C {lab_pin.sym} 540 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 540 0 0 0 {name=l8 lab=vss}
T {20 ua into the pmos diode} 560 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 0 0 0 {name=P1 l=1u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 30 0 0 {name=l9 lab=pbias}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=pbias}
C {lab_pin.sym} 860 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 860 0 0 0 {name=l12 lab=vdd}
T {pmos reference for the amplifier tails; the sources take pset from the replica loop} 880 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 0 0 0 {name=MI0p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 30 0 0 {name=l13 lab=icp0b}
C {lab_pin.sym} 1140 0 0 0 {name=l14 lab=icp0}
C {lab_pin.sym} 1180 -30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 0 0 0 {name=MI0n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 0 {name=l17 lab=icp0b}
C {lab_pin.sym} 1460 0 0 0 {name=l18 lab=icp0}
C {lab_pin.sym} 1500 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1500 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MI1p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 30 0 0 {name=l21 lab=icp1b}
C {lab_pin.sym} 1780 0 0 0 {name=l22 lab=icp1}
C {lab_pin.sym} 1820 -30 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 1820 0 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MI1n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l25 lab=icp1b}
C {lab_pin.sym} 180 200 0 0 {name=l26 lab=icp1}
C {lab_pin.sym} 220 230 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 220 200 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 200 0 0 {name=MI2p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 230 0 0 {name=l29 lab=icp2b}
C {lab_pin.sym} 500 200 0 0 {name=l30 lab=icp2}
C {lab_pin.sym} 540 170 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 540 200 0 0 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 200 0 0 {name=MI2n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 170 0 0 {name=l33 lab=icp2b}
C {lab_pin.sym} 820 200 0 0 {name=l34 lab=icp2}
C {lab_pin.sym} 860 230 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 860 200 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 200 0 0 {name=MI3p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 230 0 0 {name=l37 lab=icp3b}
C {lab_pin.sym} 1140 200 0 0 {name=l38 lab=icp3}
C {lab_pin.sym} 1180 170 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 1180 200 0 0 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 200 0 0 {name=MI3n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 170 0 0 {name=l41 lab=icp3b}
C {lab_pin.sym} 1460 200 0 0 {name=l42 lab=icp3}
C {lab_pin.sym} 1500 230 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1500 200 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=NS8 l=1u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 170 0 0 {name=l45 lab=sd}
C {lab_pin.sym} 1780 200 0 0 {name=l46 lab=iref}
C {lab_pin.sym} 1820 230 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1820 200 0 0 {name=l48 lab=vss}
T {8 fixed units, 100 ua} 1840 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 400 0 0 {name=PS8 l=1u w=60u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 430 0 0 {name=l49 lab=su}
C {lab_pin.sym} 180 400 0 0 {name=l50 lab=pset}
C {lab_pin.sym} 220 370 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 220 400 0 0 {name=l52 lab=vdd}
T {8 fixed units, 100 ua} 240 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 400 0 0 {name=NS3 l=1u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 370 0 0 {name=l53 lab=sd}
C {lab_pin.sym} 500 400 0 0 {name=l54 lab=gn3}
C {lab_pin.sym} 540 430 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 540 400 0 0 {name=l56 lab=vss}
T {bit 3, 8 units} 560 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 400 0 0 {name=NT3n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 370 0 0 {name=l57 lab=iref}
C {lab_pin.sym} 820 400 0 0 {name=l58 lab=icp3}
C {lab_pin.sym} 860 430 0 0 {name=l59 lab=gn3}
C {lab_pin.sym} 860 400 0 0 {name=l60 lab=vss}
T {gate switched, the code is static} 880 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 400 0 0 {name=NT3p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 430 0 0 {name=l61 lab=iref}
C {lab_pin.sym} 1140 400 0 0 {name=l62 lab=icp3b}
C {lab_pin.sym} 1180 370 0 0 {name=l63 lab=gn3}
C {lab_pin.sym} 1180 400 0 0 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 400 0 0 {name=NO3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 370 0 0 {name=l65 lab=gn3}
C {lab_pin.sym} 1460 400 0 0 {name=l66 lab=icp3b}
C {lab_pin.sym} 1500 430 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1500 400 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 400 0 0 {name=PS3 l=1u w=60u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 430 0 0 {name=l69 lab=su}
C {lab_pin.sym} 1780 400 0 0 {name=l70 lab=gp3}
C {lab_pin.sym} 1820 370 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 1820 400 0 0 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=PT3n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l73 lab=pset}
C {lab_pin.sym} 180 600 0 0 {name=l74 lab=icp3}
C {lab_pin.sym} 220 630 0 0 {name=l75 lab=gp3}
C {lab_pin.sym} 220 600 0 0 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 600 0 0 {name=PT3p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 630 0 0 {name=l77 lab=pset}
C {lab_pin.sym} 500 600 0 0 {name=l78 lab=icp3b}
C {lab_pin.sym} 540 570 0 0 {name=l79 lab=gp3}
C {lab_pin.sym} 540 600 0 0 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 600 0 0 {name=PO3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 630 0 0 {name=l81 lab=gp3}
C {lab_pin.sym} 820 600 0 0 {name=l82 lab=icp3}
C {lab_pin.sym} 860 570 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 860 600 0 0 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 600 0 0 {name=NS2 l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 570 0 0 {name=l85 lab=sd}
C {lab_pin.sym} 1140 600 0 0 {name=l86 lab=gn2}
C {lab_pin.sym} 1180 630 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1180 600 0 0 {name=l88 lab=vss}
T {bit 2, 4 units} 1200 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 600 0 0 {name=NT2n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 570 0 0 {name=l89 lab=iref}
C {lab_pin.sym} 1460 600 0 0 {name=l90 lab=icp2}
C {lab_pin.sym} 1500 630 0 0 {name=l91 lab=gn2}
C {lab_pin.sym} 1500 600 0 0 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 600 0 0 {name=NT2p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 630 0 0 {name=l93 lab=iref}
C {lab_pin.sym} 1780 600 0 0 {name=l94 lab=icp2b}
C {lab_pin.sym} 1820 570 0 0 {name=l95 lab=gn2}
C {lab_pin.sym} 1820 600 0 0 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 800 0 0 {name=NO2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 770 0 0 {name=l97 lab=gn2}
C {lab_pin.sym} 180 800 0 0 {name=l98 lab=icp2b}
C {lab_pin.sym} 220 830 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 220 800 0 0 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 800 0 0 {name=PS2 l=1u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 830 0 0 {name=l101 lab=su}
C {lab_pin.sym} 500 800 0 0 {name=l102 lab=gp2}
C {lab_pin.sym} 540 770 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 540 800 0 0 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 800 0 0 {name=PT2n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 770 0 0 {name=l105 lab=pset}
C {lab_pin.sym} 820 800 0 0 {name=l106 lab=icp2}
C {lab_pin.sym} 860 830 0 0 {name=l107 lab=gp2}
C {lab_pin.sym} 860 800 0 0 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 800 0 0 {name=PT2p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 830 0 0 {name=l109 lab=pset}
C {lab_pin.sym} 1140 800 0 0 {name=l110 lab=icp2b}
C {lab_pin.sym} 1180 770 0 0 {name=l111 lab=gp2}
C {lab_pin.sym} 1180 800 0 0 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 800 0 0 {name=PO2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 830 0 0 {name=l113 lab=gp2}
C {lab_pin.sym} 1460 800 0 0 {name=l114 lab=icp2}
C {lab_pin.sym} 1500 770 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 1500 800 0 0 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 800 0 0 {name=NS1 l=1u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 770 0 0 {name=l117 lab=sd}
C {lab_pin.sym} 1780 800 0 0 {name=l118 lab=gn1}
C {lab_pin.sym} 1820 830 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 1820 800 0 0 {name=l120 lab=vss}
T {bit 1, 2 units} 1840 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1000 0 0 {name=NT1n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 970 0 0 {name=l121 lab=iref}
C {lab_pin.sym} 180 1000 0 0 {name=l122 lab=icp1}
C {lab_pin.sym} 220 1030 0 0 {name=l123 lab=gn1}
C {lab_pin.sym} 220 1000 0 0 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1000 0 0 {name=NT1p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1030 0 0 {name=l125 lab=iref}
C {lab_pin.sym} 500 1000 0 0 {name=l126 lab=icp1b}
C {lab_pin.sym} 540 970 0 0 {name=l127 lab=gn1}
C {lab_pin.sym} 540 1000 0 0 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1000 0 0 {name=NO1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 970 0 0 {name=l129 lab=gn1}
C {lab_pin.sym} 820 1000 0 0 {name=l130 lab=icp1b}
C {lab_pin.sym} 860 1030 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 860 1000 0 0 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 1000 0 0 {name=PS1 l=1u w=15u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 1030 0 0 {name=l133 lab=su}
C {lab_pin.sym} 1140 1000 0 0 {name=l134 lab=gp1}
C {lab_pin.sym} 1180 970 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 1180 1000 0 0 {name=l136 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 1000 0 0 {name=PT1n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 970 0 0 {name=l137 lab=pset}
C {lab_pin.sym} 1460 1000 0 0 {name=l138 lab=icp1}
C {lab_pin.sym} 1500 1030 0 0 {name=l139 lab=gp1}
C {lab_pin.sym} 1500 1000 0 0 {name=l140 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1000 0 0 {name=PT1p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1030 0 0 {name=l141 lab=pset}
C {lab_pin.sym} 1780 1000 0 0 {name=l142 lab=icp1b}
C {lab_pin.sym} 1820 970 0 0 {name=l143 lab=gp1}
C {lab_pin.sym} 1820 1000 0 0 {name=l144 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1200 0 0 {name=PO1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1230 0 0 {name=l145 lab=gp1}
C {lab_pin.sym} 180 1200 0 0 {name=l146 lab=icp1}
C {lab_pin.sym} 220 1170 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} 220 1200 0 0 {name=l148 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1200 0 0 {name=NS0 l=1u w=2.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1170 0 0 {name=l149 lab=sd}
C {lab_pin.sym} 500 1200 0 0 {name=l150 lab=gn0}
C {lab_pin.sym} 540 1230 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 540 1200 0 0 {name=l152 lab=vss}
T {bit 0, 1 unit; 2.8 um, since a 2.5 um finger carries 12% less a micron than the 5 um unit fingers} 560 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1200 0 0 {name=NT0n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1170 0 0 {name=l153 lab=iref}
C {lab_pin.sym} 820 1200 0 0 {name=l154 lab=icp0}
C {lab_pin.sym} 860 1230 0 0 {name=l155 lab=gn0}
C {lab_pin.sym} 860 1200 0 0 {name=l156 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 1200 0 0 {name=NT0p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 1230 0 0 {name=l157 lab=iref}
C {lab_pin.sym} 1140 1200 0 0 {name=l158 lab=icp0b}
C {lab_pin.sym} 1180 1170 0 0 {name=l159 lab=gn0}
C {lab_pin.sym} 1180 1200 0 0 {name=l160 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 1200 0 0 {name=NO0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 1170 0 0 {name=l161 lab=gn0}
C {lab_pin.sym} 1460 1200 0 0 {name=l162 lab=icp0b}
C {lab_pin.sym} 1500 1230 0 0 {name=l163 lab=vss}
C {lab_pin.sym} 1500 1200 0 0 {name=l164 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1200 0 0 {name=PS0 l=1u w=7.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1230 0 0 {name=l165 lab=su}
C {lab_pin.sym} 1780 1200 0 0 {name=l166 lab=gp0}
C {lab_pin.sym} 1820 1170 0 0 {name=l167 lab=vdd}
C {lab_pin.sym} 1820 1200 0 0 {name=l168 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1400 0 0 {name=PT0n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1370 0 0 {name=l169 lab=pset}
C {lab_pin.sym} 180 1400 0 0 {name=l170 lab=icp0}
C {lab_pin.sym} 220 1430 0 0 {name=l171 lab=gp0}
C {lab_pin.sym} 220 1400 0 0 {name=l172 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1400 0 0 {name=PT0p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1430 0 0 {name=l173 lab=pset}
C {lab_pin.sym} 500 1400 0 0 {name=l174 lab=icp0b}
C {lab_pin.sym} 540 1370 0 0 {name=l175 lab=gp0}
C {lab_pin.sym} 540 1400 0 0 {name=l176 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1400 0 0 {name=PO0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1430 0 0 {name=l177 lab=gp0}
C {lab_pin.sym} 820 1400 0 0 {name=l178 lab=icp0}
C {lab_pin.sym} 860 1370 0 0 {name=l179 lab=vdd}
C {lab_pin.sym} 860 1400 0 0 {name=l180 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 1400 0 0 {name=MHp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 1430 0 0 {name=l181 lab=holdb}
C {lab_pin.sym} 1140 1400 0 0 {name=l182 lab=hold}
C {lab_pin.sym} 1180 1370 0 0 {name=l183 lab=vdd}
C {lab_pin.sym} 1180 1400 0 0 {name=l184 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 1400 0 0 {name=MHn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 1370 0 0 {name=l185 lab=holdb}
C {lab_pin.sym} 1460 1400 0 0 {name=l186 lab=hold}
C {lab_pin.sym} 1500 1430 0 0 {name=l187 lab=vss}
C {lab_pin.sym} 1500 1400 0 0 {name=l188 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1400 0 0 {name=G1ua l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1430 0 0 {name=l189 lab=xu}
C {lab_pin.sym} 1780 1400 0 0 {name=l190 lab=up}
C {lab_pin.sym} 1820 1370 0 0 {name=l191 lab=vdd}
C {lab_pin.sym} 1820 1400 0 0 {name=l192 lab=vdd}
T {nand with hold, the same devices on up and dn so that both detector outputs see one load} 1840 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1600 0 0 {name=G1ub l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1630 0 0 {name=l193 lab=xu}
C {lab_pin.sym} 180 1600 0 0 {name=l194 lab=holdb}
C {lab_pin.sym} 220 1570 0 0 {name=l195 lab=vdd}
C {lab_pin.sym} 220 1600 0 0 {name=l196 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1600 0 0 {name=G1uc l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1570 0 0 {name=l197 lab=xu}
C {lab_pin.sym} 500 1600 0 0 {name=l198 lab=up}
C {lab_pin.sym} 540 1630 0 0 {name=l199 lab=yu}
C {lab_pin.sym} 540 1600 0 0 {name=l200 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1600 0 0 {name=G1ud l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1570 0 0 {name=l201 lab=yu}
C {lab_pin.sym} 820 1600 0 0 {name=l202 lab=holdb}
C {lab_pin.sym} 860 1630 0 0 {name=l203 lab=vss}
C {lab_pin.sym} 860 1600 0 0 {name=l204 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 1600 0 0 {name=G2up l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 1630 0 0 {name=l205 lab=wu}
C {lab_pin.sym} 1140 1600 0 0 {name=l206 lab=xu}
C {lab_pin.sym} 1180 1570 0 0 {name=l207 lab=vdd}
C {lab_pin.sym} 1180 1600 0 0 {name=l208 lab=vdd}
T {up inverter, first of three to the switches} 1200 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 1600 0 0 {name=G2un l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 1570 0 0 {name=l209 lab=wu}
C {lab_pin.sym} 1460 1600 0 0 {name=l210 lab=xu}
C {lab_pin.sym} 1500 1630 0 0 {name=l211 lab=vss}
C {lab_pin.sym} 1500 1600 0 0 {name=l212 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1600 0 0 {name=G1da l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1630 0 0 {name=l213 lab=ad}
C {lab_pin.sym} 1780 1600 0 0 {name=l214 lab=dn}
C {lab_pin.sym} 1820 1570 0 0 {name=l215 lab=vdd}
C {lab_pin.sym} 1820 1600 0 0 {name=l216 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1800 0 0 {name=G1db l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1830 0 0 {name=l217 lab=ad}
C {lab_pin.sym} 180 1800 0 0 {name=l218 lab=holdb}
C {lab_pin.sym} 220 1770 0 0 {name=l219 lab=vdd}
C {lab_pin.sym} 220 1800 0 0 {name=l220 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1800 0 0 {name=G1dc l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1770 0 0 {name=l221 lab=ad}
C {lab_pin.sym} 500 1800 0 0 {name=l222 lab=dn}
C {lab_pin.sym} 540 1830 0 0 {name=l223 lab=yd}
C {lab_pin.sym} 540 1800 0 0 {name=l224 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1800 0 0 {name=G1dd l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1770 0 0 {name=l225 lab=yd}
C {lab_pin.sym} 820 1800 0 0 {name=l226 lab=holdb}
C {lab_pin.sym} 860 1830 0 0 {name=l227 lab=vss}
C {lab_pin.sym} 860 1800 0 0 {name=l228 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 1800 0 0 {name=G2dp l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 1830 0 0 {name=l229 lab=bd}
C {lab_pin.sym} 1140 1800 0 0 {name=l230 lab=ad}
C {lab_pin.sym} 1180 1770 0 0 {name=l231 lab=vdd}
C {lab_pin.sym} 1180 1800 0 0 {name=l232 lab=vdd}
T {dn inverter; 6 and 3 um set the dn charge equal to the up charge on the extracted detector} 1200 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 1800 0 0 {name=G2dn l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 1770 0 0 {name=l233 lab=bd}
C {lab_pin.sym} 1460 1800 0 0 {name=l234 lab=ad}
C {lab_pin.sym} 1500 1830 0 0 {name=l235 lab=vss}
C {lab_pin.sym} 1500 1800 0 0 {name=l236 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1800 0 0 {name=PO l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1830 0 0 {name=l237 lab=vcp}
C {lab_pin.sym} 1780 1800 0 0 {name=l238 lab=au}
C {lab_pin.sym} 1820 1770 0 0 {name=l239 lab=su}
C {lab_pin.sym} 1820 1800 0 0 {name=l240 lab=vdd}
T {up output switch, on while au is low; 16 um keeps its drop at code 15 clear of the source's headroom at vcp 0.85 V} 1840 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2000 0 0 {name=PD l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2030 0 0 {name=l241 lab=dump}
C {lab_pin.sym} 180 2000 0 0 {name=l242 lab=bu}
C {lab_pin.sym} 220 1970 0 0 {name=l243 lab=su}
C {lab_pin.sym} 220 2000 0 0 {name=l244 lab=vdd}
T {up dump switch} 240 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2000 0 0 {name=NO l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1970 0 0 {name=l245 lab=vcp}
C {lab_pin.sym} 500 2000 0 0 {name=l246 lab=bd}
C {lab_pin.sym} 540 2030 0 0 {name=l247 lab=sd}
C {lab_pin.sym} 540 2000 0 0 {name=l248 lab=vss}
T {dn output switch, on while bd is high; 8 um, since 16 um raised the extracted pair's slope near zero past the zero step row} 560 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2000 0 0 {name=ND l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1970 0 0 {name=l249 lab=dump}
C {lab_pin.sym} 820 2000 0 0 {name=l250 lab=cd}
C {lab_pin.sym} 860 2030 0 0 {name=l251 lab=sd}
C {lab_pin.sym} 860 2000 0 0 {name=l252 lab=vss}
T {dn dump switch, one stage after the output switch as on the up side} 880 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 2000 0 0 {name=AN0 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1970 0 0 {name=l253 lab=tn}
C {lab_pin.sym} 1140 2000 0 0 {name=l254 lab=iref}
C {lab_pin.sym} 1180 2030 0 0 {name=l255 lab=vss}
C {lab_pin.sym} 1180 2000 0 0 {name=l256 lab=vss}
T {nmos pair for the upper range} 1200 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 2000 0 0 {name=AN1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 1970 0 0 {name=l257 lab=xn}
C {lab_pin.sym} 1460 2000 0 0 {name=l258 lab=ain}
C {lab_pin.sym} 1500 2030 0 0 {name=l259 lab=tn}
C {lab_pin.sym} 1500 2000 0 0 {name=l260 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2000 0 0 {name=AN2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1970 0 0 {name=l261 lab=dump}
C {lab_pin.sym} 1780 2000 0 0 {name=l262 lab=dump}
C {lab_pin.sym} 1820 2030 0 0 {name=l263 lab=tn}
C {lab_pin.sym} 1820 2000 0 0 {name=l264 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2200 0 0 {name=AN3 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2230 0 0 {name=l265 lab=xn}
C {lab_pin.sym} 180 2200 0 0 {name=l266 lab=xn}
C {lab_pin.sym} 220 2170 0 0 {name=l267 lab=vdd}
C {lab_pin.sym} 220 2200 0 0 {name=l268 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2200 0 0 {name=AN4 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 2230 0 0 {name=l269 lab=dump}
C {lab_pin.sym} 500 2200 0 0 {name=l270 lab=xn}
C {lab_pin.sym} 540 2170 0 0 {name=l271 lab=vdd}
C {lab_pin.sym} 540 2200 0 0 {name=l272 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 2200 0 0 {name=AP0 l=1u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 2230 0 0 {name=l273 lab=tp}
C {lab_pin.sym} 820 2200 0 0 {name=l274 lab=pbias}
C {lab_pin.sym} 860 2170 0 0 {name=l275 lab=vdd}
C {lab_pin.sym} 860 2200 0 0 {name=l276 lab=vdd}
T {pmos pair for the lower range} 880 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 2200 0 0 {name=AP1 l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 2230 0 0 {name=l277 lab=xp}
C {lab_pin.sym} 1140 2200 0 0 {name=l278 lab=ain}
C {lab_pin.sym} 1180 2170 0 0 {name=l279 lab=tp}
C {lab_pin.sym} 1180 2200 0 0 {name=l280 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 2200 0 0 {name=AP2 l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 2230 0 0 {name=l281 lab=dump}
C {lab_pin.sym} 1460 2200 0 0 {name=l282 lab=dump}
C {lab_pin.sym} 1500 2170 0 0 {name=l283 lab=tp}
C {lab_pin.sym} 1500 2200 0 0 {name=l284 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2200 0 0 {name=AP3 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 2170 0 0 {name=l285 lab=xp}
C {lab_pin.sym} 1780 2200 0 0 {name=l286 lab=xp}
C {lab_pin.sym} 1820 2230 0 0 {name=l287 lab=vss}
C {lab_pin.sym} 1820 2200 0 0 {name=l288 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2400 0 0 {name=AP4 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2370 0 0 {name=l289 lab=dump}
C {lab_pin.sym} 180 2400 0 0 {name=l290 lab=xp}
C {lab_pin.sym} 220 2430 0 0 {name=l291 lab=vss}
C {lab_pin.sym} 220 2400 0 0 {name=l292 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 520 2400 0 0 {name=CD model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 520 2370 0 0 {name=l293 lab=dump}
C {lab_pin.sym} 520 2430 0 0 {name=l294 lab=vss}
T {2 pf on the dump node} 560 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 2400 0 0 {name=HP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 2430 0 0 {name=l295 lab=rt}
C {lab_pin.sym} 820 2400 0 0 {name=l296 lab=holdb}
C {lab_pin.sym} 860 2370 0 0 {name=l297 lab=vdd}
C {lab_pin.sym} 860 2400 0 0 {name=l298 lab=vdd}
T {divider draws 10 ua only in hold} 880 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1160 2400 0 0 {name=HR3 w=0.5u l=86.27u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1160 2370 0 0 {name=l299 lab=rt}
C {lab_pin.sym} 1160 2430 0 0 {name=l300 lab=t75}
T {45 kohm} 1200 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1480 2400 0 0 {name=HR2 w=0.5u l=33.38u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1480 2370 0 0 {name=l301 lab=t75}
C {lab_pin.sym} 1480 2430 0 0 {name=l302 lab=t575}
T {17.5 kohm} 1520 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 2400 0 0 {name=HR1 w=0.5u l=33.38u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 2370 0 0 {name=l303 lab=t575}
C {lab_pin.sym} 1800 2430 0 0 {name=l304 lab=t40}
T {17.5 kohm} 1840 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 2600 0 0 {name=HR0 w=0.5u l=76.65u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 2570 0 0 {name=l305 lab=t40}
C {lab_pin.sym} 200 2630 0 0 {name=l306 lab=vss}
T {40 kohm} 240 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2600 0 0 {name=MS0p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 2630 0 0 {name=l307 lab=hsel0b}
C {lab_pin.sym} 500 2600 0 0 {name=l308 lab=hsel0}
C {lab_pin.sym} 540 2570 0 0 {name=l309 lab=vdd}
C {lab_pin.sym} 540 2600 0 0 {name=l310 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2600 0 0 {name=MS0n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 2570 0 0 {name=l311 lab=hsel0b}
C {lab_pin.sym} 820 2600 0 0 {name=l312 lab=hsel0}
C {lab_pin.sym} 860 2630 0 0 {name=l313 lab=vss}
C {lab_pin.sym} 860 2600 0 0 {name=l314 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 2600 0 0 {name=MS1p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 2630 0 0 {name=l315 lab=hsel1b}
C {lab_pin.sym} 1140 2600 0 0 {name=l316 lab=hsel1}
C {lab_pin.sym} 1180 2570 0 0 {name=l317 lab=vdd}
C {lab_pin.sym} 1180 2600 0 0 {name=l318 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 2600 0 0 {name=MS1n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 2570 0 0 {name=l319 lab=hsel1b}
C {lab_pin.sym} 1460 2600 0 0 {name=l320 lab=hsel1}
C {lab_pin.sym} 1500 2630 0 0 {name=l321 lab=vss}
C {lab_pin.sym} 1500 2600 0 0 {name=l322 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2600 0 0 {name=MNa l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 2630 0 0 {name=l323 lab=xm}
C {lab_pin.sym} 1780 2600 0 0 {name=l324 lab=hsel1}
C {lab_pin.sym} 1820 2570 0 0 {name=l325 lab=vdd}
C {lab_pin.sym} 1820 2600 0 0 {name=l326 lab=vdd}
T {mid level when hsel is 00, 11 not used} 1840 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2800 0 0 {name=MNb l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2830 0 0 {name=l327 lab=smid}
C {lab_pin.sym} 180 2800 0 0 {name=l328 lab=hsel0}
C {lab_pin.sym} 220 2770 0 0 {name=l329 lab=xm}
C {lab_pin.sym} 220 2800 0 0 {name=l330 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2800 0 0 {name=MNc l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2770 0 0 {name=l331 lab=smid}
C {lab_pin.sym} 500 2800 0 0 {name=l332 lab=hsel1}
C {lab_pin.sym} 540 2830 0 0 {name=l333 lab=vss}
C {lab_pin.sym} 540 2800 0 0 {name=l334 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2800 0 0 {name=MNd l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 2770 0 0 {name=l335 lab=smid}
C {lab_pin.sym} 820 2800 0 0 {name=l336 lab=hsel0}
C {lab_pin.sym} 860 2830 0 0 {name=l337 lab=vss}
C {lab_pin.sym} 860 2800 0 0 {name=l338 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 2800 0 0 {name=MNep l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 2830 0 0 {name=l339 lab=smidb}
C {lab_pin.sym} 1140 2800 0 0 {name=l340 lab=smid}
C {lab_pin.sym} 1180 2770 0 0 {name=l341 lab=vdd}
C {lab_pin.sym} 1180 2800 0 0 {name=l342 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 2800 0 0 {name=MNen l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 2770 0 0 {name=l343 lab=smidb}
C {lab_pin.sym} 1460 2800 0 0 {name=l344 lab=smid}
C {lab_pin.sym} 1500 2830 0 0 {name=l345 lab=vss}
C {lab_pin.sym} 1500 2800 0 0 {name=l346 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2800 0 0 {name=TSt40n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 2770 0 0 {name=l347 lab=t40}
C {lab_pin.sym} 1780 2800 0 0 {name=l348 lab=hsel0}
C {lab_pin.sym} 1820 2830 0 0 {name=l349 lab=tsel}
C {lab_pin.sym} 1820 2800 0 0 {name=l350 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 3000 0 0 {name=TSt40p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 3030 0 0 {name=l351 lab=t40}
C {lab_pin.sym} 180 3000 0 0 {name=l352 lab=hsel0b}
C {lab_pin.sym} 220 2970 0 0 {name=l353 lab=tsel}
C {lab_pin.sym} 220 3000 0 0 {name=l354 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 3000 0 0 {name=TSt575n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2970 0 0 {name=l355 lab=t575}
C {lab_pin.sym} 500 3000 0 0 {name=l356 lab=smid}
C {lab_pin.sym} 540 3030 0 0 {name=l357 lab=tsel}
C {lab_pin.sym} 540 3000 0 0 {name=l358 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 3000 0 0 {name=TSt575p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 3030 0 0 {name=l359 lab=t575}
C {lab_pin.sym} 820 3000 0 0 {name=l360 lab=smidb}
C {lab_pin.sym} 860 2970 0 0 {name=l361 lab=tsel}
C {lab_pin.sym} 860 3000 0 0 {name=l362 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 3000 0 0 {name=TSt75n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 2970 0 0 {name=l363 lab=t75}
C {lab_pin.sym} 1140 3000 0 0 {name=l364 lab=hsel1}
C {lab_pin.sym} 1180 3030 0 0 {name=l365 lab=tsel}
C {lab_pin.sym} 1180 3000 0 0 {name=l366 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 3000 0 0 {name=TSt75p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 3030 0 0 {name=l367 lab=t75}
C {lab_pin.sym} 1460 3000 0 0 {name=l368 lab=hsel1b}
C {lab_pin.sym} 1500 2970 0 0 {name=l369 lab=tsel}
C {lab_pin.sym} 1500 3000 0 0 {name=l370 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 3000 0 0 {name=THn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 2970 0 0 {name=l371 lab=tsel}
C {lab_pin.sym} 1780 3000 0 0 {name=l372 lab=hold}
C {lab_pin.sym} 1820 3030 0 0 {name=l373 lab=ain}
C {lab_pin.sym} 1820 3000 0 0 {name=l374 lab=vss}
T {amplifier follows the tap in hold} 1840 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 3200 0 0 {name=THp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 3230 0 0 {name=l375 lab=tsel}
C {lab_pin.sym} 180 3200 0 0 {name=l376 lab=holdb}
C {lab_pin.sym} 220 3170 0 0 {name=l377 lab=ain}
C {lab_pin.sym} 220 3200 0 0 {name=l378 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 3200 0 0 {name=TLn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 3170 0 0 {name=l379 lab=vcp}
C {lab_pin.sym} 500 3200 0 0 {name=l380 lab=holdb}
C {lab_pin.sym} 540 3230 0 0 {name=l381 lab=ain}
C {lab_pin.sym} 540 3200 0 0 {name=l382 lab=vss}
T {and vcp in lock, no dc load} 560 3140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 3200 0 0 {name=TLp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 3230 0 0 {name=l383 lab=vcp}
C {lab_pin.sym} 820 3200 0 0 {name=l384 lab=hold}
C {lab_pin.sym} 860 3170 0 0 {name=l385 lab=ain}
C {lab_pin.sym} 860 3200 0 0 {name=l386 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 3200 0 0 {name=TOn l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 3170 0 0 {name=l387 lab=dump}
C {lab_pin.sym} 1140 3200 0 0 {name=l388 lab=hold}
C {lab_pin.sym} 1180 3230 0 0 {name=l389 lab=vcp}
C {lab_pin.sym} 1180 3200 0 0 {name=l390 lab=vss}
T {amplifier drives vcp in hold} 1200 3140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 3200 0 0 {name=TOp l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 3230 0 0 {name=l391 lab=dump}
C {lab_pin.sym} 1460 3200 0 0 {name=l392 lab=holdb}
C {lab_pin.sym} 1500 3170 0 0 {name=l393 lab=vcp}
C {lab_pin.sym} 1500 3200 0 0 {name=l394 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 3400 0 0 {name=G3dp l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 3430 0 0 {name=l395 lab=cd}
C {lab_pin.sym} 180 3400 0 0 {name=l396 lab=bd}
C {lab_pin.sym} 220 3370 0 0 {name=l397 lab=vdd}
C {lab_pin.sym} 220 3400 0 0 {name=l398 lab=vdd}
T {delayed dump gate: the dn switch makes before it breaks, so sd's droop goes to dump, not vcp} 240 3340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 3400 0 0 {name=G3dn l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 3370 0 0 {name=l399 lab=cd}
C {lab_pin.sym} 500 3400 0 0 {name=l400 lab=bd}
C {lab_pin.sym} 540 3430 0 0 {name=l401 lab=vss}
C {lab_pin.sym} 540 3400 0 0 {name=l402 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 1600 0 0 {name=G1ue l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 1570 0 0 {name=l1001 lab=xu}
C {lab_pin.sym} 3980 1600 0 0 {name=l1002 lab=up}
C {lab_pin.sym} 4020 1630 0 0 {name=l1003 lab=yu2}
C {lab_pin.sym} 4020 1600 0 0 {name=l1004 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4320 1600 0 0 {name=G1uf l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4340 1570 0 0 {name=l1005 lab=yu2}
C {lab_pin.sym} 4300 1600 0 0 {name=l1006 lab=holdb}
C {lab_pin.sym} 4340 1630 0 0 {name=l1007 lab=vss}
C {lab_pin.sym} 4340 1600 0 0 {name=l1008 lab=vss}
T {the nand n stacks drawn as two 3 um stacks side by side} 4040 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 2000 0 0 {name=G1de l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 1970 0 0 {name=l2000 lab=ad}
C {lab_pin.sym} 3980 2000 0 0 {name=l2001 lab=dn}
C {lab_pin.sym} 4020 2030 0 0 {name=l2002 lab=yd2}
C {lab_pin.sym} 4020 2000 0 0 {name=l2003 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4320 2000 0 0 {name=G1df l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4340 1970 0 0 {name=l2004 lab=yd2}
C {lab_pin.sym} 4300 2000 0 0 {name=l2005 lab=holdb}
C {lab_pin.sym} 4340 2030 0 0 {name=l2006 lab=vss}
C {lab_pin.sym} 4340 2000 0 0 {name=l2007 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4640 2000 0 0 {name=G3up l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4660 2030 0 0 {name=l2008 lab=au}
C {lab_pin.sym} 4620 2000 0 0 {name=l2009 lab=wu}
C {lab_pin.sym} 4660 1970 0 0 {name=l2010 lab=vdd}
C {lab_pin.sym} 4660 2000 0 0 {name=l2011 lab=vdd}
T {up output switch driver; the dump switch's driver follows it, so the up side makes before it breaks as the dn side does} 4680 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4960 2000 0 0 {name=G3un l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4980 1970 0 0 {name=l2012 lab=au}
C {lab_pin.sym} 4940 2000 0 0 {name=l2013 lab=wu}
C {lab_pin.sym} 4980 2030 0 0 {name=l2014 lab=vss}
C {lab_pin.sym} 4980 2000 0 0 {name=l2015 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5280 2000 0 0 {name=RP l=1u w=15u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5300 2030 0 0 {name=l2016 lab=rs}
C {lab_pin.sym} 5260 2000 0 0 {name=l2017 lab=pset}
C {lab_pin.sym} 5300 1970 0 0 {name=l2018 lab=vdd}
C {lab_pin.sym} 5300 2000 0 0 {name=l2019 lab=vdd}
T {replica of two units, an up and a dn always on: the amplifier holds rx at vcp by pset, so up equals dn at every vcp. chosen over a cascode, which leaves the sink no headroom at vcp 0.30 V nor the source at 0.85 V with vdd 1.14 V} 5320 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 2000 0 0 {name=RPS l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 2030 0 0 {name=l2020 lab=rx}
C {lab_pin.sym} 5580 2000 0 0 {name=l2021 lab=vss}
C {lab_pin.sym} 5620 1970 0 0 {name=l2022 lab=rs}
C {lab_pin.sym} 5620 2000 0 0 {name=l2023 lab=vdd}
T {up switch at code 8's current a micron} 5640 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 2200 0 0 {name=RNS l=0.13u w=1.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 2170 0 0 {name=l2024 lab=rx}
C {lab_pin.sym} 3980 2200 0 0 {name=l2025 lab=vdd}
C {lab_pin.sym} 4020 2230 0 0 {name=l2026 lab=rd}
C {lab_pin.sym} 4020 2200 0 0 {name=l2027 lab=vss}
T {dn switch 1.3 um, matched to the array's switch drop near code 5, which centres the error over codes 0 to 15} 4040 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4320 2200 0 0 {name=RN l=1u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4340 2170 0 0 {name=l2028 lab=rd}
C {lab_pin.sym} 4300 2200 0 0 {name=l2029 lab=iref}
C {lab_pin.sym} 4340 2230 0 0 {name=l2030 lab=vss}
C {lab_pin.sym} 4340 2200 0 0 {name=l2031 lab=vss}
T {two sink units, 5 um fingers as in the array} 4360 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4640 2200 0 0 {name=LN0 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4660 2170 0 0 {name=l2032 lab=ltn}
C {lab_pin.sym} 4620 2200 0 0 {name=l2033 lab=iref}
C {lab_pin.sym} 4660 2230 0 0 {name=l2034 lab=vss}
C {lab_pin.sym} 4660 2200 0 0 {name=l2035 lab=vss}
T {loop amplifier, nmos pair for the upper range} 4680 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4960 2200 0 0 {name=LN1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4980 2170 0 0 {name=l2036 lab=lxn}
C {lab_pin.sym} 4940 2200 0 0 {name=l2037 lab=rx}
C {lab_pin.sym} 4980 2230 0 0 {name=l2038 lab=ltn}
C {lab_pin.sym} 4980 2200 0 0 {name=l2039 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5280 2200 0 0 {name=LN2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5300 2170 0 0 {name=l2040 lab=pset}
C {lab_pin.sym} 5260 2200 0 0 {name=l2041 lab=vcp}
C {lab_pin.sym} 5300 2230 0 0 {name=l2042 lab=ltn}
C {lab_pin.sym} 5300 2200 0 0 {name=l2043 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 2200 0 0 {name=LN3 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 2230 0 0 {name=l2044 lab=lxn}
C {lab_pin.sym} 5580 2200 0 0 {name=l2045 lab=lxn}
C {lab_pin.sym} 5620 2170 0 0 {name=l2046 lab=vdd}
C {lab_pin.sym} 5620 2200 0 0 {name=l2047 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 2400 0 0 {name=LN4 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 2430 0 0 {name=l2048 lab=pset}
C {lab_pin.sym} 3980 2400 0 0 {name=l2049 lab=lxn}
C {lab_pin.sym} 4020 2370 0 0 {name=l2050 lab=vdd}
C {lab_pin.sym} 4020 2400 0 0 {name=l2051 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4320 2400 0 0 {name=LP0 l=1u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4340 2430 0 0 {name=l2052 lab=ltp}
C {lab_pin.sym} 4300 2400 0 0 {name=l2053 lab=pbias}
C {lab_pin.sym} 4340 2370 0 0 {name=l2054 lab=vdd}
C {lab_pin.sym} 4340 2400 0 0 {name=l2055 lab=vdd}
T {pmos pair for the lower range} 4360 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4640 2400 0 0 {name=LP1 l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4660 2430 0 0 {name=l2056 lab=lxp}
C {lab_pin.sym} 4620 2400 0 0 {name=l2057 lab=rx}
C {lab_pin.sym} 4660 2370 0 0 {name=l2058 lab=ltp}
C {lab_pin.sym} 4660 2400 0 0 {name=l2059 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4960 2400 0 0 {name=LP2 l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4980 2430 0 0 {name=l2060 lab=pset}
C {lab_pin.sym} 4940 2400 0 0 {name=l2061 lab=vcp}
C {lab_pin.sym} 4980 2370 0 0 {name=l2062 lab=ltp}
C {lab_pin.sym} 4980 2400 0 0 {name=l2063 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 5280 2400 0 0 {name=LP3 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5300 2370 0 0 {name=l2064 lab=lxp}
C {lab_pin.sym} 5260 2400 0 0 {name=l2065 lab=lxp}
C {lab_pin.sym} 5300 2430 0 0 {name=l2066 lab=vss}
C {lab_pin.sym} 5300 2400 0 0 {name=l2067 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 2400 0 0 {name=LP4 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5620 2370 0 0 {name=l2068 lab=pset}
C {lab_pin.sym} 5580 2400 0 0 {name=l2069 lab=lxp}
C {lab_pin.sym} 5620 2430 0 0 {name=l2070 lab=vss}
C {lab_pin.sym} 5620 2400 0 0 {name=l2071 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 4000 2800 0 0 {name=CC model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 4000 2770 0 0 {name=l2072 lab=rx}
C {lab_pin.sym} 4000 2830 0 0 {name=l2073 lab=pset}
T {0.6 pf across the replica source splits the poles of pset and rx; without it the loop rings. bottom plate on pset, the node that carries the larger capacitance} 4040 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 3200 0 0 {name=G4up l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 3230 0 0 {name=l2100 lab=bu}
C {lab_pin.sym} 3980 3200 0 0 {name=l2101 lab=au}
C {lab_pin.sym} 4020 3170 0 0 {name=l2102 lab=vdd}
C {lab_pin.sym} 4020 3200 0 0 {name=l2103 lab=vdd}
T {up dump switch driver} 4040 3140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4320 3200 0 0 {name=G4un l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4340 3170 0 0 {name=l2104 lab=bu}
C {lab_pin.sym} 4300 3200 0 0 {name=l2105 lab=au}
C {lab_pin.sym} 4340 3230 0 0 {name=l2106 lab=vss}
C {lab_pin.sym} 4340 3200 0 0 {name=l2107 lab=vss}
