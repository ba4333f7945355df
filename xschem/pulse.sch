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
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=inb}
C {lab_pin.sym} 860 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 860 0 0 0 {name=l12 lab=vdd}
T {long channel sets the 0.6 ns width} 880 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 0 0 0 {name=M2n l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -30 0 0 {name=l13 lab=d1}
C {lab_pin.sym} 1140 0 0 0 {name=l14 lab=inb}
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
C {lab_pin.sym} 220 230 0 0 {name=l25 lab=d3}
C {lab_pin.sym} 180 200 0 0 {name=l26 lab=d2}
C {lab_pin.sym} 220 170 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 220 200 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 200 0 0 {name=M4n l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 170 0 0 {name=l29 lab=d3}
C {lab_pin.sym} 500 200 0 0 {name=l30 lab=d2}
C {lab_pin.sym} 540 230 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 540 200 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 200 0 0 {name=M5p l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 230 0 0 {name=l33 lab=d4}
C {lab_pin.sym} 820 200 0 0 {name=l34 lab=d3}
C {lab_pin.sym} 860 170 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 860 200 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 200 0 0 {name=M5n l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 170 0 0 {name=l37 lab=d4}
C {lab_pin.sym} 1140 200 0 0 {name=l38 lab=d3}
C {lab_pin.sym} 1180 230 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1180 200 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 200 0 0 {name=M6p l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 230 0 0 {name=l41 lab=ind}
C {lab_pin.sym} 1460 200 0 0 {name=l42 lab=d4}
C {lab_pin.sym} 1500 170 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1500 200 0 0 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=M6n l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 170 0 0 {name=l45 lab=ind}
C {lab_pin.sym} 1780 200 0 0 {name=l46 lab=d4}
C {lab_pin.sym} 1820 230 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1820 200 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 400 0 0 {name=M7p l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 430 0 0 {name=l49 lab=out}
C {lab_pin.sym} 180 400 0 0 {name=l50 lab=inb}
C {lab_pin.sym} 220 370 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 220 400 0 0 {name=l52 lab=vdd}
T {nand of inb and the delayed input} 240 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 400 0 0 {name=M8p l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 430 0 0 {name=l53 lab=out}
C {lab_pin.sym} 500 400 0 0 {name=l54 lab=ind}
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
C {lab_pin.sym} 1140 400 0 0 {name=l62 lab=ind}
C {lab_pin.sym} 1180 430 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1180 400 0 0 {name=l64 lab=vss}
