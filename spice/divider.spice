* a change of p1 or p0 applies to the output period that starts at the next falling edge of div;
* cells 1 and 2 read p in the last few input periods before that edge, so p must settle 1 ns ahead of it
.subckt divider inp inn p1 p0 pre_en div pre prescaler2 prescaler1 prescaler0 vreg vdd vss
* input ac coupling, 74 ff a side; the tank sees about 3 ff and 7 kohm a side at 4.5 ghz
xcinp inp ckp cap_cmim w=7u l=7u m=1
xcinn inn ckn cap_cmim w=7u l=7u m=1
* own clock bias 0.3 v below vreg, so the follower base stays under its collector at 0.3 v peak
xrb1 vreg vb vss rppd w=1u l=10.4u m=1 b=0
xrb2 vb vss vss rppd w=1u l=81u m=1 b=0
xrbp vb ckp vss rppd w=0.5u l=10u m=1 b=0
xrbn vb ckn vss rppd w=0.5u l=10u m=1 b=0
xcb vb vss cap_cmim w=10u l=10u m=1
* cells 1 and 2, cml from vreg
xc1 ckp ckn m1p m1n p0p p0n o1p o1n divp divn vreg vss div23_cml
xc2 o1p o1n m2p m2n p1p p1n o2p o2n m1p m1n vreg vss div23_cml
* cell 2 to cell 3 and the prescaler
xk2 o2p o2n c3 vreg vdd vss cml2cmos
* cells 3 and 4, static cmos from vdd, p2 and p3 held high
xc3 c3 m4 vdd o3 m3 vdd vss div23_tspc
xc4 o3 vdd vdd o4 m4 vdd vss div23_tspc
* cell 3 mod-out, p1 and p0 into cml
xm2 m3 m2p m2n vdd vreg vss cmos2cml
xp1 p1 p1p p1n vdd vreg vss cmos2cml
xp0 p0 p0p p0n vdd vreg vss cmos2cml
* chain output from cell 1 mod-out: narrow is high for one input period, and its falling edge,
* the one the detector uses, comes one latch delay after an input edge
xk1 divp divn narrow vreg vdd vss cml2cmos
* the dtc swallows a pulse one input period wide at long codes, so div rises with cell 3's mod-out,
* about four input periods early and after the code has changed, and falls with narrow
xs narrow m3 div vdd vss stretch
xpre c3 pre_en pre prescaler2 prescaler1 prescaler0 vdd vss prescaler
.ends
