.subckt pfdcp refin div_in iref icp3 icp2 icp1 icp0 hold hsel1 hsel0 trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 ref up dn rst sign reset_event vctrl vdd vss
xrb refin ref vdd vss refbuf
* one pulse cell on each detector input so both edges see the same shaping
xpr ref refp vdd vss pulse
xpd div_in divp vdd vss pulse
xpfd refp divp up dn rst vdd vss pfd
xbb up dn rst sign vdd vss bbpd
* the reset event held to the logic's next rising edge of ref
xev rst ref reset_event vdd vss event_latch
xcp up dn iref icp3 icp2 icp1 icp0 hold hsel1 hsel0 vcp vdd vss cp
xtr iref icp3 icp2 icp1 icp0 trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 vcp vdd vss cp_trim
xlf vcp vctrl vss lf
.ends
