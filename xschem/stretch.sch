v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -400 0 0 {name=p1 lab=in}
C {ipin.sym} -200 -360 0 0 {name=p2 lab=cell3}
C {ipin.sym} -200 -320 0 0 {name=p3 lab=cell4}
C {opin.sym} -200 -280 0 0 {name=p4 lab=out}
C {iopin.sym} -200 -240 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 -200 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=Ma1n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l1 lab=setb}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=cell3}
C {lab_pin.sym} 220 30 0 0 {name=l3 lab=a1}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=vss}
T {set while both mod-outs are high: cell 3's within cell 4's, ending a period before in falls; series pair at twice minimum} 240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=Ma2n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l5 lab=a1}
C {lab_pin.sym} 500 0 0 0 {name=l6 lab=cell4}
C {lab_pin.sym} 540 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 540 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=Ma3n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 0 {name=l9 lab=setb}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=held}
C {lab_pin.sym} 860 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 860 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 0 0 0 {name=Ma1p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 30 0 0 {name=l13 lab=a2}
C {lab_pin.sym} 1140 0 0 0 {name=l14 lab=cell3}
C {lab_pin.sym} 1180 -30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l16 lab=vdd}
T {minimum sizes: off the accurate edge's path, and a light load on the mod-outs} 1200 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=Ma2p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 230 0 0 {name=l17 lab=a2}
C {lab_pin.sym} 180 200 0 0 {name=l18 lab=cell4}
C {lab_pin.sym} 220 170 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 220 200 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 200 0 0 {name=Ma3p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 230 0 0 {name=l21 lab=setb}
C {lab_pin.sym} 500 200 0 0 {name=l22 lab=held}
C {lab_pin.sym} 540 170 0 0 {name=l23 lab=a2}
C {lab_pin.sym} 540 200 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 200 0 0 {name=Mb1p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 230 0 0 {name=l25 lab=b1}
C {lab_pin.sym} 820 200 0 0 {name=l26 lab=setb}
C {lab_pin.sym} 860 170 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 860 200 0 0 {name=l28 lab=vdd}
T {held: set by the mod-outs, cleared while in is high; the series pull-up wide for an early rise} 880 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 200 0 0 {name=Mb2p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 230 0 0 {name=l29 lab=held}
C {lab_pin.sym} 1140 200 0 0 {name=l30 lab=in}
C {lab_pin.sym} 1180 170 0 0 {name=l31 lab=b1}
C {lab_pin.sym} 1180 200 0 0 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=Mb1n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l33 lab=held}
C {lab_pin.sym} 180 400 0 0 {name=l34 lab=in}
C {lab_pin.sym} 220 430 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 220 400 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 400 0 0 {name=Mb2n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 370 0 0 {name=l37 lab=held}
C {lab_pin.sym} 500 400 0 0 {name=l38 lab=setb}
C {lab_pin.sym} 540 430 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 540 400 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 400 0 0 {name=Mc1p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 430 0 0 {name=l41 lab=c1}
C {lab_pin.sym} 820 400 0 0 {name=l42 lab=held}
C {lab_pin.sym} 860 370 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 860 400 0 0 {name=l44 lab=vdd}
T {nor of in and held: twice the inverter's width for the series pull-up} 880 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 400 0 0 {name=Mc2p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 430 0 0 {name=l45 lab=outb}
C {lab_pin.sym} 1140 400 0 0 {name=l46 lab=in}
C {lab_pin.sym} 1180 370 0 0 {name=l47 lab=c1}
C {lab_pin.sym} 1180 400 0 0 {name=l48 lab=vdd}
T {in next to the output, it gives the accurate edge} 1200 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=Mc1n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l49 lab=outb}
C {lab_pin.sym} 180 600 0 0 {name=l50 lab=in}
C {lab_pin.sym} 220 630 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 220 600 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 600 0 0 {name=Mc2n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 570 0 0 {name=l53 lab=outb}
C {lab_pin.sym} 500 600 0 0 {name=l54 lab=held}
C {lab_pin.sym} 540 630 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 540 600 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 600 0 0 {name=Mdp l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 630 0 0 {name=l57 lab=out}
C {lab_pin.sym} 820 600 0 0 {name=l58 lab=outb}
C {lab_pin.sym} 860 570 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 860 600 0 0 {name=l60 lab=vdd}
T {drives the dtc input and wire, as cml2cmos's output stage} 880 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 600 0 0 {name=Mdn l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 570 0 0 {name=l61 lab=out}
C {lab_pin.sym} 1140 600 0 0 {name=l62 lab=outb}
C {lab_pin.sym} 1180 630 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1180 600 0 0 {name=l64 lab=vss}
