v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -400 0 0 {name=p1 lab=rst}
C {ipin.sym} -200 -360 0 0 {name=p2 lab=ref}
C {opin.sym} -200 -320 0 0 {name=p3 lab=out}
C {iopin.sym} -200 -280 0 0 {name=p4 lab=vdd}
C {iopin.sym} -200 -240 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=I1p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l1 lab=rb}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=ref}
C {lab_pin.sym} 220 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=vdd}
T {ref through small inverters, so the cell loads the detector's reference little} 240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=I1n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l5 lab=rb}
C {lab_pin.sym} 500 0 0 0 {name=l6 lab=ref}
C {lab_pin.sym} 540 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 540 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 0 0 0 {name=I2p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 30 0 0 {name=l9 lab=rc}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=ref}
C {lab_pin.sym} 860 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 860 0 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 0 0 0 {name=I2n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -30 0 0 {name=l13 lab=rc}
C {lab_pin.sym} 1140 0 0 0 {name=l14 lab=ref}
C {lab_pin.sym} 1180 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1180 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 0 0 0 {name=I3p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 30 0 0 {name=l17 lab=ra}
C {lab_pin.sym} 1460 0 0 0 {name=l18 lab=rc}
C {lab_pin.sym} 1500 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1500 0 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=I3n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l21 lab=ra}
C {lab_pin.sym} 1780 0 0 0 {name=l22 lab=rc}
C {lab_pin.sym} 1820 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1820 0 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=D1p l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 230 0 0 {name=l25 lab=r1}
C {lab_pin.sym} 180 200 0 0 {name=l26 lab=rb}
C {lab_pin.sym} 220 170 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 220 200 0 0 {name=l28 lab=vdd}
T {ref delayed 1.0 to 2.0 ns: the clear comes after the logic's clock tree has sampled} 240 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 200 0 0 {name=D1n l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 170 0 0 {name=l29 lab=r1}
C {lab_pin.sym} 500 200 0 0 {name=l30 lab=rb}
C {lab_pin.sym} 540 230 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 540 200 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 200 0 0 {name=D2p l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 230 0 0 {name=l33 lab=r2}
C {lab_pin.sym} 820 200 0 0 {name=l34 lab=r1}
C {lab_pin.sym} 860 170 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 860 200 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 200 0 0 {name=D2n l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 170 0 0 {name=l37 lab=r2}
C {lab_pin.sym} 1140 200 0 0 {name=l38 lab=r1}
C {lab_pin.sym} 1180 230 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1180 200 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 200 0 0 {name=D3p l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 230 0 0 {name=l41 lab=rd}
C {lab_pin.sym} 1460 200 0 0 {name=l42 lab=r2}
C {lab_pin.sym} 1500 170 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1500 200 0 0 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=D3n l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 170 0 0 {name=l45 lab=rd}
C {lab_pin.sym} 1780 200 0 0 {name=l46 lab=r2}
C {lab_pin.sym} 1820 230 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1820 200 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 400 0 0 {name=C1p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 430 0 0 {name=l49 lab=clrb}
C {lab_pin.sym} 180 400 0 0 {name=l50 lab=ra}
C {lab_pin.sym} 220 370 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 220 400 0 0 {name=l52 lab=vdd}
T {clear, low from the delayed rise of ref to its fall; the detector's reset comes only after that fall} 240 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 400 0 0 {name=C2p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 430 0 0 {name=l53 lab=clrb}
C {lab_pin.sym} 500 400 0 0 {name=l54 lab=rd}
C {lab_pin.sym} 540 370 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 540 400 0 0 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 400 0 0 {name=C1n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 370 0 0 {name=l57 lab=clrb}
C {lab_pin.sym} 820 400 0 0 {name=l58 lab=ra}
C {lab_pin.sym} 860 430 0 0 {name=l59 lab=c1}
C {lab_pin.sym} 860 400 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 400 0 0 {name=C2n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 370 0 0 {name=l61 lab=c1}
C {lab_pin.sym} 1140 400 0 0 {name=l62 lab=rd}
C {lab_pin.sym} 1180 430 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1180 400 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 400 0 0 {name=S1n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 370 0 0 {name=l65 lab=x}
C {lab_pin.sym} 1460 400 0 0 {name=l66 lab=rst}
C {lab_pin.sym} 1500 430 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1500 400 0 0 {name=l68 lab=vss}
T {set-dominant latch, x = not (rst or (q and clrb)); a narrow set device loads rst little} 1520 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 400 0 0 {name=S2n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 370 0 0 {name=l69 lab=x}
C {lab_pin.sym} 1780 400 0 0 {name=l70 lab=q}
C {lab_pin.sym} 1820 430 0 0 {name=l71 lab=h}
C {lab_pin.sym} 1820 400 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=S3n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l73 lab=h}
C {lab_pin.sym} 180 600 0 0 {name=l74 lab=clrb}
C {lab_pin.sym} 220 630 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 220 600 0 0 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 600 0 0 {name=S1p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 630 0 0 {name=l77 lab=m}
C {lab_pin.sym} 500 600 0 0 {name=l78 lab=rst}
C {lab_pin.sym} 540 570 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 540 600 0 0 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 600 0 0 {name=S2p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 630 0 0 {name=l81 lab=x}
C {lab_pin.sym} 820 600 0 0 {name=l82 lab=q}
C {lab_pin.sym} 860 570 0 0 {name=l83 lab=m}
C {lab_pin.sym} 860 600 0 0 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 600 0 0 {name=S3p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 630 0 0 {name=l85 lab=x}
C {lab_pin.sym} 1140 600 0 0 {name=l86 lab=clrb}
C {lab_pin.sym} 1180 570 0 0 {name=l87 lab=m}
C {lab_pin.sym} 1180 600 0 0 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 600 0 0 {name=Q1p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 630 0 0 {name=l89 lab=q}
C {lab_pin.sym} 1460 600 0 0 {name=l90 lab=x}
C {lab_pin.sym} 1500 570 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 1500 600 0 0 {name=l92 lab=vdd}
T {feedback} 1520 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 600 0 0 {name=Q1n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 570 0 0 {name=l93 lab=q}
C {lab_pin.sym} 1780 600 0 0 {name=l94 lab=x}
C {lab_pin.sym} 1820 630 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 1820 600 0 0 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 800 0 0 {name=O1p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 830 0 0 {name=l97 lab=out}
C {lab_pin.sym} 180 800 0 0 {name=l98 lab=x}
C {lab_pin.sym} 220 770 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 220 800 0 0 {name=l100 lab=vdd}
T {output, drives the logic's input buffer and its wire} 240 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 800 0 0 {name=O1n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 770 0 0 {name=l101 lab=out}
C {lab_pin.sym} 500 800 0 0 {name=l102 lab=x}
C {lab_pin.sym} 540 830 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 540 800 0 0 {name=l104 lab=vss}
