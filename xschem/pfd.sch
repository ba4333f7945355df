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
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=P2u l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l1 lab=up}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=ref}
C {lab_pin.sym} 220 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=vdd}
T {set on the falling input} 240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=N2u l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l5 lab=up}
C {lab_pin.sym} 500 0 0 0 {name=l6 lab=n1u}
C {lab_pin.sym} 540 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 540 0 0 0 {name=l8 lab=vss}
T {ratioed against p2, sets the held tail} 560 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=N1u l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 0 {name=l9 lab=n1u}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=ref}
C {lab_pin.sym} 860 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 860 0 0 0 {name=l12 lab=vss}
T {weak, so the hold charges n1 before the input falls} 880 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 0 0 0 {name=P1u l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 30 0 0 {name=l13 lab=n1u}
C {lab_pin.sym} 1140 0 0 0 {name=l14 lab=dnb}
C {lab_pin.sym} 1180 -30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l16 lab=vdd}
T {hold from the other output} 1200 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 0 0 0 {name=P3u l=0.2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 30 0 0 {name=l17 lab=xu}
C {lab_pin.sym} 1460 0 0 0 {name=l18 lab=ref}
C {lab_pin.sym} 1500 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1500 0 0 0 {name=l20 lab=vdd}
T {nor reset, both inputs low, slow enough for the race to settle} 1520 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=P4u l=0.2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 30 0 0 {name=l21 lab=n1u}
C {lab_pin.sym} 1780 0 0 0 {name=l22 lab=div}
C {lab_pin.sym} 1820 -30 0 0 {name=l23 lab=xu}
C {lab_pin.sym} 1820 0 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=M5up l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 230 0 0 {name=l25 lab=upb}
C {lab_pin.sym} 180 200 0 0 {name=l26 lab=up}
C {lab_pin.sym} 220 170 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 220 200 0 0 {name=l28 lab=vdd}
T {hold inverter} 240 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 200 0 0 {name=M5un l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 170 0 0 {name=l29 lab=upb}
C {lab_pin.sym} 500 200 0 0 {name=l30 lab=up}
C {lab_pin.sym} 540 230 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 540 200 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 200 0 0 {name=N9u l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 170 0 0 {name=l33 lab=up}
C {lab_pin.sym} 820 200 0 0 {name=l34 lab=dn}
C {lab_pin.sym} 860 230 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 860 200 0 0 {name=l36 lab=vss}
T {cross-coupled with the other output, the first to rise holds the other} 880 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 200 0 0 {name=M6up l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 230 0 0 {name=l37 lab=up}
C {lab_pin.sym} 1140 200 0 0 {name=l38 lab=upb}
C {lab_pin.sym} 1180 170 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 1180 200 0 0 {name=l40 lab=vdd}
T {weak keeper} 1200 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 200 0 0 {name=M6un l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 170 0 0 {name=l41 lab=up}
C {lab_pin.sym} 1460 200 0 0 {name=l42 lab=upb}
C {lab_pin.sym} 1500 230 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1500 200 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 200 0 0 {name=P2d l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 230 0 0 {name=l45 lab=dn}
C {lab_pin.sym} 1780 200 0 0 {name=l46 lab=div}
C {lab_pin.sym} 1820 170 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 1820 200 0 0 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=N2d l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l49 lab=dn}
C {lab_pin.sym} 180 400 0 0 {name=l50 lab=n1d}
C {lab_pin.sym} 220 430 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 220 400 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 400 0 0 {name=N1d l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 370 0 0 {name=l53 lab=n1d}
C {lab_pin.sym} 500 400 0 0 {name=l54 lab=div}
C {lab_pin.sym} 540 430 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 540 400 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 400 0 0 {name=P1d l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 430 0 0 {name=l57 lab=n1d}
C {lab_pin.sym} 820 400 0 0 {name=l58 lab=upb}
C {lab_pin.sym} 860 370 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 860 400 0 0 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 400 0 0 {name=P3d l=0.2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 430 0 0 {name=l61 lab=xd}
C {lab_pin.sym} 1140 400 0 0 {name=l62 lab=div}
C {lab_pin.sym} 1180 370 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 1180 400 0 0 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 400 0 0 {name=P4d l=0.2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 430 0 0 {name=l65 lab=n1d}
C {lab_pin.sym} 1460 400 0 0 {name=l66 lab=ref}
C {lab_pin.sym} 1500 370 0 0 {name=l67 lab=xd}
C {lab_pin.sym} 1500 400 0 0 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 400 0 0 {name=M5dp l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 430 0 0 {name=l69 lab=dnb}
C {lab_pin.sym} 1780 400 0 0 {name=l70 lab=dn}
C {lab_pin.sym} 1820 370 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 1820 400 0 0 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=M5dn l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l73 lab=dnb}
C {lab_pin.sym} 180 600 0 0 {name=l74 lab=dn}
C {lab_pin.sym} 220 630 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 220 600 0 0 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 600 0 0 {name=N9d l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 570 0 0 {name=l77 lab=dn}
C {lab_pin.sym} 500 600 0 0 {name=l78 lab=up}
C {lab_pin.sym} 540 630 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 540 600 0 0 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 600 0 0 {name=M6dp l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 630 0 0 {name=l81 lab=dn}
C {lab_pin.sym} 820 600 0 0 {name=l82 lab=dnb}
C {lab_pin.sym} 860 570 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 860 600 0 0 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 600 0 0 {name=M6dn l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 570 0 0 {name=l85 lab=dn}
C {lab_pin.sym} 1140 600 0 0 {name=l86 lab=dnb}
C {lab_pin.sym} 1180 630 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1180 600 0 0 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 600 0 0 {name=N10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 570 0 0 {name=l89 lab=vss}
C {lab_pin.sym} 1460 600 0 0 {name=l90 lab=dn}
C {lab_pin.sym} 1500 630 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 1500 600 0 0 {name=l92 lab=vss}
T {dummy load on dn, sized against the bbpd input on up so that a tie splits at zero phase} 1520 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 600 0 0 {name=P7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 630 0 0 {name=l93 lab=xr}
C {lab_pin.sym} 1780 600 0 0 {name=l94 lab=ref}
C {lab_pin.sym} 1820 570 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 1820 600 0 0 {name=l96 lab=vdd}
T {reset event for bbpd} 1840 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 800 0 0 {name=P8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 830 0 0 {name=l97 lab=rst}
C {lab_pin.sym} 180 800 0 0 {name=l98 lab=div}
C {lab_pin.sym} 220 770 0 0 {name=l99 lab=xr}
C {lab_pin.sym} 220 800 0 0 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 800 0 0 {name=N7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 770 0 0 {name=l101 lab=rst}
C {lab_pin.sym} 500 800 0 0 {name=l102 lab=ref}
C {lab_pin.sym} 540 830 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 540 800 0 0 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 800 0 0 {name=N8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 770 0 0 {name=l105 lab=rst}
C {lab_pin.sym} 820 800 0 0 {name=l106 lab=div}
C {lab_pin.sym} 860 830 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 860 800 0 0 {name=l108 lab=vss}
