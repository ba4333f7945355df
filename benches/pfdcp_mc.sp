pfdcp_mc static phase error and sign with mismatch

.param part=0
.option method=trap

vsupply vdd 0 {vdd}

.if (part == 0)
* charge about zero and the sign steps, vcp held at the window centre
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
+ 29.3000n {vdd} 29.3500n 0 30.3000n 0 30.3500n {vdd}
+ 31.8000n {vdd} 31.8500n 0 32.8000n 0 32.8500n {vdd}
+ 34.3000n {vdd} 34.3500n 0 35.3000n 0 35.3500n {vdd}
+ 36.8000n {vdd} 36.8500n 0 37.8000n 0 37.8500n {vdd}
+ 39.3000n {vdd} 39.3500n 0 40.3000n 0 40.3500n {vdd}
+ 41.8000n {vdd} 41.8500n 0 42.8000n 0 42.8500n {vdd}
+ 44.3000n {vdd} 44.3500n 0 45.3000n 0 45.3500n {vdd}
+ 46.8000n {vdd} 46.8500n 0 47.8000n 0 47.8500n {vdd}
+ 49.3000n {vdd} 49.3500n 0 50.3000n 0 50.3500n {vdd}
+ 51.8000n {vdd} 51.8500n 0 52.8000n 0 52.8500n {vdd}
+ )
vdiv divsrc 0 pwl(
+ 0 {vdd}
+ 1.8000n {vdd} 1.8500n 0 2.8000n 0 2.8500n {vdd}
+ 4.3000n {vdd} 4.3500n 0 5.3000n 0 5.3500n {vdd}
+ 6.7600n {vdd} 6.8100n 0 7.7600n 0 7.8100n {vdd}
+ 9.2800n {vdd} 9.3300n 0 10.2800n 0 10.3300n {vdd}
+ 11.7900n {vdd} 11.8400n 0 12.7900n 0 12.8400n {vdd}
+ 14.2950n {vdd} 14.3450n 0 15.2950n 0 15.3450n {vdd}
+ 16.8000n {vdd} 16.8500n 0 17.8000n 0 17.8500n {vdd}
+ 19.3050n {vdd} 19.3550n 0 20.3050n 0 20.3550n {vdd}
+ 21.8100n {vdd} 21.8600n 0 22.8100n 0 22.8600n {vdd}
+ 24.3200n {vdd} 24.3700n 0 25.3200n 0 25.3700n {vdd}
+ 26.8400n {vdd} 26.8900n 0 27.8400n 0 27.8900n {vdd}
+ 29.2995n {vdd} 29.3495n 0 30.2995n 0 30.3495n {vdd}
+ 31.8005n {vdd} 31.8505n 0 32.8005n 0 32.8505n {vdd}
+ 34.2980n {vdd} 34.3480n 0 35.2980n 0 35.3480n {vdd}
+ 36.8020n {vdd} 36.8520n 0 37.8020n 0 37.8520n {vdd}
+ 39.2900n {vdd} 39.3400n 0 40.2900n 0 40.3400n {vdd}
+ 41.8100n {vdd} 41.8600n 0 42.8100n 0 42.8600n {vdd}
+ 44.2750n {vdd} 44.3250n 0 45.2750n 0 45.3250n {vdd}
+ 46.8250n {vdd} 46.8750n 0 47.8250n 0 47.8750n {vdd}
+ 49.2500n {vdd} 49.3000n 0 50.2500n 0 50.3000n {vdd}
+ 51.8500n {vdd} 51.9000n 0 52.8500n 0 52.9000n {vdd}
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
alterparam part=1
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
destroy all
alterparam part=0
reset
tran 1p 53.5000n 0 20p
write mc.raw v(sign) i(vhold)
.endc
.end
