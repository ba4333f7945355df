vco tuning over bands and control voltage
.param vreg=2.5 band=0 vc=0.3
.option method=trap

* regulator output and pump output
vreg vreg 0 {vreg}
vctrl vctrl 0 {vc}

* band code at cmos levels
vband3 band3 0 {vdd*(floor(band/8)-2*floor(band/16))}
vband2 band2 0 {vdd*(floor(band/4)-2*floor(band/8))}
vband1 band1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vband0 band0 0 {vdd*(band-2*floor(band/2))}

* band 0 is the highest frequency, band 15 the lowest
xvco vctrl band3 band2 band1 band0 outp outn vreg 0 vco

* divider first cell and output buffer, 20 ff input and 20 ff wire a side each, until those cells exist
cdivp outp 0 40f
cdivn outn 0 40f
cbufp outp 0 40f
cbufn outn 0 40f

* start-up kick
ikick outp outn pulse(0 200u 10p 10p 10p 50p 1)

.control
set num_threads=1
let flo = vector(16)
let fhi = vector(16)
let ivreg = vector(32)
let swing = vector(32)
let vce = vector(2)
let bb = 0
let side = 0
let n = 0
let k = 0
while bb < 16
  let side = 0
  foreach vv 0.30 0.85
    alterparam band = $&bb
    alterparam vc = $vv
    reset
    * max step of 1/50 of a 5 ghz period
    tran 4p 6n 0 4p
    let d = v(outp)-v(outn)
    meas tran period10_s trig d val=0 td=3n rise=1 targ d val=0 td=3n rise=11
    meas tran ivreg_a avg i(vreg) from=3n to=6n
    meas tran outp_vpp pp v(outp) from=3n to=6n
    let n = 2*bb + side
    let ivreg[n] = -ivreg_a*1e3
    let swing[n] = outp_vpp
    if side = 0
      let flo[bb] = 10/period10_s/1e9
    else
      let fhi[bb] = 10/period10_s/1e9
    end
    let side = side + 1
  end
  let bb = bb + 1
end

* vce with vreg 3% high, at the largest and smallest swing
let k = 0
foreach setting 0 15
  alterparam vreg = 2.575
  alterparam band = $setting
  if k = 0
    alterparam vc = 0.85
  else
    alterparam vc = 0.30
  end
  reset
  tran 4p 6n 0 4p
  let vce1 = v(outp)-v(xvco.tail)
  let vce2 = v(outn)-v(xvco.tail)
  meas tran vce_q1_v max vce1
  meas tran vce_q2_v max vce2
  let vce[k] = (vce_q1_v+vce_q2_v+abs(vce_q1_v-vce_q2_v))/2
  let k = k + 1
end

* figures
let k = 0
while k < 16
  let a = flo[k]
  let b = fhi[k]
  echo "f_lo_b$&k = $&a"
  echo "f_hi_b$&k = $&b"
  let k = k + 1
end
let fmin_ghz = vecmin(flo)
let fmax_ghz = vecmax(fhi)
let kv = (fhi-flo)*1e3/0.55
let kvco_min_mhz_v = vecmin(kv)
let kvco_max_mhz_v = vecmax(kv)
let kvco_mid_mhz_v = kv[7]
let ov = vector(15)
let k = 0
while k < 15
  let top = (fhi[k]+fhi[k+1]-abs(fhi[k]-fhi[k+1]))/2
  let bottom = (flo[k]+flo[k+1]+abs(flo[k]-flo[k+1]))/2
  let s0 = fhi[k]-flo[k]
  let s1 = fhi[k+1]-flo[k+1]
  let narrow = (s0+s1-abs(s0-s1))/2
  let ov[k] = 100*(top-bottom)/narrow
  let k = k + 1
end
let overlap_pct = vecmin(ov)
let step = vector(15)
let k = 0
while k < 15
  let step[k] = (flo[k]-flo[k+1])*1e3
  let k = k + 1
end
let reach = vector(30)
let k = 0
while k < 15
  let reach[2*k] = (fhi[k]-flo[k])*1e3/step[k]
  let reach[2*k+1] = (fhi[k+1]-flo[k+1])*1e3/step[k]
  let k = k + 1
end
let span_steps_min = vecmin(reach)
let step_min_mhz = vecmin(step)
let step_max_mhz = vecmax(step)
let vce_max_v = vecmax(vce)
let ivreg_ma = vecmax(ivreg)
let swing_min_vpp = vecmin(swing)
let swing_max_vpp = vecmax(swing)
echo "fmin_ghz = $&fmin_ghz"
echo "fmax_ghz = $&fmax_ghz"
echo "overlap_pct = $&overlap_pct"
echo "vce_max_v = $&vce_max_v"
echo "kvco_min_mhz_v = $&kvco_min_mhz_v"
echo "kvco_max_mhz_v = $&kvco_max_mhz_v"
echo "kvco_mid_mhz_v = $&kvco_mid_mhz_v"
echo "span_steps_min = $&span_steps_min"
echo "step_min_mhz = $&step_min_mhz"
echo "step_max_mhz = $&step_max_mhz"
echo "ivreg_ma = $&ivreg_ma"
echo "swing_min_vpp = $&swing_min_vpp"
echo "swing_max_vpp = $&swing_max_vpp"
.endc
.end
