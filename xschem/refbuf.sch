v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -400 0 0 {name=p1 lab=refin}
C {opin.sym} -200 -360 0 0 {name=p2 lab=ref}
C {iopin.sym} -200 -320 0 0 {name=p3 lab=vdd}
C {iopin.sym} -200 -280 0 0 {name=p4 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C1 model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l1 lab=refin}
C {lab_pin.sym} 200 30 0 0 {name=l2 lab=a}
T {1 pf ac coupling} 240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 0 0 0 {name=R1 w=0.5u l=95.9u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 -30 0 0 {name=l3 lab=b}
C {lab_pin.sym} 520 30 0 0 {name=l4 lab=a}
T {50 kohm self bias, 50 ns against the 6.7 ns period} 560 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 0 0 0 {name=M1p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 30 0 0 {name=l5 lab=b}
C {lab_pin.sym} 820 0 0 0 {name=l6 lab=a}
C {lab_pin.sym} 860 -30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 860 0 0 0 {name=l8 lab=vdd}
T {self-biased input} 880 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 0 0 0 {name=M1n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -30 0 0 {name=l9 lab=b}
C {lab_pin.sym} 1140 0 0 0 {name=l10 lab=a}
C {lab_pin.sym} 1180 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 1180 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 0 0 0 {name=M2p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 30 0 0 {name=l13 lab=c}
C {lab_pin.sym} 1460 0 0 0 {name=l14 lab=b}
C {lab_pin.sym} 1500 -30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 1500 0 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=M2n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l17 lab=c}
C {lab_pin.sym} 1780 0 0 0 {name=l18 lab=b}
C {lab_pin.sym} 1820 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1820 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=M3p l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 230 0 0 {name=l21 lab=ref}
C {lab_pin.sym} 180 200 0 0 {name=l22 lab=c}
C {lab_pin.sym} 220 170 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 220 200 0 0 {name=l24 lab=vdd}
T {drives the logic clock and a pulse cell} 240 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 200 0 0 {name=M3n l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 170 0 0 {name=l25 lab=ref}
C {lab_pin.sym} 500 200 0 0 {name=l26 lab=c}
C {lab_pin.sym} 540 230 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 540 200 0 0 {name=l28 lab=vss}
