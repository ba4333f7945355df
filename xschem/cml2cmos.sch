v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -360 0 0 {name=p1 lab=inp}
C {ipin.sym} -200 -320 0 0 {name=p2 lab=inn}
C {opin.sym} -200 -280 0 0 {name=p3 lab=out}
C {iopin.sym} -200 -240 0 0 {name=p4 lab=vreg}
C {iopin.sym} -200 -200 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 -160 0 0 {name=p6 lab=vss}
C {sg13g2_pr/rppd.sym} 200 -400 0 0 {name=Rref w=0.5u l=37.68u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -430 0 0 {name=l1 lab=vreg}
C {lab_pin.sym} 200 -370 0 0 {name=l2 lab=nb}
T {0.1 mA reference from vreg} 230 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -400 0 0 {name=Mref l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -430 0 0 {name=l3 lab=nb}
C {lab_pin.sym} 380 -400 0 0 {name=l4 lab=nb}
C {lab_pin.sym} 420 -370 0 0 {name=l5 lab=vss}
C {lab_pin.sym} 420 -400 0 0 {name=l6 lab=vss}
T {long mirror diode} 430 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 -400 0 0 {name=Rcp w=1u l=2.82u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -430 0 0 {name=l7 lab=vreg}
C {lab_pin.sym} 600 -370 0 0 {name=l8 lab=cp}
T {keeps the follower vce near 1 v} 630 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 800 -400 0 0 {name=Qfp model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 -430 0 0 {name=l9 lab=cp}
C {lab_pin.sym} 780 -400 0 0 {name=l10 lab=inp}
C {lab_pin.sym} 820 -370 0 0 {name=l11 lab=ep}
C {lab_pin.sym} 820 -400 0 0 {name=l12 lab=vss}
T {follower} 830 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 -400 0 0 {name=Rsp w=1u l=10.56u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -430 0 0 {name=l13 lab=ep}
C {lab_pin.sym} 1000 -370 0 0 {name=l14 lab=sp}
T {0.7 v shift at 0.25 mA} 1030 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 -400 0 0 {name=Csp model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -430 0 0 {name=l15 lab=ep}
C {lab_pin.sym} 1200 -370 0 0 {name=l16 lab=sp}
T {passes the edges around the shift} 1230 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -400 0 0 {name=Msp l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -430 0 0 {name=l17 lab=sp}
C {lab_pin.sym} 1380 -400 0 0 {name=l18 lab=nb}
C {lab_pin.sym} 1420 -370 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1420 -400 0 0 {name=l20 lab=vss}
T {0.25 mA sink} 1430 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 -400 0 0 {name=Rcn w=1u l=2.82u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -430 0 0 {name=l21 lab=vreg}
C {lab_pin.sym} 1600 -370 0 0 {name=l22 lab=cn}
T {keeps the follower vce near 1 v} 1630 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1800 -400 0 0 {name=Qfn model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1820 -430 0 0 {name=l23 lab=cn}
C {lab_pin.sym} 1780 -400 0 0 {name=l24 lab=inn}
C {lab_pin.sym} 1820 -370 0 0 {name=l25 lab=en}
C {lab_pin.sym} 1820 -400 0 0 {name=l26 lab=vss}
T {follower} 1830 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 -400 0 0 {name=Rsn w=1u l=10.56u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 -430 0 0 {name=l27 lab=en}
C {lab_pin.sym} 2000 -370 0 0 {name=l28 lab=sn}
T {0.7 v shift at 0.25 mA} 2030 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2200 -400 0 0 {name=Csn model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 2200 -430 0 0 {name=l29 lab=en}
C {lab_pin.sym} 2200 -370 0 0 {name=l30 lab=sn}
T {passes the edges around the shift} 2230 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -400 0 0 {name=Msn l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -430 0 0 {name=l31 lab=sn}
C {lab_pin.sym} 2380 -400 0 0 {name=l32 lab=nb}
C {lab_pin.sym} 2420 -370 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 2420 -400 0 0 {name=l34 lab=vss}
T {0.25 mA sink} 2430 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -200 0 0 {name=Mt l=0.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -230 0 0 {name=l35 lab=t}
C {lab_pin.sym} 180 -200 0 0 {name=l36 lab=nb}
C {lab_pin.sym} 220 -170 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 220 -200 0 0 {name=l38 lab=vss}
T {0.3 mA tail from vdd} 230 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -200 0 0 {name=Mip l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 0 {name=l39 lab=a}
C {lab_pin.sym} 380 -200 0 0 {name=l40 lab=sp}
C {lab_pin.sym} 420 -170 0 0 {name=l41 lab=t}
C {lab_pin.sym} 420 -200 0 0 {name=l42 lab=vss}
T {input pair near 0.75 v} 430 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -200 0 0 {name=Min l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 0 {name=l43 lab=b}
C {lab_pin.sym} 580 -200 0 0 {name=l44 lab=sn}
C {lab_pin.sym} 620 -170 0 0 {name=l45 lab=t}
C {lab_pin.sym} 620 -200 0 0 {name=l46 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=Mla l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -170 0 0 {name=l47 lab=a}
C {lab_pin.sym} 780 -200 0 0 {name=l48 lab=a}
C {lab_pin.sym} 820 -230 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 820 -200 0 0 {name=l50 lab=vdd}
T {mirror load} 830 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -200 0 0 {name=Mlb l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -170 0 0 {name=l51 lab=b}
C {lab_pin.sym} 980 -200 0 0 {name=l52 lab=a}
C {lab_pin.sym} 1020 -230 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 1020 -200 0 0 {name=l54 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -200 0 0 {name=Mp1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -170 0 0 {name=l55 lab=x}
C {lab_pin.sym} 1180 -200 0 0 {name=l56 lab=b}
C {lab_pin.sym} 1220 -230 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 1220 -200 0 0 {name=l58 lab=vdd}
T {restoring inverters} 1230 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -200 0 0 {name=Mn1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -230 0 0 {name=l59 lab=x}
C {lab_pin.sym} 1380 -200 0 0 {name=l60 lab=b}
C {lab_pin.sym} 1420 -170 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 1420 -200 0 0 {name=l62 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -200 0 0 {name=Mp2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -170 0 0 {name=l63 lab=out}
C {lab_pin.sym} 1580 -200 0 0 {name=l64 lab=x}
C {lab_pin.sym} 1620 -230 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 1620 -200 0 0 {name=l66 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -200 0 0 {name=Mn2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -230 0 0 {name=l67 lab=out}
C {lab_pin.sym} 1780 -200 0 0 {name=l68 lab=x}
C {lab_pin.sym} 1820 -170 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 1820 -200 0 0 {name=l70 lab=vss}
