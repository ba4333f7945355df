pfdcp detector and pump

.param vdd=1.2 vddh=3.3
.param per=6.6667n tr=50p t0=0.3n ph=0 r1=0 part=0 hs1=0 hs0=0
.param tref={t0+max(-ph,0)} tdiv={t0+max(ph,0)}
.option method=trap

* supplies, one a group so that power is read apart
vsup vdd 0 {vdd}
vpfd vdd_pfd 0 {vdd}
vbuf vdd_buf 0 {vdd}

* reference and divider edges through 50 ohm, the falling edge counts
vref refsrc 0 PULSE({vdd} 0 {tref} {tr} {tr} {per/2-tr} {per})
vdiv divsrc 0 PWL(0 {vdd}
+ {tdiv+0*per+r1*0p} {vdd} {tdiv+0*per+r1*0p+tr} 0 {tdiv+0*per+r1*0p+per/2} 0 {tdiv+0*per+r1*0p+per/2+tr} {vdd}
+ {tdiv+1*per+r1*0p} {vdd} {tdiv+1*per+r1*0p+tr} 0 {tdiv+1*per+r1*0p+per/2} 0 {tdiv+1*per+r1*0p+per/2+tr} {vdd}
+ {tdiv+2*per+r1*0.5p} {vdd} {tdiv+2*per+r1*0.5p+tr} 0 {tdiv+2*per+r1*0.5p+per/2} 0 {tdiv+2*per+r1*0.5p+per/2+tr} {vdd}
+ {tdiv+3*per+r1*-0.5p} {vdd} {tdiv+3*per+r1*-0.5p+tr} 0 {tdiv+3*per+r1*-0.5p+per/2} 0 {tdiv+3*per+r1*-0.5p+per/2+tr} {vdd}
+ {tdiv+4*per+r1*0.5p} {vdd} {tdiv+4*per+r1*0.5p+tr} 0 {tdiv+4*per+r1*0.5p+per/2} 0 {tdiv+4*per+r1*0.5p+per/2+tr} {vdd}
+ {tdiv+5*per+r1*-0.5p} {vdd} {tdiv+5*per+r1*-0.5p+tr} 0 {tdiv+5*per+r1*-0.5p+per/2} 0 {tdiv+5*per+r1*-0.5p+per/2+tr} {vdd}
+ {tdiv+6*per+r1*2p} {vdd} {tdiv+6*per+r1*2p+tr} 0 {tdiv+6*per+r1*2p+per/2} 0 {tdiv+6*per+r1*2p+per/2+tr} {vdd}
+ {tdiv+7*per+r1*-2p} {vdd} {tdiv+7*per+r1*-2p+tr} 0 {tdiv+7*per+r1*-2p+per/2} 0 {tdiv+7*per+r1*-2p+per/2+tr} {vdd}
+ {tdiv+8*per+r1*2p} {vdd} {tdiv+8*per+r1*2p+tr} 0 {tdiv+8*per+r1*2p+per/2} 0 {tdiv+8*per+r1*2p+per/2+tr} {vdd}
+ {tdiv+9*per+r1*-2p} {vdd} {tdiv+9*per+r1*-2p+tr} 0 {tdiv+9*per+r1*-2p+per/2} 0 {tdiv+9*per+r1*-2p+per/2+tr} {vdd}
+ {tdiv+10*per+r1*20p} {vdd} {tdiv+10*per+r1*20p+tr} 0 {tdiv+10*per+r1*20p+per/2} 0 {tdiv+10*per+r1*20p+per/2+tr} {vdd}
+ {tdiv+11*per+r1*-20p} {vdd} {tdiv+11*per+r1*-20p+tr} 0 {tdiv+11*per+r1*-20p+per/2} 0 {tdiv+11*per+r1*-20p+per/2+tr} {vdd}
+ {tdiv+12*per+r1*20p} {vdd} {tdiv+12*per+r1*20p+tr} 0 {tdiv+12*per+r1*20p+per/2} 0 {tdiv+12*per+r1*20p+per/2+tr} {vdd}
+ {tdiv+13*per+r1*-20p} {vdd} {tdiv+13*per+r1*-20p+tr} 0 {tdiv+13*per+r1*-20p+per/2} 0 {tdiv+13*per+r1*-20p+per/2+tr} {vdd})
rref refsrc refin 50
rdiv divsrc divin 50
xpr refin refp vdd_pfd 0 pulse
xpd divin divp vdd_pfd 0 pulse

* the pump's reference current comes from the regulator, a current source stands in
iref 0 iref 20u

