divider chain: moduli 29, 30 and 31 at rising input frequency, p0 and p1 toggling
.param vdd=1.2 vddh=3.3
* vreg at its +3% value, so the vce figure is the worst case of the regulator
.param vregv=2.575 amp=0.3 fin=4g
.option method=trap
* supplies ramp up, since the dynamic cells have no clean operating point
vreg vreg 0 pwl(0 0 1n {vregv})
vdd vdd 0 pwl(0 0 1n {vdd})
* oscillator tank: common mode at vreg, 0.3 v peak a side, 50 ohm a side
vinp sp 0 sin({vregv} {amp} {fin} 0 0 0)
vinn sn 0 sin({vregv} {amp} {fin} 0 0 180)
rsp sp inp 50
rsn sn inn 50
* p1 and p0 like logic outputs: 50 ohm, 50 ps edges at times that the control section sets;
* smooth steps rather than pwl, whose breakpoints stalled the hbt models
.param tc0=1 tc1=1 tc2=1 tc3=1 tedge=23p
bp1 p1s 0 v = v(vdd)*(1 - 0.5*(1 + tanh((time - {tc1})/{tedge})) + 0.5*(1 + tanh((time - {tc2})/{tedge})))
bp0 p0s 0 v = v(vdd)*(0.5*(1 + tanh((time - {tc0})/{tedge})) - 0.5*(1 + tanh((time - {tc3})/{tedge})))
rp1 p1s p1 50
rp0 p0s p0 50
ven ens 0 pwl(0 0 1n {vdd})
ren ens en 50
xdiv inp inn p1 p0 en div pre vreg vdd 0 divider
* div drives the dtc input, 10 ff, and 5 ff of wire; pre drives the count logic, 10 ff
cdiv div 0 15f
cpre pre 0 10f
.include $ROOT/spice/divider.spice
.control
set num_threads=1
set fmax = 0
set latency = 0
set vce_acc = 0
set lv_acc = 0
set ireg = 0
set idd = 0
set going = 1
* moduli set after each falling edge of div, from the first one on: 31 29 31 30
* a change applies one period later (latency 1) or two (latency 2):
*   latency 1: 30 31 29 31 30    latency 2: 30 30 31 29 31
foreach f 4.5e9 5.0e9 6.0e9 6.5e9
if $going = 1
let tin = 1/$f
let tstep = tin/50
alterparam fin = $f
alterparam tc0 = 1
alterparam tc1 = 1
alterparam tc2 = 1
alterparam tc3 = 1
reset
* first falling edge of div at modulus 30
let tpre = 1e-9 + 48*tin
tran $&tstep $&tpre 0 $&tstep
let vddv = v(vdd)[length(time)-1]
let d = v(div)
let tv = time
let n = length(d)
let thr = vddv/2
let f1 = 0
let i = 1
while i < n
  if f1 = 0
    if d[i-1] > thr
      if d[i] <= thr
        let f1 = tv[i-1] + (d[i-1] - thr)/(d[i-1] - d[i])*(tv[i] - tv[i-1])
      end
    end
  end
  let i = i + 1
end
if f1 = 0
  set going = 0
else
* p changes half a period after each predicted falling edge, as the logic does in lock
let npred = vector(5)
let npred[0] = 30
let npred[1] = 31
let npred[2] = 29
let npred[3] = 31
let npred[4] = 30
let fk = f1
let j = 0
let tcv = vector(4)
while j < 4
  let tcv[j] = fk + (0.5*npred[j] + 0.25)*tin
  let fk = fk + npred[j]*tin
  let j = j + 1
end
* p0 rises at the first change, p1 falls at the second and rises at the third, p0 falls at the fourth
let tcs = tcv[0]
alterparam tc0 = $&tcs
let tcs = tcv[1]
alterparam tc1 = $&tcs
let tcs = tcv[2]
alterparam tc2 = $&tcs
let tcs = tcv[3]
alterparam tc3 = $&tcs
reset
set f1v = "$&f1"
let tstop = fk + 30*tin + 0.5e-9
set tstopv = "$&tstop"
tran $&tstep $&tstop 0 $&tstep
* vectors of the first run stay in its plot
let tin = 1/$f
let thr = v(vdd)[length(time)-1]/2
let npred = vector(5)
let npred[0] = 30
let npred[1] = 31
let npred[2] = 29
let npred[3] = 31
let npred[4] = 30
let d = v(div)
let tv = time
let n = length(d)
let ft = vector(40)
let cnt = 0
let i = 1
while i < n
  if d[i-1] > thr
    if d[i] <= thr
      if cnt < 40
        let ft[cnt] = tv[i-1] + (d[i-1] - thr)/(d[i-1] - d[i])*(tv[i] - tv[i-1])
      end
      let cnt = cnt + 1
    end
  end
  let i = i + 1
end
* periods from the first falling edge, in input periods
let ok1 = 0
let ok2 = 0
if cnt = 6
  let per = vector(5)
  let k = 0
  let ok1 = 1
  let ok2 = 1
  let exp2 = vector(5)
  let exp2[0] = 30
  let exp2[1] = 30
  let exp2[2] = 31
  let exp2[3] = 29
  let exp2[4] = 31
  while k < 5
    let per[k] = (ft[k+1] - ft[k])/tin
    if abs(per[k] - npred[k]) > 0.25
      let ok1 = 0
    end
    if abs(per[k] - exp2[k]) > 0.25
      let ok2 = 0
    end
    let k = k + 1
  end
  echo periods at $f: $&per
end
if ok1 + ok2 > 0
  set fmax = "$f"
  if $latency = 0
    if ok1 = 1
      set latency = 1
    else
      set latency = 2
    end
  end
else
  set going = 0
end
if $f = 4.5e9
  meas tran ireg_run avg i(vreg) from=$f1v to=$tstopv
  meas tran idd_run avg i(vdd) from=$f1v to=$tstopv
  set ireg = "$&ireg_run"
  set idd = "$&idd_run"
