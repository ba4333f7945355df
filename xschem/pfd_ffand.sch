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
C {iopin.sym} -200 -240 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 -200 0 0 {name=p6 lab=vss}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 200 0 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 160 0 0 0 {name=l1 lab=ref}
C {lab_pin.sym} 240 0 0 0 {name=l2 lab=clkr}
T {rising clock on the falling input} 240 -60 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 520 0 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 480 0 0 0 {name=l3 lab=div}
C {lab_pin.sym} 560 0 0 0 {name=l4 lab=clkd}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 840 0 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 750 -20 0 0 {name=l5 lab=clkr}
C {lab_pin.sym} 750 0 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 750 20 0 0 {name=l7 lab=rstb}
C {lab_pin.sym} 930 -20 0 0 {name=l8 lab=up}
C {lab_pin.sym} 930 0 0 0 {name=l9 lab=upn}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1160 0 0 0 {name=x4 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1070 -20 0 0 {name=l10 lab=clkd}
C {lab_pin.sym} 1070 0 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 1070 20 0 0 {name=l12 lab=rstb}
C {lab_pin.sym} 1250 -20 0 0 {name=l13 lab=dn}
C {lab_pin.sym} 1250 0 0 0 {name=l14 lab=dnn}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1480 0 0 0 {name=x5 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1420 -20 0 0 {name=l15 lab=up}
C {lab_pin.sym} 1420 20 0 0 {name=l16 lab=dn}
C {lab_pin.sym} 1540 0 0 0 {name=l17 lab=both}
T {and of both outputs, active low} 1520 -60 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 1800 0 0 0 {name=x6 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1760 0 0 0 {name=l18 lab=both}
C {lab_pin.sym} 1840 0 0 0 {name=l19 lab=rstb}
T {reset delay against dead zone} 1840 -60 0 0 0.2 0.2 {}
