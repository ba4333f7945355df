pfdcp_mc static phase error and sign with mismatch

.param part=0
.option method=trap

vsupply vdd 0 {vdd}

.if (part == 0)
* charge at the ends of vcp
vref refsrc 0 pwl(
+ 0 {vdd}
+ 1.8000n {vdd} 1.8500n 0 2.8000n 0 2.8500n {vdd}
+ 4.3000n {vdd} 4.3500n 0 5.3000n 0 5.3500n {vdd}
+ 6.8000n {vdd} 6.8500n 0 7.8000n 0 7.8500n {vdd}
+ 9.3000n {vdd} 9.3500n 0 10.3000n 0 10.3500n {vdd}
+ 11.8000n {vdd} 11.8500n 0 12.8000n 0 12.8500n {vdd}
+ 14.3000n {vdd} 14.3500n 0 15.3000n 0 15.3500n {vdd}
+ 16.8000n {vdd} 16.8500n 0 17.8000n 0 17.8500n {vdd}
+ )
vdiv divsrc 0 pwl(
+ 0 {vdd}
+ 1.8000n {vdd} 1.8500n 0 2.8000n 0 2.8500n {vdd}
+ 4.2600n {vdd} 4.3100n 0 5.2600n 0 5.3100n {vdd}
+ 6.7850n {vdd} 6.8350n 0 7.7850n 0 7.8350n {vdd}
+ 9.3000n {vdd} 9.3500n 0 10.3000n 0 10.3500n {vdd}
+ 11.8150n {vdd} 11.8650n 0 12.8150n 0 12.8650n {vdd}
+ 14.3400n {vdd} 14.3900n 0 15.3400n 0 15.3900n {vdd}
+ 16.8700n {vdd} 16.9200n 0 17.8700n 0 17.9200n {vdd}
+ )
rref refsrc refin 50
rdiv divsrc divin 50
xpr refin refp vdd 0 pulse
xpd divin divp vdd 0 pulse
iref 0 iref 20u
xpfd refp divp up dn rst vdd 0 pfd
xbb up dn rst sign vdd 0 bbpd
* sign drives one flip-flop input of the logic
csign sign 0 5f
xcp up dn iref vdd 0 0 0 0 0 0 vcp vdd 0 cp
xlf vcp vctrl 0 lf
vhold vcp 0 0.575
.ic v(up)=0 v(dn)=0
.endif

.if (part == 1)
* sign steps and charge at the middle of vcp
vref refsrc 0 pwl(
+ 0 {vdd}
+ 1.8000n {vdd} 1.8500n 0 2.8000n 0 2.8500n {vdd}
+ 4.3000n {vdd} 4.3500n 0 5.3000n 0 5.3500n {vdd}
+ 6.8000n {vdd} 6.8500n 0 7.8000n 0 7.8500n {vdd}
+ 9.3000n {vdd} 9.3500n 0 10.3000n 0 10.3500n {vdd}
+ 11.8000n {vdd} 11.8500n 0 12.8000n 0 12.8500n {vdd}
+ 14.3000n {vdd} 14.3500n 0 15.3000n 0 15.3500n {vdd}
+ 16.8000n {vdd} 16.8500n 0 17.8000n 0 17.8500n {vdd}
+ 19.3000n {vdd} 19.3500n 0 20.3000n 0 20.3500n {vdd}
+ 21.8000n {vdd} 21.8500n 0 22.8000n 0 22.8500n {vdd}
+ 24.3000n {vdd} 24.3500n 0 25.3000n 0 25.3500n {vdd}
+ 26.8000n {vdd} 26.8500n 0 27.8000n 0 27.8500n {vdd}
+ )
vdiv divsrc 0 pwl(
+ 0 {vdd}
+ 1.8000n {vdd} 1.8500n 0 2.8000n 0 2.8500n {vdd}
+ 4.2995n {vdd} 4.3495n 0 5.2995n 0 5.3495n {vdd}
+ 6.8005n {vdd} 6.8505n 0 7.8005n 0 7.8505n {vdd}
+ 9.2980n {vdd} 9.3480n 0 10.2980n 0 10.3480n {vdd}
+ 11.8020n {vdd} 11.8520n 0 12.8020n 0 12.8520n {vdd}
+ 14.2900n {vdd} 14.3400n 0 15.2900n 0 15.3400n {vdd}
+ 16.8100n {vdd} 16.8600n 0 17.8100n 0 17.8600n {vdd}
+ 19.2750n {vdd} 19.3250n 0 20.2750n 0 20.3250n {vdd}
+ 21.8250n {vdd} 21.8750n 0 22.8250n 0 22.8750n {vdd}
+ 24.2500n {vdd} 24.3000n 0 25.2500n 0 25.3000n {vdd}
+ 26.8500n {vdd} 26.9000n 0 27.8500n 0 27.9000n {vdd}
+ )
rref refsrc refin 50
rdiv divsrc divin 50
xpr refin refp vdd 0 pulse
xpd divin divp vdd 0 pulse
iref 0 iref 20u
xpfd refp divp up dn rst vdd 0 pfd
xbb up dn rst sign vdd 0 bbpd
* sign drives one flip-flop input of the logic
csign sign 0 5f
xcp up dn iref vdd 0 0 0 0 0 0 vcp vdd 0 cp
xlf vcp vctrl 0 lf
vhold vcp 0 0.575
.ic v(up)=0 v(dn)=0
.endif

.if (part == 2)
* pump alone, up and dn driven in dc
iref 0 iref 20u
xcp usw dsw iref vdd 0 0 0 0 0 0 vcp vdd 0 cp
vhold vcp 0 0.575
vusw usw 0 0
vdsw dsw 0 0
.endif

.control
set num_threads=1
set filetype=binary
alterparam part=2
reset
op
let vd = v(vdd)
set vds = "$&vd"
let x = i(vhold)
echo "off_a = $&x" > pump.txt
alter vusw dc=$vds
op
let x = i(vhold)
echo "up_a = $&x" >> pump.txt
alter vusw dc=0
alter vdsw dc=$vds
op
let x = i(vhold)
echo "dn_a = $&x" >> pump.txt
* standing leakage at each held vcp
alter vdsw dc=0
alter vhold dc=0.3
op
let x = i(vhold)
echo "off_a_300mv = $&x" >> pump.txt
alter vhold dc=0.575
op
let x = i(vhold)
echo "off_a_575mv = $&x" >> pump.txt
alter vhold dc=0.85
op
let x = i(vhold)
echo "off_a_850mv = $&x" >> pump.txt
destroy all
alterparam part=0
reset
alter vhold dc=0.3
tran 1p 18.5000n 0 20p
write mc_300mv.raw i(vhold)
destroy all
alterparam part=1
reset
alter vhold dc=0.575
tran 1p 28.5000n 0 20p
write mc_575mv.raw v(sign) i(vhold)
destroy all
alterparam part=0
reset
alter vhold dc=0.85
tran 1p 18.5000n 0 20p
write mc_850mv.raw i(vhold)
.endc
.end
