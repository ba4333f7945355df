regulator at full load: rejection, regulation, reference current, dropout and start-up
.param iload=17m
.option method=trap
* dc and ac from the rail value; the transient ramps the rail from 0 in 1 us
vh vddh 0 dc {vddh} ac 1 pwl(0 0 1u {vddh})
* enable from the logic at 2 us, once the rail is up, 50 ps edge through 50 ohm
ve ens 0 dc {vdd} pwl(0 0 2u 0 2.00005u {vdd})
ren ens en 50
xdut en iref vreg vddh 0 ldo
* the pump's input, a diode-connected nmos of 4u/1u, through a current probe
vi iref irefd 0
xd irefd irefd 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
* full load: a current source, since cml tails draw a nearly fixed current, the worst case for rejection;
* it fades below 2 v as those tails do, so the start-up sees a real load
bl vreg 0 i = {iload}*min(max(v(vreg), 0)/2, 1)
.control
set num_threads=1
op
let vreg_v = v(vreg)
let iref_ua = 1e6*i(vi)
let iref_pin_v = v(iref)
* vddh current beyond the load: bandgap, bias, divider, gate driver and iref
let iq_full_ma = -1000*i(vh) - 17
print vreg_v iref_ua iref_pin_v iq_full_ma
set vfull = "$&vreg_v"
ac lin 1 1meg 1meg
let psrr_db = -db(v(vreg))
print psrr_db
dc vh 3.6 2.4 -0.005
let vlow = $vfull - 0.025
meas dc vddh_drop when v(vreg)=vlow fall=1
let dropout_mv = 1000*(vddh_drop - vlow)
let headroom_mv = 1000*(3.135 - vddh_drop)
print dropout_mv headroom_mv
alterparam iload=0
reset
op
let vreg_noload_v = v(vreg)
let load_reg_mv = 1000*(vreg_noload_v - $vfull)
let iq_ma = -1000*i(vh)
print vreg_noload_v load_reg_mv iq_ma
alterparam iload=17m
reset
tran 5n 20u 0 5n
* start-up from enable, the interval that the sequencer's regulator wait must cover
meas tran tstart when v(vreg)=0.99*$vfull rise=1 td=2u
let startup_us = 1e6*(tstart - 2.000025e-6)
* overshoot that the hbt blocks would see
meas tran startup_peak_v max v(vreg)
print startup_us
* disabled
alter ve dc=0
op
let off_vreg_v = v(vreg)
let off_ua = -1e6*i(vh)
print off_vreg_v off_ua
.endc
.end