.if (part == 0)
* detector under test with bbpd, pump and filter, vcp held at the window centre
xpfd refp divp up dn rst vdd_pfd 0 pfd
xbb up rst sign vdd_pfd 0 bbpd
* sign drives one flip-flop input of the logic
csign sign 0 5f
xcp up dn iref vdd_pfd 0 0 0 0 0 0 vcp vdd_pfd 0 cp
xlf vcp vctrl 0 lf
vhold vcp 0 0.575
* reference buffer, loaded by a pulse cell input and the logic clock tree
rbuf refsrc bufin 50
xrb bufin refbuf vdd_buf 0 refbuf
cbuf refbuf 0 40f
.ic v(up)=0 v(dn)=0
.endif

.if (part == 1)
* flip-flop-and-and detector on the same pump
xff refp divp up dn vdd_pfd 0 pfd_ffand
xcp up dn iref vdd_pfd 0 0 0 0 0 0 vcp vdd_pfd 0 cp
vhold vcp 0 0.575
.ic v(up)=0 v(dn)=0
.endif

.if (part == 2)
* pump alone, up and dn swept in dc for the switch turn-on
xcp usw dsw iref vdd 0 0 0 0 0 0 vcp vdd 0 cp
vhold vcp 0 0.575
vusw usw 0 0
vdsw dsw 0 0
.endif

.if (part == 3)
* pump in hold on its filter, vcp driven to the selected level
xcp 0 0 iref vdd 0 0 0 vdd hsel1 hsel0 vcp vdd 0 cp
xlf vcp vctrl 0 lf
vhsel1 hsel1 0 {hs1*vdd}
vhsel0 hsel0 0 {hs0*vdd}
.endif

.control
set num_threads=1

* measure lines go to a log so that only the figures print
* switch turn-on, 10% of the pump current
alterparam part=2
reset
dc vusw 0 1.2 0.002
let iu = i(vhold)[length(i(vhold))-1]
let thr = 0.1*iu
meas dc ton_up find v(usw) when i(vhold)=$&thr >> measures.log
set iu = "$&iu"
set tonu = "$&ton_up"
alter vusw dc=0
dc vdsw 0 1.2 0.002
let id = i(vhold)[length(i(vhold))-1]
let thr = 0.1*id
meas dc ton_dn find v(dsw) when i(vhold)=$&thr >> measures.log
set id = "$&id"
set tond = "$&ton_dn"

* output current at both ends of the compliance window
alter vdsw dc=0
alter vusw dc=1.2
alter vhold dc=0.3
op
let x = i(vhold)*1e6
set iu030 = "$&x"
alter vhold dc=0.85
op
let x = i(vhold)*1e6
set iu085 = "$&x"
alter vusw dc=0
alter vdsw dc=1.2
op
let x = -i(vhold)*1e6
set id085 = "$&x"
alter vhold dc=0.3
op
let x = -i(vhold)*1e6
set id030 = "$&x"
echo "icp_up_030_ua = $iu030"
echo "icp_up_085_ua = $iu085"
echo "icp_dn_030_ua = $id030"
echo "icp_dn_085_ua = $id085"
destroy all

* hold levels, 00 centre, 01 low, 10 high
alterparam part=3
reset
op
let vh = v(vcp)
echo "hold_mid_v = $&vh"
alterparam hs0=1
reset
op
let vh = v(vcp)
echo "hold_low_v = $&vh"
alterparam hs0=0
alterparam hs1=1
reset
op
let vh = v(vcp)
echo "hold_high_v = $&vh"
alterparam hs1=0
destroy all
setplot const

* charge curve, integrated over the edges and reset with the pump quiet outside
alterparam part=0
let phs = vector(189)
let qs = vector(189)
let n = 0
let p = -200
while p < 200.1
  let phv = p*1e-12
  let ts = 0.3e-9 + abs(phv) + 0.9e-9
  let wb = ts - 0.05e-9
  set phv = "$&phv"
  set ts = "$&ts"
  set wb = "$&wb"
  alterparam ph = $phv
  reset
  tran 1p $ts 0 5p
  meas tran qq integ i(vhold) from=0.05n to=$wb >> measures.log
  set qv = "$&qq"
  destroy all
  setplot const
  let phs[n] = p
  let qs[n] = $qv
  let n = n + 1
  if (p > -30.1) & (p < 29.9)
    let p = p + 0.5
  else
    let p = p + 5
  end
end

* curve for the loop model
echo "phase_ps,charge_pc,current_ua" > pfdcp_curve.csv
let k = 0
while k < 189
  let qpc = qs[k]*1e12
  let iua = qs[k]/6.6667e-9*1e6
  let phk = phs[k]
  echo "$&phk,$&qpc,$&iua" >> pfdcp_curve.csv
  let k = k + 1
