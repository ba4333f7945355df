pfdcp dead zone of the drawn detector and pump

.param part=0
.option method=trap

vsupply vdd 0 {vdd}

.if (part == 0)
* charge about zero, vcp held at the window centre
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
+ )
vdiv divsrc 0 pwl(
+ 0 {vdd}
+ 1.8000n {vdd} 1.8500n 0 2.8000n 0 2.8500n {vdd}
+ 4.3000n {vdd} 4.3500n 0 5.3000n 0 5.3500n {vdd}
+ 6.7900n {vdd} 6.8400n 0 7.7900n 0 7.8400n {vdd}
+ 9.2950n {vdd} 9.3450n 0 10.2950n 0 10.3450n {vdd}
+ 11.7970n {vdd} 11.8470n 0 12.7970n 0 12.8470n {vdd}
+ 14.2980n {vdd} 14.3480n 0 15.2980n 0 15.3480n {vdd}
+ 16.7985n {vdd} 16.8485n 0 17.7985n 0 17.8485n {vdd}
+ 19.2990n {vdd} 19.3490n 0 20.2990n 0 20.3490n {vdd}
+ 21.7995n {vdd} 21.8495n 0 22.7995n 0 22.8495n {vdd}
+ 24.3000n {vdd} 24.3500n 0 25.3000n 0 25.3500n {vdd}
+ 26.8005n {vdd} 26.8505n 0 27.8005n 0 27.8505n {vdd}
+ 29.3010n {vdd} 29.3510n 0 30.3010n 0 30.3510n {vdd}
+ 31.8015n {vdd} 31.8515n 0 32.8015n 0 32.8515n {vdd}
+ 34.3020n {vdd} 34.3520n 0 35.3020n 0 35.3520n {vdd}
+ 36.8030n {vdd} 36.8530n 0 37.8030n 0 37.8530n {vdd}
+ 39.3050n {vdd} 39.3550n 0 40.3050n 0 40.3550n {vdd}
+ 41.8100n {vdd} 41.8600n 0 42.8100n 0 42.8600n {vdd}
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
* The reset event's latch is left off rst: on its own 50 ohm from the source, it moved no sample's zero-charge
* phase by more than 0.011 ps (pfdcp_mc, tt, samples 1 and 2), and it makes a charge run at tt 30% longer.
xcp up dn iref vdd 0 0 0 0 0 0 vcp vdd 0 cp
xtr iref vdd 0 0 0 0 0 0 0 0 0 0 0 vcp vdd 0 cp_trim
xlf vcp vctrl 0 lf
vhold vcp 0 0.575
.ic v(up)=0 v(dn)=0
.endif

.if (part == 1)
* pump alone, up and dn driven in dc
iref 0 iref 20u
xcp usw dsw iref vdd 0 0 0 0 0 0 vcp vdd 0 cp
* the trim's own current passes vtr
xtr iref vdd 0 0 0 trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 trimout vdd 0 cp_trim
vtr vcp trimout 0
vhold vcp 0 0.575
vusw usw 0 0
vdsw dsw 0 0
vtrim7 trim7 0 0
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
tran 1p 43.5000n 0 5p
write dead_zone.raw i(vhold)
.endc
.end
