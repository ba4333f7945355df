outbuf at 4.56 GHz into 250 fF a side
.param vreg=2.5 freq=4.56g amp=0.45 rforce=1e9
.option method=trap
* fed from the regulator, which also carries the oscillator and divider current and the pump reference
vh vddh 0 {vddh}
ven en 0 {vdd}
xldo en iref vreg vddh 0 ldo
xdiode iref iref 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
rrest vreg 0 260
* vce is checked with vreg forced to the regulator's +3% value below
vforce force 0 {vreg}
rforce force vreg {rforce}
* oscillator tank, common mode at vreg, 50 ohm a side
vinp sp 0 dc {vreg} ac 1 sin({vreg} {amp} {freq} 0 0 0)
vinn sn 0 sin({vreg} {amp} {freq} 0 0 180)
rsp sp inp 50
rsn sn inn 50
xdut inp inn outp outn vreg 0 outbuf
* next stage, 250 fF a side
cp outp 0 250f
cn outn 0 250f
.control
set num_threads=1
let per = 1/4.56e9
* load on each tank side at the bias point
ac lin 1 4.56g 4.56g
let yin = (v(sp) - v(inp))/(50*v(inp))
let cin_ff = 1e15*imag(yin)/(2*pi*4.56e9)
let rin_ohm = 1/real(yin)
print cin_ff rin_ohm
tran 2p 6n 0 2p
let vd = v(outp) - v(outn)
meas tran vmax max vd from=3n to=6n
meas tran vmin min vd from=3n to=6n
let swing_mvppd = 1000*(vmax - vmin)
let v20 = vmin + 0.2*(vmax - vmin)
let v80 = vmin + 0.8*(vmax - vmin)
let vmid = (vmax + vmin)/2
meas tran tup when vd=vmid rise=1 td=4n
meas tran tdown when vd=vmid fall=1 td=tup
meas tran tup2 when vd=vmid rise=2 td=4n
* both ends of an edge are searched from a quarter period before its middle
let tr0 = tup - per/4
let tf0 = tdown - per/4
meas tran tr trig vd val=v20 rise=1 td=tr0 targ vd val=v80 rise=1 td=tr0
meas tran tf trig vd val=v80 fall=1 td=tf0 targ vd val=v20 fall=1 td=tf0
let rise_ps = 1e12*tr
if tf > tr
  let rise_ps = 1e12*tf
end
let duty_pct = 100*(tdown - tup)/(tup2 - tup)
meas tran ireg avg i(vh) from=4n to=6n
let current_ma = -1000*ireg - 1000*v(vreg)[0]/260
print swing_mvppd rise_ps duty_pct current_ma
* vce at the regulator's +3%
alterparam vreg=2.575
alterparam rforce=0.01
reset
tran 2p 6n 0 2p
let vce_input_v = vecmax(v(xdut.xn) - v(xdut.e1))
let vce_xp = vecmax(v(xdut.xp) - v(xdut.e1))
if vce_xp > vce_input_v
  let vce_input_v = vce_xp
end
let vce_output_v = vecmax(v(outp) - v(xdut.e2))
let vce_outn = vecmax(v(outn) - v(xdut.e2))
if vce_outn > vce_output_v
  let vce_output_v = vce_outn
end
let vce_max_v = vce_input_v
if vce_output_v > vce_max_v
  let vce_max_v = vce_output_v
end
print vce_input_v vce_output_v vce_max_v
.endc
.end
