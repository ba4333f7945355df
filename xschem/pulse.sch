v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -400 0 0 {name=p1 lab=in}
C {opin.sym} -200 -360 0 0 {name=p2 lab=out}
C {iopin.sym} -200 -320 0 0 {name=p3 lab=vdd}
C {iopin.sym} -200 -280 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M1p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l1 lab=inb}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 220 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=vdd}
T {input inverter} 240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=M1n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l5 lab=inb}
C {lab_pin.sym} 500 0 0 0 {name=l6 lab=in}
C {lab_pin.sym} 540 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 540 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 0 0 0 {name=M2p l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 30 0 0 {name=l9 lab=d1}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=out}
C {lab_pin.sym} 860 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 860 0 0 0 {name=l12 lab=vdd}
T {long channel from out sets the 0.6 ns width} 880 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 0 0 0 {name=M2n l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -30 0 0 {name=l13 lab=d1}
C {lab_pin.sym} 1140 0 0 0 {name=l14 lab=out}
C {lab_pin.sym} 1180 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1180 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 0 0 0 {name=M3p l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 30 0 0 {name=l17 lab=d2}
C {lab_pin.sym} 1460 0 0 0 {name=l18 lab=d1}
C {lab_pin.sym} 1500 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1500 0 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=M3n l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l21 lab=d2}
C {lab_pin.sym} 1780 0 0 0 {name=l22 lab=d1}
C {lab_pin.sym} 1820 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1820 0 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=M4p l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 230 0 0 {name=l25 lab=ind}
C {lab_pin.sym} 180 200 0 0 {name=l26 lab=d2}
C {lab_pin.sym} 220 170 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 220 200 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 200 0 0 {name=M4n l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 170 0 0 {name=l29 lab=ind}
C {lab_pin.sym} 500 200 0 0 {name=l30 lab=d2}
C {lab_pin.sym} 540 230 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 540 200 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 400 0 0 {name=M7p l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 430 0 0 {name=l49 lab=out}
C {lab_pin.sym} 180 400 0 0 {name=l50 lab=inb}
C {lab_pin.sym} 220 370 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 220 400 0 0 {name=l52 lab=vdd}
T {nand of inb and the armed latch} 240 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 400 0 0 {name=M8p l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 430 0 0 {name=l53 lab=out}
C {lab_pin.sym} 500 400 0 0 {name=l54 lab=qb}
C {lab_pin.sym} 540 370 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 540 400 0 0 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 400 0 0 {name=M7n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 370 0 0 {name=l57 lab=out}
C {lab_pin.sym} 820 400 0 0 {name=l58 lab=inb}
C {lab_pin.sym} 860 430 0 0 {name=l59 lab=x}
C {lab_pin.sym} 860 400 0 0 {name=l60 lab=vss}
T {inb next to the output, it starts the pulse} 880 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 400 0 0 {name=M8n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 370 0 0 {name=l61 lab=x}
C {lab_pin.sym} 1140 400 0 0 {name=l62 lab=qb}
C {lab_pin.sym} 1180 430 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1180 400 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=M9p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 630 0 0 {name=l65 lab=q9}
C {lab_pin.sym} 180 600 0 0 {name=l66 lab=in}
C {lab_pin.sym} 220 570 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 220 600 0 0 {name=l68 lab=vdd}
T {latch fired by the delayed pulse, cleared while in is high} 240 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 600 0 0 {name=M10p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 630 0 0 {name=l69 lab=q}
C {lab_pin.sym} 500 600 0 0 {name=l70 lab=qb}
C {lab_pin.sym} 540 570 0 0 {name=l71 lab=q9}
C {lab_pin.sym} 540 600 0 0 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 600 0 0 {name=M9n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 570 0 0 {name=l73 lab=q}
C {lab_pin.sym} 820 600 0 0 {name=l74 lab=in}
C {lab_pin.sym} 860 630 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 860 600 0 0 {name=l76 lab=vss}
T {wide enough to clear within a 200 ps input pulse} 880 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 600 0 0 {name=M10n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 570 0 0 {name=l77 lab=q}
C {lab_pin.sym} 1140 600 0 0 {name=l78 lab=qb}
C {lab_pin.sym} 1180 630 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1180 600 0 0 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 800 0 0 {name=M11p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 830 0 0 {name=l81 lab=qb9}
C {lab_pin.sym} 180 800 0 0 {name=l82 lab=ind}
C {lab_pin.sym} 220 770 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 220 800 0 0 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 800 0 0 {name=M12p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 830 0 0 {name=l85 lab=qb}
C {lab_pin.sym} 500 800 0 0 {name=l86 lab=q}
C {lab_pin.sym} 540 770 0 0 {name=l87 lab=qb9}
C {lab_pin.sym} 540 800 0 0 {name=l88 lab=vdd}
T {strong rise so the latch rearms before in falls} 240 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 800 0 0 {name=M11n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 770 0 0 {name=l89 lab=qb}
C {lab_pin.sym} 820 800 0 0 {name=l90 lab=ind}
C {lab_pin.sym} 860 830 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 860 800 0 0 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 800 0 0 {name=M12n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 770 0 0 {name=l93 lab=qb}
C {lab_pin.sym} 1140 800 0 0 {name=l94 lab=q}
C {lab_pin.sym} 1180 830 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 1180 800 0 0 {name=l96 lab=vss}
