pfdcp_mc static phase error with mismatch

.param part=0
.option method=trap

vsupply vdd 0 {vdd}

.if (part == 0)
* the detector and pump, vcp held
vref refsrc 0 pwl(
+ 0 {vdd}
+ 0.5000n {vdd} 0.5500n 0 1.5000n 0 1.5500n {vdd}
+ 2.5000n {vdd} 2.5500n 0 3.5000n 0 3.5500n {vdd}
+ 4.5000n {vdd} 4.5500n 0 5.5000n 0 5.5500n {vdd}
+ 6.5000n {vdd} 6.5500n 0 7.5000n 0 7.5500n {vdd}
+ 8.5000n {vdd} 8.5500n 0 9.5000n 0 9.5500n {vdd}
+ )
vdiv divsrc 0 pwl(
+ 0 {vdd}
+ 0.5000n {vdd} 0.5500n 0 1.5000n 0 1.5500n {vdd}
+ 2.5000n {vdd} 2.5500n 0 3.5000n 0 3.5500n {vdd}
+ 4.5000n {vdd} 4.5500n 0 5.5000n 0 5.5500n {vdd}
+ 6.5000n {vdd} 6.5500n 0 7.5000n 0 7.5500n {vdd}
+ 8.5000n {vdd} 8.5500n 0 9.5000n 0 9.5500n {vdd}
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
vhold vcp 0 0.575
.ic v(up)=0 v(dn)=0
vclock clock 0 pwl(0 0 9.7000n 9.7000)
.csparam vlevel={vdd}
.endif

.control
set num_threads=1
set filetype=binary
alter vhold dc=0.3
let p0 = 0
let fall0 = 5.0000e-10 + p0
let low0 = fall0 + 5e-11
let rise0 = fall0 + 1e-09
let high0 = rise0 + 5e-11
alter vdiv pwl = [ 0 $&vlevel 2.5000e-10 $&vlevel $&fall0 $&vlevel $&low0 0 $&rise0 0 $&high0 $&vlevel 2.2500e-09 $&vlevel ]
delete all
stop when v(clock) > 2.0000
tran 1p 9.7000n 0 15p
let charge = integ(i(vhold))
let total0 = charge[length(charge) - 1]
let q0 = total0
let p1 = -q0 / 0.000294
if p1 > 6e-11
let p1 = 6e-11
end
if p1 < -6e-11
let p1 = -6e-11
end
let fall1 = 2.5000e-09 + p1
let low1 = fall1 + 5e-11
let rise1 = fall1 + 1e-09
let high1 = rise1 + 5e-11
alter vdiv pwl = [ 0 $&vlevel 2.5000e-10 $&vlevel $&fall0 $&vlevel $&low0 0 $&rise0 0 $&high0 $&vlevel 2.2500e-09 $&vlevel $&fall1 $&vlevel $&low1 0 $&rise1 0 $&high1 $&vlevel 4.2500e-09 $&vlevel ]
delete all
stop when v(clock) > 4.0000
resume
let charge = integ(i(vhold))
let total1 = charge[length(charge) - 1]
let q1 = total1 - total0
let s = 0.000294
if abs(p1 - p0) > 1e-14
let s = (q1 - q0) / (p1 - p0)
end
if s < 7.35e-05
let s = 0.000294
end
if s > 0.001176
let s = 0.000294
end
let p2 = p1 - q1 / s
if p2 > 6e-11
let p2 = 6e-11
end
if p2 < -6e-11
let p2 = -6e-11
end
let fall2 = 4.5000e-09 + p2
let low2 = fall2 + 5e-11
let rise2 = fall2 + 1e-09
let high2 = rise2 + 5e-11
alter vdiv pwl = [ 0 $&vlevel 2.5000e-10 $&vlevel $&fall0 $&vlevel $&low0 0 $&rise0 0 $&high0 $&vlevel 2.2500e-09 $&vlevel $&fall1 $&vlevel $&low1 0 $&rise1 0 $&high1 $&vlevel 4.2500e-09 $&vlevel $&fall2 $&vlevel $&low2 0 $&rise2 0 $&high2 $&vlevel 6.2500e-09 $&vlevel ]
delete all
stop when v(clock) > 6.0000
resume
let charge = integ(i(vhold))
let total2 = charge[length(charge) - 1]
let q2 = total2 - total1
let s = 0.000294
if abs(p2 - p1) > 1e-14
let s = (q2 - q1) / (p2 - p1)
end
if s < 7.35e-05
let s = 0.000294
end
if s > 0.001176
let s = 0.000294
end
let p3 = p2 - q2 / s
if p3 > 6e-11
let p3 = 6e-11
end
if p3 < -6e-11
let p3 = -6e-11
end
let fall3 = 6.5000e-09 + p3
let low3 = fall3 + 5e-11
let rise3 = fall3 + 1e-09
let high3 = rise3 + 5e-11
alter vdiv pwl = [ 0 $&vlevel 2.5000e-10 $&vlevel $&fall0 $&vlevel $&low0 0 $&rise0 0 $&high0 $&vlevel 2.2500e-09 $&vlevel $&fall1 $&vlevel $&low1 0 $&rise1 0 $&high1 $&vlevel 4.2500e-09 $&vlevel $&fall2 $&vlevel $&low2 0 $&rise2 0 $&high2 $&vlevel 6.2500e-09 $&vlevel $&fall3 $&vlevel $&low3 0 $&rise3 0 $&high3 $&vlevel 8.2500e-09 $&vlevel ]
delete all
stop when v(clock) > 8.0000
resume
let charge = integ(i(vhold))
let total3 = charge[length(charge) - 1]
let q3 = total3 - total2
let s = 0.000294
if abs(p3 - p2) > 1e-14
let s = (q3 - q2) / (p3 - p2)
end
if s < 7.35e-05
let s = 0.000294
end
if s > 0.001176
let s = 0.000294
end
let p4 = p3 - 2 * q3 / s
if abs(p4 - p3) < 2.5e-12
let p4 = p3 - 2.5e-12
if q3 < 0
let p4 = p3 + 2.5e-12
end
end
if p4 > 6e-11
let p4 = 6e-11
end
if p4 < -6e-11
let p4 = -6e-11
end
let fall4 = 8.5000e-09 + p4
let low4 = fall4 + 5e-11
let rise4 = fall4 + 1e-09
let high4 = rise4 + 5e-11
alter vdiv pwl = [ 0 $&vlevel 2.5000e-10 $&vlevel $&fall0 $&vlevel $&low0 0 $&rise0 0 $&high0 $&vlevel 2.2500e-09 $&vlevel $&fall1 $&vlevel $&low1 0 $&rise1 0 $&high1 $&vlevel 4.2500e-09 $&vlevel $&fall2 $&vlevel $&low2 0 $&rise2 0 $&high2 $&vlevel 6.2500e-09 $&vlevel $&fall3 $&vlevel $&low3 0 $&rise3 0 $&high3 $&vlevel 8.2500e-09 $&vlevel $&fall4 $&vlevel $&low4 0 $&rise4 0 $&high4 $&vlevel 9.9500e-09 $&vlevel ]
delete all
resume
write mc_300mv.raw i(vhold) v(refsrc) v(divsrc)
destroy all
alter vhold dc=0.575
let p0 = 0
let fall0 = 5.0000e-10 + p0
let low0 = fall0 + 5e-11
let rise0 = fall0 + 1e-09
let high0 = rise0 + 5e-11
alter vdiv pwl = [ 0 $&vlevel 2.5000e-10 $&vlevel $&fall0 $&vlevel $&low0 0 $&rise0 0 $&high0 $&vlevel 2.2500e-09 $&vlevel ]
delete all
stop when v(clock) > 2.0000
tran 1p 9.7000n 0 15p
let charge = integ(i(vhold))
let total0 = charge[length(charge) - 1]
let q0 = total0
let p1 = -q0 / 0.000294
if p1 > 6e-11
let p1 = 6e-11
end
if p1 < -6e-11
let p1 = -6e-11
end
let fall1 = 2.5000e-09 + p1
let low1 = fall1 + 5e-11
let rise1 = fall1 + 1e-09
let high1 = rise1 + 5e-11
alter vdiv pwl = [ 0 $&vlevel 2.5000e-10 $&vlevel $&fall0 $&vlevel $&low0 0 $&rise0 0 $&high0 $&vlevel 2.2500e-09 $&vlevel $&fall1 $&vlevel $&low1 0 $&rise1 0 $&high1 $&vlevel 4.2500e-09 $&vlevel ]
delete all
stop when v(clock) > 4.0000
resume
let charge = integ(i(vhold))
let total1 = charge[length(charge) - 1]
let q1 = total1 - total0
let s = 0.000294
if abs(p1 - p0) > 1e-14
let s = (q1 - q0) / (p1 - p0)
end
if s < 7.35e-05
let s = 0.000294
end
if s > 0.001176
let s = 0.000294
end
let p2 = p1 - q1 / s
if p2 > 6e-11
let p2 = 6e-11
end
if p2 < -6e-11
let p2 = -6e-11
end
let fall2 = 4.5000e-09 + p2
let low2 = fall2 + 5e-11
let rise2 = fall2 + 1e-09
let high2 = rise2 + 5e-11
alter vdiv pwl = [ 0 $&vlevel 2.5000e-10 $&vlevel $&fall0 $&vlevel $&low0 0 $&rise0 0 $&high0 $&vlevel 2.2500e-09 $&vlevel $&fall1 $&vlevel $&low1 0 $&rise1 0 $&high1 $&vlevel 4.2500e-09 $&vlevel $&fall2 $&vlevel $&low2 0 $&rise2 0 $&high2 $&vlevel 6.2500e-09 $&vlevel ]
delete all
stop when v(clock) > 6.0000
resume
let charge = integ(i(vhold))
let total2 = charge[length(charge) - 1]
let q2 = total2 - total1
let s = 0.000294
if abs(p2 - p1) > 1e-14
let s = (q2 - q1) / (p2 - p1)
end
if s < 7.35e-05
let s = 0.000294
end
if s > 0.001176
let s = 0.000294
end
let p3 = p2 - q2 / s
if p3 > 6e-11
let p3 = 6e-11
end
if p3 < -6e-11
let p3 = -6e-11
end
let fall3 = 6.5000e-09 + p3
let low3 = fall3 + 5e-11
let rise3 = fall3 + 1e-09
let high3 = rise3 + 5e-11
alter vdiv pwl = [ 0 $&vlevel 2.5000e-10 $&vlevel $&fall0 $&vlevel $&low0 0 $&rise0 0 $&high0 $&vlevel 2.2500e-09 $&vlevel $&fall1 $&vlevel $&low1 0 $&rise1 0 $&high1 $&vlevel 4.2500e-09 $&vlevel $&fall2 $&vlevel $&low2 0 $&rise2 0 $&high2 $&vlevel 6.2500e-09 $&vlevel $&fall3 $&vlevel $&low3 0 $&rise3 0 $&high3 $&vlevel 8.2500e-09 $&vlevel ]
delete all
stop when v(clock) > 8.0000
resume
let charge = integ(i(vhold))
let total3 = charge[length(charge) - 1]
let q3 = total3 - total2
let s = 0.000294
if abs(p3 - p2) > 1e-14
let s = (q3 - q2) / (p3 - p2)
end
if s < 7.35e-05
let s = 0.000294
end
if s > 0.001176
let s = 0.000294
end
let p4 = p3 - 2 * q3 / s
if abs(p4 - p3) < 2.5e-12
let p4 = p3 - 2.5e-12
if q3 < 0
let p4 = p3 + 2.5e-12
end
end
if p4 > 6e-11
let p4 = 6e-11
end
if p4 < -6e-11
let p4 = -6e-11
end
let fall4 = 8.5000e-09 + p4
let low4 = fall4 + 5e-11
let rise4 = fall4 + 1e-09
let high4 = rise4 + 5e-11
alter vdiv pwl = [ 0 $&vlevel 2.5000e-10 $&vlevel $&fall0 $&vlevel $&low0 0 $&rise0 0 $&high0 $&vlevel 2.2500e-09 $&vlevel $&fall1 $&vlevel $&low1 0 $&rise1 0 $&high1 $&vlevel 4.2500e-09 $&vlevel $&fall2 $&vlevel $&low2 0 $&rise2 0 $&high2 $&vlevel 6.2500e-09 $&vlevel $&fall3 $&vlevel $&low3 0 $&rise3 0 $&high3 $&vlevel 8.2500e-09 $&vlevel $&fall4 $&vlevel $&low4 0 $&rise4 0 $&high4 $&vlevel 9.9500e-09 $&vlevel ]
delete all
resume
write mc_575mv.raw i(vhold) v(refsrc) v(divsrc)
destroy all
alter vhold dc=0.85
let p0 = 0
let fall0 = 5.0000e-10 + p0
let low0 = fall0 + 5e-11
let rise0 = fall0 + 1e-09
let high0 = rise0 + 5e-11
alter vdiv pwl = [ 0 $&vlevel 2.5000e-10 $&vlevel $&fall0 $&vlevel $&low0 0 $&rise0 0 $&high0 $&vlevel 2.2500e-09 $&vlevel ]
delete all
stop when v(clock) > 2.0000
tran 1p 9.7000n 0 15p
let charge = integ(i(vhold))
let total0 = charge[length(charge) - 1]
let q0 = total0
let p1 = -q0 / 0.000294
if p1 > 6e-11
let p1 = 6e-11
end
if p1 < -6e-11
let p1 = -6e-11
end
let fall1 = 2.5000e-09 + p1
let low1 = fall1 + 5e-11
let rise1 = fall1 + 1e-09
let high1 = rise1 + 5e-11
alter vdiv pwl = [ 0 $&vlevel 2.5000e-10 $&vlevel $&fall0 $&vlevel $&low0 0 $&rise0 0 $&high0 $&vlevel 2.2500e-09 $&vlevel $&fall1 $&vlevel $&low1 0 $&rise1 0 $&high1 $&vlevel 4.2500e-09 $&vlevel ]
delete all
stop when v(clock) > 4.0000
resume
let charge = integ(i(vhold))
let total1 = charge[length(charge) - 1]
let q1 = total1 - total0
let s = 0.000294
if abs(p1 - p0) > 1e-14
let s = (q1 - q0) / (p1 - p0)
end
if s < 7.35e-05
let s = 0.000294
end
if s > 0.001176
let s = 0.000294
end
let p2 = p1 - q1 / s
if p2 > 6e-11
let p2 = 6e-11
end
if p2 < -6e-11
let p2 = -6e-11
end
let fall2 = 4.5000e-09 + p2
let low2 = fall2 + 5e-11
let rise2 = fall2 + 1e-09
let high2 = rise2 + 5e-11
alter vdiv pwl = [ 0 $&vlevel 2.5000e-10 $&vlevel $&fall0 $&vlevel $&low0 0 $&rise0 0 $&high0 $&vlevel 2.2500e-09 $&vlevel $&fall1 $&vlevel $&low1 0 $&rise1 0 $&high1 $&vlevel 4.2500e-09 $&vlevel $&fall2 $&vlevel $&low2 0 $&rise2 0 $&high2 $&vlevel 6.2500e-09 $&vlevel ]
delete all
stop when v(clock) > 6.0000
resume
let charge = integ(i(vhold))
let total2 = charge[length(charge) - 1]
let q2 = total2 - total1
let s = 0.000294
if abs(p2 - p1) > 1e-14
let s = (q2 - q1) / (p2 - p1)
end
if s < 7.35e-05
let s = 0.000294
end
if s > 0.001176
let s = 0.000294
end
let p3 = p2 - q2 / s
if p3 > 6e-11
let p3 = 6e-11
end
if p3 < -6e-11
let p3 = -6e-11
end
let fall3 = 6.5000e-09 + p3
let low3 = fall3 + 5e-11
let rise3 = fall3 + 1e-09
let high3 = rise3 + 5e-11
alter vdiv pwl = [ 0 $&vlevel 2.5000e-10 $&vlevel $&fall0 $&vlevel $&low0 0 $&rise0 0 $&high0 $&vlevel 2.2500e-09 $&vlevel $&fall1 $&vlevel $&low1 0 $&rise1 0 $&high1 $&vlevel 4.2500e-09 $&vlevel $&fall2 $&vlevel $&low2 0 $&rise2 0 $&high2 $&vlevel 6.2500e-09 $&vlevel $&fall3 $&vlevel $&low3 0 $&rise3 0 $&high3 $&vlevel 8.2500e-09 $&vlevel ]
delete all
stop when v(clock) > 8.0000
resume
let charge = integ(i(vhold))
let total3 = charge[length(charge) - 1]
let q3 = total3 - total2
let s = 0.000294
if abs(p3 - p2) > 1e-14
let s = (q3 - q2) / (p3 - p2)
end
if s < 7.35e-05
let s = 0.000294
end
if s > 0.001176
let s = 0.000294
end
let p4 = p3 - 2 * q3 / s
if abs(p4 - p3) < 2.5e-12
let p4 = p3 - 2.5e-12
if q3 < 0
let p4 = p3 + 2.5e-12
end
end
if p4 > 6e-11
let p4 = 6e-11
end
if p4 < -6e-11
let p4 = -6e-11
end
let fall4 = 8.5000e-09 + p4
let low4 = fall4 + 5e-11
let rise4 = fall4 + 1e-09
let high4 = rise4 + 5e-11
alter vdiv pwl = [ 0 $&vlevel 2.5000e-10 $&vlevel $&fall0 $&vlevel $&low0 0 $&rise0 0 $&high0 $&vlevel 2.2500e-09 $&vlevel $&fall1 $&vlevel $&low1 0 $&rise1 0 $&high1 $&vlevel 4.2500e-09 $&vlevel $&fall2 $&vlevel $&low2 0 $&rise2 0 $&high2 $&vlevel 6.2500e-09 $&vlevel $&fall3 $&vlevel $&low3 0 $&rise3 0 $&high3 $&vlevel 8.2500e-09 $&vlevel $&fall4 $&vlevel $&low4 0 $&rise4 0 $&high4 $&vlevel 9.9500e-09 $&vlevel ]
delete all
resume
write mc_850mv.raw i(vhold) v(refsrc) v(divsrc)
destroy all
.endc
.end
