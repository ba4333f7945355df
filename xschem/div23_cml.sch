v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -360 0 0 {name=p1 lab=clkp}
C {ipin.sym} -200 -320 0 0 {name=p2 lab=clkn}
C {ipin.sym} -200 -280 0 0 {name=p3 lab=modinp}
C {ipin.sym} -200 -240 0 0 {name=p4 lab=modinn}
C {ipin.sym} -200 -200 0 0 {name=p5 lab=pp}
C {ipin.sym} -200 -160 0 0 {name=p6 lab=pn}
C {opin.sym} -200 -120 0 0 {name=p7 lab=outp}
C {opin.sym} -200 -80 0 0 {name=p8 lab=outn}
C {opin.sym} -200 -40 0 0 {name=p9 lab=modoutp}
C {opin.sym} -200 0 0 0 {name=p10 lab=modoutn}
C {iopin.sym} -200 40 0 0 {name=p11 lab=vreg}
C {iopin.sym} -200 80 0 0 {name=p12 lab=vss}
C {sg13g2_pr/rppd.sym} 200 -400 0 0 {name=Rref w=0.5u l=28.92u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -430 0 0 {name=l1 lab=vreg}
C {lab_pin.sym} 200 -370 0 0 {name=l2 lab=nb}
T {sets every tail: 0.1 mA from vreg} 230 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 -400 0 0 {name=Qref model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 -430 0 0 {name=l3 lab=nb}
C {lab_pin.sym} 380 -400 0 0 {name=l4 lab=nb}
C {lab_pin.sym} 420 -370 0 0 {name=l5 lab=er}
C {lab_pin.sym} 420 -400 0 0 {name=l6 lab=vss}
T {mirror diode} 430 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 -400 0 0 {name=Rer w=1u l=5.53u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -430 0 0 {name=l7 lab=er}
C {lab_pin.sym} 600 -370 0 0 {name=l8 lab=vss}
T {0.15 v degeneration} 630 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 -400 0 0 {name=Cnb model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 800 -430 0 0 {name=l9 lab=nb}
C {lab_pin.sym} 800 -370 0 0 {name=l10 lab=vss}
T {quiet bias line} 830 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 -400 0 0 {name=Rlr w=1u l=3.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -430 0 0 {name=l11 lab=vreg}
C {lab_pin.sym} 1000 -370 0 0 {name=l12 lab=vref}
T {half swing below vreg at half current} 1030 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 -400 0 0 {name=Rvx w=0.5u l=12.38u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -430 0 0 {name=l13 lab=vref}
C {lab_pin.sym} 1200 -370 0 0 {name=l14 lab=cvr}
T {drops 1.3 v, keeps the sink vce near 1 v} 1230 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1400 -400 0 0 {name=Qvr model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1420 -430 0 0 {name=l15 lab=cvr}
C {lab_pin.sym} 1380 -400 0 0 {name=l16 lab=nb}
C {lab_pin.sym} 1420 -370 0 0 {name=l17 lab=evr}
C {lab_pin.sym} 1420 -400 0 0 {name=l18 lab=vss}
T {0.2 mA} 1430 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 -400 0 0 {name=Revr w=1u l=2.44u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -430 0 0 {name=l19 lab=evr}
C {lab_pin.sym} 1600 -370 0 0 {name=l20 lab=vss}
T {twice the tail degeneration} 1630 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 -400 0 0 {name=Cvr model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 -430 0 0 {name=l21 lab=vreg}
C {lab_pin.sym} 1800 -370 0 0 {name=l22 lab=vref}
T {vref follows vreg} 1830 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 -400 0 0 {name=Rfcp w=1u l=4.76u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 -430 0 0 {name=l23 lab=vreg}
C {lab_pin.sym} 2000 -370 0 0 {name=l24 lab=fcp}
T {drops 0.4 v so the follower vce stays near 1 v} 2030 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2200 -400 0 0 {name=Qfp model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2220 -430 0 0 {name=l25 lab=fcp}
C {lab_pin.sym} 2180 -400 0 0 {name=l26 lab=clkp}
C {lab_pin.sym} 2220 -370 0 0 {name=l27 lab=ckp}
C {lab_pin.sym} 2220 -400 0 0 {name=l28 lab=vss}
T {shifts the clock one vbe down for the lower pairs} 2230 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 -400 0 0 {name=Rfxp w=1u l=6.19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 -430 0 0 {name=l29 lab=ckp}
C {lab_pin.sym} 2400 -370 0 0 {name=l30 lab=csp}
T {drops 0.5 v, keeps the sink vce near 1 v} 2430 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 -200 0 0 {name=Qfsp model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 -230 0 0 {name=l31 lab=csp}
C {lab_pin.sym} 180 -200 0 0 {name=l32 lab=nb}
C {lab_pin.sym} 220 -170 0 0 {name=l33 lab=efsp}
C {lab_pin.sym} 220 -200 0 0 {name=l34 lab=vss}
T {0.3 mA follower sink} 230 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 -200 0 0 {name=Refsp w=1u l=1.66u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -230 0 0 {name=l35 lab=efsp}
C {lab_pin.sym} 400 -170 0 0 {name=l36 lab=vss}
C {sg13g2_pr/rppd.sym} 600 -200 0 0 {name=Rfcn w=1u l=4.76u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -230 0 0 {name=l37 lab=vreg}
C {lab_pin.sym} 600 -170 0 0 {name=l38 lab=fcn}
T {drops 0.4 v so the follower vce stays near 1 v} 630 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 800 -200 0 0 {name=Qfn model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 -230 0 0 {name=l39 lab=fcn}
C {lab_pin.sym} 780 -200 0 0 {name=l40 lab=clkn}
C {lab_pin.sym} 820 -170 0 0 {name=l41 lab=ckn}
C {lab_pin.sym} 820 -200 0 0 {name=l42 lab=vss}
T {shifts the clock one vbe down for the lower pairs} 830 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 -200 0 0 {name=Rfxn w=1u l=6.19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -230 0 0 {name=l43 lab=ckn}
C {lab_pin.sym} 1000 -170 0 0 {name=l44 lab=csn}
T {drops 0.5 v, keeps the sink vce near 1 v} 1030 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 -200 0 0 {name=Qfsn model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 -230 0 0 {name=l45 lab=csn}
C {lab_pin.sym} 1180 -200 0 0 {name=l46 lab=nb}
C {lab_pin.sym} 1220 -170 0 0 {name=l47 lab=efsn}
C {lab_pin.sym} 1220 -200 0 0 {name=l48 lab=vss}
T {0.3 mA follower sink} 1230 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 -200 0 0 {name=Refsn w=1u l=1.66u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -230 0 0 {name=l49 lab=efsn}
C {lab_pin.sym} 1400 -170 0 0 {name=l50 lab=vss}
C {sg13g2_pr/rppd.sym} 1600 -200 0 0 {name=Rl1a w=1u l=3.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -230 0 0 {name=l51 lab=vreg}
C {lab_pin.sym} 1600 -170 0 0 {name=l52 lab=q1}
T {1 kohm, 0.4 v swing at 0.4 mA} 1630 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 -200 0 0 {name=Rl1b w=1u l=3.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -230 0 0 {name=l53 lab=vreg}
C {lab_pin.sym} 1800 -170 0 0 {name=l54 lab=q1b}
C {sg13g2_pr/npn13G2.sym} 2000 -200 0 0 {name=Qi10 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2020 -230 0 0 {name=l55 lab=q1}
C {lab_pin.sym} 1980 -200 0 0 {name=l56 lab=outp}
C {lab_pin.sym} 2020 -170 0 0 {name=l57 lab=ev1}
C {lab_pin.sym} 2020 -200 0 0 {name=l58 lab=vss}
T {input against vref, driven from collectors} 2030 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2200 -200 0 0 {name=Qi11 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2220 -230 0 0 {name=l59 lab=q1}
C {lab_pin.sym} 2180 -200 0 0 {name=l60 lab=q4}
C {lab_pin.sym} 2220 -170 0 0 {name=l61 lab=ev1}
C {lab_pin.sym} 2220 -200 0 0 {name=l62 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2400 -200 0 0 {name=Qr1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2420 -230 0 0 {name=l63 lab=q1b}
C {lab_pin.sym} 2380 -200 0 0 {name=l64 lab=vref}
C {lab_pin.sym} 2420 -170 0 0 {name=l65 lab=ev1}
C {lab_pin.sym} 2420 -200 0 0 {name=l66 lab=vss}
T {reference side} 2430 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=Qh10 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 -30 0 0 {name=l67 lab=q1b}
C {lab_pin.sym} 180 0 0 0 {name=l68 lab=q1}
C {lab_pin.sym} 220 30 0 0 {name=l69 lab=ho1}
C {lab_pin.sym} 220 0 0 0 {name=l70 lab=vss}
T {hold pair} 230 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=Qh11 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 -30 0 0 {name=l71 lab=q1}
C {lab_pin.sym} 380 0 0 0 {name=l72 lab=q1b}
C {lab_pin.sym} 420 30 0 0 {name=l73 lab=ho1}
C {lab_pin.sym} 420 0 0 0 {name=l74 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=Qc10 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 -30 0 0 {name=l75 lab=ev1}
C {lab_pin.sym} 580 0 0 0 {name=l76 lab=ckn}
C {lab_pin.sym} 620 30 0 0 {name=l77 lab=tl1}
C {lab_pin.sym} 620 0 0 0 {name=l78 lab=vss}
T {clock pair from the followers} 630 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 800 0 0 0 {name=Qc11 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 -30 0 0 {name=l79 lab=ho1}
C {lab_pin.sym} 780 0 0 0 {name=l80 lab=ckp}
C {lab_pin.sym} 820 30 0 0 {name=l81 lab=tl1}
C {lab_pin.sym} 820 0 0 0 {name=l82 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1000 0 0 0 {name=Qt1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 -30 0 0 {name=l83 lab=tl1}
C {lab_pin.sym} 980 0 0 0 {name=l84 lab=nb}
C {lab_pin.sym} 1020 30 0 0 {name=l85 lab=et1}
C {lab_pin.sym} 1020 0 0 0 {name=l86 lab=vss}
T {0.4 mA tail} 1030 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=Ret1 w=1u l=1.01u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l87 lab=et1}
C {lab_pin.sym} 1200 30 0 0 {name=l88 lab=vss}
C {sg13g2_pr/rppd.sym} 1400 0 0 0 {name=Rl2a w=1u l=3.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -30 0 0 {name=l89 lab=vreg}
C {lab_pin.sym} 1400 30 0 0 {name=l90 lab=outp}
T {1 kohm, 0.4 v swing at 0.4 mA} 1430 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=Rl2b w=1u l=3.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -30 0 0 {name=l91 lab=vreg}
C {lab_pin.sym} 1600 30 0 0 {name=l92 lab=outn}
C {sg13g2_pr/npn13G2.sym} 1800 0 0 0 {name=Qi20 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1820 -30 0 0 {name=l93 lab=outn}
C {lab_pin.sym} 1780 0 0 0 {name=l94 lab=q1}
C {lab_pin.sym} 1820 30 0 0 {name=l95 lab=ev2}
C {lab_pin.sym} 1820 0 0 0 {name=l96 lab=vss}
T {data pair from collectors} 1830 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2000 0 0 0 {name=Qi21 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2020 -30 0 0 {name=l97 lab=outp}
C {lab_pin.sym} 1980 0 0 0 {name=l98 lab=q1b}
C {lab_pin.sym} 2020 30 0 0 {name=l99 lab=ev2}
C {lab_pin.sym} 2020 0 0 0 {name=l100 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2200 0 0 0 {name=Qh20 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2220 -30 0 0 {name=l101 lab=outn}
C {lab_pin.sym} 2180 0 0 0 {name=l102 lab=outp}
C {lab_pin.sym} 2220 30 0 0 {name=l103 lab=ho2}
C {lab_pin.sym} 2220 0 0 0 {name=l104 lab=vss}
T {hold pair} 2230 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2400 0 0 0 {name=Qh21 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2420 -30 0 0 {name=l105 lab=outp}
C {lab_pin.sym} 2380 0 0 0 {name=l106 lab=outn}
C {lab_pin.sym} 2420 30 0 0 {name=l107 lab=ho2}
C {lab_pin.sym} 2420 0 0 0 {name=l108 lab=vss}
C {sg13g2_pr/npn13G2.sym} 200 200 0 0 {name=Qc20 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 170 0 0 {name=l109 lab=ev2}
C {lab_pin.sym} 180 200 0 0 {name=l110 lab=ckp}
C {lab_pin.sym} 220 230 0 0 {name=l111 lab=tl2}
C {lab_pin.sym} 220 200 0 0 {name=l112 lab=vss}
T {clock pair from the followers} 230 140 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 200 0 0 {name=Qc21 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 170 0 0 {name=l113 lab=ho2}
C {lab_pin.sym} 380 200 0 0 {name=l114 lab=ckn}
C {lab_pin.sym} 420 230 0 0 {name=l115 lab=tl2}
C {lab_pin.sym} 420 200 0 0 {name=l116 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 200 0 0 {name=Qt2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 170 0 0 {name=l117 lab=tl2}
C {lab_pin.sym} 580 200 0 0 {name=l118 lab=nb}
C {lab_pin.sym} 620 230 0 0 {name=l119 lab=et2}
C {lab_pin.sym} 620 200 0 0 {name=l120 lab=vss}
T {0.4 mA tail} 630 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 200 0 0 {name=Ret2 w=1u l=1.01u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 170 0 0 {name=l121 lab=et2}
C {lab_pin.sym} 800 230 0 0 {name=l122 lab=vss}
C {sg13g2_pr/rppd.sym} 1000 200 0 0 {name=Rl3a w=1u l=3.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 170 0 0 {name=l123 lab=vreg}
C {lab_pin.sym} 1000 230 0 0 {name=l124 lab=modoutp}
T {1 kohm, 0.4 v swing at 0.4 mA} 1030 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 200 0 0 {name=Rl3b w=1u l=3.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 170 0 0 {name=l125 lab=vreg}
C {lab_pin.sym} 1200 230 0 0 {name=l126 lab=modoutn}
C {sg13g2_pr/npn13G2.sym} 1400 200 0 0 {name=Qi30 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1420 170 0 0 {name=l127 lab=modoutp}
C {lab_pin.sym} 1380 200 0 0 {name=l128 lab=modinn}
C {lab_pin.sym} 1420 230 0 0 {name=l129 lab=ev3}
C {lab_pin.sym} 1420 200 0 0 {name=l130 lab=vss}
T {input against vref, driven from collectors} 1430 140 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1600 200 0 0 {name=Qi31 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 170 0 0 {name=l131 lab=modoutp}
C {lab_pin.sym} 1580 200 0 0 {name=l132 lab=outn}
C {lab_pin.sym} 1620 230 0 0 {name=l133 lab=ev3}
C {lab_pin.sym} 1620 200 0 0 {name=l134 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1800 200 0 0 {name=Qr3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1820 170 0 0 {name=l135 lab=modoutn}
C {lab_pin.sym} 1780 200 0 0 {name=l136 lab=vref}
C {lab_pin.sym} 1820 230 0 0 {name=l137 lab=ev3}
C {lab_pin.sym} 1820 200 0 0 {name=l138 lab=vss}
T {reference side} 1830 140 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2000 200 0 0 {name=Qh30 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2020 170 0 0 {name=l139 lab=modoutn}
C {lab_pin.sym} 1980 200 0 0 {name=l140 lab=modoutp}
C {lab_pin.sym} 2020 230 0 0 {name=l141 lab=ho3}
C {lab_pin.sym} 2020 200 0 0 {name=l142 lab=vss}
T {hold pair} 2030 140 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2200 200 0 0 {name=Qh31 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2220 170 0 0 {name=l143 lab=modoutp}
C {lab_pin.sym} 2180 200 0 0 {name=l144 lab=modoutn}
C {lab_pin.sym} 2220 230 0 0 {name=l145 lab=ho3}
C {lab_pin.sym} 2220 200 0 0 {name=l146 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2400 200 0 0 {name=Qc30 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2420 170 0 0 {name=l147 lab=ev3}
C {lab_pin.sym} 2380 200 0 0 {name=l148 lab=ckn}
C {lab_pin.sym} 2420 230 0 0 {name=l149 lab=tl3}
C {lab_pin.sym} 2420 200 0 0 {name=l150 lab=vss}
T {clock pair from the followers} 2430 140 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 400 0 0 {name=Qc31 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 370 0 0 {name=l151 lab=ho3}
C {lab_pin.sym} 180 400 0 0 {name=l152 lab=ckp}
C {lab_pin.sym} 220 430 0 0 {name=l153 lab=tl3}
C {lab_pin.sym} 220 400 0 0 {name=l154 lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 400 0 0 {name=Qt3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 370 0 0 {name=l155 lab=tl3}
C {lab_pin.sym} 380 400 0 0 {name=l156 lab=nb}
C {lab_pin.sym} 420 430 0 0 {name=l157 lab=et3}
C {lab_pin.sym} 420 400 0 0 {name=l158 lab=vss}
T {0.4 mA tail} 430 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 400 0 0 {name=Ret3 w=1u l=1.01u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 370 0 0 {name=l159 lab=et3}
C {lab_pin.sym} 600 430 0 0 {name=l160 lab=vss}
C {sg13g2_pr/rppd.sym} 800 400 0 0 {name=Rl4a w=1u l=3.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 370 0 0 {name=l161 lab=vreg}
C {lab_pin.sym} 800 430 0 0 {name=l162 lab=q4}
T {1 kohm, 0.4 v swing at 0.4 mA} 830 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 400 0 0 {name=Rl4b w=1u l=3.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 370 0 0 {name=l163 lab=vreg}
C {lab_pin.sym} 1000 430 0 0 {name=l164 lab=q4b}
C {sg13g2_pr/npn13G2.sym} 1200 400 0 0 {name=Qi40 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 370 0 0 {name=l165 lab=q4}
C {lab_pin.sym} 1180 400 0 0 {name=l166 lab=pn}
C {lab_pin.sym} 1220 430 0 0 {name=l167 lab=ev4}
C {lab_pin.sym} 1220 400 0 0 {name=l168 lab=vss}
T {input against vref, driven from collectors} 1230 340 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1400 400 0 0 {name=Qi41 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1420 370 0 0 {name=l169 lab=q4}
C {lab_pin.sym} 1380 400 0 0 {name=l170 lab=modoutn}
C {lab_pin.sym} 1420 430 0 0 {name=l171 lab=ev4}
C {lab_pin.sym} 1420 400 0 0 {name=l172 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1600 400 0 0 {name=Qr4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 370 0 0 {name=l173 lab=q4b}
C {lab_pin.sym} 1580 400 0 0 {name=l174 lab=vref}
C {lab_pin.sym} 1620 430 0 0 {name=l175 lab=ev4}
C {lab_pin.sym} 1620 400 0 0 {name=l176 lab=vss}
T {reference side} 1630 340 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1800 400 0 0 {name=Qh40 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1820 370 0 0 {name=l177 lab=q4b}
C {lab_pin.sym} 1780 400 0 0 {name=l178 lab=q4}
C {lab_pin.sym} 1820 430 0 0 {name=l179 lab=ho4}
C {lab_pin.sym} 1820 400 0 0 {name=l180 lab=vss}
T {hold pair} 1830 340 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2000 400 0 0 {name=Qh41 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2020 370 0 0 {name=l181 lab=q4}
C {lab_pin.sym} 1980 400 0 0 {name=l182 lab=q4b}
C {lab_pin.sym} 2020 430 0 0 {name=l183 lab=ho4}
C {lab_pin.sym} 2020 400 0 0 {name=l184 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2200 400 0 0 {name=Qc40 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2220 370 0 0 {name=l185 lab=ev4}
C {lab_pin.sym} 2180 400 0 0 {name=l186 lab=ckp}
C {lab_pin.sym} 2220 430 0 0 {name=l187 lab=tl4}
C {lab_pin.sym} 2220 400 0 0 {name=l188 lab=vss}
T {clock pair from the followers} 2230 340 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2400 400 0 0 {name=Qc41 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2420 370 0 0 {name=l189 lab=ho4}
C {lab_pin.sym} 2380 400 0 0 {name=l190 lab=ckn}
C {lab_pin.sym} 2420 430 0 0 {name=l191 lab=tl4}
C {lab_pin.sym} 2420 400 0 0 {name=l192 lab=vss}
C {sg13g2_pr/npn13G2.sym} 200 600 0 0 {name=Qt4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 570 0 0 {name=l193 lab=tl4}
C {lab_pin.sym} 180 600 0 0 {name=l194 lab=nb}
C {lab_pin.sym} 220 630 0 0 {name=l195 lab=et4}
C {lab_pin.sym} 220 600 0 0 {name=l196 lab=vss}
T {0.4 mA tail} 230 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 600 0 0 {name=Ret4 w=1u l=1.01u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 570 0 0 {name=l197 lab=et4}
C {lab_pin.sym} 400 630 0 0 {name=l198 lab=vss}
