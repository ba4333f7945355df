v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -360 0 0 {name=p1 lab=clk}
C {ipin.sym} -200 -320 0 0 {name=p2 lab=modin}
C {ipin.sym} -200 -280 0 0 {name=p3 lab=p}
C {opin.sym} -200 -240 0 0 {name=p4 lab=out}
C {opin.sym} -200 -200 0 0 {name=p5 lab=modout}
C {iopin.sym} -200 -160 0 0 {name=p6 lab=vdd}
C {iopin.sym} -200 -120 0 0 {name=p7 lab=vss}
T {clkb by an inverter and ck by an always-on pass gate of about its delay, so the clock edges at the pass gates coincide and their coupling into the latch nodes cancels} 230 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -400 0 0 {name=Mckp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -370 0 0 {name=l1 lab=clkb}
C {lab_pin.sym} 180 -400 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 220 -430 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 220 -400 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -400 0 0 {name=Mckn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -430 0 0 {name=l5 lab=clkb}
C {lab_pin.sym} 380 -400 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 420 -370 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 420 -400 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -400 0 0 {name=Mcdn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -430 0 0 {name=l9 lab=ck}
C {lab_pin.sym} 580 -400 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 620 -370 0 0 {name=l11 lab=clk}
C {lab_pin.sym} 620 -400 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -400 0 0 {name=Mcdp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -370 0 0 {name=l13 lab=ck}
C {lab_pin.sym} 780 -400 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 820 -430 0 0 {name=l15 lab=clk}
C {lab_pin.sym} 820 -400 0 0 {name=l16 lab=vdd}
T {inverses of modin and p for the pass-gate selectors} 1030 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -400 0 0 {name=Mmip l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -370 0 0 {name=l17 lab=modinb}
C {lab_pin.sym} 980 -400 0 0 {name=l18 lab=modin}
C {lab_pin.sym} 1020 -430 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1020 -400 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -400 0 0 {name=Mmin l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 0 {name=l21 lab=modinb}
C {lab_pin.sym} 1180 -400 0 0 {name=l22 lab=modin}
C {lab_pin.sym} 1220 -370 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1220 -400 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -400 0 0 {name=Mpip l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -370 0 0 {name=l25 lab=pb}
C {lab_pin.sym} 1380 -400 0 0 {name=l26 lab=p}
C {lab_pin.sym} 1420 -430 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1420 -400 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -400 0 0 {name=Mpin l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -430 0 0 {name=l29 lab=pb}
C {lab_pin.sym} 1580 -400 0 0 {name=l30 lab=p}
C {lab_pin.sym} 1620 -370 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1620 -400 0 0 {name=l32 lab=vss}
T {da = not (out or q4): q2b passed while q4 low, pulled low while q4 high; no series stack floats} 1830 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -400 0 0 {name=Msan l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -430 0 0 {name=l33 lab=da}
C {lab_pin.sym} 1780 -400 0 0 {name=l34 lab=q4b}
C {lab_pin.sym} 1820 -370 0 0 {name=l35 lab=q2b}
C {lab_pin.sym} 1820 -400 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -400 0 0 {name=Msap l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -370 0 0 {name=l37 lab=da}
C {lab_pin.sym} 1980 -400 0 0 {name=l38 lab=q4}
C {lab_pin.sym} 2020 -430 0 0 {name=l39 lab=q2b}
C {lab_pin.sym} 2020 -400 0 0 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -400 0 0 {name=Msad l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -430 0 0 {name=l41 lab=da}
C {lab_pin.sym} 2180 -400 0 0 {name=l42 lab=q4}
C {lab_pin.sym} 2220 -370 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 2220 -400 0 0 {name=l44 lab=vss}
T {master a, transparent while clk low; pass gates 0.5u n and p, equal overlaps; feedback 0.3u} 2430 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -400 0 0 {name=Mlain l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -430 0 0 {name=l45 lab=xa}
C {lab_pin.sym} 2380 -400 0 0 {name=l46 lab=clkb}
C {lab_pin.sym} 2420 -370 0 0 {name=l47 lab=da}
C {lab_pin.sym} 2420 -400 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=Mlaip l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -170 0 0 {name=l49 lab=xa}
C {lab_pin.sym} 180 -200 0 0 {name=l50 lab=ck}
C {lab_pin.sym} 220 -230 0 0 {name=l51 lab=da}
C {lab_pin.sym} 220 -200 0 0 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=Mlaqp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -170 0 0 {name=l53 lab=ma}
C {lab_pin.sym} 380 -200 0 0 {name=l54 lab=xa}
C {lab_pin.sym} 420 -230 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 420 -200 0 0 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -200 0 0 {name=Mlaqn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 0 {name=l57 lab=ma}
C {lab_pin.sym} 580 -200 0 0 {name=l58 lab=xa}
C {lab_pin.sym} 620 -170 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 620 -200 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=Mlafp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -170 0 0 {name=l61 lab=fa}
C {lab_pin.sym} 780 -200 0 0 {name=l62 lab=ma}
C {lab_pin.sym} 820 -230 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 820 -200 0 0 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -200 0 0 {name=Mlafn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 0 {name=l65 lab=fa}
C {lab_pin.sym} 980 -200 0 0 {name=l66 lab=ma}
C {lab_pin.sym} 1020 -170 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1020 -200 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -200 0 0 {name=Mlabn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 0 {name=l69 lab=xa}
C {lab_pin.sym} 1180 -200 0 0 {name=l70 lab=ck}
C {lab_pin.sym} 1220 -170 0 0 {name=l71 lab=fa}
C {lab_pin.sym} 1220 -200 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -200 0 0 {name=Mlabp l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -170 0 0 {name=l73 lab=xa}
C {lab_pin.sym} 1380 -200 0 0 {name=l74 lab=clkb}
C {lab_pin.sym} 1420 -230 0 0 {name=l75 lab=fa}
C {lab_pin.sym} 1420 -200 0 0 {name=l76 lab=vdd}
T {slave a, transparent while clk high: q2 = da; q2b 2u, it drives out, the selectors and the feedback} 1630 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -200 0 0 {name=Mlbin l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -230 0 0 {name=l77 lab=ya}
C {lab_pin.sym} 1580 -200 0 0 {name=l78 lab=ck}
C {lab_pin.sym} 1620 -170 0 0 {name=l79 lab=ma}
C {lab_pin.sym} 1620 -200 0 0 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -200 0 0 {name=Mlbip l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -170 0 0 {name=l81 lab=ya}
C {lab_pin.sym} 1780 -200 0 0 {name=l82 lab=clkb}
C {lab_pin.sym} 1820 -230 0 0 {name=l83 lab=ma}
C {lab_pin.sym} 1820 -200 0 0 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -200 0 0 {name=Mlbqp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -170 0 0 {name=l85 lab=q2}
C {lab_pin.sym} 1980 -200 0 0 {name=l86 lab=ya}
C {lab_pin.sym} 2020 -230 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 2020 -200 0 0 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -200 0 0 {name=Mlbqn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -230 0 0 {name=l89 lab=q2}
C {lab_pin.sym} 2180 -200 0 0 {name=l90 lab=ya}
C {lab_pin.sym} 2220 -170 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 2220 -200 0 0 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -200 0 0 {name=Mlbfp l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -170 0 0 {name=l93 lab=q2b}
C {lab_pin.sym} 2380 -200 0 0 {name=l94 lab=q2}
C {lab_pin.sym} 2420 -230 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 2420 -200 0 0 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=Mlbfn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l97 lab=q2b}
C {lab_pin.sym} 180 0 0 0 {name=l98 lab=q2}
C {lab_pin.sym} 220 30 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=Mlbbn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l101 lab=ya}
C {lab_pin.sym} 380 0 0 0 {name=l102 lab=clkb}
C {lab_pin.sym} 420 30 0 0 {name=l103 lab=q2b}
C {lab_pin.sym} 420 0 0 0 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=Mlbbp l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l105 lab=ya}
C {lab_pin.sym} 580 0 0 0 {name=l106 lab=ck}
C {lab_pin.sym} 620 -30 0 0 {name=l107 lab=q2b}
C {lab_pin.sym} 620 0 0 0 {name=l108 lab=vdd}
T {out drives the next cell's clock and its inverse, 2u} 830 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=Mop l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 0 {name=l109 lab=out}
C {lab_pin.sym} 780 0 0 0 {name=l110 lab=q2b}
C {lab_pin.sym} 820 -30 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 820 0 0 0 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=Mon l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l113 lab=out}
C {lab_pin.sym} 980 0 0 0 {name=l114 lab=q2b}
C {lab_pin.sym} 1020 30 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 1020 0 0 0 {name=l116 lab=vss}
T {n3 = not (modin and out)} 1230 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=Msmn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l117 lab=n3}
C {lab_pin.sym} 1180 0 0 0 {name=l118 lab=modin}
C {lab_pin.sym} 1220 30 0 0 {name=l119 lab=q2b}
C {lab_pin.sym} 1220 0 0 0 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=Msmp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 30 0 0 {name=l121 lab=n3}
C {lab_pin.sym} 1380 0 0 0 {name=l122 lab=modinb}
C {lab_pin.sym} 1420 -30 0 0 {name=l123 lab=q2b}
C {lab_pin.sym} 1420 0 0 0 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=Msmu l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 0 {name=l125 lab=n3}
C {lab_pin.sym} 1580 0 0 0 {name=l126 lab=modin}
C {lab_pin.sym} 1620 -30 0 0 {name=l127 lab=vdd}
C {lab_pin.sym} 1620 0 0 0 {name=l128 lab=vdd}
T {master b, transparent while clk low: q3 = modin and out} 1830 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=Mlcin l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l129 lab=xb}
C {lab_pin.sym} 1780 0 0 0 {name=l130 lab=clkb}
C {lab_pin.sym} 1820 30 0 0 {name=l131 lab=n3}
C {lab_pin.sym} 1820 0 0 0 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=Mlcip l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 30 0 0 {name=l133 lab=xb}
C {lab_pin.sym} 1980 0 0 0 {name=l134 lab=ck}
C {lab_pin.sym} 2020 -30 0 0 {name=l135 lab=n3}
C {lab_pin.sym} 2020 0 0 0 {name=l136 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 0 0 0 {name=Mlcqp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 30 0 0 {name=l137 lab=q3}
C {lab_pin.sym} 2180 0 0 0 {name=l138 lab=xb}
C {lab_pin.sym} 2220 -30 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} 2220 0 0 0 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=Mlcqn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l141 lab=q3}
C {lab_pin.sym} 2380 0 0 0 {name=l142 lab=xb}
C {lab_pin.sym} 2420 30 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 2420 0 0 0 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=Mlcfp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 230 0 0 {name=l145 lab=q3b}
C {lab_pin.sym} 180 200 0 0 {name=l146 lab=q3}
C {lab_pin.sym} 220 170 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} 220 200 0 0 {name=l148 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=Mlcfn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l149 lab=q3b}
C {lab_pin.sym} 380 200 0 0 {name=l150 lab=q3}
C {lab_pin.sym} 420 230 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 420 200 0 0 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=Mlcbn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l153 lab=xb}
C {lab_pin.sym} 580 200 0 0 {name=l154 lab=ck}
C {lab_pin.sym} 620 230 0 0 {name=l155 lab=q3b}
C {lab_pin.sym} 620 200 0 0 {name=l156 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=Mlcbp l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 230 0 0 {name=l157 lab=xb}
C {lab_pin.sym} 780 200 0 0 {name=l158 lab=clkb}
C {lab_pin.sym} 820 170 0 0 {name=l159 lab=q3b}
C {lab_pin.sym} 820 200 0 0 {name=l160 lab=vdd}
T {modout straight from the latch node, one stage after the pass gate, for the cell before's window; 2u} 1030 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 200 0 0 {name=Mmp l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 230 0 0 {name=l161 lab=modout}
C {lab_pin.sym} 980 200 0 0 {name=l162 lab=xb}
C {lab_pin.sym} 1020 170 0 0 {name=l163 lab=vdd}
C {lab_pin.sym} 1020 200 0 0 {name=l164 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=Mmn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l165 lab=modout}
C {lab_pin.sym} 1180 200 0 0 {name=l166 lab=xb}
C {lab_pin.sym} 1220 230 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 1220 200 0 0 {name=l168 lab=vss}
T {n4 = not (p and q3)} 1430 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=Mspn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 170 0 0 {name=l169 lab=n4}
C {lab_pin.sym} 1380 200 0 0 {name=l170 lab=p}
C {lab_pin.sym} 1420 230 0 0 {name=l171 lab=q3b}
C {lab_pin.sym} 1420 200 0 0 {name=l172 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 200 0 0 {name=Mspp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 230 0 0 {name=l173 lab=n4}
C {lab_pin.sym} 1580 200 0 0 {name=l174 lab=pb}
C {lab_pin.sym} 1620 170 0 0 {name=l175 lab=q3b}
C {lab_pin.sym} 1620 200 0 0 {name=l176 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 200 0 0 {name=Mspu l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 230 0 0 {name=l177 lab=n4}
C {lab_pin.sym} 1780 200 0 0 {name=l178 lab=p}
C {lab_pin.sym} 1820 170 0 0 {name=l179 lab=vdd}
C {lab_pin.sym} 1820 200 0 0 {name=l180 lab=vdd}
T {slave b, transparent while clk high: q4 = p and q3} 2030 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 200 0 0 {name=Mldin l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 170 0 0 {name=l181 lab=xc}
C {lab_pin.sym} 1980 200 0 0 {name=l182 lab=ck}
C {lab_pin.sym} 2020 230 0 0 {name=l183 lab=n4}
C {lab_pin.sym} 2020 200 0 0 {name=l184 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 200 0 0 {name=Mldip l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 230 0 0 {name=l185 lab=xc}
C {lab_pin.sym} 2180 200 0 0 {name=l186 lab=clkb}
C {lab_pin.sym} 2220 170 0 0 {name=l187 lab=n4}
C {lab_pin.sym} 2220 200 0 0 {name=l188 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 200 0 0 {name=Mldqp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 230 0 0 {name=l189 lab=q4}
C {lab_pin.sym} 2380 200 0 0 {name=l190 lab=xc}
C {lab_pin.sym} 2420 170 0 0 {name=l191 lab=vdd}
C {lab_pin.sym} 2420 200 0 0 {name=l192 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=Mldqn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l193 lab=q4}
C {lab_pin.sym} 180 400 0 0 {name=l194 lab=xc}
C {lab_pin.sym} 220 430 0 0 {name=l195 lab=vss}
C {lab_pin.sym} 220 400 0 0 {name=l196 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 400 0 0 {name=Mldfp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 430 0 0 {name=l197 lab=q4b}
C {lab_pin.sym} 380 400 0 0 {name=l198 lab=q4}
C {lab_pin.sym} 420 370 0 0 {name=l199 lab=vdd}
C {lab_pin.sym} 420 400 0 0 {name=l200 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=Mldfn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l201 lab=q4b}
C {lab_pin.sym} 580 400 0 0 {name=l202 lab=q4}
C {lab_pin.sym} 620 430 0 0 {name=l203 lab=vss}
C {lab_pin.sym} 620 400 0 0 {name=l204 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=Mldbn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l205 lab=xc}
C {lab_pin.sym} 780 400 0 0 {name=l206 lab=clkb}
C {lab_pin.sym} 820 430 0 0 {name=l207 lab=q4b}
C {lab_pin.sym} 820 400 0 0 {name=l208 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 400 0 0 {name=Mldbp l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 430 0 0 {name=l209 lab=xc}
C {lab_pin.sym} 980 400 0 0 {name=l210 lab=ck}
C {lab_pin.sym} 1020 370 0 0 {name=l211 lab=q4b}
C {lab_pin.sym} 1020 400 0 0 {name=l212 lab=vdd}
