v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -400 0 0 {name=p1 lab=up}
C {ipin.sym} -200 -360 0 0 {name=p2 lab=dn}
C {ipin.sym} -200 -320 0 0 {name=p3 lab=rst}
C {opin.sym} -200 -280 0 0 {name=p4 lab=sign}
C {iopin.sym} -200 -240 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 -200 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=Iup l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l1 lab=upb}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=up}
C {lab_pin.sym} 220 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=vdd}
T {input inverters, equal loads on up and dn. The n device as wide as the p and the request latch's input halved make the inverter switch earlier in its edge: with 1u n and a 2u latch input the decision followed the edges' crossings near 0.8 of vdd, so up's slower edge moved it by 1.7 ps at tt} 240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=Iun l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l5 lab=upb}
C {lab_pin.sym} 500 0 0 0 {name=l6 lab=up}
C {lab_pin.sym} 540 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 540 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 0 0 0 {name=Idp l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 30 0 0 {name=l9 lab=dnb}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=dn}
C {lab_pin.sym} 860 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 860 0 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 0 0 0 {name=Idn l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -30 0 0 {name=l13 lab=dnb}
C {lab_pin.sym} 1140 0 0 0 {name=l14 lab=dn}
C {lab_pin.sym} 1180 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1180 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 0 0 0 {name=U1p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 30 0 0 {name=l17 lab=ru}
C {lab_pin.sym} 1460 0 0 0 {name=l18 lab=upb}
C {lab_pin.sym} 1500 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1500 0 0 0 {name=l20 lab=vdd}
T {request latch, set by up and cleared after the reset} 1520 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=U2p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 30 0 0 {name=l21 lab=ru}
C {lab_pin.sym} 1780 0 0 0 {name=l22 lab=uq}
C {lab_pin.sym} 1820 -30 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 1820 0 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=U1n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l25 lab=ru}
C {lab_pin.sym} 180 200 0 0 {name=l26 lab=upb}
C {lab_pin.sym} 220 230 0 0 {name=l27 lab=u1}
C {lab_pin.sym} 220 200 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 200 0 0 {name=U2n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 170 0 0 {name=l29 lab=u1}
C {lab_pin.sym} 500 200 0 0 {name=l30 lab=uq}
C {lab_pin.sym} 540 230 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 540 200 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 200 0 0 {name=U3p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 230 0 0 {name=l33 lab=uq}
C {lab_pin.sym} 820 200 0 0 {name=l34 lab=clrb}
C {lab_pin.sym} 860 170 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 860 200 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 200 0 0 {name=U4p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 230 0 0 {name=l37 lab=uq}
C {lab_pin.sym} 1140 200 0 0 {name=l38 lab=ru}
C {lab_pin.sym} 1180 170 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 1180 200 0 0 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 200 0 0 {name=U3n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 170 0 0 {name=l41 lab=uq}
C {lab_pin.sym} 1460 200 0 0 {name=l42 lab=clrb}
C {lab_pin.sym} 1500 230 0 0 {name=l43 lab=u3}
C {lab_pin.sym} 1500 200 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=U4n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 170 0 0 {name=l45 lab=u3}
C {lab_pin.sym} 1780 200 0 0 {name=l46 lab=ru}
C {lab_pin.sym} 1820 230 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1820 200 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 400 0 0 {name=V1p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 430 0 0 {name=l49 lab=rd}
C {lab_pin.sym} 180 400 0 0 {name=l50 lab=dnb}
C {lab_pin.sym} 220 370 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 220 400 0 0 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 400 0 0 {name=V2p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 430 0 0 {name=l53 lab=rd}
C {lab_pin.sym} 500 400 0 0 {name=l54 lab=vq}
C {lab_pin.sym} 540 370 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 540 400 0 0 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 400 0 0 {name=V1n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 370 0 0 {name=l57 lab=rd}
C {lab_pin.sym} 820 400 0 0 {name=l58 lab=dnb}
C {lab_pin.sym} 860 430 0 0 {name=l59 lab=v1}
C {lab_pin.sym} 860 400 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 400 0 0 {name=V2n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 370 0 0 {name=l61 lab=v1}
C {lab_pin.sym} 1140 400 0 0 {name=l62 lab=vq}
C {lab_pin.sym} 1180 430 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1180 400 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 400 0 0 {name=V3p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 430 0 0 {name=l65 lab=vq}
C {lab_pin.sym} 1460 400 0 0 {name=l66 lab=clrb}
C {lab_pin.sym} 1500 370 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 1500 400 0 0 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 400 0 0 {name=V4p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 430 0 0 {name=l69 lab=vq}
C {lab_pin.sym} 1780 400 0 0 {name=l70 lab=rd}
C {lab_pin.sym} 1820 370 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 1820 400 0 0 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=V3n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l73 lab=vq}
C {lab_pin.sym} 180 600 0 0 {name=l74 lab=clrb}
C {lab_pin.sym} 220 630 0 0 {name=l75 lab=v3}
C {lab_pin.sym} 220 600 0 0 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 600 0 0 {name=V4n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 570 0 0 {name=l77 lab=v3}
C {lab_pin.sym} 500 600 0 0 {name=l78 lab=rd}
C {lab_pin.sym} 540 630 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 540 600 0 0 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 600 0 0 {name=M1p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 630 0 0 {name=l81 lab=gub}
C {lab_pin.sym} 820 600 0 0 {name=l82 lab=ru}
C {lab_pin.sym} 860 570 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 860 600 0 0 {name=l84 lab=vdd}
T {mutex: the first request wins, and holds until the clear} 880 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 600 0 0 {name=M2p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 630 0 0 {name=l85 lab=gub}
C {lab_pin.sym} 1140 600 0 0 {name=l86 lab=gdb}
C {lab_pin.sym} 1180 570 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 1180 600 0 0 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 600 0 0 {name=M1n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 570 0 0 {name=l89 lab=gub}
C {lab_pin.sym} 1460 600 0 0 {name=l90 lab=ru}
C {lab_pin.sym} 1500 630 0 0 {name=l91 lab=m1}
C {lab_pin.sym} 1500 600 0 0 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 600 0 0 {name=M2n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 570 0 0 {name=l93 lab=m1}
C {lab_pin.sym} 1780 600 0 0 {name=l94 lab=gdb}
C {lab_pin.sym} 1820 630 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 1820 600 0 0 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 800 0 0 {name=M3p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 830 0 0 {name=l97 lab=gdb}
C {lab_pin.sym} 180 800 0 0 {name=l98 lab=rd}
C {lab_pin.sym} 220 770 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 220 800 0 0 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 800 0 0 {name=M4p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 830 0 0 {name=l101 lab=gdb}
C {lab_pin.sym} 500 800 0 0 {name=l102 lab=gub}
C {lab_pin.sym} 540 770 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 540 800 0 0 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 800 0 0 {name=M3n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 770 0 0 {name=l105 lab=gdb}
C {lab_pin.sym} 820 800 0 0 {name=l106 lab=rd}
C {lab_pin.sym} 860 830 0 0 {name=l107 lab=m3}
C {lab_pin.sym} 860 800 0 0 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 800 0 0 {name=M4n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 770 0 0 {name=l109 lab=m3}
C {lab_pin.sym} 1140 800 0 0 {name=l110 lab=gub}
C {lab_pin.sym} 1180 830 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 1180 800 0 0 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 800 0 0 {name=F1p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 830 0 0 {name=l113 lab=gu}
C {lab_pin.sym} 1460 800 0 0 {name=l114 lab=gub}
C {lab_pin.sym} 1500 770 0 0 {name=l115 lab=gdb}
C {lab_pin.sym} 1500 800 0 0 {name=l116 lab=vdd}
T {metastability filter: a grant rises once its side is a threshold below the other} 1520 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 800 0 0 {name=F1n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 770 0 0 {name=l117 lab=gu}
C {lab_pin.sym} 1780 800 0 0 {name=l118 lab=gub}
C {lab_pin.sym} 1820 830 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 1820 800 0 0 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1000 0 0 {name=F2p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1030 0 0 {name=l121 lab=gd}
C {lab_pin.sym} 180 1000 0 0 {name=l122 lab=gdb}
C {lab_pin.sym} 220 970 0 0 {name=l123 lab=gub}
C {lab_pin.sym} 220 1000 0 0 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1000 0 0 {name=F2n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 970 0 0 {name=l125 lab=gd}
C {lab_pin.sym} 500 1000 0 0 {name=l126 lab=gdb}
C {lab_pin.sym} 540 1030 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 540 1000 0 0 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1000 0 0 {name=B3p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1030 0 0 {name=l129 lab=gun}
C {lab_pin.sym} 820 1000 0 0 {name=l130 lab=gu}
C {lab_pin.sym} 860 970 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 860 1000 0 0 {name=l132 lab=vdd}
T {grant buffers, so the sign latch's state does not load the mutex} 880 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 1000 0 0 {name=B3n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 970 0 0 {name=l133 lab=gun}
C {lab_pin.sym} 1140 1000 0 0 {name=l134 lab=gu}
C {lab_pin.sym} 1180 1030 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 1180 1000 0 0 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 1000 0 0 {name=B4p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 1030 0 0 {name=l137 lab=gdn}
C {lab_pin.sym} 1460 1000 0 0 {name=l138 lab=gd}
C {lab_pin.sym} 1500 970 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} 1500 1000 0 0 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1000 0 0 {name=B4n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 970 0 0 {name=l141 lab=gdn}
C {lab_pin.sym} 1780 1000 0 0 {name=l142 lab=gd}
C {lab_pin.sym} 1820 1030 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 1820 1000 0 0 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1200 0 0 {name=S1p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1230 0 0 {name=l145 lab=q}
C {lab_pin.sym} 180 1200 0 0 {name=l146 lab=gun}
C {lab_pin.sym} 220 1170 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} 220 1200 0 0 {name=l148 lab=vdd}
T {sign latch, set by one grant and cleared by the other, held between decisions} 240 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1200 0 0 {name=S2p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1230 0 0 {name=l149 lab=q}
C {lab_pin.sym} 500 1200 0 0 {name=l150 lab=qb}
C {lab_pin.sym} 540 1170 0 0 {name=l151 lab=vdd}
C {lab_pin.sym} 540 1200 0 0 {name=l152 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1200 0 0 {name=S1n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1170 0 0 {name=l153 lab=q}
C {lab_pin.sym} 820 1200 0 0 {name=l154 lab=gun}
C {lab_pin.sym} 860 1230 0 0 {name=l155 lab=s1}
C {lab_pin.sym} 860 1200 0 0 {name=l156 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 1200 0 0 {name=S2n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1170 0 0 {name=l157 lab=s1}
C {lab_pin.sym} 1140 1200 0 0 {name=l158 lab=qb}
C {lab_pin.sym} 1180 1230 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 1180 1200 0 0 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 1200 0 0 {name=S3p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 1230 0 0 {name=l161 lab=qb}
C {lab_pin.sym} 1460 1200 0 0 {name=l162 lab=gdn}
C {lab_pin.sym} 1500 1170 0 0 {name=l163 lab=vdd}
C {lab_pin.sym} 1500 1200 0 0 {name=l164 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1200 0 0 {name=S4p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1230 0 0 {name=l165 lab=qb}
C {lab_pin.sym} 1780 1200 0 0 {name=l166 lab=q}
C {lab_pin.sym} 1820 1170 0 0 {name=l167 lab=vdd}
C {lab_pin.sym} 1820 1200 0 0 {name=l168 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1400 0 0 {name=S3n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1370 0 0 {name=l169 lab=qb}
C {lab_pin.sym} 180 1400 0 0 {name=l170 lab=gdn}
C {lab_pin.sym} 220 1430 0 0 {name=l171 lab=s3}
C {lab_pin.sym} 220 1400 0 0 {name=l172 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1400 0 0 {name=S4n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1370 0 0 {name=l173 lab=s3}
C {lab_pin.sym} 500 1400 0 0 {name=l174 lab=q}
C {lab_pin.sym} 540 1430 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 540 1400 0 0 {name=l176 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1400 0 0 {name=O1p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1430 0 0 {name=l177 lab=sign}
C {lab_pin.sym} 820 1400 0 0 {name=l178 lab=qb}
C {lab_pin.sym} 860 1370 0 0 {name=l179 lab=vdd}
C {lab_pin.sym} 860 1400 0 0 {name=l180 lab=vdd}
T {output, high when up rose first} 880 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 1400 0 0 {name=O1n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1370 0 0 {name=l181 lab=sign}
C {lab_pin.sym} 1140 1400 0 0 {name=l182 lab=qb}
C {lab_pin.sym} 1180 1430 0 0 {name=l183 lab=vss}
C {lab_pin.sym} 1180 1400 0 0 {name=l184 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 1400 0 0 {name=O2p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 1430 0 0 {name=l185 lab=ox}
C {lab_pin.sym} 1460 1400 0 0 {name=l186 lab=q}
C {lab_pin.sym} 1500 1370 0 0 {name=l187 lab=vdd}
C {lab_pin.sym} 1500 1400 0 0 {name=l188 lab=vdd}
T {matching load on q} 1520 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1400 0 0 {name=O2n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1370 0 0 {name=l189 lab=ox}
C {lab_pin.sym} 1780 1400 0 0 {name=l190 lab=q}
C {lab_pin.sym} 1820 1430 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 1820 1400 0 0 {name=l192 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1600 0 0 {name=C1p l=0.6u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1630 0 0 {name=l193 lab=c1}
C {lab_pin.sym} 180 1600 0 0 {name=l194 lab=rst}
C {lab_pin.sym} 220 1570 0 0 {name=l195 lab=vdd}
C {lab_pin.sym} 220 1600 0 0 {name=l196 lab=vdd}
T {clear after the decision: the reset event delayed by three inverters} 240 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1600 0 0 {name=C1n l=0.6u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1570 0 0 {name=l197 lab=c1}
C {lab_pin.sym} 500 1600 0 0 {name=l198 lab=rst}
C {lab_pin.sym} 540 1630 0 0 {name=l199 lab=vss}
C {lab_pin.sym} 540 1600 0 0 {name=l200 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1600 0 0 {name=C2p l=0.6u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1630 0 0 {name=l201 lab=c2}
C {lab_pin.sym} 820 1600 0 0 {name=l202 lab=c1}
C {lab_pin.sym} 860 1570 0 0 {name=l203 lab=vdd}
C {lab_pin.sym} 860 1600 0 0 {name=l204 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 1600 0 0 {name=C2n l=0.6u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1570 0 0 {name=l205 lab=c2}
C {lab_pin.sym} 1140 1600 0 0 {name=l206 lab=c1}
C {lab_pin.sym} 1180 1630 0 0 {name=l207 lab=vss}
C {lab_pin.sym} 1180 1600 0 0 {name=l208 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 1600 0 0 {name=C3p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 1630 0 0 {name=l209 lab=clrb}
C {lab_pin.sym} 1460 1600 0 0 {name=l210 lab=c2}
C {lab_pin.sym} 1500 1570 0 0 {name=l211 lab=vdd}
C {lab_pin.sym} 1500 1600 0 0 {name=l212 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1600 0 0 {name=C3n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1570 0 0 {name=l213 lab=clrb}
C {lab_pin.sym} 1780 1600 0 0 {name=l214 lab=c2}
C {lab_pin.sym} 1820 1630 0 0 {name=l215 lab=vss}
C {lab_pin.sym} 1820 1600 0 0 {name=l216 lab=vss}
