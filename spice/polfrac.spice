.subckt polfrac refin outp outn ref pre prescaler2 prescaler1 prescaler0 sign reset_event p1 p0 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ band3 band2 band1 band0 icp3 icp2 icp1 icp0 hold hsel1 hsel0 trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 en pre_en vddh vdd vss
xldo en iref vreg vddh vss ldo
xvco vctrl band3 band2 band1 band0 tankp tankn vreg vss vco
xoutbuf tankp tankn outp outn vreg vss outbuf
xdivider tankp tankn p1 p0 pre_en div pre prescaler2 prescaler1 prescaler0 vreg vdd vss divider
xdtc div code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 delayed vdd vss dtc
xpfdcp refin delayed iref icp3 icp2 icp1 icp0 hold hsel1 hsel0 trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 ref up dn rst sign reset_event vctrl vdd vss pfdcp
* estimated wire loads
cwiretankp tankp vss 40f
cwiretankn tankn vss 40f
cwirediv div vss 5f
cwiredelayed delayed vss 5f
cwireref ref vss 10f
cwirevctrl vctrl vss 20f
.ends
