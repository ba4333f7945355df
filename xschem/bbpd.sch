v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -400 0 0 {name=p1 lab=up}
C {ipin.sym} -200 -360 0 0 {name=p2 lab=rst}
C {opin.sym} -200 -320 0 0 {name=p3 lab=sign}
C {iopin.sym} -200 -280 0 0 {name=p4 lab=vdd}
C {iopin.sym} -200 -240 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M1p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l1 lab=r1}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=rst}
C {lab_pin.sym} 220 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=vdd}
T {about 100 ps from the reset event to the sample} 240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=M1n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l5 lab=r1}
C {lab_pin.sym} 500 0 0 0 {name=l6 lab=rst}
C {lab_pin.sym} 540 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 540 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 0 0 0 {name=M2p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 30 0 0 {name=l9 lab=r2}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=r1}
C {lab_pin.sym} 860 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 860 0 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 0 0 0 {name=M2n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -30 0 0 {name=l13 lab=r2}
C {lab_pin.sym} 1140 0 0 0 {name=l14 lab=r1}
C {lab_pin.sym} 1180 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1180 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 0 0 0 {name=M3p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 30 0 0 {name=l17 lab=r3}
C {lab_pin.sym} 1460 0 0 0 {name=l18 lab=r2}
C {lab_pin.sym} 1500 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1500 0 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=M3n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l21 lab=r3}
C {lab_pin.sym} 1780 0 0 0 {name=l22 lab=r2}
C {lab_pin.sym} 1820 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1820 0 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=M4p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 230 0 0 {name=l25 lab=rd1}
C {lab_pin.sym} 180 200 0 0 {name=l26 lab=r3}
C {lab_pin.sym} 220 170 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 220 200 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 200 0 0 {name=M4n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 170 0 0 {name=l29 lab=rd1}
C {lab_pin.sym} 500 200 0 0 {name=l30 lab=r3}
C {lab_pin.sym} 540 230 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 540 200 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 200 0 0 {name=M5p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 230 0 0 {name=l33 lab=r5}
C {lab_pin.sym} 820 200 0 0 {name=l34 lab=rd1}
C {lab_pin.sym} 860 170 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 860 200 0 0 {name=l36 lab=vdd}
T {clear after the sample} 880 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 200 0 0 {name=M5n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 170 0 0 {name=l37 lab=r5}
C {lab_pin.sym} 1140 200 0 0 {name=l38 lab=rd1}
C {lab_pin.sym} 1180 230 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1180 200 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 200 0 0 {name=M6p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 230 0 0 {name=l41 lab=rd2}
C {lab_pin.sym} 1460 200 0 0 {name=l42 lab=r5}
C {lab_pin.sym} 1500 170 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1500 200 0 0 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=M6n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 170 0 0 {name=l45 lab=rd2}
C {lab_pin.sym} 1780 200 0 0 {name=l46 lab=r5}
C {lab_pin.sym} 1820 230 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1820 200 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=N7 l=0.13u w=1.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l49 lab=qb}
C {lab_pin.sym} 180 400 0 0 {name=l50 lab=up}
C {lab_pin.sym} 220 430 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 220 400 0 0 {name=l52 lab=vss}
T {catches the winning up pulse, ratioed against m9 so that a tie does not set it} 240 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 400 0 0 {name=N8 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 370 0 0 {name=l53 lab=q}
C {lab_pin.sym} 500 400 0 0 {name=l54 lab=rd2}
C {lab_pin.sym} 540 430 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 540 400 0 0 {name=l56 lab=vss}
T {clears the catch each cycle} 560 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 400 0 0 {name=M9p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 430 0 0 {name=l57 lab=qb}
C {lab_pin.sym} 820 400 0 0 {name=l58 lab=q}
C {lab_pin.sym} 860 370 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 860 400 0 0 {name=l60 lab=vdd}
T {weak side, flipped by n7} 880 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 400 0 0 {name=M9n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 370 0 0 {name=l61 lab=qb}
C {lab_pin.sym} 1140 400 0 0 {name=l62 lab=q}
C {lab_pin.sym} 1180 430 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1180 400 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 400 0 0 {name=M10p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 430 0 0 {name=l65 lab=q}
C {lab_pin.sym} 1460 400 0 0 {name=l66 lab=qb}
C {lab_pin.sym} 1500 370 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 1500 400 0 0 {name=l68 lab=vdd}
T {catch latch} 1520 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 400 0 0 {name=M10n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 370 0 0 {name=l69 lab=q}
C {lab_pin.sym} 1780 400 0 0 {name=l70 lab=qb}
C {lab_pin.sym} 1820 430 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1820 400 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=M11p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 630 0 0 {name=l73 lab=ck}
C {lab_pin.sym} 180 600 0 0 {name=l74 lab=rd1}
C {lab_pin.sym} 220 570 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 220 600 0 0 {name=l76 lab=vdd}
T {sample on rd1 rising} 240 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 600 0 0 {name=M11n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 570 0 0 {name=l77 lab=ck}
C {lab_pin.sym} 500 600 0 0 {name=l78 lab=rd1}
C {lab_pin.sym} 540 630 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 540 600 0 0 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 600 0 0 {name=M12p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 630 0 0 {name=l81 lab=ckd}
C {lab_pin.sym} 820 600 0 0 {name=l82 lab=ck}
C {lab_pin.sym} 860 570 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 860 600 0 0 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 600 0 0 {name=M12n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 570 0 0 {name=l85 lab=ckd}
C {lab_pin.sym} 1140 600 0 0 {name=l86 lab=ck}
C {lab_pin.sym} 1180 630 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1180 600 0 0 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 600 0 0 {name=T1n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 570 0 0 {name=l89 lab=q}
C {lab_pin.sym} 1460 600 0 0 {name=l90 lab=ck}
C {lab_pin.sym} 1500 630 0 0 {name=l91 lab=m}
C {lab_pin.sym} 1500 600 0 0 {name=l92 lab=vss}
T {master, open while rd1 is low} 1520 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 600 0 0 {name=T1p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 630 0 0 {name=l93 lab=q}
C {lab_pin.sym} 1780 600 0 0 {name=l94 lab=ckd}
C {lab_pin.sym} 1820 570 0 0 {name=l95 lab=m}
C {lab_pin.sym} 1820 600 0 0 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 800 0 0 {name=M13p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 830 0 0 {name=l97 lab=mb}
C {lab_pin.sym} 180 800 0 0 {name=l98 lab=m}
C {lab_pin.sym} 220 770 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 220 800 0 0 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 800 0 0 {name=M13n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 770 0 0 {name=l101 lab=mb}
C {lab_pin.sym} 500 800 0 0 {name=l102 lab=m}
C {lab_pin.sym} 540 830 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 540 800 0 0 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 800 0 0 {name=M14p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 830 0 0 {name=l105 lab=mf}
C {lab_pin.sym} 820 800 0 0 {name=l106 lab=mb}
C {lab_pin.sym} 860 770 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 860 800 0 0 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 800 0 0 {name=M14n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 770 0 0 {name=l109 lab=mf}
C {lab_pin.sym} 1140 800 0 0 {name=l110 lab=mb}
C {lab_pin.sym} 1180 830 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 1180 800 0 0 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 800 0 0 {name=T2n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 770 0 0 {name=l113 lab=mf}
C {lab_pin.sym} 1460 800 0 0 {name=l114 lab=ckd}
C {lab_pin.sym} 1500 830 0 0 {name=l115 lab=m}
C {lab_pin.sym} 1500 800 0 0 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 800 0 0 {name=T2p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 830 0 0 {name=l117 lab=mf}
C {lab_pin.sym} 1780 800 0 0 {name=l118 lab=ck}
C {lab_pin.sym} 1820 770 0 0 {name=l119 lab=m}
C {lab_pin.sym} 1820 800 0 0 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1000 0 0 {name=T3n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 970 0 0 {name=l121 lab=mb}
C {lab_pin.sym} 180 1000 0 0 {name=l122 lab=ckd}
C {lab_pin.sym} 220 1030 0 0 {name=l123 lab=sl}
C {lab_pin.sym} 220 1000 0 0 {name=l124 lab=vss}
T {slave} 240 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1000 0 0 {name=T3p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1030 0 0 {name=l125 lab=mb}
C {lab_pin.sym} 500 1000 0 0 {name=l126 lab=ck}
C {lab_pin.sym} 540 970 0 0 {name=l127 lab=sl}
C {lab_pin.sym} 540 1000 0 0 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1000 0 0 {name=M15p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1030 0 0 {name=l129 lab=sign}
C {lab_pin.sym} 820 1000 0 0 {name=l130 lab=sl}
C {lab_pin.sym} 860 970 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 860 1000 0 0 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 1000 0 0 {name=M15n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 970 0 0 {name=l133 lab=sign}
C {lab_pin.sym} 1140 1000 0 0 {name=l134 lab=sl}
C {lab_pin.sym} 1180 1030 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 1180 1000 0 0 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 1000 0 0 {name=M16p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 1030 0 0 {name=l137 lab=sf}
C {lab_pin.sym} 1460 1000 0 0 {name=l138 lab=sign}
C {lab_pin.sym} 1500 970 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} 1500 1000 0 0 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1000 0 0 {name=M16n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 970 0 0 {name=l141 lab=sf}
C {lab_pin.sym} 1780 1000 0 0 {name=l142 lab=sign}
C {lab_pin.sym} 1820 1030 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 1820 1000 0 0 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1200 0 0 {name=T4n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1170 0 0 {name=l145 lab=sf}
C {lab_pin.sym} 180 1200 0 0 {name=l146 lab=ck}
C {lab_pin.sym} 220 1230 0 0 {name=l147 lab=sl}
C {lab_pin.sym} 220 1200 0 0 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1200 0 0 {name=T4p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1230 0 0 {name=l149 lab=sf}
C {lab_pin.sym} 500 1200 0 0 {name=l150 lab=ckd}
C {lab_pin.sym} 540 1170 0 0 {name=l151 lab=sl}
C {lab_pin.sym} 540 1200 0 0 {name=l152 lab=vdd}
