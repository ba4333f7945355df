v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=vcp}
C {iopin.sym} -200 -360 0 0 {name=p2 lab=vctrl}
C {iopin.sym} -200 -320 0 0 {name=p3 lab=vss}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=R1 w=2u l=48.19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -30 0 0 {name=l1 lab=vcp}
C {lab_pin.sym} 200 30 0 0 {name=l2 lab=z}
T {6.3 kohm} 240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 0 0 0 {name=C10 model=cap_cmim w=125.8u l=125.8u m=1 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l3 lab=z}
C {lab_pin.sym} 520 30 0 0 {name=l4 lab=vss}
T {c1 95 pf in four plates} 560 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 0 0 0 {name=C11 model=cap_cmim w=125.8u l=125.8u m=1 spiceprefix=X}
C {lab_pin.sym} 840 -30 0 0 {name=l5 lab=z}
C {lab_pin.sym} 840 30 0 0 {name=l6 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1160 0 0 0 {name=C12 model=cap_cmim w=125.8u l=125.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1160 -30 0 0 {name=l7 lab=z}
C {lab_pin.sym} 1160 30 0 0 {name=l8 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1480 0 0 0 {name=C13 model=cap_cmim w=125.8u l=125.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1480 -30 0 0 {name=l9 lab=z}
C {lab_pin.sym} 1480 30 0 0 {name=l10 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1800 0 0 0 {name=C2 model=cap_cmim w=69.76u l=69.76u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 0 {name=l11 lab=vcp}
C {lab_pin.sym} 1800 30 0 0 {name=l12 lab=vss}
T {c2 7.3 pf} 1840 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 200 0 0 {name=R3 w=1u l=11.27u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 170 0 0 {name=l13 lab=vcp}
C {lab_pin.sym} 200 230 0 0 {name=l14 lab=vctrl}
T {3 kohm, third pole at 53 mhz against reference ripple} 240 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 200 0 0 {name=C3 model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 520 170 0 0 {name=l15 lab=vctrl}
C {lab_pin.sym} 520 230 0 0 {name=l16 lab=vss}
T {1 pf} 560 140 0 0 0.2 0.2 {}
