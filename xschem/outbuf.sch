v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -200 60 0 0 {name=p2 lab=inn}
C {opin.sym} -200 120 0 0 {name=p3 lab=outp}
C {opin.sym} -200 180 0 0 {name=p4 lab=outn}
C {iopin.sym} -200 240 0 0 {name=p5 lab=vreg}
C {iopin.sym} -200 300 0 0 {name=p6 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=9u l=9u m=1 spiceprefix=X}
T {input coupling, 122 ff: 14 ff on the tank} 30 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=inp}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=bp}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C2 model=cap_cmim w=9u l=9u m=1 spiceprefix=X}
T {matches c1} 630 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 -30 0 0 {name=l3 lab=inn}
C {lab_pin.sym} 600 30 0 0 {name=l4 lab=bn}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=R1 w=0.5u l=11.40u model=rppd body=vss spiceprefix=X b=0 m=1}
T {bias 1.9 v keeps the off input vce low at the crossing} 1230 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 -30 0 0 {name=l5 lab=vreg}
C {lab_pin.sym} 1200 30 0 0 {name=l6 lab=bias}
C {sg13g2_pr/rppd.sym} 1800 0 0 0 {name=R2 w=0.5u l=36.70u model=rppd body=vss spiceprefix=X b=0 m=1}
T {with r1, 100 ua} 1830 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1800 -30 0 0 {name=l7 lab=bias}
C {lab_pin.sym} 1800 30 0 0 {name=l8 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2400 0 0 0 {name=C3 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
T {bias decoupling, 0.6 pf} 2430 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 2400 -30 0 0 {name=l9 lab=bias}
C {lab_pin.sym} 2400 30 0 0 {name=l10 lab=vss}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=R3 w=0.5u l=9.46u model=rppd body=vss spiceprefix=X b=0 m=1}
T {base feed, 5 k against 120 ff at 4.56 ghz} 30 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 270 0 0 {name=l11 lab=bias}
C {lab_pin.sym} 0 330 0 0 {name=l12 lab=bp}
C {sg13g2_pr/rppd.sym} 600 300 0 0 {name=R4 w=0.5u l=9.46u model=rppd body=vss spiceprefix=X b=0 m=1}
T {matches r3} 630 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 270 0 0 {name=l13 lab=bias}
C {lab_pin.sym} 600 330 0 0 {name=l14 lab=bn}
C {sg13g2_pr/npn13G2.sym} 1200 300 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=2}
T {input pair, nx 2 for 1.5 ma} 1230 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 270 0 0 {name=l15 lab=xn}
C {lab_pin.sym} 1180 300 0 0 {name=l16 lab=bp}
C {lab_pin.sym} 1220 330 0 0 {name=l17 lab=e1}
C {lab_pin.sym} 1220 300 0 0 {name=l18 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1800 300 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=2}
T {matches q1} 1830 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 270 0 0 {name=l19 lab=xp}
C {lab_pin.sym} 1780 300 0 0 {name=l20 lab=bn}
C {lab_pin.sym} 1820 330 0 0 {name=l21 lab=e1}
C {lab_pin.sym} 1820 300 0 0 {name=l22 lab=vss}
C {sg13g2_pr/rppd.sym} 2400 300 0 0 {name=R5 w=2u l=5.29u model=rppd body=vss spiceprefix=X b=0 m=1}
T {first tail, 1.5 ma} 2430 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 2400 270 0 0 {name=l23 lab=e1}
C {lab_pin.sym} 2400 330 0 0 {name=l24 lab=vss}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=R6 w=4u l=2.04u model=rppd body=vss spiceprefix=X b=0 m=1}
T {shift 0.22 v: output vce is this drop plus one vbe} 30 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 570 0 0 {name=l25 lab=vreg}
C {lab_pin.sym} 0 630 0 0 {name=l26 lab=top1}
C {sg13g2_pr/rppd.sym} 600 600 0 0 {name=R7 w=2u l=1.50u model=rppd body=vss spiceprefix=X b=0 m=1}
T {first loads, 0.35 v a side} 630 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 570 0 0 {name=l27 lab=top1}
C {lab_pin.sym} 600 630 0 0 {name=l28 lab=xn}
C {sg13g2_pr/rppd.sym} 1200 600 0 0 {name=R8 w=2u l=1.50u model=rppd body=vss spiceprefix=X b=0 m=1}
T {matches r7} 1230 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 570 0 0 {name=l29 lab=top1}
C {lab_pin.sym} 1200 630 0 0 {name=l30 lab=xp}
C {sg13g2_pr/npn13G2.sym} 1800 600 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=4}
T {output pair, nx 4 for 5 ma} 1830 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 570 0 0 {name=l31 lab=outp}
C {lab_pin.sym} 1780 600 0 0 {name=l32 lab=xn}
C {lab_pin.sym} 1820 630 0 0 {name=l33 lab=e2}
C {lab_pin.sym} 1820 600 0 0 {name=l34 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2400 600 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=4}
T {matches q3} 2430 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 570 0 0 {name=l35 lab=outn}
C {lab_pin.sym} 2380 600 0 0 {name=l36 lab=xp}
C {lab_pin.sym} 2420 630 0 0 {name=l37 lab=e2}
C {lab_pin.sym} 2420 600 0 0 {name=l38 lab=vss}
C {sg13g2_pr/rppd.sym} 0 900 0 0 {name=R9 w=6u l=5.97u model=rppd body=vss spiceprefix=X b=0 m=1}
T {output tail, 5 ma} 30 940 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 870 0 0 {name=l39 lab=e2}
C {lab_pin.sym} 0 930 0 0 {name=l40 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 900 0 0 {name=C4 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
T {holds the tail node through each crossing, 1 pf} 630 940 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 870 0 0 {name=l41 lab=e2}
C {lab_pin.sym} 600 930 0 0 {name=l42 lab=vss}
C {sg13g2_pr/rppd.sym} 1200 900 0 0 {name=R10 w=4u l=1.12u model=rppd body=vss spiceprefix=X b=0 m=1}
T {output loads, 90 ohm for a 35 ps edge into 250 ff} 1230 940 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 870 0 0 {name=l43 lab=vreg}
C {lab_pin.sym} 1200 930 0 0 {name=l44 lab=outp}
C {sg13g2_pr/rppd.sym} 1800 900 0 0 {name=R11 w=4u l=1.12u model=rppd body=vss spiceprefix=X b=0 m=1}
T {matches r10} 1830 940 0 0 0.2 0.2 {}
C {lab_pin.sym} 1800 870 0 0 {name=l45 lab=vreg}
C {lab_pin.sym} 1800 930 0 0 {name=l46 lab=outn}
C {sg13g2_pr/cap_cmim.sym} 2400 900 0 0 {name=C5 model=cap_cmim w=2.6u l=2.6u m=1 spiceprefix=X}
T {estimated wire, 10 ff} 2430 940 0 0 0.2 0.2 {}
C {lab_pin.sym} 2400 870 0 0 {name=l47 lab=xn}
C {lab_pin.sym} 2400 930 0 0 {name=l48 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 1200 0 0 {name=C6 model=cap_cmim w=2.6u l=2.6u m=1 spiceprefix=X}
T {estimated wire, 10 ff} 30 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 1170 0 0 {name=l49 lab=xp}
C {lab_pin.sym} 0 1230 0 0 {name=l50 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 1200 0 0 {name=C7 model=cap_cmim w=3.7u l=3.7u m=1 spiceprefix=X}
T {estimated wire, 20 ff} 630 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 1170 0 0 {name=l51 lab=outp}
C {lab_pin.sym} 600 1230 0 0 {name=l52 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 1200 0 0 {name=C8 model=cap_cmim w=3.7u l=3.7u m=1 spiceprefix=X}
T {estimated wire, 20 ff} 1230 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 1170 0 0 {name=l53 lab=outn}
C {lab_pin.sym} 1200 1230 0 0 {name=l54 lab=vss}
