v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -400 0 0 {name=p1 lab=in}
C {ipin.sym} -200 -360 0 0 {name=p2 lab=cell3}
C {opin.sym} -200 -320 0 0 {name=p3 lab=out}
C {iopin.sym} -200 -280 0 0 {name=p4 lab=vdd}
C {iopin.sym} -200 -240 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=Mf1n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l1 lab=free}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=cell3}
C {lab_pin.sym} 220 30 0 0 {name=l3 lab=f1}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=vss}
T {free: cleared while in is high, set again once cell 3's mod-out is low} 240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=Mf2n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l5 lab=f1}
C {lab_pin.sym} 500 0 0 0 {name=l6 lab=used}
C {lab_pin.sym} 540 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 540 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=Mf3n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 0 {name=l9 lab=free}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=in}
C {lab_pin.sym} 860 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 860 0 0 0 {name=l12 lab=vss}
T {clears free within one input period} 880 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 0 0 0 {name=Mf1p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 30 0 0 {name=l13 lab=f2}
C {lab_pin.sym} 1140 0 0 0 {name=l14 lab=cell3}
C {lab_pin.sym} 1180 -30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=Mf2p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 230 0 0 {name=l17 lab=f2}
C {lab_pin.sym} 180 200 0 0 {name=l18 lab=used}
C {lab_pin.sym} 220 170 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 220 200 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 200 0 0 {name=Mf3p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 230 0 0 {name=l21 lab=free}
C {lab_pin.sym} 500 200 0 0 {name=l22 lab=in}
C {lab_pin.sym} 540 170 0 0 {name=l23 lab=f2}
C {lab_pin.sym} 540 200 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 200 0 0 {name=Mup l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 230 0 0 {name=l25 lab=used}
C {lab_pin.sym} 820 200 0 0 {name=l26 lab=free}
C {lab_pin.sym} 860 170 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 860 200 0 0 {name=l28 lab=vdd}
T {used blocks held from when in rises until cell 3's mod-out falls, which may come after in falls} 880 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 200 0 0 {name=Mun l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 170 0 0 {name=l29 lab=used}
C {lab_pin.sym} 1140 200 0 0 {name=l30 lab=free}
C {lab_pin.sym} 1180 230 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1180 200 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=Ma1n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l33 lab=setb}
C {lab_pin.sym} 180 400 0 0 {name=l34 lab=cell3}
C {lab_pin.sym} 220 430 0 0 {name=l35 lab=a1}
C {lab_pin.sym} 220 400 0 0 {name=l36 lab=vss}
T {set by cell 3's mod-out while free} 240 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 400 0 0 {name=Ma2n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 370 0 0 {name=l37 lab=a1}
C {lab_pin.sym} 500 400 0 0 {name=l38 lab=free}
C {lab_pin.sym} 540 430 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 540 400 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 400 0 0 {name=Ma3n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 370 0 0 {name=l41 lab=setb}
C {lab_pin.sym} 820 400 0 0 {name=l42 lab=held}
C {lab_pin.sym} 860 430 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 860 400 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 400 0 0 {name=Ma1p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 430 0 0 {name=l45 lab=a2}
C {lab_pin.sym} 1140 400 0 0 {name=l46 lab=cell3}
C {lab_pin.sym} 1180 370 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 1180 400 0 0 {name=l48 lab=vdd}
T {minimum sizes: off the accurate edge's path, and a light load on the mod-out} 1200 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=Ma2p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 630 0 0 {name=l49 lab=a2}
C {lab_pin.sym} 180 600 0 0 {name=l50 lab=free}
C {lab_pin.sym} 220 570 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 220 600 0 0 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 600 0 0 {name=Ma3p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 630 0 0 {name=l53 lab=setb}
C {lab_pin.sym} 500 600 0 0 {name=l54 lab=held}
C {lab_pin.sym} 540 570 0 0 {name=l55 lab=a2}
C {lab_pin.sym} 540 600 0 0 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 600 0 0 {name=Mb1p l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 630 0 0 {name=l57 lab=b1}
C {lab_pin.sym} 820 600 0 0 {name=l58 lab=setb}
C {lab_pin.sym} 860 570 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 860 600 0 0 {name=l60 lab=vdd}
T {held: nor of in, setb and used; three times the width for the series pull-up, for an early rise} 880 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 600 0 0 {name=Mb2p l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 630 0 0 {name=l61 lab=b2}
C {lab_pin.sym} 1140 600 0 0 {name=l62 lab=used}
C {lab_pin.sym} 1180 570 0 0 {name=l63 lab=b1}
C {lab_pin.sym} 1180 600 0 0 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 800 0 0 {name=Mb3p l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 830 0 0 {name=l65 lab=held}
C {lab_pin.sym} 180 800 0 0 {name=l66 lab=in}
C {lab_pin.sym} 220 770 0 0 {name=l67 lab=b2}
C {lab_pin.sym} 220 800 0 0 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 800 0 0 {name=Mb1n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 770 0 0 {name=l69 lab=held}
C {lab_pin.sym} 500 800 0 0 {name=l70 lab=in}
C {lab_pin.sym} 540 830 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 540 800 0 0 {name=l72 lab=vss}
T {in clears held well within one input period} 560 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 800 0 0 {name=Mb2n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 770 0 0 {name=l73 lab=held}
C {lab_pin.sym} 820 800 0 0 {name=l74 lab=setb}
C {lab_pin.sym} 860 830 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 860 800 0 0 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 800 0 0 {name=Mb3n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 770 0 0 {name=l77 lab=held}
C {lab_pin.sym} 1140 800 0 0 {name=l78 lab=used}
C {lab_pin.sym} 1180 830 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1180 800 0 0 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1000 0 0 {name=Mc1p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1030 0 0 {name=l81 lab=c1}
C {lab_pin.sym} 180 1000 0 0 {name=l82 lab=held}
C {lab_pin.sym} 220 970 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 220 1000 0 0 {name=l84 lab=vdd}
T {nor of in and held: twice the inverter's width for the series pull-up} 240 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1000 0 0 {name=Mc2p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1030 0 0 {name=l85 lab=outb}
C {lab_pin.sym} 500 1000 0 0 {name=l86 lab=in}
C {lab_pin.sym} 540 970 0 0 {name=l87 lab=c1}
C {lab_pin.sym} 540 1000 0 0 {name=l88 lab=vdd}
T {in next to the output, it gives the accurate edge} 560 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1000 0 0 {name=Mc1n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 970 0 0 {name=l89 lab=outb}
C {lab_pin.sym} 820 1000 0 0 {name=l90 lab=in}
C {lab_pin.sym} 860 1030 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 860 1000 0 0 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 1000 0 0 {name=Mc2n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 970 0 0 {name=l93 lab=outb}
C {lab_pin.sym} 1140 1000 0 0 {name=l94 lab=held}
C {lab_pin.sym} 1180 1030 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 1180 1000 0 0 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1200 0 0 {name=Mdp l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1230 0 0 {name=l97 lab=out}
C {lab_pin.sym} 180 1200 0 0 {name=l98 lab=outb}
C {lab_pin.sym} 220 1170 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 220 1200 0 0 {name=l100 lab=vdd}
T {drives the dtc input and wire, as cml2cmos's output stage} 240 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1200 0 0 {name=Mdn l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1170 0 0 {name=l101 lab=out}
C {lab_pin.sym} 500 1200 0 0 {name=l102 lab=outb}
C {lab_pin.sym} 540 1230 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 540 1200 0 0 {name=l104 lab=vss}
