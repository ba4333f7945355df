v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=en}
C {opin.sym} -200 60 0 0 {name=p2 lab=iref}
C {opin.sym} -200 120 0 0 {name=p3 lab=vreg}
C {iopin.sym} -200 180 0 0 {name=p4 lab=vddh}
C {iopin.sym} -200 240 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {enable input, on at 1.14 v} 30 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=enb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=M2 l=20u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {weak pull-up, about 1 ua} 630 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 30 0 0 {name=l5 lab=enb}
C {lab_pin.sym} 580 0 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 620 -30 0 0 {name=l7 lab=vddh}
C {lab_pin.sym} 620 0 0 0 {name=l8 lab=vddh}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=M3 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {inverter to vddh levels} 1230 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 30 0 0 {name=l9 lab=ena}
C {lab_pin.sym} 1180 0 0 0 {name=l10 lab=enb}
C {lab_pin.sym} 1220 -30 0 0 {name=l11 lab=vddh}
C {lab_pin.sym} 1220 0 0 0 {name=l12 lab=vddh}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 0 0 0 {name=M4 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {inverter pull-down} 1830 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 -30 0 0 {name=l13 lab=ena}
C {lab_pin.sym} 1780 0 0 0 {name=l14 lab=enb}
C {lab_pin.sym} 1820 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1820 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 0 0 0 {name=M5 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {off: mirrors to vddh} 2430 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 30 0 0 {name=l17 lab=pb}
C {lab_pin.sym} 2380 0 0 0 {name=l18 lab=ena}
C {lab_pin.sym} 2420 -30 0 0 {name=l19 lab=vddh}
C {lab_pin.sym} 2420 0 0 0 {name=l20 lab=vddh}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=M6 l=0.5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {off: pass gate to vddh} 30 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 330 0 0 {name=l21 lab=g}
C {lab_pin.sym} -20 300 0 0 {name=l22 lab=ena}
C {lab_pin.sym} 20 270 0 0 {name=l23 lab=vddh}
C {lab_pin.sym} 20 300 0 0 {name=l24 lab=vddh}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 300 0 0 {name=M7 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {bandgap mirror, 20 ua a branch, long for matching} 630 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 330 0 0 {name=l25 lab=va}
C {lab_pin.sym} 580 300 0 0 {name=l26 lab=pb}
C {lab_pin.sym} 620 270 0 0 {name=l27 lab=vddh}
C {lab_pin.sym} 620 300 0 0 {name=l28 lab=vddh}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 300 0 0 {name=M8 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {matches m7} 1230 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 330 0 0 {name=l29 lab=vb}
C {lab_pin.sym} 1180 300 0 0 {name=l30 lab=pb}
C {lab_pin.sym} 1220 270 0 0 {name=l31 lab=vddh}
C {lab_pin.sym} 1220 300 0 0 {name=l32 lab=vddh}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 300 0 0 {name=M9 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {reference branch, 20 ua} 1830 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 330 0 0 {name=l33 lab=vr}
C {lab_pin.sym} 1780 300 0 0 {name=l34 lab=pb}
C {lab_pin.sym} 1820 270 0 0 {name=l35 lab=vddh}
C {lab_pin.sym} 1820 300 0 0 {name=l36 lab=vddh}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 300 0 0 {name=M10 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {iref out, 20 ua: a bandgap voltage over an rppd} 2430 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 330 0 0 {name=l37 lab=iref}
C {lab_pin.sym} 2380 300 0 0 {name=l38 lab=pb}
C {lab_pin.sym} 2420 270 0 0 {name=l39 lab=vddh}
C {lab_pin.sym} 2420 300 0 0 {name=l40 lab=vddh}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=M11 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {cascode bias branch, 20 ua} 30 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 630 0 0 {name=l41 lab=nb}
C {lab_pin.sym} -20 600 0 0 {name=l42 lab=pb}
C {lab_pin.sym} 20 570 0 0 {name=l43 lab=vddh}
C {lab_pin.sym} 20 600 0 0 {name=l44 lab=vddh}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 600 0 0 {name=M12 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {mirror input, set by the amplifier} 630 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 630 0 0 {name=l45 lab=pb}
C {lab_pin.sym} 580 600 0 0 {name=l46 lab=pb}
C {lab_pin.sym} 620 570 0 0 {name=l47 lab=vddh}
C {lab_pin.sym} 620 600 0 0 {name=l48 lab=vddh}
C {sg13g2_pr/npn13G2.sym} 1200 600 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
T {unit diode, vce is one vbe} 1230 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 570 0 0 {name=l49 lab=va}
C {lab_pin.sym} 1180 600 0 0 {name=l50 lab=va}
C {lab_pin.sym} 1220 630 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1220 600 0 0 {name=l52 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1800 600 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=8}
T {eight-fold diode, vce is one vbe} 1830 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 570 0 0 {name=l53 lab=vq}
C {lab_pin.sym} 1780 600 0 0 {name=l54 lab=vq}
C {lab_pin.sym} 1820 630 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1820 600 0 0 {name=l56 lab=vss}
C {sg13g2_pr/rppd.sym} 2400 600 0 0 {name=R1 w=1u l=34.20u model=rppd body=vss spiceprefix=X b=0 m=1}
T {ptat resistor, 20 ua a branch} 2430 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 2400 570 0 0 {name=l57 lab=vb}
C {lab_pin.sym} 2400 630 0 0 {name=l58 lab=vq}
C {sg13g2_pr/rppd.sym} 0 900 0 0 {name=R2 w=0.5u l=102.10u model=rppd body=vss spiceprefix=X b=0 m=1}
T {vbe resistors, the ratio to r1 flattens vreg over temperature} 30 940 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 870 0 0 {name=l59 lab=va}
C {lab_pin.sym} 0 930 0 0 {name=l60 lab=vss}
C {sg13g2_pr/rppd.sym} 600 900 0 0 {name=R3 w=0.5u l=102.10u model=rppd body=vss spiceprefix=X b=0 m=1}
T {matches r2} 630 940 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 870 0 0 {name=l61 lab=vb}
C {lab_pin.sym} 600 930 0 0 {name=l62 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 900 0 0 {name=M13 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {bandgap amplifier tail, 40 ua} 1230 940 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 930 0 0 {name=l63 lab=o1s}
C {lab_pin.sym} 1180 900 0 0 {name=l64 lab=pb}
C {lab_pin.sym} 1220 870 0 0 {name=l65 lab=vddh}
C {lab_pin.sym} 1220 900 0 0 {name=l66 lab=vddh}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 900 0 0 {name=M14 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {bandgap amplifier pair} 1830 940 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 930 0 0 {name=l67 lab=n1}
C {lab_pin.sym} 1780 900 0 0 {name=l68 lab=va}
C {lab_pin.sym} 1820 870 0 0 {name=l69 lab=o1s}
C {lab_pin.sym} 1820 900 0 0 {name=l70 lab=o1s}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 900 0 0 {name=M15 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {matches m14} 2430 940 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 930 0 0 {name=l71 lab=o1}
C {lab_pin.sym} 2380 900 0 0 {name=l72 lab=vb}
C {lab_pin.sym} 2420 870 0 0 {name=l73 lab=o1s}
C {lab_pin.sym} 2420 900 0 0 {name=l74 lab=o1s}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1200 0 0 {name=M16 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {bandgap amplifier load} 30 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1170 0 0 {name=l75 lab=n1}
C {lab_pin.sym} -20 1200 0 0 {name=l76 lab=n1}
C {lab_pin.sym} 20 1230 0 0 {name=l77 lab=vss}
C {lab_pin.sym} 20 1200 0 0 {name=l78 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1200 0 0 {name=M17 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {matches m16} 630 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 1170 0 0 {name=l79 lab=o1}
C {lab_pin.sym} 580 1200 0 0 {name=l80 lab=n1}
C {lab_pin.sym} 620 1230 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 620 1200 0 0 {name=l82 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1200 0 0 {name=M18 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {drives the mirror input, 20 ua} 1230 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1170 0 0 {name=l83 lab=pb}
C {lab_pin.sym} 1180 1200 0 0 {name=l84 lab=o1}
C {lab_pin.sym} 1220 1230 0 0 {name=l85 lab=vss}
C {lab_pin.sym} 1220 1200 0 0 {name=l86 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1800 1200 0 0 {name=C1 model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
T {bandgap loop compensation, 2.9 pf} 1830 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1800 1170 0 0 {name=l87 lab=o1}
C {lab_pin.sym} 1800 1230 0 0 {name=l88 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 1200 0 0 {name=M19 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {start-up pull-up, about 1.5 ua} 2430 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 1230 0 0 {name=l89 lab=s1}
C {lab_pin.sym} 2380 1200 0 0 {name=l90 lab=vss}
C {lab_pin.sym} 2420 1170 0 0 {name=l91 lab=vddh}
C {lab_pin.sym} 2420 1200 0 0 {name=l92 lab=vddh}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1500 0 0 {name=M20 l=1u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {a diode voltage on va holds s1 low} 30 1540 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1470 0 0 {name=l93 lab=s1}
C {lab_pin.sym} -20 1500 0 0 {name=l94 lab=va}
C {lab_pin.sym} 20 1530 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 20 1500 0 0 {name=l96 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1500 0 0 {name=M21 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {off: no start-up} 630 1540 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 1470 0 0 {name=l97 lab=s1}
C {lab_pin.sym} 580 1500 0 0 {name=l98 lab=enb}
C {lab_pin.sym} 620 1530 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 620 1500 0 0 {name=l100 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1500 0 0 {name=M22 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {start-up lifts the amplifier output, which c1 then holds} 1230 1540 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1470 0 0 {name=l101 lab=vddh}
C {lab_pin.sym} 1180 1500 0 0 {name=l102 lab=s1}
C {lab_pin.sym} 1220 1530 0 0 {name=l103 lab=o1}
C {lab_pin.sym} 1220 1500 0 0 {name=l104 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1500 0 0 {name=M23 l=6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {long bias diode lifts the cascode gate} 1830 1540 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 1470 0 0 {name=l105 lab=nb}
C {lab_pin.sym} 1780 1500 0 0 {name=l106 lab=nb}
C {lab_pin.sym} 1820 1530 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 1820 1500 0 0 {name=l108 lab=vss}
C {sg13g2_pr/rppd.sym} 2400 1500 0 0 {name=R4 w=0.5u l=118.15u model=rppd body=vss spiceprefix=X b=0 m=1}
T {reference, trimmed for vreg of 2.5 v} 2430 1540 0 0 0.2 0.2 {}
C {lab_pin.sym} 2400 1470 0 0 {name=l109 lab=vr}
C {lab_pin.sym} 2400 1530 0 0 {name=l110 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 1800 0 0 {name=C2 model=cap_cmim w=100u l=100u m=1 spiceprefix=X}
T {reference filter, 15 pf: the reference carries no rail ripple} 30 1840 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 1770 0 0 {name=l111 lab=vr}
C {lab_pin.sym} 0 1830 0 0 {name=l112 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1800 0 0 {name=M24 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {error amplifier tail, 10 ua} 630 1840 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 1830 0 0 {name=l113 lab=ts}
C {lab_pin.sym} 580 1800 0 0 {name=l114 lab=pb}
C {lab_pin.sym} 620 1770 0 0 {name=l115 lab=vddh}
C {lab_pin.sym} 620 1800 0 0 {name=l116 lab=vddh}
C {sg13g2_pr/rppd.sym} 1200 1800 0 0 {name=R5 w=0.5u l=9.46u model=rppd body=vss spiceprefix=X b=0 m=1}
T {degeneration sets the proportional gain} 1230 1840 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 1770 0 0 {name=l117 lab=ts}
C {lab_pin.sym} 1200 1830 0 0 {name=l118 lab=tsa}
C {sg13g2_pr/rppd.sym} 1800 1800 0 0 {name=R6 w=0.5u l=9.46u model=rppd body=vss spiceprefix=X b=0 m=1}
T {matches r5} 1830 1840 0 0 0.2 0.2 {}
C {lab_pin.sym} 1800 1770 0 0 {name=l119 lab=ts}
C {lab_pin.sym} 1800 1830 0 0 {name=l120 lab=tsb}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 1800 0 0 {name=M25 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {error amplifier pair, wells on the tail} 2430 1840 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 1830 0 0 {name=l121 lab=na}
C {lab_pin.sym} 2380 1800 0 0 {name=l122 lab=vr}
C {lab_pin.sym} 2420 1770 0 0 {name=l123 lab=tsa}
C {lab_pin.sym} 2420 1800 0 0 {name=l124 lab=ts}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2100 0 0 {name=M26 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {matches m25} 30 2140 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2130 0 0 {name=l125 lab=x}
C {lab_pin.sym} -20 2100 0 0 {name=l126 lab=fb}
C {lab_pin.sym} 20 2070 0 0 {name=l127 lab=tsb}
C {lab_pin.sym} 20 2100 0 0 {name=l128 lab=ts}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 2100 0 0 {name=M27 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {error amplifier load} 630 2140 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 2070 0 0 {name=l129 lab=na}
C {lab_pin.sym} 580 2100 0 0 {name=l130 lab=na}
C {lab_pin.sym} 620 2130 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 620 2100 0 0 {name=l132 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2100 0 0 {name=M28 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {matches m27} 1230 2140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 2070 0 0 {name=l133 lab=x}
C {lab_pin.sym} 1180 2100 0 0 {name=l134 lab=na}
C {lab_pin.sym} 1220 2130 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 1220 2100 0 0 {name=l136 lab=vss}
C {sg13g2_pr/rppd.sym} 1800 2100 0 0 {name=R7 w=0.5u l=87.30u model=rppd body=vss spiceprefix=X b=0 m=1}
T {proportional part of the loop} 1830 2140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1800 2070 0 0 {name=l137 lab=x}
C {lab_pin.sym} 1800 2130 0 0 {name=l138 lab=xz}
C {sg13g2_pr/cap_cmim.sym} 2400 2100 0 0 {name=C3 model=cap_cmim w=100u l=100u m=1 spiceprefix=X}
T {integral part, 15 pf: stable at no load} 2430 2140 0 0 0.2 0.2 {}
C {lab_pin.sym} 2400 2070 0 0 {name=l139 lab=xz}
C {lab_pin.sym} 2400 2130 0 0 {name=l140 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2400 0 0 {name=M29 l=0.5u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {gate driver current, short for a light load on x} 30 2440 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2370 0 0 {name=l141 lab=gc}
C {lab_pin.sym} -20 2400 0 0 {name=l142 lab=x}
C {lab_pin.sym} 20 2430 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 20 2400 0 0 {name=l144 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 2400 0 0 {name=M32 l=0.5u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {cascode keeps the pass gate off x} 630 2440 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 2370 0 0 {name=l145 lab=g}
C {lab_pin.sym} 580 2400 0 0 {name=l146 lab=nb}
C {lab_pin.sym} 620 2430 0 0 {name=l147 lab=gc}
C {lab_pin.sym} 620 2400 0 0 {name=l148 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 2400 0 0 {name=M30 l=1u w=240u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
T {pass mirror input, 1 to 25: 0.68 ma at full load} 1230 2440 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 2430 0 0 {name=l149 lab=g}
C {lab_pin.sym} 1180 2400 0 0 {name=l150 lab=g}
C {lab_pin.sym} 1220 2370 0 0 {name=l151 lab=vddh}
C {lab_pin.sym} 1220 2400 0 0 {name=l152 lab=vddh}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 2400 0 0 {name=M31 l=1u w=6000u ng=200 m=1 model=sg13_hv_pmos spiceprefix=X}
T {pass device, 6 mm: long for rejection, wide for dropout} 1830 2440 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 2430 0 0 {name=l153 lab=vreg}
C {lab_pin.sym} 1780 2400 0 0 {name=l154 lab=g}
C {lab_pin.sym} 1820 2370 0 0 {name=l155 lab=vddh}
C {lab_pin.sym} 1820 2400 0 0 {name=l156 lab=vddh}
C {sg13g2_pr/cap_cmim.sym} 2400 2400 0 0 {name=C4 model=cap_cmim w=700u l=700u m=1 spiceprefix=X}
T {output capacitor, 735 pf, for rejection at 1 mhz; an array in layout} 2430 2440 0 0 0.2 0.2 {}
C {lab_pin.sym} 2400 2370 0 0 {name=l157 lab=vreg}
C {lab_pin.sym} 2400 2430 0 0 {name=l158 lab=vss}
C {sg13g2_pr/rppd.sym} 0 2700 0 0 {name=R8 w=1u l=19.85u model=rppd body=vss spiceprefix=X b=0 m=1}
T {feedback divider, 250 ua: a minimum load that keeps the loop stable} 30 2740 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 2670 0 0 {name=l159 lab=vreg}
C {lab_pin.sym} 0 2730 0 0 {name=l160 lab=fb}
C {sg13g2_pr/rppd.sym} 600 2700 0 0 {name=R9 w=1u l=18.30u model=rppd body=vss spiceprefix=X b=0 m=1}
T {with r8, 2.08 to 1} 630 2740 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 2670 0 0 {name=l161 lab=fb}
C {lab_pin.sym} 600 2730 0 0 {name=l162 lab=vss}
