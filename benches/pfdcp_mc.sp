pfdcp_mc static phase error and sign with mismatch

.param part=0
.option method=trap

vsupply vdd 0 {vdd}

.if (part == 0)
* charge at the ends of vcp
vref refsrc 0 pwl(
+ 0 {vdd}
+ 1.5000n {vdd} 1.5500n 0 2.5000n 0 2.5500n {vdd}
+ 3.5000n {vdd} 3.5500n 0 4.5000n 0 4.5500n {vdd}
+ 5.5000n {vdd} 5.5500n 0 6.5000n 0 6.5500n {vdd}
+ 7.5000n {vdd} 7.5500n 0 8.5000n 0 8.5500n {vdd}
+ 9.5000n {vdd} 9.5500n 0 10.5000n 0 10.5500n {vdd}
+ 11.5000n {vdd} 11.5500n 0 12.5000n 0 12.5500n {vdd}
+ 13.5000n {vdd} 13.5500n 0 14.5000n 0 14.5500n {vdd}
+ )
vdiv divsrc 0 pwl(
+ 0 {vdd}
+ 1.5000n {vdd} 1.5500n 0 2.5000n 0 2.5500n {vdd}
+ 3.4600n {vdd} 3.5100n 0 4.4600n 0 4.5100n {vdd}
+ 5.4850n {vdd} 5.5350n 0 6.4850n 0 6.5350n {vdd}
+ 7.5000n {vdd} 7.5500n 0 8.5000n 0 8.5500n {vdd}
+ 9.5150n {vdd} 9.5650n 0 10.5150n 0 10.5650n {vdd}
+ 11.5400n {vdd} 11.5900n 0 12.5400n 0 12.5900n {vdd}
+ 13.5700n {vdd} 13.6200n 0 14.5700n 0 14.6200n {vdd}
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
xtr iref vdd 0 0 0 0 0 0 0 0 0 0 vcp vdd 0 cp_trim
xlf vcp vctrl 0 lf
vhold vcp 0 0.575
.ic v(up)=0 v(dn)=0
.endif

.if (part == 1)
* sign steps and charge at the middle of vcp
vref refsrc 0 pwl(
+ 0 {vdd}
+ 1.5000n {vdd} 1.5500n 0 2.5000n 0 2.5500n {vdd}
+ 3.5000n {vdd} 3.5500n 0 4.5000n 0 4.5500n {vdd}
+ 5.5000n {vdd} 5.5500n 0 6.5000n 0 6.5500n {vdd}
+ 7.5000n {vdd} 7.5500n 0 8.5000n 0 8.5500n {vdd}
+ 9.5000n {vdd} 9.5500n 0 10.5000n 0 10.5500n {vdd}
+ 11.5000n {vdd} 11.5500n 0 12.5000n 0 12.5500n {vdd}
+ 13.5000n {vdd} 13.5500n 0 14.5000n 0 14.5500n {vdd}
+ 15.5000n {vdd} 15.5500n 0 16.5000n 0 16.5500n {vdd}
+ 17.5000n {vdd} 17.5500n 0 18.5000n 0 18.5500n {vdd}
+ 19.5000n {vdd} 19.5500n 0 20.5000n 0 20.5500n {vdd}
+ 21.5000n {vdd} 21.5500n 0 22.5000n 0 22.5500n {vdd}
+ )
vdiv divsrc 0 pwl(
+ 0 {vdd}
+ 1.5000n {vdd} 1.5500n 0 2.5000n 0 2.5500n {vdd}
+ 3.4995n {vdd} 3.5495n 0 4.4995n 0 4.5495n {vdd}
+ 5.5005n {vdd} 5.5505n 0 6.5005n 0 6.5505n {vdd}
+ 7.4980n {vdd} 7.5480n 0 8.4980n 0 8.5480n {vdd}
+ 9.5020n {vdd} 9.5520n 0 10.5020n 0 10.5520n {vdd}
+ 11.4900n {vdd} 11.5400n 0 12.4900n 0 12.5400n {vdd}
+ 13.5100n {vdd} 13.5600n 0 14.5100n 0 14.5600n {vdd}
+ 15.4750n {vdd} 15.5250n 0 16.4750n 0 16.5250n {vdd}
+ 17.5250n {vdd} 17.5750n 0 18.5250n 0 18.5750n {vdd}
+ 19.4500n {vdd} 19.5000n 0 20.4500n 0 20.5000n {vdd}
+ 21.5500n {vdd} 21.6000n 0 22.5500n 0 22.6000n {vdd}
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
xtr iref vdd 0 0 0 0 0 0 0 0 0 0 vcp vdd 0 cp_trim
xlf vcp vctrl 0 lf
vhold vcp 0 0.575
.ic v(up)=0 v(dn)=0
.endif

.if (part == 2)
* pump alone, up and dn driven in dc
iref 0 iref 20u
xcp usw dsw iref vdd 0 0 0 0 0 0 vcp vdd 0 cp
* the trim's own current passes vtr
xtr iref vdd 0 0 0 trim6 trim5 trim4 trim3 trim2 trim1 trim0 trimout vdd 0 cp_trim
vtr vcp trimout 0
vhold vcp 0 0.575
vusw usw 0 0
vdsw dsw 0 0
vtrim6 trim6 0 0
vtrim5 trim5 0 0
vtrim4 trim4 0 0
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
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
tran 1p 15.0000n 0 15p
write mc_300mv.raw i(vhold)
destroy all
alterparam part=1
reset
alter vhold dc=0.575
tran 1p 23.0000n 0 15p
write mc_575mv.raw v(sign) i(vhold)
destroy all
alterparam part=0
reset
alter vhold dc=0.85
tran 1p 15.0000n 0 15p
write mc_850mv.raw i(vhold)
.endc
.end