end

* pump current from the slopes beyond the step, 100 to 200 ps both sides
let icp = ((qs[188] - qs[168]) + (qs[20] - qs[0]))/200e-12
let icp_ua = icp*1e6
echo "icp_ua = $&icp_ua"

* dead zone, widest interval about zero moving less than half of icp times its width
let dz = 0
let a = 34
while a < 95
  let b = 94
  while b < 155
    let w = (phs[b] - phs[a])*1e-12
    if (w > 0) & (abs(qs[b] - qs[a]) < 0.5*icp*w) & (w*1e12 > dz)
      let dz = w*1e12
    end
    let b = b + 1
  end
  let a = a + 1
end
echo "dead_zone_ps = $&dz"

* step beyond the linear part, from the charges at 30 ps either side
let step = ((qs[154]/icp - 30e-12) - (qs[34]/icp + 30e-12))/2*1e12
echo "step_ps = $&step"

* held tails at 100 ps either side, overlap and power at zero
alterparam ph = 100p
reset
tran 1p 1.6n 0 5p
meas tran tl max v(dn) from=0.05n to=1.5n >> measures.log
set tl_dn = "$&tl"
destroy all
alterparam ph = -100p
reset
tran 1p 1.6n 0 5p
meas tran tl max v(up) from=0.05n to=1.5n >> measures.log
set tl_up = "$&tl"
destroy all
setplot const
let mu = ($tonu - $tl_up)*1000
let md = ($tond - $tl_dn)*1000
let margin = mu
if md < mu
  let margin = md
end
echo "tail_up_v = $tl_up"
echo "tail_dn_v = $tl_dn"
echo "ton_up_v = $tonu"
echo "ton_dn_v = $tond"
echo "tail_margin_mv = $&margin"

* overlap above turn-on at zero phase, then the comparison detector, same pump
alterparam ph = 0
reset
tran 1p 7n 0 5p
let both = (v(up) gt $tonu) & (v(dn) gt $tond)
meas tran ov integ both from=0.05n to=1.5n >> measures.log
meas tran ipfd avg i(vpfd) from=0.05n to=6.7167n >> measures.log
meas tran ibuf avg i(vbuf) from=0.05n to=6.7167n >> measures.log
set ov_pfd = "$&ov"
let pw = -(ipfd + ibuf)*1000
set pw = "$&pw"
destroy all
alterparam part = 1
reset
tran 1p 1.6n 0 5p
let both = (v(up) gt $tonu) & (v(dn) gt $tond)
meas tran ov integ both from=0.05n to=1.5n >> measures.log
set ov_ff = "$&ov"
destroy all
setplot const
let ovr = $ov_pfd/$ov_ff
let ovp = $ov_pfd*1e12
let ovf = $ov_ff*1e12
echo "overlap_pfd_ps = $&ovp"
echo "overlap_ffand_ps = $&ovf"
echo "overlap_ratio = $&ovr"
echo "power = $pw"

* sign after alternate steps of 0.5, 2 and 20 ps, read before the next edge
let expect = vector(12)
compose expect values 1 0 1 0 1 0 1 0 1 0 1 0
alterparam part = 0
alterparam ph = 0
alterparam r1 = 1
reset
tran 1p 94n 0 5p
let good = 0
let k = 0
while k < 12
  let tk = 0.3e-9 + (k + 2)*6.6667e-9 + 3e-9
  meas tran sv find v(sign) at=$&tk >> measures.log
  if ((sv gt 0.6) & (expect[k] gt 0.5)) | ((sv lt 0.6) & (expect[k] lt 0.5))
    let good = good + 1
  end
  let k = k + 1
end
set good = "$&good"
destroy all
setplot const
echo "sign_followed = $good"
echo "sign_steps = 12"

* sign of the charge over a full period of phase error, first cycle after the leading edge
alterparam r1 = 0
let wrong = 0
let p = -3250
while p < 3251
  if abs(p) > 1
    let phv = p*1e-12
    let ts = 0.3e-9 + abs(phv) + 0.9e-9
    let wb = ts - 0.05e-9
    set phv = "$&phv"
    set ts = "$&ts"
    set wb = "$&wb"
    alterparam ph = $phv
    reset
    tran 1p $ts 0 5p
    meas tran qq integ i(vhold) from=0.05n to=$wb >> measures.log
    set qv = "$&qq"
    destroy all
    setplot const
    if ($qv*p) le 0
      let wrong = wrong + 1
    end
  end
  let p = p + 250
end
echo "wrong_sign_points = $&wrong"
.endc
.end
