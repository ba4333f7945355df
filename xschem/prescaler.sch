v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -360 0 0 {name=p1 lab=in}
C {ipin.sym} -200 -320 0 0 {name=p2 lab=en}
C {opin.sym} -200 -280 0 0 {name=p3 lab=out}
C {opin.sym} -200 -520 0 0 {name=p6 lab=state2}
C {opin.sym} -200 -480 0 0 {name=p7 lab=state1}
C {opin.sym} -200 -440 0 0 {name=p8 lab=state0}
C {iopin.sym} -200 -240 0 0 {name=p4 lab=vdd}
C {iopin.sym} -200 -200 0 0 {name=p5 lab=vss}
T {g = not (in and en): en low stops the count clock; en at the foot, so the stack node is held while counting} 230 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -400 0 0 {name=Mga l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -370 0 0 {name=l1 lab=g}
C {lab_pin.sym} 180 -400 0 0 {name=l2 lab=in}
C {lab_pin.sym} 220 -430 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 220 -400 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -400 0 0 {name=Mgb l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -370 0 0 {name=l5 lab=g}
C {lab_pin.sym} 380 -400 0 0 {name=l6 lab=en}
C {lab_pin.sym} 420 -430 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 420 -400 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -400 0 0 {name=Mgc l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -430 0 0 {name=l9 lab=g}
C {lab_pin.sym} 580 -400 0 0 {name=l10 lab=in}
C {lab_pin.sym} 620 -370 0 0 {name=l11 lab=gs}
C {lab_pin.sym} 620 -400 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -400 0 0 {name=Mgd l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -430 0 0 {name=l13 lab=gs}
C {lab_pin.sym} 780 -400 0 0 {name=l14 lab=en}
C {lab_pin.sym} 820 -370 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 820 -400 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -400 0 0 {name=Mgip l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -370 0 0 {name=l17 lab=gb}
C {lab_pin.sym} 980 -400 0 0 {name=l18 lab=g}
C {lab_pin.sym} 1020 -430 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1020 -400 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -400 0 0 {name=Mgin l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 0 {name=l21 lab=gb}
C {lab_pin.sym} 1180 -400 0 0 {name=l22 lab=g}
C {lab_pin.sym} 1220 -370 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1220 -400 0 0 {name=l24 lab=vss}
T {divide by 2 on each rising g, static pass-gate latches} 1430 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -400 0 0 {name=Mt0min l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -430 0 0 {name=l25 lab=t0xm}
C {lab_pin.sym} 1380 -400 0 0 {name=l26 lab=gb}
C {lab_pin.sym} 1420 -370 0 0 {name=l27 lab=q0b}
C {lab_pin.sym} 1420 -400 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -400 0 0 {name=Mt0mip l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -370 0 0 {name=l29 lab=t0xm}
C {lab_pin.sym} 1580 -400 0 0 {name=l30 lab=g}
C {lab_pin.sym} 1620 -430 0 0 {name=l31 lab=q0b}
C {lab_pin.sym} 1620 -400 0 0 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -400 0 0 {name=Mt0mqp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -370 0 0 {name=l33 lab=t0mq}
C {lab_pin.sym} 1780 -400 0 0 {name=l34 lab=t0xm}
C {lab_pin.sym} 1820 -430 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 1820 -400 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -400 0 0 {name=Mt0mqn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -430 0 0 {name=l37 lab=t0mq}
C {lab_pin.sym} 1980 -400 0 0 {name=l38 lab=t0xm}
C {lab_pin.sym} 2020 -370 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 2020 -400 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -400 0 0 {name=Mt0mfp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -370 0 0 {name=l41 lab=t0mf}
C {lab_pin.sym} 2180 -400 0 0 {name=l42 lab=t0mq}
C {lab_pin.sym} 2220 -430 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 2220 -400 0 0 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -400 0 0 {name=Mt0mfn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -430 0 0 {name=l45 lab=t0mf}
C {lab_pin.sym} 2380 -400 0 0 {name=l46 lab=t0mq}
C {lab_pin.sym} 2420 -370 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 2420 -400 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -200 0 0 {name=Mt0mbn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -230 0 0 {name=l49 lab=t0xm}
C {lab_pin.sym} 180 -200 0 0 {name=l50 lab=g}
C {lab_pin.sym} 220 -170 0 0 {name=l51 lab=t0mf}
C {lab_pin.sym} 220 -200 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=Mt0mbp l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -170 0 0 {name=l53 lab=t0xm}
C {lab_pin.sym} 380 -200 0 0 {name=l54 lab=gb}
C {lab_pin.sym} 420 -230 0 0 {name=l55 lab=t0mf}
C {lab_pin.sym} 420 -200 0 0 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -200 0 0 {name=Mt0sin l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 0 {name=l57 lab=t0xs}
C {lab_pin.sym} 580 -200 0 0 {name=l58 lab=g}
C {lab_pin.sym} 620 -170 0 0 {name=l59 lab=t0mq}
C {lab_pin.sym} 620 -200 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=Mt0sip l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -170 0 0 {name=l61 lab=t0xs}
C {lab_pin.sym} 780 -200 0 0 {name=l62 lab=gb}
C {lab_pin.sym} 820 -230 0 0 {name=l63 lab=t0mq}
C {lab_pin.sym} 820 -200 0 0 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -200 0 0 {name=Mt0sqp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -170 0 0 {name=l65 lab=q0}
C {lab_pin.sym} 980 -200 0 0 {name=l66 lab=t0xs}
C {lab_pin.sym} 1020 -230 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 1020 -200 0 0 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -200 0 0 {name=Mt0sqn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 0 {name=l69 lab=q0}
C {lab_pin.sym} 1180 -200 0 0 {name=l70 lab=t0xs}
C {lab_pin.sym} 1220 -170 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1220 -200 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -200 0 0 {name=Mt0sfp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -170 0 0 {name=l73 lab=q0b}
C {lab_pin.sym} 1380 -200 0 0 {name=l74 lab=q0}
C {lab_pin.sym} 1420 -230 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 1420 -200 0 0 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -200 0 0 {name=Mt0sfn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -230 0 0 {name=l77 lab=q0b}
C {lab_pin.sym} 1580 -200 0 0 {name=l78 lab=q0}
C {lab_pin.sym} 1620 -170 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1620 -200 0 0 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -200 0 0 {name=Mt0sbn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -230 0 0 {name=l81 lab=t0xs}
C {lab_pin.sym} 1780 -200 0 0 {name=l82 lab=gb}
C {lab_pin.sym} 1820 -170 0 0 {name=l83 lab=q0b}
C {lab_pin.sym} 1820 -200 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -200 0 0 {name=Mt0sbp l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -170 0 0 {name=l85 lab=t0xs}
C {lab_pin.sym} 1980 -200 0 0 {name=l86 lab=g}
C {lab_pin.sym} 2020 -230 0 0 {name=l87 lab=q0b}
C {lab_pin.sym} 2020 -200 0 0 {name=l88 lab=vdd}
T {divide by 4 on each rising q0b} 2230 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -200 0 0 {name=Mt1min l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -230 0 0 {name=l89 lab=t1xm}
C {lab_pin.sym} 2180 -200 0 0 {name=l90 lab=q0}
C {lab_pin.sym} 2220 -170 0 0 {name=l91 lab=q1b}
C {lab_pin.sym} 2220 -200 0 0 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -200 0 0 {name=Mt1mip l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -170 0 0 {name=l93 lab=t1xm}
C {lab_pin.sym} 2380 -200 0 0 {name=l94 lab=q0b}
C {lab_pin.sym} 2420 -230 0 0 {name=l95 lab=q1b}
C {lab_pin.sym} 2420 -200 0 0 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=Mt1mqp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l97 lab=t1mq}
C {lab_pin.sym} 180 0 0 0 {name=l98 lab=t1xm}
C {lab_pin.sym} 220 -30 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 220 0 0 0 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=Mt1mqn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l101 lab=t1mq}
C {lab_pin.sym} 380 0 0 0 {name=l102 lab=t1xm}
C {lab_pin.sym} 420 30 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=Mt1mfp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l105 lab=t1mf}
C {lab_pin.sym} 580 0 0 0 {name=l106 lab=t1mq}
C {lab_pin.sym} 620 -30 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 620 0 0 0 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=Mt1mfn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l109 lab=t1mf}
C {lab_pin.sym} 780 0 0 0 {name=l110 lab=t1mq}
C {lab_pin.sym} 820 30 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=Mt1mbn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l113 lab=t1xm}
C {lab_pin.sym} 980 0 0 0 {name=l114 lab=q0b}
C {lab_pin.sym} 1020 30 0 0 {name=l115 lab=t1mf}
C {lab_pin.sym} 1020 0 0 0 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=Mt1mbp l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l117 lab=t1xm}
C {lab_pin.sym} 1180 0 0 0 {name=l118 lab=q0}
C {lab_pin.sym} 1220 -30 0 0 {name=l119 lab=t1mf}
C {lab_pin.sym} 1220 0 0 0 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=Mt1sin l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l121 lab=t1xs}
C {lab_pin.sym} 1380 0 0 0 {name=l122 lab=q0b}
C {lab_pin.sym} 1420 30 0 0 {name=l123 lab=t1mq}
C {lab_pin.sym} 1420 0 0 0 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=Mt1sip l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 0 {name=l125 lab=t1xs}
C {lab_pin.sym} 1580 0 0 0 {name=l126 lab=q0}
C {lab_pin.sym} 1620 -30 0 0 {name=l127 lab=t1mq}
C {lab_pin.sym} 1620 0 0 0 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=Mt1sqp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 30 0 0 {name=l129 lab=q1}
C {lab_pin.sym} 1780 0 0 0 {name=l130 lab=t1xs}
C {lab_pin.sym} 1820 -30 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 1820 0 0 0 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=Mt1sqn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l133 lab=q1}
C {lab_pin.sym} 1980 0 0 0 {name=l134 lab=t1xs}
C {lab_pin.sym} 2020 30 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 2020 0 0 0 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 0 0 0 {name=Mt1sfp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 30 0 0 {name=l137 lab=q1b}
C {lab_pin.sym} 2180 0 0 0 {name=l138 lab=q1}
C {lab_pin.sym} 2220 -30 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} 2220 0 0 0 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=Mt1sfn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l141 lab=q1b}
C {lab_pin.sym} 2380 0 0 0 {name=l142 lab=q1}
C {lab_pin.sym} 2420 30 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 2420 0 0 0 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=Mt1sbn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l145 lab=t1xs}
C {lab_pin.sym} 180 200 0 0 {name=l146 lab=q0}
C {lab_pin.sym} 220 230 0 0 {name=l147 lab=q1b}
C {lab_pin.sym} 220 200 0 0 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=Mt1sbp l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 230 0 0 {name=l149 lab=t1xs}
C {lab_pin.sym} 380 200 0 0 {name=l150 lab=q0b}
C {lab_pin.sym} 420 170 0 0 {name=l151 lab=q1b}
C {lab_pin.sym} 420 200 0 0 {name=l152 lab=vdd}
T {divide by 8 on each rising q1b} 630 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=Mt2min l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l153 lab=t2xm}
C {lab_pin.sym} 580 200 0 0 {name=l154 lab=q1}
C {lab_pin.sym} 620 230 0 0 {name=l155 lab=q2b}
C {lab_pin.sym} 620 200 0 0 {name=l156 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=Mt2mip l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 230 0 0 {name=l157 lab=t2xm}
C {lab_pin.sym} 780 200 0 0 {name=l158 lab=q1b}
C {lab_pin.sym} 820 170 0 0 {name=l159 lab=q2b}
C {lab_pin.sym} 820 200 0 0 {name=l160 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 200 0 0 {name=Mt2mqp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 230 0 0 {name=l161 lab=t2mq}
C {lab_pin.sym} 980 200 0 0 {name=l162 lab=t2xm}
C {lab_pin.sym} 1020 170 0 0 {name=l163 lab=vdd}
C {lab_pin.sym} 1020 200 0 0 {name=l164 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=Mt2mqn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l165 lab=t2mq}
C {lab_pin.sym} 1180 200 0 0 {name=l166 lab=t2xm}
C {lab_pin.sym} 1220 230 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 1220 200 0 0 {name=l168 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 200 0 0 {name=Mt2mfp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 230 0 0 {name=l169 lab=t2mf}
C {lab_pin.sym} 1380 200 0 0 {name=l170 lab=t2mq}
C {lab_pin.sym} 1420 170 0 0 {name=l171 lab=vdd}
C {lab_pin.sym} 1420 200 0 0 {name=l172 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=Mt2mfn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 170 0 0 {name=l173 lab=t2mf}
C {lab_pin.sym} 1580 200 0 0 {name=l174 lab=t2mq}
C {lab_pin.sym} 1620 230 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 1620 200 0 0 {name=l176 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=Mt2mbn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 170 0 0 {name=l177 lab=t2xm}
C {lab_pin.sym} 1780 200 0 0 {name=l178 lab=q1b}
C {lab_pin.sym} 1820 230 0 0 {name=l179 lab=t2mf}
C {lab_pin.sym} 1820 200 0 0 {name=l180 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 200 0 0 {name=Mt2mbp l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 230 0 0 {name=l181 lab=t2xm}
C {lab_pin.sym} 1980 200 0 0 {name=l182 lab=q1}
C {lab_pin.sym} 2020 170 0 0 {name=l183 lab=t2mf}
C {lab_pin.sym} 2020 200 0 0 {name=l184 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 200 0 0 {name=Mt2sin l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 170 0 0 {name=l185 lab=t2xs}
C {lab_pin.sym} 2180 200 0 0 {name=l186 lab=q1b}
C {lab_pin.sym} 2220 230 0 0 {name=l187 lab=t2mq}
C {lab_pin.sym} 2220 200 0 0 {name=l188 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 200 0 0 {name=Mt2sip l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 230 0 0 {name=l189 lab=t2xs}
C {lab_pin.sym} 2380 200 0 0 {name=l190 lab=q1}
C {lab_pin.sym} 2420 170 0 0 {name=l191 lab=t2mq}
C {lab_pin.sym} 2420 200 0 0 {name=l192 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 400 0 0 {name=Mt2sqp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 430 0 0 {name=l193 lab=q2}
C {lab_pin.sym} 180 400 0 0 {name=l194 lab=t2xs}
C {lab_pin.sym} 220 370 0 0 {name=l195 lab=vdd}
C {lab_pin.sym} 220 400 0 0 {name=l196 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=Mt2sqn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l197 lab=q2}
C {lab_pin.sym} 380 400 0 0 {name=l198 lab=t2xs}
C {lab_pin.sym} 420 430 0 0 {name=l199 lab=vss}
C {lab_pin.sym} 420 400 0 0 {name=l200 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=Mt2sfp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 430 0 0 {name=l201 lab=q2b}
C {lab_pin.sym} 580 400 0 0 {name=l202 lab=q2}
C {lab_pin.sym} 620 370 0 0 {name=l203 lab=vdd}
C {lab_pin.sym} 620 400 0 0 {name=l204 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=Mt2sfn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l205 lab=q2b}
C {lab_pin.sym} 780 400 0 0 {name=l206 lab=q2}
C {lab_pin.sym} 820 430 0 0 {name=l207 lab=vss}
C {lab_pin.sym} 820 400 0 0 {name=l208 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 400 0 0 {name=Mt2sbn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 370 0 0 {name=l209 lab=t2xs}
C {lab_pin.sym} 980 400 0 0 {name=l210 lab=q1}
C {lab_pin.sym} 1020 430 0 0 {name=l211 lab=q2b}
C {lab_pin.sym} 1020 400 0 0 {name=l212 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=Mt2sbp l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 430 0 0 {name=l213 lab=t2xs}
C {lab_pin.sym} 1180 400 0 0 {name=l214 lab=q1b}
C {lab_pin.sym} 1220 370 0 0 {name=l215 lab=q2b}
C {lab_pin.sym} 1220 400 0 0 {name=l216 lab=vdd}
T {out = q2b, buffered for the count logic} 1430 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 400 0 0 {name=Mo1p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 430 0 0 {name=l217 lab=o1}
C {lab_pin.sym} 1380 400 0 0 {name=l218 lab=q2b}
C {lab_pin.sym} 1420 370 0 0 {name=l219 lab=vdd}
C {lab_pin.sym} 1420 400 0 0 {name=l220 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 400 0 0 {name=Mo1n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 370 0 0 {name=l221 lab=o1}
C {lab_pin.sym} 1580 400 0 0 {name=l222 lab=q2b}
C {lab_pin.sym} 1620 430 0 0 {name=l223 lab=vss}
C {lab_pin.sym} 1620 400 0 0 {name=l224 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 400 0 0 {name=Mo2p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 430 0 0 {name=l225 lab=out}
C {lab_pin.sym} 1780 400 0 0 {name=l226 lab=o1}
C {lab_pin.sym} 1820 370 0 0 {name=l227 lab=vdd}
C {lab_pin.sym} 1820 400 0 0 {name=l228 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 400 0 0 {name=Mo2n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 370 0 0 {name=l229 lab=out}
C {lab_pin.sym} 1980 400 0 0 {name=l230 lab=o1}
C {lab_pin.sym} 2020 430 0 0 {name=l231 lab=vss}
C {lab_pin.sym} 2020 400 0 0 {name=l232 lab=vss}
T {state for the count logic: q2b, q1 and q0, so out rises as the state passes from 3 to 4} 230 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=Ms2p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 630 0 0 {name=l233 lab=state2}
C {lab_pin.sym} 180 600 0 0 {name=l234 lab=o1}
C {lab_pin.sym} 220 570 0 0 {name=l235 lab=vdd}
C {lab_pin.sym} 220 600 0 0 {name=l236 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=Ms2n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l237 lab=state2}
C {lab_pin.sym} 380 600 0 0 {name=l238 lab=o1}
C {lab_pin.sym} 420 630 0 0 {name=l239 lab=vss}
C {lab_pin.sym} 420 600 0 0 {name=l240 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=Ms1p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 630 0 0 {name=l241 lab=state1}
C {lab_pin.sym} 580 600 0 0 {name=l242 lab=q1b}
C {lab_pin.sym} 620 570 0 0 {name=l243 lab=vdd}
C {lab_pin.sym} 620 600 0 0 {name=l244 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=Ms1n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l245 lab=state1}
C {lab_pin.sym} 780 600 0 0 {name=l246 lab=q1b}
C {lab_pin.sym} 820 630 0 0 {name=l247 lab=vss}
C {lab_pin.sym} 820 600 0 0 {name=l248 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 600 0 0 {name=Ms0p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 630 0 0 {name=l249 lab=state0}
C {lab_pin.sym} 980 600 0 0 {name=l250 lab=q0b}
C {lab_pin.sym} 1020 570 0 0 {name=l251 lab=vdd}
C {lab_pin.sym} 1020 600 0 0 {name=l252 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=Ms0n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l253 lab=state0}
C {lab_pin.sym} 1180 600 0 0 {name=l254 lab=q0b}
C {lab_pin.sym} 1220 630 0 0 {name=l255 lab=vss}
C {lab_pin.sym} 1220 600 0 0 {name=l256 lab=vss}
