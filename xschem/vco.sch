v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=vctrl}
C {ipin.sym} -400 40 0 0 {name=p2 lab=band3}
C {ipin.sym} -400 80 0 0 {name=p3 lab=band2}
C {ipin.sym} -400 120 0 0 {name=p4 lab=band1}
C {ipin.sym} -400 160 0 0 {name=p5 lab=band0}
C {opin.sym} -400 200 0 0 {name=p6 lab=outp}
C {opin.sym} -400 240 0 0 {name=p7 lab=outn}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vreg}
C {iopin.sym} -400 320 0 0 {name=p9 lab=vss}
C {ind.sym} 0 -600 0 0 {name=L1 value=0.5n m=1}
C {lab_pin.sym} 0 -630 0 0 {name=l1 lab=outp}
C {lab_pin.sym} 0 -570 0 0 {name=l2 lab=coilp}
T {half of a 1 nh centre-tapped coil} 40 -650 0 0 0.2 0.2 {}
C {res.sym} 0 -500 0 0 {name=R1 value=1.2 m=1}
C {lab_pin.sym} 0 -530 0 0 {name=l3 lab=coilp}
C {lab_pin.sym} 0 -470 0 0 {name=l4 lab=vreg}
T {q of 11.8 at 4.5 ghz} 40 -550 0 0 0.2 0.2 {}
C {capa.sym} 80 -600 0 0 {name=C1 value=40f m=1}
C {lab_pin.sym} 80 -630 0 0 {name=l5 lab=outp}
C {lab_pin.sym} 80 -570 0 0 {name=l6 lab=vss}
T {coil substrate, tank end} 120 -650 0 0 0.2 0.2 {}
C {capa.sym} 80 -500 0 0 {name=C2 value=40f m=1}
C {lab_pin.sym} 80 -530 0 0 {name=l7 lab=vreg}
C {lab_pin.sym} 80 -470 0 0 {name=l8 lab=vss}
T {coil substrate, tap end} 120 -550 0 0 0.2 0.2 {}
C {capa.sym} 400 -600 0 0 {name=C5 value=30f m=1}
C {lab_pin.sym} 400 -630 0 0 {name=l9 lab=outp}
C {lab_pin.sym} 400 -570 0 0 {name=l10 lab=vss}
T {estimated tank wire, 30 ff a side} 440 -650 0 0 0.2 0.2 {}
C {ind.sym} 200 -600 0 0 {name=L2 value=0.5n m=1}
C {lab_pin.sym} 200 -630 0 0 {name=l11 lab=outn}
C {lab_pin.sym} 200 -570 0 0 {name=l12 lab=coiln}
C {res.sym} 200 -500 0 0 {name=R2 value=1.2 m=1}
C {lab_pin.sym} 200 -530 0 0 {name=l13 lab=coiln}
C {lab_pin.sym} 200 -470 0 0 {name=l14 lab=vreg}
C {capa.sym} 280 -600 0 0 {name=C3 value=40f m=1}
C {lab_pin.sym} 280 -630 0 0 {name=l15 lab=outn}
C {lab_pin.sym} 280 -570 0 0 {name=l16 lab=vss}
C {capa.sym} 280 -500 0 0 {name=C4 value=40f m=1}
C {lab_pin.sym} 280 -530 0 0 {name=l17 lab=vreg}
C {lab_pin.sym} 280 -470 0 0 {name=l18 lab=vss}
C {capa.sym} 600 -600 0 0 {name=C6 value=30f m=1}
C {lab_pin.sym} 600 -630 0 0 {name=l19 lab=outn}
C {lab_pin.sym} 600 -570 0 0 {name=l20 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 -300 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 20 -330 0 0 {name=l21 lab=outp}
C {lab_pin.sym} -20 -300 0 0 {name=l22 lab=outn}
C {lab_pin.sym} 20 -270 0 0 {name=l23 lab=tail}
C {lab_pin.sym} 20 -300 0 0 {name=l24 lab=vss}
T {four emitters, 0.75 ma each at the current peak} 40 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 -300 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 220 -330 0 0 {name=l25 lab=outn}
C {lab_pin.sym} 180 -300 0 0 {name=l26 lab=outp}
C {lab_pin.sym} 220 -270 0 0 {name=l27 lab=tail}
C {lab_pin.sym} 220 -300 0 0 {name=l28 lab=vss}
C {sg13g2_pr/rppd.sym} 400 -300 0 0 {name=R3 w=10u l=23u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -330 0 0 {name=l29 lab=tail}
C {lab_pin.sym} 400 -270 0 0 {name=l30 lab=vss}
T {tail of 3 ma from about 1.9 v; the pair holds vce near one vbe} 440 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 -300 0 0 {name=C7 model=cap_cmim w=34u l=34u m=1 spiceprefix=X}
C {lab_pin.sym} 600 -330 0 0 {name=l31 lab=outp}
C {lab_pin.sym} 600 -270 0 0 {name=l32 lab=vss}
T {centres the span on 4.47 ghz} 640 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 -300 0 0 {name=C8 model=cap_cmim w=34u l=34u m=1 spiceprefix=X}
C {lab_pin.sym} 800 -330 0 0 {name=l33 lab=outn}
C {lab_pin.sym} 800 -270 0 0 {name=l34 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C9 model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l35 lab=outp}
C {lab_pin.sym} 0 30 0 0 {name=l36 lab=gatep_low}
T {couples the varactor, twice its largest c; sets the band span} 40 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 0 0 0 {name=R4 w=0.5u l=60u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -30 0 0 {name=l37 lab=gatep_low}
C {lab_pin.sym} 100 30 0 0 {name=l38 lab=biaslow}
T {biases the gate, 31 kohm} 140 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 0 150 0 0 {name=M1 l=0.35u w=28.5u ng=15 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 0 {name=l39 lab=vctrl}
C {lab_pin.sym} -20 150 0 0 {name=l40 lab=gatep_low}
C {lab_pin.sym} 20 180 0 0 {name=l41 lab=vctrl}
C {lab_pin.sym} 20 150 0 0 {name=l42 lab=vctrl}
T {inversion-mode varactor, body in an isolated p-well; vctrl up lowers c} 40 100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=C10 model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l43 lab=outp}
C {lab_pin.sym} 300 30 0 0 {name=l44 lab=gatep_high}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=R5 w=0.5u l=60u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l45 lab=gatep_high}
C {lab_pin.sym} 400 30 0 0 {name=l46 lab=biashigh}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 300 150 0 0 {name=M2 l=0.35u w=28.5u ng=15 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 120 0 0 {name=l47 lab=vctrl}
C {lab_pin.sym} 280 150 0 0 {name=l48 lab=gatep_high}
C {lab_pin.sym} 320 180 0 0 {name=l49 lab=vctrl}
C {lab_pin.sym} 320 150 0 0 {name=l50 lab=vctrl}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C11 model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l51 lab=outn}
C {lab_pin.sym} 600 30 0 0 {name=l52 lab=gaten_low}
C {sg13g2_pr/rppd.sym} 700 0 0 0 {name=R6 w=0.5u l=60u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -30 0 0 {name=l53 lab=gaten_low}
C {lab_pin.sym} 700 30 0 0 {name=l54 lab=biaslow}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 600 150 0 0 {name=M3 l=0.35u w=28.5u ng=15 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 120 0 0 {name=l55 lab=vctrl}
C {lab_pin.sym} 580 150 0 0 {name=l56 lab=gaten_low}
C {lab_pin.sym} 620 180 0 0 {name=l57 lab=vctrl}
C {lab_pin.sym} 620 150 0 0 {name=l58 lab=vctrl}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=C12 model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l59 lab=outn}
C {lab_pin.sym} 900 30 0 0 {name=l60 lab=gaten_high}
C {sg13g2_pr/rppd.sym} 1000 0 0 0 {name=R7 w=0.5u l=60u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -30 0 0 {name=l61 lab=gaten_high}
C {lab_pin.sym} 1000 30 0 0 {name=l62 lab=biashigh}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 900 150 0 0 {name=M4 l=0.35u w=28.5u ng=15 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 120 0 0 {name=l63 lab=vctrl}
C {lab_pin.sym} 880 150 0 0 {name=l64 lab=gaten_high}
C {lab_pin.sym} 920 180 0 0 {name=l65 lab=vctrl}
C {lab_pin.sym} 920 150 0 0 {name=l66 lab=vctrl}
C {sg13g2_pr/rppd.sym} 1300 0 0 0 {name=R8 w=0.5u l=90.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 -30 0 0 {name=l67 lab=vreg}
C {lab_pin.sym} 1300 30 0 0 {name=l68 lab=biashigh}
T {divider gives 1.045 and 0.755 v of gate bias, 31 ua} 1340 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 100 0 0 {name=R9 w=0.5u l=17.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 70 0 0 {name=l69 lab=biashigh}
C {lab_pin.sym} 1300 130 0 0 {name=l70 lab=biaslow}
C {sg13g2_pr/rppd.sym} 1300 200 0 0 {name=R10 w=0.5u l=46.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 170 0 0 {name=l71 lab=biaslow}
C {lab_pin.sym} 1300 230 0 0 {name=l72 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1400 100 0 0 {name=C13 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 70 0 0 {name=l73 lab=biashigh}
C {lab_pin.sym} 1400 130 0 0 {name=l74 lab=vss}
T {bias decoupling} 1440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 200 0 0 {name=C14 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 170 0 0 {name=l75 lab=biaslow}
C {lab_pin.sym} 1400 230 0 0 {name=l76 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=C15 model=cap_cmim w=6.15u l=6.645u m=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=l77 lab=outp}
C {lab_pin.sym} 0 430 0 0 {name=l78 lab=bankp0}
T {one unit of 61 ff; bits trimmed for equal steps} 40 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 400 0 0 {name=C16 model=cap_cmim w=6.15u l=6.645u m=1 spiceprefix=X}
C {lab_pin.sym} 300 370 0 0 {name=l79 lab=outn}
C {lab_pin.sym} 300 430 0 0 {name=l80 lab=bankn0}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 500 0 0 {name=M5 l=0.13u w=13.56u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 470 0 0 {name=l81 lab=bankp0}
C {lab_pin.sym} 130 500 0 0 {name=l82 lab=band0}
C {lab_pin.sym} 170 530 0 0 {name=l83 lab=bankn0}
C {lab_pin.sym} 170 500 0 0 {name=l84 lab=vss}
T {floating switch, on-state q of 40 with 1.2 v on the gate; band bit high adds c, so band 15 is the lowest frequency} 190 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 500 0 0 {name=R11 w=0.5u l=120u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 470 0 0 {name=l85 lab=bankp0}
C {lab_pin.sym} 500 530 0 0 {name=l86 lab=vss}
T {holds the plate at 0 v, 62 kohm} 540 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 500 0 0 {name=R12 w=0.5u l=120u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 470 0 0 {name=l87 lab=bankn0}
C {lab_pin.sym} 600 530 0 0 {name=l88 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 700 0 0 {name=C17 model=cap_cmim w=6.15u l=12.765u m=1 spiceprefix=X}
C {lab_pin.sym} 0 670 0 0 {name=l89 lab=outp}
C {lab_pin.sym} 0 730 0 0 {name=l90 lab=bankp1}
T {2 units} 40 650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 700 0 0 {name=C18 model=cap_cmim w=6.15u l=12.765u m=1 spiceprefix=X}
C {lab_pin.sym} 300 670 0 0 {name=l91 lab=outn}
C {lab_pin.sym} 300 730 0 0 {name=l92 lab=bankn1}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 800 0 0 {name=M6 l=0.13u w=26.16u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 770 0 0 {name=l93 lab=bankp1}
C {lab_pin.sym} 130 800 0 0 {name=l94 lab=band1}
C {lab_pin.sym} 170 830 0 0 {name=l95 lab=bankn1}
C {lab_pin.sym} 170 800 0 0 {name=l96 lab=vss}
C {sg13g2_pr/rppd.sym} 500 800 0 0 {name=R13 w=0.5u l=120u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 770 0 0 {name=l97 lab=bankp1}
C {lab_pin.sym} 500 830 0 0 {name=l98 lab=vss}
C {sg13g2_pr/rppd.sym} 600 800 0 0 {name=R14 w=0.5u l=120u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 770 0 0 {name=l99 lab=bankn1}
C {lab_pin.sym} 600 830 0 0 {name=l100 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 1000 0 0 {name=C19 model=cap_cmim w=12.3u l=12.53u m=1 spiceprefix=X}
C {lab_pin.sym} 0 970 0 0 {name=l101 lab=outp}
C {lab_pin.sym} 0 1030 0 0 {name=l102 lab=bankp2}
T {4 units} 40 950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 1000 0 0 {name=C20 model=cap_cmim w=12.3u l=12.53u m=1 spiceprefix=X}
C {lab_pin.sym} 300 970 0 0 {name=l103 lab=outn}
C {lab_pin.sym} 300 1030 0 0 {name=l104 lab=bankn2}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 1100 0 0 {name=M7 l=0.13u w=51.36u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 1070 0 0 {name=l105 lab=bankp2}
C {lab_pin.sym} 130 1100 0 0 {name=l106 lab=band2}
C {lab_pin.sym} 170 1130 0 0 {name=l107 lab=bankn2}
C {lab_pin.sym} 170 1100 0 0 {name=l108 lab=vss}
C {sg13g2_pr/rppd.sym} 500 1100 0 0 {name=R15 w=0.5u l=120u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 1070 0 0 {name=l109 lab=bankp2}
C {lab_pin.sym} 500 1130 0 0 {name=l110 lab=vss}
C {sg13g2_pr/rppd.sym} 600 1100 0 0 {name=R16 w=0.5u l=120u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1070 0 0 {name=l111 lab=bankn2}
C {lab_pin.sym} 600 1130 0 0 {name=l112 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 1300 0 0 {name=C21 model=cap_cmim w=12.3u l=24.735u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1270 0 0 {name=l113 lab=outp}
C {lab_pin.sym} 0 1330 0 0 {name=l114 lab=bankp3}
T {8 units} 40 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 1300 0 0 {name=C22 model=cap_cmim w=12.3u l=24.735u m=1 spiceprefix=X}
C {lab_pin.sym} 300 1270 0 0 {name=l115 lab=outn}
C {lab_pin.sym} 300 1330 0 0 {name=l116 lab=bankn3}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 1400 0 0 {name=M8 l=0.13u w=101.28u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 1370 0 0 {name=l117 lab=bankp3}
C {lab_pin.sym} 130 1400 0 0 {name=l118 lab=band3}
C {lab_pin.sym} 170 1430 0 0 {name=l119 lab=bankn3}
C {lab_pin.sym} 170 1400 0 0 {name=l120 lab=vss}
C {sg13g2_pr/rppd.sym} 500 1400 0 0 {name=R17 w=0.5u l=120u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 1370 0 0 {name=l121 lab=bankp3}
C {lab_pin.sym} 500 1430 0 0 {name=l122 lab=vss}
C {sg13g2_pr/rppd.sym} 600 1400 0 0 {name=R18 w=0.5u l=120u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1370 0 0 {name=l123 lab=bankn3}
C {lab_pin.sym} 600 1430 0 0 {name=l124 lab=vss}
