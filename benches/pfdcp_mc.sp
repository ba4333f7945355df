pfdcp_mc static phase error with mismatch

.param vdd=1.2 vddh=3.3
.param per=6.6667n tr=50p t0=0.3n ph=0 r1=0 part=0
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

.control
set num_threads=1

* bisection on the phase where the net charge per cycle crosses zero
alterparam part=0
let lo = -100
let hi = 100
let k = 0
while k < 12
  setplot const
  let mid = (lo + hi)/2
  let phv = mid*1e-12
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
  if $qv > 0
    let hi = mid
  else
    let lo = mid
  end
  let k = k + 1
end
let err = abs((lo + hi)/2)
echo "static_error_ps = $&err"
.endc
.end
