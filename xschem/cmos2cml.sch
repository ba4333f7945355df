v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -360 0 0 {name=p1 lab=in}
C {opin.sym} -200 -320 0 0 {name=p2 lab=outp}
C {opin.sym} -200 -280 0 0 {name=p3 lab=outn}
C {iopin.sym} -200 -240 0 0 {name=p4 lab=vdd}
C {iopin.sym} -200 -200 0 0 {name=p5 lab=vreg}
C {iopin.sym} -200 -160 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -400 0 0 {name=Mp1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -370 0 0 {name=l1 lab=inb}
C {lab_pin.sym} 180 -400 0 0 {name=l2 lab=in}
C {lab_pin.sym} 220 -430 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 220 -400 0 0 {name=l4 lab=vdd}
T {input inverters give both phases} 230 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -400 0 0 {name=Mn1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -430 0 0 {name=l5 lab=inb}
C {lab_pin.sym} 380 -400 0 0 {name=l6 lab=in}
C {lab_pin.sym} 420 -370 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 420 -400 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -400 0 0 {name=Mp2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -370 0 0 {name=l9 lab=ina}
C {lab_pin.sym} 580 -400 0 0 {name=l10 lab=inb}
C {lab_pin.sym} 620 -430 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 620 -400 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -400 0 0 {name=Mn2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -430 0 0 {name=l13 lab=ina}
C {lab_pin.sym} 780 -400 0 0 {name=l14 lab=inb}
C {lab_pin.sym} 820 -370 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 820 -400 0 0 {name=l16 lab=vss}
C {sg13g2_pr/rppd.sym} 1000 -400 0 0 {name=Rref w=0.5u l=75.63u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -430 0 0 {name=l17 lab=vreg}
C {lab_pin.sym} 1000 -370 0 0 {name=l18 lab=nb}
T {0.05 mA reference from vreg} 1030 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -400 0 0 {name=Mref l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 0 {name=l19 lab=nb}
C {lab_pin.sym} 1180 -400 0 0 {name=l20 lab=nb}
C {lab_pin.sym} 1220 -370 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 1220 -400 0 0 {name=l22 lab=vss}
T {long mirror diode} 1230 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -400 0 0 {name=Mt l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -430 0 0 {name=l23 lab=t}
C {lab_pin.sym} 1380 -400 0 0 {name=l24 lab=nb}
C {lab_pin.sym} 1420 -370 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 1420 -400 0 0 {name=l26 lab=vss}
T {0.16 mA tail} 1430 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -400 0 0 {name=Mha l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -430 0 0 {name=l27 lab=outn}
C {lab_pin.sym} 1580 -400 0 0 {name=l28 lab=ina}
C {lab_pin.sym} 1620 -370 0 0 {name=l29 lab=t}
C {lab_pin.sym} 1620 -400 0 0 {name=l30 lab=vss}
T {hv pair takes the 2.5 v drains off every hbt} 1630 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -400 0 0 {name=Mhb l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -430 0 0 {name=l31 lab=outp}
C {lab_pin.sym} 1780 -400 0 0 {name=l32 lab=inb}
C {lab_pin.sym} 1820 -370 0 0 {name=l33 lab=t}
C {lab_pin.sym} 1820 -400 0 0 {name=l34 lab=vss}
C {sg13g2_pr/rppd.sym} 2000 -400 0 0 {name=Rla w=1u l=9.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 -430 0 0 {name=l35 lab=vreg}
C {lab_pin.sym} 2000 -370 0 0 {name=l36 lab=outp}
T {2.5 kohm: 0.4 v swing at 0.16 ma, the cml levels} 2030 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2200 -400 0 0 {name=Rlb w=1u l=9.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 -430 0 0 {name=l37 lab=vreg}
C {lab_pin.sym} 2200 -370 0 0 {name=l38 lab=outn}
