v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -400 0 0 {name=p1 lab=ref}
C {ipin.sym} -200 -360 0 0 {name=p2 lab=div}
C {opin.sym} -200 -320 0 0 {name=p3 lab=up}
C {opin.sym} -200 -280 0 0 {name=p4 lab=dn}
C {opin.sym} -200 -240 0 0 {name=p5 lab=rst}
C {iopin.sym} -200 -200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -200 -160 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=I1rp l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l1 lab=rib}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=ref}
C {lab_pin.sym} 220 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=vdd}
T {input buffers, sharp edges into the latch and the nor} 240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=I1rn l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l5 lab=rib}
C {lab_pin.sym} 500 0 0 0 {name=l6 lab=ref}
C {lab_pin.sym} 540 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 540 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 0 0 0 {name=I2rp l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 30 0 0 {name=l9 lab=refi}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=rib}
C {lab_pin.sym} 860 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 860 0 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 0 0 0 {name=I2rn l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -30 0 0 {name=l13 lab=refi}
C {lab_pin.sym} 1140 0 0 0 {name=l14 lab=rib}
C {lab_pin.sym} 1180 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1180 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 0 0 0 {name=I1dp l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 30 0 0 {name=l17 lab=dib}
C {lab_pin.sym} 1460 0 0 0 {name=l18 lab=div}
C {lab_pin.sym} 1500 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1500 0 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=I1dn l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l21 lab=dib}
C {lab_pin.sym} 1780 0 0 0 {name=l22 lab=div}
C {lab_pin.sym} 1820 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1820 0 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=I2dp l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 230 0 0 {name=l25 lab=divi}
C {lab_pin.sym} 180 200 0 0 {name=l26 lab=dib}
C {lab_pin.sym} 220 170 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 220 200 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 200 0 0 {name=I2dn l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 170 0 0 {name=l29 lab=divi}
C {lab_pin.sym} 500 200 0 0 {name=l30 lab=dib}
C {lab_pin.sym} 540 230 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 540 200 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 200 0 0 {name=PAu l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 230 0 0 {name=l33 lab=su}
C {lab_pin.sym} 820 200 0 0 {name=l34 lab=hu}
C {lab_pin.sym} 860 170 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 860 200 0 0 {name=l36 lab=vdd}
T {block from the other side, in series with the set so it cannot clear a set latch} 880 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 200 0 0 {name=PBu l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 230 0 0 {name=l37 lab=xu}
C {lab_pin.sym} 1140 200 0 0 {name=l38 lab=refi}
C {lab_pin.sym} 1180 170 0 0 {name=l39 lab=su}
C {lab_pin.sym} 1180 200 0 0 {name=l40 lab=vdd}
T {set on the falling input} 1200 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 200 0 0 {name=PAd l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 230 0 0 {name=l41 lab=sd}
C {lab_pin.sym} 1460 200 0 0 {name=l42 lab=hd}
C {lab_pin.sym} 1500 170 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1500 200 0 0 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 200 0 0 {name=PBd l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 230 0 0 {name=l45 lab=xd}
C {lab_pin.sym} 1780 200 0 0 {name=l46 lab=divi}
C {lab_pin.sym} 1820 170 0 0 {name=l47 lab=sd}
C {lab_pin.sym} 1820 200 0 0 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=N2u l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l49 lab=xu}
C {lab_pin.sym} 180 400 0 0 {name=l50 lab=rsu}
C {lab_pin.sym} 220 430 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 220 400 0 0 {name=l52 lab=vss}
T {reset, the set stack is blocked while it acts; 4 um sets the overlap with the drawn wiring} 240 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 400 0 0 {name=N2d l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 370 0 0 {name=l53 lab=xd}
C {lab_pin.sym} 500 400 0 0 {name=l54 lab=rsd}
C {lab_pin.sym} 540 430 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 540 400 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 400 0 0 {name=Kup l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 430 0 0 {name=l57 lab=xu}
C {lab_pin.sym} 820 400 0 0 {name=l58 lab=xub}
C {lab_pin.sym} 860 370 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 860 400 0 0 {name=l60 lab=vdd}
T {weak keeper} 880 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 400 0 0 {name=Kun l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 370 0 0 {name=l61 lab=xu}
C {lab_pin.sym} 1140 400 0 0 {name=l62 lab=xub}
C {lab_pin.sym} 1180 430 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1180 400 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 400 0 0 {name=Kdp l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 430 0 0 {name=l65 lab=xd}
C {lab_pin.sym} 1460 400 0 0 {name=l66 lab=xdb}
C {lab_pin.sym} 1500 370 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 1500 400 0 0 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 400 0 0 {name=Kdn l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 370 0 0 {name=l69 lab=xd}
C {lab_pin.sym} 1780 400 0 0 {name=l70 lab=xdb}
C {lab_pin.sym} 1820 430 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1820 400 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=B1up l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 630 0 0 {name=l73 lab=xub}
C {lab_pin.sym} 180 600 0 0 {name=l74 lab=xu}
C {lab_pin.sym} 220 570 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 220 600 0 0 {name=l76 lab=vdd}
T {output buffer, settles within the pulse so both widths follow the edges} 240 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 600 0 0 {name=B1un l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 570 0 0 {name=l77 lab=xub}
C {lab_pin.sym} 500 600 0 0 {name=l78 lab=xu}
C {lab_pin.sym} 540 630 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 540 600 0 0 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 600 0 0 {name=B2up l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 630 0 0 {name=l81 lab=up}
C {lab_pin.sym} 820 600 0 0 {name=l82 lab=xub}
C {lab_pin.sym} 860 570 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 860 600 0 0 {name=l84 lab=vdd}
T {drives the pump and the bbpd} 880 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 600 0 0 {name=B2un l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 570 0 0 {name=l85 lab=up}
C {lab_pin.sym} 1140 600 0 0 {name=l86 lab=xub}
C {lab_pin.sym} 1180 630 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1180 600 0 0 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 600 0 0 {name=B1dp l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 630 0 0 {name=l89 lab=xdb}
C {lab_pin.sym} 1460 600 0 0 {name=l90 lab=xd}
C {lab_pin.sym} 1500 570 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 1500 600 0 0 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 600 0 0 {name=B1dn l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 570 0 0 {name=l93 lab=xdb}
C {lab_pin.sym} 1780 600 0 0 {name=l94 lab=xd}
C {lab_pin.sym} 1820 630 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 1820 600 0 0 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 800 0 0 {name=B2dp l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 830 0 0 {name=l97 lab=dn}
C {lab_pin.sym} 180 800 0 0 {name=l98 lab=xdb}
C {lab_pin.sym} 220 770 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 220 800 0 0 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 800 0 0 {name=B2dn l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 770 0 0 {name=l101 lab=dn}
C {lab_pin.sym} 500 800 0 0 {name=l102 lab=xdb}
C {lab_pin.sym} 540 830 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 540 800 0 0 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 800 0 0 {name=H1up l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 830 0 0 {name=l105 lab=h1u}
C {lab_pin.sym} 820 800 0 0 {name=l106 lab=xub}
C {lab_pin.sym} 860 770 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 860 800 0 0 {name=l108 lab=vdd}
T {hold delay, two inverters; the onset is this delay; 2 um for the drawn wiring across the axis} 880 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 800 0 0 {name=H1un l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 770 0 0 {name=l109 lab=h1u}
C {lab_pin.sym} 1140 800 0 0 {name=l110 lab=xub}
C {lab_pin.sym} 1180 830 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 1180 800 0 0 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 800 0 0 {name=H2up l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 830 0 0 {name=l113 lab=h2u}
C {lab_pin.sym} 1460 800 0 0 {name=l114 lab=h1u}
C {lab_pin.sym} 1500 770 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 1500 800 0 0 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 800 0 0 {name=H2un l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 770 0 0 {name=l117 lab=h2u}
C {lab_pin.sym} 1780 800 0 0 {name=l118 lab=h1u}
C {lab_pin.sym} 1820 830 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 1820 800 0 0 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1000 0 0 {name=H1dp l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1030 0 0 {name=l121 lab=h1d}
C {lab_pin.sym} 180 1000 0 0 {name=l122 lab=xdb}
C {lab_pin.sym} 220 970 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 220 1000 0 0 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1000 0 0 {name=H1dn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 970 0 0 {name=l125 lab=h1d}
C {lab_pin.sym} 500 1000 0 0 {name=l126 lab=xdb}
C {lab_pin.sym} 540 1030 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 540 1000 0 0 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1000 0 0 {name=H2dp l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1030 0 0 {name=l129 lab=h2d}
C {lab_pin.sym} 820 1000 0 0 {name=l130 lab=h1d}
C {lab_pin.sym} 860 970 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 860 1000 0 0 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 1000 0 0 {name=H2dn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 970 0 0 {name=l133 lab=h2d}
C {lab_pin.sym} 1140 1000 0 0 {name=l134 lab=h1d}
C {lab_pin.sym} 1180 1030 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 1180 1000 0 0 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 1000 0 0 {name=Qup l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 1030 0 0 {name=l137 lab=rsub}
C {lab_pin.sym} 1460 1000 0 0 {name=l138 lab=rsu}
C {lab_pin.sym} 1500 970 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} 1500 1000 0 0 {name=l140 lab=vdd}
T {own reset, inverted for the block} 1520 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1000 0 0 {name=Qun l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 970 0 0 {name=l141 lab=rsub}
C {lab_pin.sym} 1780 1000 0 0 {name=l142 lab=rsu}
C {lab_pin.sym} 1820 1030 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 1820 1000 0 0 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1200 0 0 {name=Qdp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1230 0 0 {name=l145 lab=rsdb}
C {lab_pin.sym} 180 1200 0 0 {name=l146 lab=rsd}
C {lab_pin.sym} 220 1170 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} 220 1200 0 0 {name=l148 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1200 0 0 {name=Qdn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1170 0 0 {name=l149 lab=rsdb}
C {lab_pin.sym} 500 1200 0 0 {name=l150 lab=rsd}
C {lab_pin.sym} 540 1230 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 540 1200 0 0 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1200 0 0 {name=G1u l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1230 0 0 {name=l153 lab=hu}
C {lab_pin.sym} 820 1200 0 0 {name=l154 lab=h2d}
C {lab_pin.sym} 860 1170 0 0 {name=l155 lab=vdd}
C {lab_pin.sym} 860 1200 0 0 {name=l156 lab=vdd}
T {block: nand of the other side not set and the own reset idle; 2 um for the drawn wiring} 880 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 1200 0 0 {name=G2u l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 1230 0 0 {name=l157 lab=hu}
C {lab_pin.sym} 1140 1200 0 0 {name=l158 lab=rsub}
C {lab_pin.sym} 1180 1170 0 0 {name=l159 lab=vdd}
C {lab_pin.sym} 1180 1200 0 0 {name=l160 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 1200 0 0 {name=G3u l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 1170 0 0 {name=l161 lab=hu}
C {lab_pin.sym} 1460 1200 0 0 {name=l162 lab=h2d}
C {lab_pin.sym} 1500 1230 0 0 {name=l163 lab=gu3}
C {lab_pin.sym} 1500 1200 0 0 {name=l164 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1200 0 0 {name=G4u l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1170 0 0 {name=l165 lab=gu3}
C {lab_pin.sym} 1780 1200 0 0 {name=l166 lab=rsub}
C {lab_pin.sym} 1820 1230 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 1820 1200 0 0 {name=l168 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1400 0 0 {name=G1d l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1430 0 0 {name=l169 lab=hd}
C {lab_pin.sym} 180 1400 0 0 {name=l170 lab=h2u}
C {lab_pin.sym} 220 1370 0 0 {name=l171 lab=vdd}
C {lab_pin.sym} 220 1400 0 0 {name=l172 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1400 0 0 {name=G2d l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1430 0 0 {name=l173 lab=hd}
C {lab_pin.sym} 500 1400 0 0 {name=l174 lab=rsdb}
C {lab_pin.sym} 540 1370 0 0 {name=l175 lab=vdd}
C {lab_pin.sym} 540 1400 0 0 {name=l176 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1400 0 0 {name=G3d l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1370 0 0 {name=l177 lab=hd}
C {lab_pin.sym} 820 1400 0 0 {name=l178 lab=h2u}
C {lab_pin.sym} 860 1430 0 0 {name=l179 lab=gd3}
C {lab_pin.sym} 860 1400 0 0 {name=l180 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 1400 0 0 {name=G4d l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1370 0 0 {name=l181 lab=gd3}
C {lab_pin.sym} 1140 1400 0 0 {name=l182 lab=rsdb}
C {lab_pin.sym} 1180 1430 0 0 {name=l183 lab=vss}
C {lab_pin.sym} 1180 1400 0 0 {name=l184 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 1400 0 0 {name=R1a l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 1430 0 0 {name=l185 lab=ra}
C {lab_pin.sym} 1460 1400 0 0 {name=l186 lab=refi}
C {lab_pin.sym} 1500 1370 0 0 {name=l187 lab=vdd}
C {lab_pin.sym} 1500 1400 0 0 {name=l188 lab=vdd}
T {shared nor, two stacks in opposite order so neither input is favoured; 2.5 um for its 11 fF of drawn wiring} 1520 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1400 0 0 {name=R1b l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1430 0 0 {name=l189 lab=rnor}
C {lab_pin.sym} 1780 1400 0 0 {name=l190 lab=divi}
C {lab_pin.sym} 1820 1370 0 0 {name=l191 lab=ra}
C {lab_pin.sym} 1820 1400 0 0 {name=l192 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1600 0 0 {name=R2a l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1630 0 0 {name=l193 lab=rb}
C {lab_pin.sym} 180 1600 0 0 {name=l194 lab=divi}
C {lab_pin.sym} 220 1570 0 0 {name=l195 lab=vdd}
C {lab_pin.sym} 220 1600 0 0 {name=l196 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1600 0 0 {name=R2b l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1630 0 0 {name=l197 lab=rnor}
C {lab_pin.sym} 500 1600 0 0 {name=l198 lab=refi}
C {lab_pin.sym} 540 1570 0 0 {name=l199 lab=rb}
C {lab_pin.sym} 540 1600 0 0 {name=l200 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1600 0 0 {name=R3 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1570 0 0 {name=l201 lab=rnor}
C {lab_pin.sym} 820 1600 0 0 {name=l202 lab=refi}
C {lab_pin.sym} 860 1630 0 0 {name=l203 lab=vss}
C {lab_pin.sym} 860 1600 0 0 {name=l204 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 1600 0 0 {name=R4 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1570 0 0 {name=l205 lab=rnor}
C {lab_pin.sym} 1140 1600 0 0 {name=l206 lab=divi}
C {lab_pin.sym} 1180 1630 0 0 {name=l207 lab=vss}
C {lab_pin.sym} 1180 1600 0 0 {name=l208 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 1600 0 0 {name=D1p l=0.13u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 1630 0 0 {name=l209 lab=rnb}
C {lab_pin.sym} 1460 1600 0 0 {name=l210 lab=rnor}
C {lab_pin.sym} 1500 1570 0 0 {name=l211 lab=vdd}
C {lab_pin.sym} 1500 1600 0 0 {name=l212 lab=vdd}
T {sets the reset pulse: long enough for full pulses, short for the overlap row; sized with the drawn wiring} 1520 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1600 0 0 {name=D1n l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1570 0 0 {name=l213 lab=rnb}
C {lab_pin.sym} 1780 1600 0 0 {name=l214 lab=rnor}
C {lab_pin.sym} 1820 1630 0 0 {name=l215 lab=vss}
C {lab_pin.sym} 1820 1600 0 0 {name=l216 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1800 0 0 {name=Rup l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1830 0 0 {name=l217 lab=rsu}
C {lab_pin.sym} 180 1800 0 0 {name=l218 lab=rnb}
C {lab_pin.sym} 220 1770 0 0 {name=l219 lab=vdd}
C {lab_pin.sym} 220 1800 0 0 {name=l220 lab=vdd}
T {reset node, held until the side's own input returns high; pull-up 4 um for the drawn wiring} 240 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1800 0 0 {name=Run l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1770 0 0 {name=l221 lab=rsu}
C {lab_pin.sym} 500 1800 0 0 {name=l222 lab=refi}
C {lab_pin.sym} 540 1830 0 0 {name=l223 lab=vss}
C {lab_pin.sym} 540 1800 0 0 {name=l224 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1800 0 0 {name=Rdp l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1830 0 0 {name=l225 lab=rsd}
C {lab_pin.sym} 820 1800 0 0 {name=l226 lab=rnb}
C {lab_pin.sym} 860 1770 0 0 {name=l227 lab=vdd}
C {lab_pin.sym} 860 1800 0 0 {name=l228 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 1800 0 0 {name=Rdn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1770 0 0 {name=l229 lab=rsd}
C {lab_pin.sym} 1140 1800 0 0 {name=l230 lab=divi}
C {lab_pin.sym} 1180 1830 0 0 {name=l231 lab=vss}
C {lab_pin.sym} 1180 1800 0 0 {name=l232 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 1800 0 0 {name=E1p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 1830 0 0 {name=l233 lab=rst}
C {lab_pin.sym} 1460 1800 0 0 {name=l234 lab=rnb}
C {lab_pin.sym} 1500 1770 0 0 {name=l235 lab=vdd}
C {lab_pin.sym} 1500 1800 0 0 {name=l236 lab=vdd}
T {reset event for bbpd and lock detect} 1520 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1800 0 0 {name=E1n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1770 0 0 {name=l237 lab=rst}
C {lab_pin.sym} 1780 1800 0 0 {name=l238 lab=rnb}
C {lab_pin.sym} 1820 1830 0 0 {name=l239 lab=vss}
C {lab_pin.sym} 1820 1800 0 0 {name=l240 lab=vss}
