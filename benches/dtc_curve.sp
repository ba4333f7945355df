dtc curve: range, gain and linearity from 54 codes, one transient a code
.param b9=0 b8=0 b7=0 b6=0 b5=0 b4=0 b3=0 b2=0 b1=0 b0=0
.option method=trap

xdut in code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 out vdd vss dtc
vsupply vdd 0 {vdd}
vground vss 0 0

* one rising edge sets the floating plates, then the falling edge is measured
vclock clock 0 pulse(0 {vdd} 0.1n 50p 50p 1.5n 6.6667n)
rclock clock in 50

* code bits from logic outputs
vcode9 source9 0 {vdd*b9}
vcode8 source8 0 {vdd*b8}
vcode7 source7 0 {vdd*b7}
vcode6 source6 0 {vdd*b6}
vcode5 source5 0 {vdd*b5}
vcode4 source4 0 {vdd*b4}
vcode3 source3 0 {vdd*b3}
vcode2 source2 0 {vdd*b2}
vcode1 source1 0 {vdd*b1}
vcode0 source0 0 {vdd*b0}
rcode9 source9 code9 50
rcode8 source8 code8 50
rcode7 source7 code7 50
rcode6 source6 code6 50
rcode5 source5 code5 50
rcode4 source4 code4 50
rcode3 source3 code3 50
rcode2 source2 code2 50
rcode1 source1 code1 50
rcode0 source0 code0 50

* pulse cell input 10 fF plus 5 fF of wire
cload out 0 15f

.control
set num_threads=1

* evenly spaced codes, both sides of each carry from bit 6 up, and each bit alone
compose codes values 0 1 2 4 8 16 32 33 63 64 66 99 127 128 132 165 198 231 255 256 264 297 330 363 383 384 396 429 462 495 511 512 528 561 594 627 639 640 660 693 726 759 767 768 792 825 858 891 895 896 924 957 990 1023
let count = length(codes)
let delays = vector(count)
let current = 0
let current_max = 0

* one transient a code
let index = 0
while index < count
  let code = codes[index]
  let bit = 0
  while bit < 10
    let level = floor(code / 2^bit) % 2
    alterparam b$&bit = $&level
    let bit = bit + 1
  end
  reset
  save v(in) v(out) v(vdd)
  * a tenth of the 50 ps input edge; the output edges are slower
  tran 1p 3.8n 0 5p
  let half = v(vdd)[0] / 2
  meas tran edge_delay trig v(in) val=$&half fall=1 targ v(out) val=$&half fall=1
  let const.delays[index] = edge_delay * 1e12
  destroy all
  let index = index + 1
end

* supply current over one reference period, mid code and full scale
foreach top 0 1
  let bit = 0
  while bit < 10
    let level = $top
    if bit = 9
      let level = 1
    end
    alterparam b$&bit = $&level
    let bit = bit + 1
  end
  reset
  save i(vsupply)
  tran 1p 6.7667n 0 5p
  meas tran period_charge integ i(vsupply) from=0.1n to=6.7667n
  if $top = 0
    let const.current = -period_charge / 6.6667e-9 * 1e3
  else
    let const.current_max = -period_charge / 6.6667e-9 * 1e3
  end
  destroy all
end

* straight-line fit
let codemean = mean(codes)
let delaymean = mean(delays)
let slope = mean((codes - codemean) * (delays - delaymean)) / mean((codes - codemean)^2)
let residue = delays - delaymean - slope * (codes - codemean)
let inl = vecmax(residue) - vecmin(residue)
let range = delays[count - 1] - delays[0]
let delay0 = delays[0]

* steps of one code
let dnl = 0
let index = 1
while index < count
  if codes[index] - codes[index - 1] = 1
    let step = abs((delays[index] - delays[index - 1]) / slope - 1)
    if step > dnl
      let dnl = step
    end
  end
  let index = index + 1
end

echo "code,delay_ps" > dtc_curve.csv
let index = 0
while index < count
  let code = codes[index]
  let value = delays[index]
  echo "$&code,$&value" >> dtc_curve.csv
  let index = index + 1
end

echo "range_ps = $&range"
echo "delay0_ps = $&delay0"
echo "lsb_ps = $&slope"
echo "inl_pp_ps = $&inl"
echo "dnl_max_lsb = $&dnl"
echo "current_ma = $&current"
echo "current_max_ma = $&current_max"
.endc
.end
