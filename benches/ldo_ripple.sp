regulator rejection of the 3.3 V rail against frequency, at full load
.param iload=17m
.option method=trap
vh vddh 0 dc {vddh} ac 1
ve en 0 {vdd}
xdut en iref vreg vddh 0 ldo
* the pump's input, a diode-connected nmos of 4u/1u
xd iref iref 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
* full load as a fixed current, as in the regulator bench
il vreg 0 {iload}
.control
set num_threads=1
ac dec 20 1k 1g
meas ac g10k find vdb(vreg) at=10e3
meas ac g100k find vdb(vreg) at=100e3
meas ac g1m find vdb(vreg) at=1e6
meas ac g10m find vdb(vreg) at=10e6
meas ac g100m find vdb(vreg) at=100e6
meas ac gmax max vdb(vreg) from=1e3 to=1e9
let psrr_10k_db = -g10k
let psrr_100k_db = -g100k
let psrr_1m_db = -g1m
let psrr_10m_db = -g10m
let psrr_100m_db = -g100m
let psrr_min_db = -gmax
print psrr_10k_db psrr_100k_db psrr_1m_db psrr_10m_db psrr_100m_db psrr_min_db
* the curve for make ripple, in the run folder
let rejection_db = -vdb(vreg)
wrdata ripple.txt rejection_db
.endc
.end
