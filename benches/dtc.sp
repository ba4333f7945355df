dtc range: code 0 and full scale in one transient that steps the code
.option method=trap

xdut in code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 out vdd vss dtc
vsupply vdd 0 {vdd}
vground vss 0 0

* a 4 ns cycle a code: the rising edge sets the floating plates, the falling edge 0.65 ns later is measured;
* the divider's stretch stage keeps div high for 0.68 ns at ss_hot and longer at the faster corners
vclock clock 0 pulse(0 {vdd} 0.65n 50p 50p 0.6n 4n)
rclock clock in 50

* codes from logic outputs, changed 2.15 ns after a falling edge, after the longest delay (1.5 ns at ss_hot):
* cycle 1 code 0, cycles 2 and 3 full scale, cycle 4 mid code (bit 9)
vcode9 source9 0 pwl(0 0 3.5n 0 3.55n {vdd})
vcode8 source8 0 pwl(0 0 3.5n 0 3.55n {vdd} 11.5n {vdd} 11.55n 0)
vcode7 source7 0 pwl(0 0 3.5n 0 3.55n {vdd} 11.5n {vdd} 11.55n 0)
vcode6 source6 0 pwl(0 0 3.5n 0 3.55n {vdd} 11.5n {vdd} 11.55n 0)
vcode5 source5 0 pwl(0 0 3.5n 0 3.55n {vdd} 11.5n {vdd} 11.55n 0)
vcode4 source4 0 pwl(0 0 3.5n 0 3.55n {vdd} 11.5n {vdd} 11.55n 0)
vcode3 source3 0 pwl(0 0 3.5n 0 3.55n {vdd} 11.5n {vdd} 11.55n 0)
vcode2 source2 0 pwl(0 0 3.5n 0 3.55n {vdd} 11.5n {vdd} 11.55n 0)
vcode1 source1 0 pwl(0 0 3.5n 0 3.55n {vdd} 11.5n {vdd} 11.55n 0)
vcode0 source0 0 pwl(0 0 3.5n 0 3.55n {vdd} 11.5n {vdd} 11.55n 0)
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
* step set by the 50 ps input edge, a tenth of it; the output edges are slower
tran 1p 16.1n 0 5p
let half = v(vdd)[0] / 2
meas tran delay0 trig v(in) val=$&half fall=1 targ v(out) val=$&half fall=1
meas tran delay_first trig v(in) val=$&half fall=2 targ v(out) val=$&half fall=2
meas tran delay_full trig v(in) val=$&half fall=3 targ v(out) val=$&half fall=3
meas tran delay_mid trig v(in) val=$&half fall=4 targ v(out) val=$&half fall=4
* supply charge of a cycle, as a current over a reference period
meas tran charge0 integ i(vsupply) from=0.1n to=4.1n
meas tran charge_full integ i(vsupply) from=8.1n to=12.1n
meas tran charge_mid integ i(vsupply) from=12.1n to=16.1n
let range_ps = 1e12 * (delay_full - delay0)
let delay0_ps = 1e12 * delay0
* the first cycle after the step, against the settled one
let history_ps = 1e12 * (delay_first - delay_full)
let mid_ps = 1e12 * (delay_mid - delay0)
let current_ma = -charge_mid / 6.6667e-9 * 1e3
let current_max_ma = -charge_full / 6.6667e-9 * 1e3
* a delay past the code change would measure the next code: no figure then
if delay_full < 2.1e-9
  echo "range_ps = $&range_ps"
else
  echo "range not measured: the full-scale edge came after the code change"
end
echo "delay0_ps = $&delay0_ps"
echo "history_ps = $&history_ps"
echo "mid_ps = $&mid_ps"
echo "current_ma = $&current_ma"
echo "current_max_ma = $&current_max_ma"
.endc
.end