end
* largest vce of every npn13G2 and largest terminal difference of every lv mos, after the ramp
* from the first falling edge of div, past the power-up ramp
let w = time gt $f1v
let vx = 0*vector(72)
let vx[0] = vecmax(w*(v(xdiv.divn) - v(xdiv.xc1.ev3)))
let vx[1] = vecmax(w*(v(xdiv.divn) - v(xdiv.xc1.ho3)))
let vx[2] = vecmax(w*(v(xdiv.divp) - v(xdiv.xc1.ev3)))
let vx[3] = vecmax(w*(v(xdiv.divp) - v(xdiv.xc1.ho3)))
let vx[4] = vecmax(w*(v(xdiv.m1n) - v(xdiv.xc2.ev3)))
let vx[5] = vecmax(w*(v(xdiv.m1n) - v(xdiv.xc2.ho3)))
let vx[6] = vecmax(w*(v(xdiv.m1p) - v(xdiv.xc2.ev3)))
let vx[7] = vecmax(w*(v(xdiv.m1p) - v(xdiv.xc2.ho3)))
let vx[8] = vecmax(w*(v(xdiv.o1n) - v(xdiv.xc1.ev2)))
let vx[9] = vecmax(w*(v(xdiv.o1n) - v(xdiv.xc1.ho2)))
let vx[10] = vecmax(w*(v(xdiv.o1p) - v(xdiv.xc1.ev2)))
let vx[11] = vecmax(w*(v(xdiv.o1p) - v(xdiv.xc1.ho2)))
let vx[12] = vecmax(w*(v(xdiv.o2n) - v(xdiv.xc2.ev2)))
let vx[13] = vecmax(w*(v(xdiv.o2n) - v(xdiv.xc2.ho2)))
let vx[14] = vecmax(w*(v(xdiv.o2p) - v(xdiv.xc2.ev2)))
let vx[15] = vecmax(w*(v(xdiv.o2p) - v(xdiv.xc2.ho2)))
let vx[16] = vecmax(w*(v(xdiv.xc1.csn) - v(xdiv.xc1.efsn)))
let vx[17] = vecmax(w*(v(xdiv.xc1.csp) - v(xdiv.xc1.efsp)))
let vx[18] = vecmax(w*(v(xdiv.xc1.cvr) - v(xdiv.xc1.evr)))
let vx[19] = vecmax(w*(v(xdiv.xc1.ev1) - v(xdiv.xc1.tl1)))
let vx[20] = vecmax(w*(v(xdiv.xc1.ev2) - v(xdiv.xc1.tl2)))
let vx[21] = vecmax(w*(v(xdiv.xc1.ev3) - v(xdiv.xc1.tl3)))
let vx[22] = vecmax(w*(v(xdiv.xc1.ev4) - v(xdiv.xc1.tl4)))
let vx[23] = vecmax(w*(v(xdiv.xc1.fcn) - v(xdiv.xc1.ckn)))
let vx[24] = vecmax(w*(v(xdiv.xc1.fcp) - v(xdiv.xc1.ckp)))
let vx[25] = vecmax(w*(v(xdiv.xc1.ho1) - v(xdiv.xc1.tl1)))
let vx[26] = vecmax(w*(v(xdiv.xc1.ho2) - v(xdiv.xc1.tl2)))
let vx[27] = vecmax(w*(v(xdiv.xc1.ho3) - v(xdiv.xc1.tl3)))
let vx[28] = vecmax(w*(v(xdiv.xc1.ho4) - v(xdiv.xc1.tl4)))
let vx[29] = vecmax(w*(v(xdiv.xc1.nb) - v(xdiv.xc1.er)))
let vx[30] = vecmax(w*(v(xdiv.xc1.q1) - v(xdiv.xc1.ev1)))
let vx[31] = vecmax(w*(v(xdiv.xc1.q1) - v(xdiv.xc1.ho1)))
let vx[32] = vecmax(w*(v(xdiv.xc1.q1b) - v(xdiv.xc1.ev1)))
let vx[33] = vecmax(w*(v(xdiv.xc1.q1b) - v(xdiv.xc1.ho1)))
let vx[34] = vecmax(w*(v(xdiv.xc1.q4) - v(xdiv.xc1.ev4)))
let vx[35] = vecmax(w*(v(xdiv.xc1.q4) - v(xdiv.xc1.ho4)))
let vx[36] = vecmax(w*(v(xdiv.xc1.q4b) - v(xdiv.xc1.ev4)))
let vx[37] = vecmax(w*(v(xdiv.xc1.q4b) - v(xdiv.xc1.ho4)))
let vx[38] = vecmax(w*(v(xdiv.xc1.tl1) - v(xdiv.xc1.et1)))
let vx[39] = vecmax(w*(v(xdiv.xc1.tl2) - v(xdiv.xc1.et2)))
let vx[40] = vecmax(w*(v(xdiv.xc1.tl3) - v(xdiv.xc1.et3)))
let vx[41] = vecmax(w*(v(xdiv.xc1.tl4) - v(xdiv.xc1.et4)))
let vx[42] = vecmax(w*(v(xdiv.xc2.csn) - v(xdiv.xc2.efsn)))
let vx[43] = vecmax(w*(v(xdiv.xc2.csp) - v(xdiv.xc2.efsp)))
let vx[44] = vecmax(w*(v(xdiv.xc2.cvr) - v(xdiv.xc2.evr)))
let vx[45] = vecmax(w*(v(xdiv.xc2.ev1) - v(xdiv.xc2.tl1)))
let vx[46] = vecmax(w*(v(xdiv.xc2.ev2) - v(xdiv.xc2.tl2)))
let vx[47] = vecmax(w*(v(xdiv.xc2.ev3) - v(xdiv.xc2.tl3)))
let vx[48] = vecmax(w*(v(xdiv.xc2.ev4) - v(xdiv.xc2.tl4)))
let vx[49] = vecmax(w*(v(xdiv.xc2.fcn) - v(xdiv.xc2.ckn)))
let vx[50] = vecmax(w*(v(xdiv.xc2.fcp) - v(xdiv.xc2.ckp)))
let vx[51] = vecmax(w*(v(xdiv.xc2.ho1) - v(xdiv.xc2.tl1)))
let vx[52] = vecmax(w*(v(xdiv.xc2.ho2) - v(xdiv.xc2.tl2)))
let vx[53] = vecmax(w*(v(xdiv.xc2.ho3) - v(xdiv.xc2.tl3)))
let vx[54] = vecmax(w*(v(xdiv.xc2.ho4) - v(xdiv.xc2.tl4)))
let vx[55] = vecmax(w*(v(xdiv.xc2.nb) - v(xdiv.xc2.er)))
let vx[56] = vecmax(w*(v(xdiv.xc2.q1) - v(xdiv.xc2.ev1)))
let vx[57] = vecmax(w*(v(xdiv.xc2.q1) - v(xdiv.xc2.ho1)))
let vx[58] = vecmax(w*(v(xdiv.xc2.q1b) - v(xdiv.xc2.ev1)))
let vx[59] = vecmax(w*(v(xdiv.xc2.q1b) - v(xdiv.xc2.ho1)))
let vx[60] = vecmax(w*(v(xdiv.xc2.q4) - v(xdiv.xc2.ev4)))
let vx[61] = vecmax(w*(v(xdiv.xc2.q4) - v(xdiv.xc2.ho4)))
let vx[62] = vecmax(w*(v(xdiv.xc2.q4b) - v(xdiv.xc2.ev4)))
let vx[63] = vecmax(w*(v(xdiv.xc2.q4b) - v(xdiv.xc2.ho4)))
let vx[64] = vecmax(w*(v(xdiv.xc2.tl1) - v(xdiv.xc2.et1)))
let vx[65] = vecmax(w*(v(xdiv.xc2.tl2) - v(xdiv.xc2.et2)))
let vx[66] = vecmax(w*(v(xdiv.xc2.tl3) - v(xdiv.xc2.et3)))
let vx[67] = vecmax(w*(v(xdiv.xc2.tl4) - v(xdiv.xc2.et4)))
let vx[68] = vecmax(w*(v(xdiv.xk1.cn) - v(xdiv.xk1.en)))
let vx[69] = vecmax(w*(v(xdiv.xk1.cp) - v(xdiv.xk1.ep)))
let vx[70] = vecmax(w*(v(xdiv.xk2.cn) - v(xdiv.xk2.en)))
let vx[71] = vecmax(w*(v(xdiv.xk2.cp) - v(xdiv.xk2.ep)))
let lx = 0*vector(361)
let lx[0] = vecmax(w*abs(0 - v(div)))
let lx[1] = vecmax(w*abs(0 - v(en)))
let lx[2] = vecmax(w*abs(0 - v(p0)))
let lx[3] = vecmax(w*abs(0 - v(p1)))
let lx[4] = vecmax(w*abs(0 - v(pre)))
let lx[5] = vecmax(w*abs(0 - v(vdd)))
let lx[6] = vecmax(w*abs(0 - v(xdiv.c3)))
let lx[7] = vecmax(w*abs(0 - v(xdiv.m3)))
let lx[8] = vecmax(w*abs(0 - v(xdiv.m4)))
let lx[9] = vecmax(w*abs(0 - v(xdiv.o3)))
let lx[10] = vecmax(w*abs(0 - v(xdiv.o4)))
let lx[11] = vecmax(w*abs(0 - v(xdiv.xc3.l1a)))
let lx[12] = vecmax(w*abs(0 - v(xdiv.xc3.l1s0)))
let lx[13] = vecmax(w*abs(0 - v(xdiv.xc3.l2a)))
let lx[14] = vecmax(w*abs(0 - v(xdiv.xc3.l2s0)))
let lx[15] = vecmax(w*abs(0 - v(xdiv.xc3.l2t)))
let lx[16] = vecmax(w*abs(0 - v(xdiv.xc3.l3a)))
let lx[17] = vecmax(w*abs(0 - v(xdiv.xc3.l3s0)))
let lx[18] = vecmax(w*abs(0 - v(xdiv.xc3.l4a)))
let lx[19] = vecmax(w*abs(0 - v(xdiv.xc3.l4s0)))
let lx[20] = vecmax(w*abs(0 - v(xdiv.xc3.l4s1)))
let lx[21] = vecmax(w*abs(0 - v(xdiv.xc3.l4t)))
let lx[22] = vecmax(w*abs(0 - v(xdiv.xc3.q1)))
let lx[23] = vecmax(w*abs(0 - v(xdiv.xc3.q2)))
let lx[24] = vecmax(w*abs(0 - v(xdiv.xc3.q2b)))
let lx[25] = vecmax(w*abs(0 - v(xdiv.xc3.q3)))
let lx[26] = vecmax(w*abs(0 - v(xdiv.xc3.q3b)))
let lx[27] = vecmax(w*abs(0 - v(xdiv.xc3.q4)))
let lx[28] = vecmax(w*abs(0 - v(xdiv.xc3.q4b)))
let lx[29] = vecmax(w*abs(0 - v(xdiv.xc4.l1a)))
let lx[30] = vecmax(w*abs(0 - v(xdiv.xc4.l1s0)))
let lx[31] = vecmax(w*abs(0 - v(xdiv.xc4.l2a)))
let lx[32] = vecmax(w*abs(0 - v(xdiv.xc4.l2s0)))
let lx[33] = vecmax(w*abs(0 - v(xdiv.xc4.l2t)))
let lx[34] = vecmax(w*abs(0 - v(xdiv.xc4.l3a)))
let lx[35] = vecmax(w*abs(0 - v(xdiv.xc4.l3s0)))
let lx[36] = vecmax(w*abs(0 - v(xdiv.xc4.l4a)))
let lx[37] = vecmax(w*abs(0 - v(xdiv.xc4.l4s0)))
let lx[38] = vecmax(w*abs(0 - v(xdiv.xc4.l4s1)))
let lx[39] = vecmax(w*abs(0 - v(xdiv.xc4.l4t)))
let lx[40] = vecmax(w*abs(0 - v(xdiv.xc4.q1)))
let lx[41] = vecmax(w*abs(0 - v(xdiv.xc4.q2)))
let lx[42] = vecmax(w*abs(0 - v(xdiv.xc4.q2b)))
let lx[43] = vecmax(w*abs(0 - v(xdiv.xc4.q3)))
let lx[44] = vecmax(w*abs(0 - v(xdiv.xc4.q3b)))
let lx[45] = vecmax(w*abs(0 - v(xdiv.xc4.q4)))
let lx[46] = vecmax(w*abs(0 - v(xdiv.xc4.q4b)))
let lx[47] = vecmax(w*abs(0 - v(xdiv.xk1.a)))
let lx[48] = vecmax(w*abs(0 - v(xdiv.xk1.b)))
let lx[49] = vecmax(w*abs(0 - v(xdiv.xk1.nb)))
let lx[50] = vecmax(w*abs(0 - v(xdiv.xk1.sn)))
let lx[51] = vecmax(w*abs(0 - v(xdiv.xk1.sp)))
let lx[52] = vecmax(w*abs(0 - v(xdiv.xk1.t)))
let lx[53] = vecmax(w*abs(0 - v(xdiv.xk1.x)))
let lx[54] = vecmax(w*abs(0 - v(xdiv.xk2.a)))
let lx[55] = vecmax(w*abs(0 - v(xdiv.xk2.b)))
let lx[56] = vecmax(w*abs(0 - v(xdiv.xk2.nb)))
let lx[57] = vecmax(w*abs(0 - v(xdiv.xk2.sn)))
let lx[58] = vecmax(w*abs(0 - v(xdiv.xk2.sp)))
let lx[59] = vecmax(w*abs(0 - v(xdiv.xk2.t)))
let lx[60] = vecmax(w*abs(0 - v(xdiv.xk2.x)))
let lx[61] = vecmax(w*abs(0 - v(xdiv.xm2.ina)))
let lx[62] = vecmax(w*abs(0 - v(xdiv.xm2.inb)))
let lx[63] = vecmax(w*abs(0 - v(xdiv.xm2.nb)))
let lx[64] = vecmax(w*abs(0 - v(xdiv.xm2.t)))
let lx[65] = vecmax(w*abs(0 - v(xdiv.xp0.ina)))
let lx[66] = vecmax(w*abs(0 - v(xdiv.xp0.inb)))
let lx[67] = vecmax(w*abs(0 - v(xdiv.xp0.nb)))
let lx[68] = vecmax(w*abs(0 - v(xdiv.xp0.t)))
let lx[69] = vecmax(w*abs(0 - v(xdiv.xp1.ina)))
let lx[70] = vecmax(w*abs(0 - v(xdiv.xp1.inb)))
let lx[71] = vecmax(w*abs(0 - v(xdiv.xp1.nb)))
let lx[72] = vecmax(w*abs(0 - v(xdiv.xp1.t)))
let lx[73] = vecmax(w*abs(0 - v(xdiv.xpre.a0a)))
let lx[74] = vecmax(w*abs(0 - v(xdiv.xpre.a1a)))
let lx[75] = vecmax(w*abs(0 - v(xdiv.xpre.a2a)))
let lx[76] = vecmax(w*abs(0 - v(xdiv.xpre.b0a)))
let lx[77] = vecmax(w*abs(0 - v(xdiv.xpre.b0s0)))
let lx[78] = vecmax(w*abs(0 - v(xdiv.xpre.b0t)))
let lx[79] = vecmax(w*abs(0 - v(xdiv.xpre.b1a)))
let lx[80] = vecmax(w*abs(0 - v(xdiv.xpre.b1s0)))
let lx[81] = vecmax(w*abs(0 - v(xdiv.xpre.b1t)))
let lx[82] = vecmax(w*abs(0 - v(xdiv.xpre.b2a)))
let lx[83] = vecmax(w*abs(0 - v(xdiv.xpre.b2s0)))
let lx[84] = vecmax(w*abs(0 - v(xdiv.xpre.b2t)))
let lx[85] = vecmax(w*abs(0 - v(xdiv.xpre.g)))
let lx[86] = vecmax(w*abs(0 - v(xdiv.xpre.gs)))
let lx[87] = vecmax(w*abs(0 - v(xdiv.xpre.o1)))
let lx[88] = vecmax(w*abs(0 - v(xdiv.xpre.q0)))
let lx[89] = vecmax(w*abs(0 - v(xdiv.xpre.q0b)))
let lx[90] = vecmax(w*abs(0 - v(xdiv.xpre.q1)))
let lx[91] = vecmax(w*abs(0 - v(xdiv.xpre.q1b)))
let lx[92] = vecmax(w*abs(0 - v(xdiv.xpre.q2)))
let lx[93] = vecmax(w*abs(0 - v(xdiv.xpre.q2b)))
let lx[94] = vecmax(w*abs(0 - v(xdiv.xpre.x0)))
let lx[95] = vecmax(w*abs(0 - v(xdiv.xpre.x1)))
let lx[96] = vecmax(w*abs(0 - v(xdiv.xpre.x2)))
let lx[97] = vecmax(w*abs(v(div) - v(vdd)))
let lx[98] = vecmax(w*abs(v(div) - v(xdiv.xk1.x)))
let lx[99] = vecmax(w*abs(v(en) - v(vdd)))
let lx[100] = vecmax(w*abs(v(en) - v(xdiv.xpre.g)))
let lx[101] = vecmax(w*abs(v(en) - v(xdiv.xpre.gs)))
let lx[102] = vecmax(w*abs(v(p0) - v(vdd)))
let lx[103] = vecmax(w*abs(v(p0) - v(xdiv.xp0.inb)))
let lx[104] = vecmax(w*abs(v(p1) - v(vdd)))
let lx[105] = vecmax(w*abs(v(p1) - v(xdiv.xp1.inb)))
let lx[106] = vecmax(w*abs(v(pre) - v(vdd)))
let lx[107] = vecmax(w*abs(v(pre) - v(xdiv.xpre.o1)))
let lx[108] = vecmax(w*abs(v(vdd) - v(xdiv.c3)))
let lx[109] = vecmax(w*abs(v(vdd) - v(xdiv.m3)))
let lx[110] = vecmax(w*abs(v(vdd) - v(xdiv.m4)))
let lx[111] = vecmax(w*abs(v(vdd) - v(xdiv.o3)))
let lx[112] = vecmax(w*abs(v(vdd) - v(xdiv.o4)))
let lx[113] = vecmax(w*abs(v(vdd) - v(xdiv.xc3.l1a)))
let lx[114] = vecmax(w*abs(v(vdd) - v(xdiv.xc3.l1u)))
let lx[115] = vecmax(w*abs(v(vdd) - v(xdiv.xc3.l1v)))
let lx[116] = vecmax(w*abs(v(vdd) - v(xdiv.xc3.l2a)))
let lx[117] = vecmax(w*abs(v(vdd) - v(xdiv.xc3.l3a)))
let lx[118] = vecmax(w*abs(v(vdd) - v(xdiv.xc3.l3u)))
let lx[119] = vecmax(w*abs(v(vdd) - v(xdiv.xc3.l3v)))
let lx[120] = vecmax(w*abs(v(vdd) - v(xdiv.xc3.l4a)))
let lx[121] = vecmax(w*abs(v(vdd) - v(xdiv.xc3.l4s0)))
let lx[122] = vecmax(w*abs(v(vdd) - v(xdiv.xc3.q1)))
let lx[123] = vecmax(w*abs(v(vdd) - v(xdiv.xc3.q2)))
let lx[124] = vecmax(w*abs(v(vdd) - v(xdiv.xc3.q2b)))
let lx[125] = vecmax(w*abs(v(vdd) - v(xdiv.xc3.q3)))
let lx[126] = vecmax(w*abs(v(vdd) - v(xdiv.xc3.q3b)))
let lx[127] = vecmax(w*abs(v(vdd) - v(xdiv.xc3.q4)))
let lx[128] = vecmax(w*abs(v(vdd) - v(xdiv.xc3.q4b)))
let lx[129] = vecmax(w*abs(v(vdd) - v(xdiv.xc4.l1a)))
let lx[130] = vecmax(w*abs(v(vdd) - v(xdiv.xc4.l1u)))
let lx[131] = vecmax(w*abs(v(vdd) - v(xdiv.xc4.l1v)))
let lx[132] = vecmax(w*abs(v(vdd) - v(xdiv.xc4.l2a)))
let lx[133] = vecmax(w*abs(v(vdd) - v(xdiv.xc4.l3a)))
let lx[134] = vecmax(w*abs(v(vdd) - v(xdiv.xc4.l3s0)))
let lx[135] = vecmax(w*abs(v(vdd) - v(xdiv.xc4.l3u)))
let lx[136] = vecmax(w*abs(v(vdd) - v(xdiv.xc4.l3v)))
let lx[137] = vecmax(w*abs(v(vdd) - v(xdiv.xc4.l4a)))
let lx[138] = vecmax(w*abs(v(vdd) - v(xdiv.xc4.l4s0)))
let lx[139] = vecmax(w*abs(v(vdd) - v(xdiv.xc4.q1)))
let lx[140] = vecmax(w*abs(v(vdd) - v(xdiv.xc4.q2)))
let lx[141] = vecmax(w*abs(v(vdd) - v(xdiv.xc4.q2b)))
let lx[142] = vecmax(w*abs(v(vdd) - v(xdiv.xc4.q3)))
let lx[143] = vecmax(w*abs(v(vdd) - v(xdiv.xc4.q3b)))
let lx[144] = vecmax(w*abs(v(vdd) - v(xdiv.xc4.q4)))
let lx[145] = vecmax(w*abs(v(vdd) - v(xdiv.xc4.q4b)))
let lx[146] = vecmax(w*abs(v(vdd) - v(xdiv.xk1.a)))
let lx[147] = vecmax(w*abs(v(vdd) - v(xdiv.xk1.b)))
let lx[148] = vecmax(w*abs(v(vdd) - v(xdiv.xk1.x)))
let lx[149] = vecmax(w*abs(v(vdd) - v(xdiv.xk2.a)))
let lx[150] = vecmax(w*abs(v(vdd) - v(xdiv.xk2.b)))
let lx[151] = vecmax(w*abs(v(vdd) - v(xdiv.xk2.x)))
let lx[152] = vecmax(w*abs(v(vdd) - v(xdiv.xm2.ina)))
let lx[153] = vecmax(w*abs(v(vdd) - v(xdiv.xm2.inb)))
let lx[154] = vecmax(w*abs(v(vdd) - v(xdiv.xp0.ina)))
let lx[155] = vecmax(w*abs(v(vdd) - v(xdiv.xp0.inb)))
let lx[156] = vecmax(w*abs(v(vdd) - v(xdiv.xp1.ina)))
let lx[157] = vecmax(w*abs(v(vdd) - v(xdiv.xp1.inb)))
let lx[158] = vecmax(w*abs(v(vdd) - v(xdiv.xpre.a0a)))
let lx[159] = vecmax(w*abs(v(vdd) - v(xdiv.xpre.a0u)))
let lx[160] = vecmax(w*abs(v(vdd) - v(xdiv.xpre.a0v)))
let lx[161] = vecmax(w*abs(v(vdd) - v(xdiv.xpre.a1a)))
let lx[162] = vecmax(w*abs(v(vdd) - v(xdiv.xpre.a1u)))
let lx[163] = vecmax(w*abs(v(vdd) - v(xdiv.xpre.a1v)))
let lx[164] = vecmax(w*abs(v(vdd) - v(xdiv.xpre.a2a)))
let lx[165] = vecmax(w*abs(v(vdd) - v(xdiv.xpre.a2u)))
let lx[166] = vecmax(w*abs(v(vdd) - v(xdiv.xpre.a2v)))
let lx[167] = vecmax(w*abs(v(vdd) - v(xdiv.xpre.b0a)))
let lx[168] = vecmax(w*abs(v(vdd) - v(xdiv.xpre.b1a)))
let lx[169] = vecmax(w*abs(v(vdd) - v(xdiv.xpre.b2a)))
let lx[170] = vecmax(w*abs(v(vdd) - v(xdiv.xpre.g)))
let lx[171] = vecmax(w*abs(v(vdd) - v(xdiv.xpre.o1)))
let lx[172] = vecmax(w*abs(v(vdd) - v(xdiv.xpre.q0)))
let lx[173] = vecmax(w*abs(v(vdd) - v(xdiv.xpre.q0b)))
let lx[174] = vecmax(w*abs(v(vdd) - v(xdiv.xpre.q1)))
let lx[175] = vecmax(w*abs(v(vdd) - v(xdiv.xpre.q1b)))
let lx[176] = vecmax(w*abs(v(vdd) - v(xdiv.xpre.q2)))
let lx[177] = vecmax(w*abs(v(vdd) - v(xdiv.xpre.q2b)))
let lx[178] = vecmax(w*abs(v(vdd) - v(xdiv.xpre.x0)))
let lx[179] = vecmax(w*abs(v(vdd) - v(xdiv.xpre.x1)))
let lx[180] = vecmax(w*abs(v(vdd) - v(xdiv.xpre.x2)))
let lx[181] = vecmax(w*abs(v(xdiv.c3) - v(xdiv.xc3.l1u)))
let lx[182] = vecmax(w*abs(v(xdiv.c3) - v(xdiv.xc3.l1v)))
let lx[183] = vecmax(w*abs(v(xdiv.c3) - v(xdiv.xc3.l2s0)))
let lx[184] = vecmax(w*abs(v(xdiv.c3) - v(xdiv.xc3.l2t)))
let lx[185] = vecmax(w*abs(v(xdiv.c3) - v(xdiv.xc3.l3u)))
let lx[186] = vecmax(w*abs(v(xdiv.c3) - v(xdiv.xc3.l3v)))
let lx[187] = vecmax(w*abs(v(xdiv.c3) - v(xdiv.xc3.l4s1)))
let lx[188] = vecmax(w*abs(v(xdiv.c3) - v(xdiv.xc3.l4t)))
let lx[189] = vecmax(w*abs(v(xdiv.c3) - v(xdiv.xk2.x)))
let lx[190] = vecmax(w*abs(v(xdiv.c3) - v(xdiv.xpre.g)))
let lx[191] = vecmax(w*abs(v(xdiv.c3) - v(xdiv.xpre.gs)))
let lx[192] = vecmax(w*abs(v(xdiv.m3) - v(xdiv.xc3.q3b)))
let lx[193] = vecmax(w*abs(v(xdiv.m3) - v(xdiv.xm2.inb)))
let lx[194] = vecmax(w*abs(v(xdiv.m4) - v(xdiv.xc3.l3a)))
let lx[195] = vecmax(w*abs(v(xdiv.m4) - v(xdiv.xc3.l3s0)))
let lx[196] = vecmax(w*abs(v(xdiv.m4) - v(xdiv.xc3.l3u)))
let lx[197] = vecmax(w*abs(v(xdiv.m4) - v(xdiv.xc4.q3b)))
let lx[198] = vecmax(w*abs(v(xdiv.o3) - v(xdiv.xc3.l3a)))
let lx[199] = vecmax(w*abs(v(xdiv.o3) - v(xdiv.xc3.l3s0)))
let lx[200] = vecmax(w*abs(v(xdiv.o3) - v(xdiv.xc3.l3u)))
let lx[201] = vecmax(w*abs(v(xdiv.o3) - v(xdiv.xc3.q2b)))
let lx[202] = vecmax(w*abs(v(xdiv.o3) - v(xdiv.xc4.l1u)))
let lx[203] = vecmax(w*abs(v(xdiv.o3) - v(xdiv.xc4.l1v)))
let lx[204] = vecmax(w*abs(v(xdiv.o3) - v(xdiv.xc4.l2s0)))
let lx[205] = vecmax(w*abs(v(xdiv.o3) - v(xdiv.xc4.l2t)))
let lx[206] = vecmax(w*abs(v(xdiv.o3) - v(xdiv.xc4.l3u)))
let lx[207] = vecmax(w*abs(v(xdiv.o3) - v(xdiv.xc4.l3v)))
let lx[208] = vecmax(w*abs(v(xdiv.o3) - v(xdiv.xc4.l4s1)))
let lx[209] = vecmax(w*abs(v(xdiv.o3) - v(xdiv.xc4.l4t)))
let lx[210] = vecmax(w*abs(v(xdiv.o4) - v(xdiv.xc4.l3a)))
let lx[211] = vecmax(w*abs(v(xdiv.o4) - v(xdiv.xc4.l3s0)))
let lx[212] = vecmax(w*abs(v(xdiv.o4) - v(xdiv.xc4.l3u)))
let lx[213] = vecmax(w*abs(v(xdiv.o4) - v(xdiv.xc4.q2b)))
let lx[214] = vecmax(w*abs(v(xdiv.xc3.l1a) - v(xdiv.xc3.l1s0)))
let lx[215] = vecmax(w*abs(v(xdiv.xc3.l1a) - v(xdiv.xc3.l1u)))
let lx[216] = vecmax(w*abs(v(xdiv.xc3.l1a) - v(xdiv.xc3.l1v)))
let lx[217] = vecmax(w*abs(v(xdiv.xc3.l1a) - v(xdiv.xc3.q1)))
let lx[218] = vecmax(w*abs(v(xdiv.xc3.l1a) - v(xdiv.xc3.q2b)))
let lx[219] = vecmax(w*abs(v(xdiv.xc3.l1a) - v(xdiv.xc3.q4b)))
let lx[220] = vecmax(w*abs(v(xdiv.xc3.l1s0) - v(xdiv.xc3.q2b)))
let lx[221] = vecmax(w*abs(v(xdiv.xc3.l1s0) - v(xdiv.xc3.q4b)))
let lx[222] = vecmax(w*abs(v(xdiv.xc3.l1u) - v(xdiv.xc3.q2b)))
let lx[223] = vecmax(w*abs(v(xdiv.xc3.l1u) - v(xdiv.xc3.q4b)))
let lx[224] = vecmax(w*abs(v(xdiv.xc3.l1v) - v(xdiv.xc3.q1)))
let lx[225] = vecmax(w*abs(v(xdiv.xc3.l2a) - v(xdiv.xc3.l2s0)))
let lx[226] = vecmax(w*abs(v(xdiv.xc3.l2a) - v(xdiv.xc3.l2t)))
let lx[227] = vecmax(w*abs(v(xdiv.xc3.l2a) - v(xdiv.xc3.q1)))
let lx[228] = vecmax(w*abs(v(xdiv.xc3.l2a) - v(xdiv.xc3.q2)))
let lx[229] = vecmax(w*abs(v(xdiv.xc3.l2s0) - v(xdiv.xc3.q1)))
let lx[230] = vecmax(w*abs(v(xdiv.xc3.l2t) - v(xdiv.xc3.q2)))
let lx[231] = vecmax(w*abs(v(xdiv.xc3.l3a) - v(xdiv.xc3.l3s0)))
let lx[232] = vecmax(w*abs(v(xdiv.xc3.l3a) - v(xdiv.xc3.l3u)))
let lx[233] = vecmax(w*abs(v(xdiv.xc3.l3a) - v(xdiv.xc3.l3v)))
let lx[234] = vecmax(w*abs(v(xdiv.xc3.l3a) - v(xdiv.xc3.q3)))
let lx[235] = vecmax(w*abs(v(xdiv.xc3.l3v) - v(xdiv.xc3.q3)))
let lx[236] = vecmax(w*abs(v(xdiv.xc3.l4a) - v(xdiv.xc3.l4s0)))
let lx[237] = vecmax(w*abs(v(xdiv.xc3.l4a) - v(xdiv.xc3.l4t)))
let lx[238] = vecmax(w*abs(v(xdiv.xc3.l4a) - v(xdiv.xc3.q3)))
let lx[239] = vecmax(w*abs(v(xdiv.xc3.l4a) - v(xdiv.xc3.q4)))
let lx[240] = vecmax(w*abs(v(xdiv.xc3.l4s0) - v(xdiv.xc3.l4s1)))
let lx[241] = vecmax(w*abs(v(xdiv.xc3.l4s0) - v(xdiv.xc3.q3)))
let lx[242] = vecmax(w*abs(v(xdiv.xc3.l4s1) - v(xdiv.xc3.q3)))
let lx[243] = vecmax(w*abs(v(xdiv.xc3.l4t) - v(xdiv.xc3.q4)))
let lx[244] = vecmax(w*abs(v(xdiv.xc3.q2) - v(xdiv.xc3.q2b)))
let lx[245] = vecmax(w*abs(v(xdiv.xc3.q3) - v(xdiv.xc3.q3b)))
let lx[246] = vecmax(w*abs(v(xdiv.xc3.q4) - v(xdiv.xc3.q4b)))
let lx[247] = vecmax(w*abs(v(xdiv.xc4.l1a) - v(xdiv.xc4.l1s0)))
let lx[248] = vecmax(w*abs(v(xdiv.xc4.l1a) - v(xdiv.xc4.l1u)))
let lx[249] = vecmax(w*abs(v(xdiv.xc4.l1a) - v(xdiv.xc4.l1v)))
let lx[250] = vecmax(w*abs(v(xdiv.xc4.l1a) - v(xdiv.xc4.q1)))
let lx[251] = vecmax(w*abs(v(xdiv.xc4.l1a) - v(xdiv.xc4.q2b)))
let lx[252] = vecmax(w*abs(v(xdiv.xc4.l1a) - v(xdiv.xc4.q4b)))
let lx[253] = vecmax(w*abs(v(xdiv.xc4.l1s0) - v(xdiv.xc4.q2b)))
let lx[254] = vecmax(w*abs(v(xdiv.xc4.l1s0) - v(xdiv.xc4.q4b)))
let lx[255] = vecmax(w*abs(v(xdiv.xc4.l1u) - v(xdiv.xc4.q2b)))
let lx[256] = vecmax(w*abs(v(xdiv.xc4.l1u) - v(xdiv.xc4.q4b)))
let lx[257] = vecmax(w*abs(v(xdiv.xc4.l1v) - v(xdiv.xc4.q1)))
let lx[258] = vecmax(w*abs(v(xdiv.xc4.l2a) - v(xdiv.xc4.l2s0)))
let lx[259] = vecmax(w*abs(v(xdiv.xc4.l2a) - v(xdiv.xc4.l2t)))
let lx[260] = vecmax(w*abs(v(xdiv.xc4.l2a) - v(xdiv.xc4.q1)))
let lx[261] = vecmax(w*abs(v(xdiv.xc4.l2a) - v(xdiv.xc4.q2)))
let lx[262] = vecmax(w*abs(v(xdiv.xc4.l2s0) - v(xdiv.xc4.q1)))
let lx[263] = vecmax(w*abs(v(xdiv.xc4.l2t) - v(xdiv.xc4.q2)))
let lx[264] = vecmax(w*abs(v(xdiv.xc4.l3a) - v(xdiv.xc4.l3s0)))
let lx[265] = vecmax(w*abs(v(xdiv.xc4.l3a) - v(xdiv.xc4.l3u)))
let lx[266] = vecmax(w*abs(v(xdiv.xc4.l3a) - v(xdiv.xc4.l3v)))
let lx[267] = vecmax(w*abs(v(xdiv.xc4.l3a) - v(xdiv.xc4.q3)))
let lx[268] = vecmax(w*abs(v(xdiv.xc4.l3v) - v(xdiv.xc4.q3)))
let lx[269] = vecmax(w*abs(v(xdiv.xc4.l4a) - v(xdiv.xc4.l4s0)))
let lx[270] = vecmax(w*abs(v(xdiv.xc4.l4a) - v(xdiv.xc4.l4t)))
let lx[271] = vecmax(w*abs(v(xdiv.xc4.l4a) - v(xdiv.xc4.q3)))
let lx[272] = vecmax(w*abs(v(xdiv.xc4.l4a) - v(xdiv.xc4.q4)))
let lx[273] = vecmax(w*abs(v(xdiv.xc4.l4s0) - v(xdiv.xc4.l4s1)))
let lx[274] = vecmax(w*abs(v(xdiv.xc4.l4s0) - v(xdiv.xc4.q3)))
let lx[275] = vecmax(w*abs(v(xdiv.xc4.l4s1) - v(xdiv.xc4.q3)))
let lx[276] = vecmax(w*abs(v(xdiv.xc4.l4t) - v(xdiv.xc4.q4)))
let lx[277] = vecmax(w*abs(v(xdiv.xc4.q2) - v(xdiv.xc4.q2b)))
let lx[278] = vecmax(w*abs(v(xdiv.xc4.q3) - v(xdiv.xc4.q3b)))
let lx[279] = vecmax(w*abs(v(xdiv.xc4.q4) - v(xdiv.xc4.q4b)))
let lx[280] = vecmax(w*abs(v(xdiv.xk1.a) - v(xdiv.xk1.b)))
let lx[281] = vecmax(w*abs(v(xdiv.xk1.a) - v(xdiv.xk1.sp)))
let lx[282] = vecmax(w*abs(v(xdiv.xk1.a) - v(xdiv.xk1.t)))
let lx[283] = vecmax(w*abs(v(xdiv.xk1.b) - v(xdiv.xk1.sn)))
let lx[284] = vecmax(w*abs(v(xdiv.xk1.b) - v(xdiv.xk1.t)))
let lx[285] = vecmax(w*abs(v(xdiv.xk1.b) - v(xdiv.xk1.x)))
let lx[286] = vecmax(w*abs(v(xdiv.xk1.nb) - v(xdiv.xk1.sn)))
let lx[287] = vecmax(w*abs(v(xdiv.xk1.nb) - v(xdiv.xk1.sp)))
let lx[288] = vecmax(w*abs(v(xdiv.xk1.nb) - v(xdiv.xk1.t)))
let lx[289] = vecmax(w*abs(v(xdiv.xk1.sn) - v(xdiv.xk1.t)))
let lx[290] = vecmax(w*abs(v(xdiv.xk1.sp) - v(xdiv.xk1.t)))
let lx[291] = vecmax(w*abs(v(xdiv.xk2.a) - v(xdiv.xk2.b)))
let lx[292] = vecmax(w*abs(v(xdiv.xk2.a) - v(xdiv.xk2.sp)))
let lx[293] = vecmax(w*abs(v(xdiv.xk2.a) - v(xdiv.xk2.t)))
let lx[294] = vecmax(w*abs(v(xdiv.xk2.b) - v(xdiv.xk2.sn)))
let lx[295] = vecmax(w*abs(v(xdiv.xk2.b) - v(xdiv.xk2.t)))
let lx[296] = vecmax(w*abs(v(xdiv.xk2.b) - v(xdiv.xk2.x)))
let lx[297] = vecmax(w*abs(v(xdiv.xk2.nb) - v(xdiv.xk2.sn)))
let lx[298] = vecmax(w*abs(v(xdiv.xk2.nb) - v(xdiv.xk2.sp)))
let lx[299] = vecmax(w*abs(v(xdiv.xk2.nb) - v(xdiv.xk2.t)))
let lx[300] = vecmax(w*abs(v(xdiv.xk2.sn) - v(xdiv.xk2.t)))
let lx[301] = vecmax(w*abs(v(xdiv.xk2.sp) - v(xdiv.xk2.t)))
let lx[302] = vecmax(w*abs(v(xdiv.xm2.ina) - v(xdiv.xm2.inb)))
let lx[303] = vecmax(w*abs(v(xdiv.xm2.nb) - v(xdiv.xm2.t)))
let lx[304] = vecmax(w*abs(v(xdiv.xp0.ina) - v(xdiv.xp0.inb)))
let lx[305] = vecmax(w*abs(v(xdiv.xp0.nb) - v(xdiv.xp0.t)))
let lx[306] = vecmax(w*abs(v(xdiv.xp1.ina) - v(xdiv.xp1.inb)))
let lx[307] = vecmax(w*abs(v(xdiv.xp1.nb) - v(xdiv.xp1.t)))
let lx[308] = vecmax(w*abs(v(xdiv.xpre.a0a) - v(xdiv.xpre.a0u)))
let lx[309] = vecmax(w*abs(v(xdiv.xpre.a0a) - v(xdiv.xpre.a0v)))
let lx[310] = vecmax(w*abs(v(xdiv.xpre.a0a) - v(xdiv.xpre.q0b)))
let lx[311] = vecmax(w*abs(v(xdiv.xpre.a0a) - v(xdiv.xpre.x0)))
let lx[312] = vecmax(w*abs(v(xdiv.xpre.a0u) - v(xdiv.xpre.g)))
let lx[313] = vecmax(w*abs(v(xdiv.xpre.a0u) - v(xdiv.xpre.q0b)))
let lx[314] = vecmax(w*abs(v(xdiv.xpre.a0v) - v(xdiv.xpre.g)))
let lx[315] = vecmax(w*abs(v(xdiv.xpre.a0v) - v(xdiv.xpre.x0)))
let lx[316] = vecmax(w*abs(v(xdiv.xpre.a1a) - v(xdiv.xpre.a1u)))
let lx[317] = vecmax(w*abs(v(xdiv.xpre.a1a) - v(xdiv.xpre.a1v)))
let lx[318] = vecmax(w*abs(v(xdiv.xpre.a1a) - v(xdiv.xpre.q1b)))
let lx[319] = vecmax(w*abs(v(xdiv.xpre.a1a) - v(xdiv.xpre.x1)))
let lx[320] = vecmax(w*abs(v(xdiv.xpre.a1u) - v(xdiv.xpre.q0b)))
let lx[321] = vecmax(w*abs(v(xdiv.xpre.a1u) - v(xdiv.xpre.q1b)))
let lx[322] = vecmax(w*abs(v(xdiv.xpre.a1v) - v(xdiv.xpre.q0b)))
let lx[323] = vecmax(w*abs(v(xdiv.xpre.a1v) - v(xdiv.xpre.x1)))
let lx[324] = vecmax(w*abs(v(xdiv.xpre.a2a) - v(xdiv.xpre.a2u)))
let lx[325] = vecmax(w*abs(v(xdiv.xpre.a2a) - v(xdiv.xpre.a2v)))
let lx[326] = vecmax(w*abs(v(xdiv.xpre.a2a) - v(xdiv.xpre.q2b)))
let lx[327] = vecmax(w*abs(v(xdiv.xpre.a2a) - v(xdiv.xpre.x2)))
let lx[328] = vecmax(w*abs(v(xdiv.xpre.a2u) - v(xdiv.xpre.q1b)))
let lx[329] = vecmax(w*abs(v(xdiv.xpre.a2u) - v(xdiv.xpre.q2b)))
let lx[330] = vecmax(w*abs(v(xdiv.xpre.a2v) - v(xdiv.xpre.q1b)))
let lx[331] = vecmax(w*abs(v(xdiv.xpre.a2v) - v(xdiv.xpre.x2)))
let lx[332] = vecmax(w*abs(v(xdiv.xpre.b0a) - v(xdiv.xpre.b0s0)))
let lx[333] = vecmax(w*abs(v(xdiv.xpre.b0a) - v(xdiv.xpre.b0t)))
let lx[334] = vecmax(w*abs(v(xdiv.xpre.b0a) - v(xdiv.xpre.q0)))
let lx[335] = vecmax(w*abs(v(xdiv.xpre.b0a) - v(xdiv.xpre.x0)))
let lx[336] = vecmax(w*abs(v(xdiv.xpre.b0s0) - v(xdiv.xpre.g)))
let lx[337] = vecmax(w*abs(v(xdiv.xpre.b0s0) - v(xdiv.xpre.x0)))
let lx[338] = vecmax(w*abs(v(xdiv.xpre.b0t) - v(xdiv.xpre.g)))
let lx[339] = vecmax(w*abs(v(xdiv.xpre.b0t) - v(xdiv.xpre.q0)))
let lx[340] = vecmax(w*abs(v(xdiv.xpre.b1a) - v(xdiv.xpre.b1s0)))
let lx[341] = vecmax(w*abs(v(xdiv.xpre.b1a) - v(xdiv.xpre.b1t)))
let lx[342] = vecmax(w*abs(v(xdiv.xpre.b1a) - v(xdiv.xpre.q1)))
let lx[343] = vecmax(w*abs(v(xdiv.xpre.b1a) - v(xdiv.xpre.x1)))
let lx[344] = vecmax(w*abs(v(xdiv.xpre.b1s0) - v(xdiv.xpre.q0b)))
let lx[345] = vecmax(w*abs(v(xdiv.xpre.b1s0) - v(xdiv.xpre.x1)))
let lx[346] = vecmax(w*abs(v(xdiv.xpre.b1t) - v(xdiv.xpre.q0b)))
let lx[347] = vecmax(w*abs(v(xdiv.xpre.b1t) - v(xdiv.xpre.q1)))
let lx[348] = vecmax(w*abs(v(xdiv.xpre.b2a) - v(xdiv.xpre.b2s0)))
let lx[349] = vecmax(w*abs(v(xdiv.xpre.b2a) - v(xdiv.xpre.b2t)))
let lx[350] = vecmax(w*abs(v(xdiv.xpre.b2a) - v(xdiv.xpre.q2)))
let lx[351] = vecmax(w*abs(v(xdiv.xpre.b2a) - v(xdiv.xpre.x2)))
let lx[352] = vecmax(w*abs(v(xdiv.xpre.b2s0) - v(xdiv.xpre.q1b)))
let lx[353] = vecmax(w*abs(v(xdiv.xpre.b2s0) - v(xdiv.xpre.x2)))
let lx[354] = vecmax(w*abs(v(xdiv.xpre.b2t) - v(xdiv.xpre.q1b)))
let lx[355] = vecmax(w*abs(v(xdiv.xpre.b2t) - v(xdiv.xpre.q2)))
let lx[356] = vecmax(w*abs(v(xdiv.xpre.g) - v(xdiv.xpre.gs)))
let lx[357] = vecmax(w*abs(v(xdiv.xpre.o1) - v(xdiv.xpre.q2b)))
let lx[358] = vecmax(w*abs(v(xdiv.xpre.q0) - v(xdiv.xpre.q0b)))
let lx[359] = vecmax(w*abs(v(xdiv.xpre.q1) - v(xdiv.xpre.q1b)))
let lx[360] = vecmax(w*abs(v(xdiv.xpre.q2) - v(xdiv.xpre.q2b)))
let vce_run = vecmax(vx)
let lv_run = vecmax(lx)
if vce_run > $vce_acc
  set vce_acc = "$&vce_run"
end
if lv_run > $lv_acc
  set lv_acc = "$&lv_run"
end
end
end
end
let fmax_ghz = $fmax/1e9
let vce_max_v = $vce_acc
let lv_vmax_v = $lv_acc
let ireg_ma = -1000*$ireg
let idd_ma = -1000*$idd
let modulus_latency = $latency
print fmax_ghz vce_max_v lv_vmax_v ireg_ma idd_ma modulus_latency
.endc
.end
