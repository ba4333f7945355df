v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -360 0 0 {name=p1 lab=in}
C {ipin.sym} -200 -320 0 0 {name=p2 lab=en}
C {opin.sym} -200 -280 0 0 {name=p3 lab=out}
C {iopin.sym} -200 -240 0 0 {name=p4 lab=vdd}
C {iopin.sym} -200 -200 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -400 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -370 0 0 {name=l1 lab=g}
C {lab_pin.sym} 180 -400 0 0 {name=l2 lab=in}
C {lab_pin.sym} 220 -430 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 220 -400 0 0 {name=l4 lab=vdd}
T {en low stops the count clock} 230 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -400 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -370 0 0 {name=l5 lab=g}
C {lab_pin.sym} 380 -400 0 0 {name=l6 lab=en}
C {lab_pin.sym} 420 -430 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 420 -400 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -400 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -430 0 0 {name=l9 lab=g}
C {lab_pin.sym} 580 -400 0 0 {name=l10 lab=in}
C {lab_pin.sym} 620 -370 0 0 {name=l11 lab=gs}
C {lab_pin.sym} 620 -400 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -400 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -430 0 0 {name=l13 lab=gs}
C {lab_pin.sym} 780 -400 0 0 {name=l14 lab=en}
C {lab_pin.sym} 820 -370 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 820 -400 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -400 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -370 0 0 {name=l17 lab=a0u}
C {lab_pin.sym} 980 -400 0 0 {name=l18 lab=g}
C {lab_pin.sym} 1020 -430 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1020 -400 0 0 {name=l20 lab=vdd}
T {divide by 2} 1030 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -400 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -370 0 0 {name=l21 lab=a0a}
C {lab_pin.sym} 1180 -400 0 0 {name=l22 lab=q0b}
C {lab_pin.sym} 1220 -430 0 0 {name=l23 lab=a0u}
C {lab_pin.sym} 1220 -400 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -400 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -430 0 0 {name=l25 lab=a0a}
C {lab_pin.sym} 1380 -400 0 0 {name=l26 lab=q0b}
C {lab_pin.sym} 1420 -370 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 1420 -400 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -400 0 0 {name=M8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -370 0 0 {name=l29 lab=a0v}
C {lab_pin.sym} 1580 -400 0 0 {name=l30 lab=g}
C {lab_pin.sym} 1620 -430 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 1620 -400 0 0 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -400 0 0 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -370 0 0 {name=l33 lab=x0}
C {lab_pin.sym} 1780 -400 0 0 {name=l34 lab=a0a}
C {lab_pin.sym} 1820 -430 0 0 {name=l35 lab=a0v}
C {lab_pin.sym} 1820 -400 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -400 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -430 0 0 {name=l37 lab=x0}
C {lab_pin.sym} 1980 -400 0 0 {name=l38 lab=a0a}
C {lab_pin.sym} 2020 -370 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 2020 -400 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -400 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -370 0 0 {name=l41 lab=b0a}
C {lab_pin.sym} 2180 -400 0 0 {name=l42 lab=x0}
C {lab_pin.sym} 2220 -430 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 2220 -400 0 0 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -400 0 0 {name=M12 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -430 0 0 {name=l45 lab=b0a}
C {lab_pin.sym} 2380 -400 0 0 {name=l46 lab=x0}
C {lab_pin.sym} 2420 -370 0 0 {name=l47 lab=b0s0}
C {lab_pin.sym} 2420 -400 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -200 0 0 {name=M13 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -230 0 0 {name=l49 lab=b0s0}
C {lab_pin.sym} 180 -200 0 0 {name=l50 lab=g}
C {lab_pin.sym} 220 -170 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 220 -200 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -170 0 0 {name=l53 lab=q0}
C {lab_pin.sym} 380 -200 0 0 {name=l54 lab=b0a}
C {lab_pin.sym} 420 -230 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 420 -200 0 0 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -200 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 0 {name=l57 lab=q0}
C {lab_pin.sym} 580 -200 0 0 {name=l58 lab=b0a}
C {lab_pin.sym} 620 -170 0 0 {name=l59 lab=b0t}
C {lab_pin.sym} 620 -200 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -200 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -230 0 0 {name=l61 lab=b0t}
C {lab_pin.sym} 780 -200 0 0 {name=l62 lab=g}
C {lab_pin.sym} 820 -170 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 820 -200 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -200 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -170 0 0 {name=l65 lab=q0b}
C {lab_pin.sym} 980 -200 0 0 {name=l66 lab=q0}
C {lab_pin.sym} 1020 -230 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 1020 -200 0 0 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -200 0 0 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 0 {name=l69 lab=q0b}
C {lab_pin.sym} 1180 -200 0 0 {name=l70 lab=q0}
C {lab_pin.sym} 1220 -170 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1220 -200 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -200 0 0 {name=M19 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -170 0 0 {name=l73 lab=a1u}
C {lab_pin.sym} 1380 -200 0 0 {name=l74 lab=q0b}
C {lab_pin.sym} 1420 -230 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 1420 -200 0 0 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -200 0 0 {name=M20 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -170 0 0 {name=l77 lab=a1a}
C {lab_pin.sym} 1580 -200 0 0 {name=l78 lab=q1b}
C {lab_pin.sym} 1620 -230 0 0 {name=l79 lab=a1u}
C {lab_pin.sym} 1620 -200 0 0 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -200 0 0 {name=M21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -230 0 0 {name=l81 lab=a1a}
C {lab_pin.sym} 1780 -200 0 0 {name=l82 lab=q1b}
C {lab_pin.sym} 1820 -170 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 1820 -200 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -200 0 0 {name=M22 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -170 0 0 {name=l85 lab=a1v}
C {lab_pin.sym} 1980 -200 0 0 {name=l86 lab=q0b}
C {lab_pin.sym} 2020 -230 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 2020 -200 0 0 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -200 0 0 {name=M23 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -170 0 0 {name=l89 lab=x1}
C {lab_pin.sym} 2180 -200 0 0 {name=l90 lab=a1a}
C {lab_pin.sym} 2220 -230 0 0 {name=l91 lab=a1v}
C {lab_pin.sym} 2220 -200 0 0 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -200 0 0 {name=M24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -230 0 0 {name=l93 lab=x1}
C {lab_pin.sym} 2380 -200 0 0 {name=l94 lab=a1a}
C {lab_pin.sym} 2420 -170 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 2420 -200 0 0 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M25 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l97 lab=b1a}
C {lab_pin.sym} 180 0 0 0 {name=l98 lab=x1}
C {lab_pin.sym} 220 -30 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 220 0 0 0 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M26 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l101 lab=b1a}
C {lab_pin.sym} 380 0 0 0 {name=l102 lab=x1}
C {lab_pin.sym} 420 30 0 0 {name=l103 lab=b1s0}
C {lab_pin.sym} 420 0 0 0 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M27 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l105 lab=b1s0}
C {lab_pin.sym} 580 0 0 0 {name=l106 lab=q0b}
C {lab_pin.sym} 620 30 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M28 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 0 {name=l109 lab=q1}
C {lab_pin.sym} 780 0 0 0 {name=l110 lab=b1a}
C {lab_pin.sym} 820 -30 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 820 0 0 0 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=M29 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l113 lab=q1}
C {lab_pin.sym} 980 0 0 0 {name=l114 lab=b1a}
C {lab_pin.sym} 1020 30 0 0 {name=l115 lab=b1t}
C {lab_pin.sym} 1020 0 0 0 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M30 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l117 lab=b1t}
C {lab_pin.sym} 1180 0 0 0 {name=l118 lab=q0b}
C {lab_pin.sym} 1220 30 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=M31 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 30 0 0 {name=l121 lab=q1b}
C {lab_pin.sym} 1380 0 0 0 {name=l122 lab=q1}
C {lab_pin.sym} 1420 -30 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 1420 0 0 0 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M32 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l125 lab=q1b}
C {lab_pin.sym} 1580 0 0 0 {name=l126 lab=q1}
C {lab_pin.sym} 1620 30 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 1620 0 0 0 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=M33 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 30 0 0 {name=l129 lab=a2u}
C {lab_pin.sym} 1780 0 0 0 {name=l130 lab=q1b}
C {lab_pin.sym} 1820 -30 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 1820 0 0 0 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=M34 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 30 0 0 {name=l133 lab=a2a}
C {lab_pin.sym} 1980 0 0 0 {name=l134 lab=q2b}
C {lab_pin.sym} 2020 -30 0 0 {name=l135 lab=a2u}
C {lab_pin.sym} 2020 0 0 0 {name=l136 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 0 0 0 {name=M35 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 0 {name=l137 lab=a2a}
C {lab_pin.sym} 2180 0 0 0 {name=l138 lab=q2b}
C {lab_pin.sym} 2220 30 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 2220 0 0 0 {name=l140 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=M36 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 30 0 0 {name=l141 lab=a2v}
C {lab_pin.sym} 2380 0 0 0 {name=l142 lab=q1b}
C {lab_pin.sym} 2420 -30 0 0 {name=l143 lab=vdd}
C {lab_pin.sym} 2420 0 0 0 {name=l144 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=M37 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 230 0 0 {name=l145 lab=x2}
C {lab_pin.sym} 180 200 0 0 {name=l146 lab=a2a}
C {lab_pin.sym} 220 170 0 0 {name=l147 lab=a2v}
C {lab_pin.sym} 220 200 0 0 {name=l148 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=M38 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l149 lab=x2}
C {lab_pin.sym} 380 200 0 0 {name=l150 lab=a2a}
C {lab_pin.sym} 420 230 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 420 200 0 0 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=M39 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 230 0 0 {name=l153 lab=b2a}
C {lab_pin.sym} 580 200 0 0 {name=l154 lab=x2}
C {lab_pin.sym} 620 170 0 0 {name=l155 lab=vdd}
C {lab_pin.sym} 620 200 0 0 {name=l156 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=M40 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l157 lab=b2a}
C {lab_pin.sym} 780 200 0 0 {name=l158 lab=x2}
C {lab_pin.sym} 820 230 0 0 {name=l159 lab=b2s0}
C {lab_pin.sym} 820 200 0 0 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=M41 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l161 lab=b2s0}
C {lab_pin.sym} 980 200 0 0 {name=l162 lab=q1b}
C {lab_pin.sym} 1020 230 0 0 {name=l163 lab=vss}
C {lab_pin.sym} 1020 200 0 0 {name=l164 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=M42 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 230 0 0 {name=l165 lab=q2}
C {lab_pin.sym} 1180 200 0 0 {name=l166 lab=b2a}
C {lab_pin.sym} 1220 170 0 0 {name=l167 lab=vdd}
C {lab_pin.sym} 1220 200 0 0 {name=l168 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=M43 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 170 0 0 {name=l169 lab=q2}
C {lab_pin.sym} 1380 200 0 0 {name=l170 lab=b2a}
C {lab_pin.sym} 1420 230 0 0 {name=l171 lab=b2t}
C {lab_pin.sym} 1420 200 0 0 {name=l172 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=M44 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 170 0 0 {name=l173 lab=b2t}
C {lab_pin.sym} 1580 200 0 0 {name=l174 lab=q1b}
C {lab_pin.sym} 1620 230 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 1620 200 0 0 {name=l176 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 200 0 0 {name=M45 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 230 0 0 {name=l177 lab=q2b}
C {lab_pin.sym} 1780 200 0 0 {name=l178 lab=q2}
C {lab_pin.sym} 1820 170 0 0 {name=l179 lab=vdd}
C {lab_pin.sym} 1820 200 0 0 {name=l180 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 200 0 0 {name=M46 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 170 0 0 {name=l181 lab=q2b}
C {lab_pin.sym} 1980 200 0 0 {name=l182 lab=q2}
C {lab_pin.sym} 2020 230 0 0 {name=l183 lab=vss}
C {lab_pin.sym} 2020 200 0 0 {name=l184 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 200 0 0 {name=M47 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 230 0 0 {name=l185 lab=o1}
C {lab_pin.sym} 2180 200 0 0 {name=l186 lab=q2b}
C {lab_pin.sym} 2220 170 0 0 {name=l187 lab=vdd}
C {lab_pin.sym} 2220 200 0 0 {name=l188 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 200 0 0 {name=M48 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 170 0 0 {name=l189 lab=o1}
C {lab_pin.sym} 2380 200 0 0 {name=l190 lab=q2b}
C {lab_pin.sym} 2420 230 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 2420 200 0 0 {name=l192 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 400 0 0 {name=M49 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 430 0 0 {name=l193 lab=out}
C {lab_pin.sym} 180 400 0 0 {name=l194 lab=o1}
C {lab_pin.sym} 220 370 0 0 {name=l195 lab=vdd}
C {lab_pin.sym} 220 400 0 0 {name=l196 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=M50 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l197 lab=out}
C {lab_pin.sym} 380 400 0 0 {name=l198 lab=o1}
C {lab_pin.sym} 420 430 0 0 {name=l199 lab=vss}
C {lab_pin.sym} 420 400 0 0 {name=l200 lab=vss}
