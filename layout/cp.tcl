source [file join [file dirname [info script]] common.tcl]
cellname rename (UNNAMED) cp
load cp

# Each device row sends its gates to the channel on one side and its diffusion strips to the
# other: metal2 stubs to metal3 tracks, and metal4 links join a net's tracks across channels.
# Track pitch 0.55 um keeps via pads on neighbouring tracks 0.25 um apart.
set pitch 0.55

# tracks of a channel, bottom up, from y0; nets in braces share a track
proc channel {name y0 groups} {
    global track pitch
    set y $y0
    foreach group $groups {
        foreach net $group {
            set track($name,$net) $y
        }
        set y [expr {$y + $pitch}]
    }
    return [expr {$y - $pitch}]
}

# a terminal at x y (metal1) reaches its net's track in channel ch
proc tap {ch net x y} {
    global track span
    if {![info exists track($ch,$net)]} {
        error "no track $net in $ch"
    }
    set ty $track($ch,$net)
    via via1 $x $y
    wire metal2 $x $y $x $ty
    track_via $ch $net $x $ty
    lappend span($ch,$net) $x
}

# one via2 per place on a track: a stub within a via of another on the same track joins it in metal2
proc track_via {ch net x y} {
    global track_vias
    if {[info exists track_vias($ch,$net)]} {
        foreach other $track_vias($ch,$net) {
            if {abs($other - $x) < 0.6} {
                shape metal2 [expr {min($x, $other) - 0.15}] [expr {$y - 0.15}] \
                    [expr {max($x, $other) + 0.15}] [expr {$y + 0.15}]
                return
            }
        }
    }
    via via2 $x $y
    lappend track_vias($ch,$net) $x
}

# a transistor: w per finger; strips and gates are net lists (nf + 1 and nf);
# side up sends gates to channel gch above and strips to sch below; side down the reverse;
# edge is the y of the diffusion edge on the gate side, so a row's gate contacts line up
proc fet {name type x edge w l strips gates side sch gch {local {}}} {
    set nf [llength $gates]
    if {$side eq "up"} {
        set y [expr {$edge - $w / 2.0}]
        set s 1
        set contacts {topc 1 botc 0}
    } else {
        set y [expr {$edge + $w / 2.0}]
        set s -1
        set contacts {topc 0 botc 1}
    }
    box 0 0 0 0
    magic::gencell sg13g2::sg13_lv_$type $name w $w l $l nf $nf {*}$contacts \
        viasrc 0 viadrn 0 viagate 0 guard 0 doports 0
    select cell $name
    set b [box values]
    set cx [expr {([lindex $b 0] + [lindex $b 2]) / 2.0}]
    # the generated cell reaches 0.31 um (nwell) or 0.18 um (poly end) past the diffusion on the side
    # without gate contacts, which places its diffusion
    set ext [expr {$type eq "pmos" ? 0.31 : 0.18}]
    if {$side eq "up"} {
        set cy [expr {[lindex $b 1] + $ext + $w / 2.0}]
    } else {
        set cy [expr {[lindex $b 3] - $ext - $w / 2.0}]
    }
    move [format %.3f [expr {$x - $cx}]]um [format %.3f [expr {$y - $cy}]]um
    select clear
    set p [expr {$l + 0.38}]
    # strip vias at least 0.1 um off centre and gate vias 0.05 um out, so that on a 0.3 um device
    # their pads keep metal2's 0.21 um
    set ys [expr {$y - $s * max($w / 2.0 - 0.15, 0.1)}]
    set i 0
    foreach net $strips {
        if {[lsearch $local $net] < 0} {
            tap $sch $net [expr {$x + ($i - $nf / 2.0) * $p}] $ys
        }
        incr i
    }
    set yg [expr {$y + $s * ($w / 2.0 + 0.27)}]
    set i 0
    foreach net $gates {
        tap $gch $net [expr {$x + ($i - $nf / 2.0 + 0.5) * $p}] $yg
        incr i
    }
    return [expr {$x + $nf * $p / 2.0 + 0.15}]
}

# a substrate or well tap strip with its contacts
proc tapstrip {type x1 y1 x2 y2} {
    set diff [dict get {p psubdiff n nsubdiff} $type]
    set cont [dict get {p psc n nsc} $type]
    shape $diff $x1 $y1 $x2 $y2
    shape metal1 [expr {$x1 + 0.02}] [expr {$y1 + 0.02}] [expr {$x2 - 0.02}] [expr {$y2 - 0.02}]
    shape $cont [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
}

# a tap ring, its metal1 joined at the corners
proc ring {type x1 y1 x2 y2 {t 0.36}} {
    tapstrip $type $x1 $y1 $x2 [expr {$y1 + $t}]
    tapstrip $type $x1 [expr {$y2 - $t}] $x2 $y2
    tapstrip $type $x1 [expr {$y1 + $t}] [expr {$x1 + $t}] [expr {$y2 - $t}]
    tapstrip $type [expr {$x2 - $t}] [expr {$y1 + $t}] $x2 [expr {$y2 - $t}]
    set i [expr {$t - 0.02}]
    shape metal1 [expr {$x1 + 0.02}] [expr {$y1 + 0.02}] [expr {$x1 + $i}] [expr {$y2 - 0.02}]
    shape metal1 [expr {$x2 - $i}] [expr {$y1 + 0.02}] [expr {$x2 - 0.02}] [expr {$y2 - 0.02}]
}

# metal4 link at x joining a net's tracks in the channels given
proc link {net x chans} {
    global track span track_vias
    set ys {}
    foreach ch $chans {
        if {![info exists track($ch,$net)]} {
            error "no track $net in $ch"
        }
        set y $track($ch,$net)
        via via3 $x $y
        if {[info exists track_vias($ch,$net)]} {
            foreach other $track_vias($ch,$net) {
                if {abs($other - $x) < 0.6} {
                    shape metal3 [expr {min($x, $other) - 0.15}] [expr {$y - 0.15}] \
                        [expr {max($x, $other) + 0.15}] [expr {$y + 0.15}]
                }
            }
        }
        lappend ys $y
        lappend span($ch,$net) $x
    }
    wire metal4 $x [tcl::mathfunc::min {*}$ys] $x [tcl::mathfunc::max {*}$ys]
}

# tracks from their leftmost to rightmost via, each with its net's name
proc draw_tracks {} {
    global track span
    foreach key [array names span] {
        set xs $span($key)
        set x1 [tcl::mathfunc::min {*}$xs]
        set x2 [tcl::mathfunc::max {*}$xs]
        set y $track($key)
        # short tracks grow to metal3's least area
        if {$x2 - $x1 < 0.6} {
            set x1 [expr {($x1 + $x2) / 2.0 - 0.3}]
            set x2 [expr {$x1 + 0.6}]
        }
        wire metal3 $x1 $y $x2 $y
        box ${x1}um ${y}um ${x1}um ${y}um
        label [lindex [split $key ,] 1] FreeSans 0.1um 0 0 0 c metal3
    }
    foreach key [array names track] {
        if {![info exists span($key)]} { error "nothing on track $key" }
    }
}

# a row of devices placed left to right from the cursor
proc row {type side edge sch gch x} {
    global row_type row_side row_edge row_sch row_gch cursor
    set row_type $type
    set row_side $side
    set row_edge $edge
    set row_sch $sch
    set row_gch $gch
    set cursor $x
}
# the next device of the row, 0.45 um of diffusion space after the last
proc put {name w l strips gates {local {}} {type {}}} {
    global row_type row_side row_edge row_sch row_gch cursor
    if {$type eq {}} { set type $row_type }
    set nf [llength $gates]
    set x [expr {$cursor + $nf * ($l + 0.38) / 2.0 + 0.15}]
    set right [fet $name $type $x $row_edge $w $l $strips $gates $row_side $row_sch $row_gch $local]
    set cursor [expr {$right + 0.45}]
    return $x
}

# an rppd bar laid flat from x1, centred on y; returns its terminals' x
proc resistor {name x1 y l} {
    box 0 0 0 0
    magic::gencell sg13g2::rppd $name w 0.5 l $l guard 0 bar 0
    select cell $name
    rotate 90
    set b [box values]
    move [format %.3f [expr {$x1 - [lindex $b 0]}]]um \
        [format %.3f [expr {$y - ([lindex $b 1] + [lindex $b 3]) / 2.0}]]um
    select clear
    return [list [expr {$x1 + 0.15}] [expr {$x1 + $l + 0.71}]]
}
# a ladder end down to its track in channel 6
proc res_tap {net x y} {
    global track span
    set ty $track(C6,$net)
    wire metal2 $x $y $x $ty
    track_via C6 $net $x $ty
    lappend span(C6,$net) $x
}

# two via4 on a link, to metal5 above
proc link_to_m5 {x y} {
    foreach dy {-0.35 0.35} {
        via via4 $x [expr {$y + $dy}]
    }
}

# Unit fingers keep the schematic's finger widths (5 um, NS0 2.5 um, PS0 3.75 um, mirrors 4 um):
# narrower units in the array than in its mirror change the copied current through the narrow
# width effect.
set nsgate {A iref B gn3 C gn2 D gn1 E gn0}
set psgate {A pset B gp3 C gp2 D gp1 E gp0}
proc mim_square {x y side} {
    shape metal5 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + $side + 0.6}] [expr {$y + $side + 0.6}]
    shape mimcap $x $y [expr {$x + $side}] [expr {$y + $side}]
    shape mimcc [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$x + $side - 0.2}] [expr {$y + $side - 0.2}]
}

proc unit_gates {units names} {
    lmap unit $units {dict get $names $unit}
}
proc alternate {a b n} {
    set nets {}
    for {set k 0} {$k <= $n} {incr k} {
        lappend nets [expr {$k % 2 ? $b : $a}]
    }
    return $nets
}

# channel 0 and the sink row: NS8 NS3 NS2 in common centroid about NS1 and NS0
set top [channel C0 1.0 {vss sd iref pbias tn rd ltn}]
set r1edge [expr {$top + 6.6}]
# channel 1: sink and source gates, both arrays' dummies off
set c1 [expr {$r1edge + 1.6}]
set top [channel C1 $c1 {vss iref gn3 gn2 gn1 gn0 vdd pbias pset gp3 gp2 gp1 gp0}]
set x0 3.0
set half {A B C A B}
row nmos up $r1edge C0 C1 $x0
put NSdl 5 1 {vss vss} {vss}
put NSl 5 1 [alternate vss sd 5] [unit_gates $half $nsgate]
put NS1 5 1 {sd vss} {gn1}
put NS0 2.8 1 {vss sd} {gn0}
put NSr 5 1 [alternate sd vss 5] [unit_gates [lreverse $half] $nsgate]
put NSdr 5 1 {vss vss} {vss}
# mirrors
put N01 4 1 {pbias vss iref} {iref iref}
put AN0 4 1 {tn vss} {iref}
# loop amplifier tail and the replica's sink
put LN0 4 1 {ltn vss} {iref}
put RN 5 1 {rd vss} {iref}
set r1right $cursor
ring p [expr {$x0 - 1.5}] [expr {$r1edge - 5.0 - 0.9}] [expr {$r1right + 0.75}] [expr {$r1edge + 1.0}]
tap C0 vss [expr {$x0 - 1.32}] [expr {$r1edge - 5.72}]
tap C0 vss [expr {$r1right + 0.57}] [expr {$r1edge - 5.72}]

# source row: PS8 PS3 PS2 PS1 in common centroid, PS0 split to both ends
set r2edge [expr {$top + 2.0}]
set r2top [expr {$r2edge + 5.0 + 0.9}]
set c2 [expr {$r2top + 1.0}]
set top [channel C2 $c2 {su vdd pbias tp {icp3b gp3} {iref xp} gn3 {icp2b gp2 vcp xn} {gn2 ain}
    {icp1b gp1 smid tsel} {gn1 hsel1b smidb t40 t75 rt} {icp0b gp0 hsel0b t575 dump} {gn0 holdb}
    pset rs rx ltp lxn lxp}]
set c2top $top
set half {A B C A B D A B C A B A B C A B}
row pmos down $r2edge C2 C1 $x0
put PSdl 5 1 {vdd vdd} {vdd}
put PS0l 3.75 1 {vdd su} {gp0}
put PS 5 1 [alternate vdd su 33] [unit_gates [concat $half D [lreverse $half]] $psgate]
put PS0r 3.75 1 {su vdd} {gp0}
put PSdr 5 1 {vdd vdd} {vdd}
# mirrors: AP0 P1 P1 AP0 AP0 P1
put BIAS 4 1 {tp vdd pbias vdd tp vdd pbias} {pbias pbias pbias pbias pbias pbias}
# loop amplifier tail and the replica's source, 5 um fingers as in the array
put LP0 4 1 {ltp vdd ltp vdd} {pbias pbias pbias}
put RP 5 1 {rs vdd rs vdd} {pset pset pset}
set r2right $cursor
ring n [expr {$x0 - 1.5}] [expr {$r2edge - 1.0}] [expr {$r2right + 0.75}] $r2top
shape nwell [expr {$x0 - 1.8}] [expr {$r2edge - 1.3}] [expr {$r2right + 1.05}] [expr {$r2top + 0.3}]
set r2tie [expr {$r2top - 0.18}]
tap C2 vdd [expr {$x0 - 1.32}] $r2tie
tap C2 vdd [expr {$r2right + 0.57}] $r2tie

# bit switches, code and hold logic, replica amplifier: p row
set r3edge [expr {$c2top + 4.0 + 2.2}]
set c3 [expr {$r3edge + 1.3}]
set top [channel C3 $c3 {icp3b icp2b icp1b icp0b hsel0b hsel1b smidb xn icp3 icp2 icp1 icp0
    holdb hold hsel0 hsel1 smid ain dump xp vcp vss lxn lxp vdd rx}]
set lx 2.0
row pmos up $r3edge C2 C3 $lx
foreach k {3 2 1 0} {
    put MI${k}p 0.6 0.13 [list icp${k}b vdd] [list icp$k]
    put NT${k}p 0.5 0.13 [list iref gn$k] [list icp${k}b]
    put PT${k}p 0.5 0.13 [list pset gp$k vdd] [list icp${k}b icp$k]
}
put MHp 1 0.13 {holdb vdd} {hold}
put MS0p 0.6 0.13 {hsel0b vdd} {hsel0}
put MS1p 0.6 0.13 {hsel1b vdd} {hsel1}
put MNab 0.6 0.13 {vdd xm smid} {hsel1 hsel0} {xm}
put MNep 0.6 0.13 {smidb vdd} {smid}
put TS1p 1 0.13 {t40 tsel t575} {hsel0b smidb}
put TS2p 1 0.13 {t75 tsel ain vcp} {hsel1b holdb hold}
put HP 4 0.13 {rt vdd} {holdb}
put TOp 4 0.13 {dump vcp dump} {holdb holdb}
put AN34 4 0.5 {xn vdd dump} {xn xn}
put AP12 2 0.5 {xp tp dump tp xp tp dump tp xp} {ain dump dump ain ain dump dump ain}
# replica loop amplifier and the replica's up switch
put LN34 4 0.5 {lxn vdd pset} {lxn lxn}
put LP12 2 0.5 {lxp ltp pset ltp lxp ltp pset ltp lxp} {rx vcp vcp rx rx vcp vcp rx}
put RPS 2 0.13 {rx rs} {vss}
set r3right $cursor
set r3tap [expr {$r3edge - 4.0 - 0.9}]
tapstrip n [expr {$lx - 1.5}] $r3tap [expr {$r3right + 0.5}] [expr {$r3tap + 0.36}]
shape nwell [expr {$lx - 1.8}] [expr {$r3tap - 0.3}] [expr {$r3right + 0.8}] [expr {$r3edge + 0.5}]
tap C2 vdd [expr {$lx - 1.2}] [expr {$r3tap + 0.18}]
tap C2 vdd [expr {$r3right + 0.3}] [expr {$r3tap + 0.18}]


# the same, n row; n and p gates of one place mostly share a net, or the n row's track lies above
set r4edge [expr {$top + 1.3}]
set r4tap [expr {$r4edge + 4.0 + 0.6}]
set c4 [expr {$r4tap + 1.3}]
set top [channel C4 $c4 {{icp3b gn3 xp} pset gp3 iref {icp2b gn2 t75 xn} {gp2 tn}
    {icp1b gn1 hsel1b smid tsel} {gp1 smidb t40 ain} {icp0b gn0 holdb hsel0b t575} gp0 vss vcp dump
    {ad cd sd} bd vdd rx rd ltn lxn lxp}]
set c4top $top
row nmos down $r4edge C4 C3 $lx
foreach k {3 2 1 0} {
    put MI${k}n 0.3 0.13 [list icp${k}b vss] [list icp$k]
    put PT${k}n 0.5 0.13 [list pset gp$k] [list icp$k]
    put NT${k}n 0.5 0.13 [list vss gn$k iref] [list icp${k}b icp$k]
}
put MHn 0.5 0.13 {holdb vss} {hold}
put MS0n 0.3 0.13 {hsel0b vss} {hsel0}
put MS1n 0.3 0.13 {hsel1b vss} {hsel1}
put MNcd 0.3 0.13 {vss smid vss} {hsel1 hsel0}
put MNen 0.3 0.13 {smidb vss} {smid}
put TS1n 0.5 0.13 {t40 tsel t575} {hsel0 smid}
put TS2n 0.5 0.13 {vcp ain tsel t75} {holdb hold hsel1}
put TOn 4 0.13 {dump vcp} {hold}
put AN12 2 0.5 {xn tn dump tn xn} {ain dump dump ain}
put AP34 2 0.5 {xp vss dump} {xp xp}
put LN12 2 0.5 {lxn ltn pset ltn lxn} {rx vcp vcp rx}
put LP34 2 0.5 {lxp vss pset} {lxp lxp}
put RNS 1.3 0.13 {rx rd} {vdd}
set r4right $cursor
tapstrip p [expr {$lx - 1.5}] $r4tap [expr {$r4right + 0.5}] [expr {$r4tap + 0.36}]

tap C4 vss [expr {$lx - 1.2}] [expr {$r4tap + 0.18}]
tap C4 vss [expr {$r4right + 0.3}] [expr {$r4tap + 0.18}]

# dn gating, mirrored about the up and dn tracks by the up gating above
set r5edge [expr {$c4top + 4.0 + 2.2}]
set c5 [expr {$r5edge + 1.3}]
# up and dn side by side at the middle, so that their stubs are of one length
set top [channel C5 $c5 {vdd vss cd bd ad dn up au bu holdb xu wu}]
set c5top $top
row nmos up $r5edge C4 C5 $lx
put G1dcd 3 0.13 {ad yd vss yd ad} {dn holdb holdb dn} {yd}
put G2dn 3 0.13 {bd vss} {ad}
set r5n1 $cursor
set cursor [expr {$cursor + 2.0}]
set r5p0 $cursor
put G1dab 3 0.13 {ad vdd ad vdd ad} {dn holdb holdb dn} {} pmos
put G2dp 3 0.13 {bd vdd bd} {ad ad} {} pmos
put G3dp 3 0.13 {cd vdd cd} {bd bd} {} pmos
set r5p1 $cursor
set cursor [expr {$cursor + 1.2}]
set r5n2 $cursor
put G3dn 3 0.13 {cd vss} {bd}
put NOND 4 0.13 {vcp sd dump sd vcp} {bd cd cd bd}
set r5right $cursor
set r5tap [expr {$r5edge - 4.0 - 0.9}]
tapstrip p [expr {$lx - 1.5}] $r5tap [expr {$r5n1 - 0.2}] [expr {$r5tap + 0.36}]
tapstrip n [expr {$r5p0 - 0.8}] $r5tap [expr {$r5p1 - 0.2}] [expr {$r5tap + 0.36}]
tapstrip p [expr {$r5n2 + 0.2}] $r5tap [expr {$r5right + 0.5}] [expr {$r5tap + 0.36}]
shape nwell [expr {$r5p0 - 1.1}] [expr {$r5tap - 0.3}] [expr {$r5p1 + 0.2}] [expr {$r5edge + 0.5}]
tap C4 vss [expr {$lx - 1.2}] [expr {$r5tap + 0.18}]
tap C4 vdd [expr {$r5p0 - 0.6}] [expr {$r5tap + 0.18}]
tap C4 vss [expr {$r5right + 0.3}] [expr {$r5tap + 0.18}]


# up gating and output switches
set r6edge [expr {$c5top + 1.3}]
set r6tap [expr {$r6edge + 4.0 + 0.6}]
set c6 [expr {$r6tap + 1.3}]
set top [channel C6 $c6 {xu wu au bu vdd dump su vss vcp t40 t575 t75 rt}]
row nmos down $r6edge C6 C5 $lx
put G1ucd 3 0.13 {xu yu vss yu xu} {up holdb holdb up} {yu}
put G2un 2 0.13 {wu vss} {xu}
put G3un 3 0.13 {au vss au} {wu wu}
put G4un 3 0.13 {bu vss} {au}
set r6n1 $cursor
set cursor [expr {$cursor + 2.0}]
set r6p0 $cursor
put G1uab 3 0.13 {xu vdd xu vdd xu} {up holdb holdb up} {} pmos
put G2up 4 0.13 {wu vdd} {xu} {} pmos
put G3up 4 0.13 {au vdd au} {wu wu} {} pmos
put G4up 3 0.13 {bu vdd bu} {au au} {} pmos
put POPD 4 0.13 {dump su vcp su dump su vcp su dump} {bu au au bu bu au au bu} {} pmos
set r6p1 $cursor
tapstrip p [expr {$lx - 1.5}] $r6tap [expr {$r6n1 - 0.2}] [expr {$r6tap + 0.36}]
tapstrip n [expr {$r6p0 - 0.8}] $r6tap [expr {$r6p1 + 0.5}] [expr {$r6tap + 0.36}]
shape nwell [expr {$r6p0 - 1.1}] [expr {$r6edge - 0.5}] [expr {$r6p1 + 0.8}] [expr {$r6tap + 0.66}]
tap C6 vss [expr {$lx - 1.2}] [expr {$r6tap + 0.18}]
tap C6 vdd [expr {$r6p1 + 0.3}] [expr {$r6tap + 0.18}]

# hold level ladder above channel 6
# name, start x (next: 1.5 um after the last), row, length, left and right nets
foreach {name start row l left right} {
    HR0 4.0 0 76.65 t40 vss
    HR1 6.0 1 33.38 t575 t40
    HR2 next 1 33.38 t75 t575
    HR3 2.0 2 86.27 t75 rt
} {
    set ry [expr {$top + 1.5 + 1.6 * $row}]
    if {$start eq "next"} {set start [expr {$b + 1.5}]}
    lassign [resistor $name $start $ry $l] a b
    res_tap $left $a $ry
    res_tap $right $b $ry
}
set ladder_top [expr {$ry + 1.0}]

# links at x, each near its net's taps
set chans {C0 C1 C2 C3 C4 C5 C6}
foreach {net x} {
    ad 7.2 ain 35.9 au 8.2 bd 10.45 bu 9.7 cd 13.2 dump 45.0 gn0 17.4 gn1 20.3 gn2 27.85 gn3 34.6
    gp0 17.95 gp1 21.2 gp2 28.55 gp3 35.3 holdb 19.3 hsel0b 23.3 hsel1b 21.85 icp0b 16.55 icp1b 12.25
    icp2b 7.95 icp3b 3.65 iref 34.05 pbias 43.0 rt 59.0 sd 32.55 smid 25.1 smidb 24.3 su 31.85 t40 26.1
    t575 27.15 t75 29.2 tn 52.35 tsel 30.8 vcp 29.75 vdd 22.7 vss 60.0 xn 33.1 xp 36.6
    pset 38.0 rx 39.0 rd 40.0 ltn 41.0 lxn 42.0 lxp 46.0 xu 11.6 wu 14.2
} {
    set on {}
    foreach ch $chans {
        if {[info exists track($ch,$net)]} { lappend on $ch }
    }
    link $net $x $on
    set link_x($net) $x
}

# dump capacitor, 36.5 um square MIM over the free end of channels 3 and 4; bottom plate vss
set cx0 47.0
set cy0 $c3
set side 36.5
mim_square $cx0 $cy0 $side
set vx $link_x(vss)
foreach vy [list [expr {$cy0 + 3.0}] [expr {$cy0 + $side - 3.0}]] {
    link_to_m5 $vx $vy
}
set dy [expr {$cy0 + $side - 1.5}]
set dx $link_x(dump)
link_to_m5 $dx $dy
shape via5 [expr {$dx - 0.6}] [expr {$dy - 0.6}] [expr {$dx + 0.6}] [expr {$dy + 0.6}]
shape metal5 [expr {$dx - 0.8}] [expr {$dy - 0.8}] [expr {$dx + 0.8}] [expr {$dy + 0.8}]
shape metal6 [expr {$dx - 1.1}] [expr {$dy - 1.1}] [expr {$dx + 1.1}] [expr {$dy + 1.1}]
wire metal6 $dx $dy [expr {$cx0 + 2.0}] $dy 2.2

# replica loop capacitor, 20 um square MIM right of the dump capacitor; bottom plate pset, top plate rx
set cx1 88.5
set cy1 $c3
set side1 20.0
mim_square $cx1 $cy1 $side1
set px [expr {$cx1 + 3.0}]
set py [expr {$cy1 + 3.0}]
link pset $px {C2}
wire metal4 $px $track(C2,pset) $px [expr {$py + 0.5}] 0.3
link_to_m5 $px $py
set rx_x [expr {$cx1 - 2.0}]
set ry $track(C3,rx)
link rx $rx_x {C3}
wire metal4 $rx_x [expr {$ry - 0.5}] $rx_x [expr {$ry + 0.5}] 0.3
link_to_m5 $rx_x $ry
shape via5 [expr {$rx_x - 0.6}] [expr {$ry - 0.6}] [expr {$rx_x + 0.6}] [expr {$ry + 0.6}]
shape metal5 [expr {$rx_x - 0.8}] [expr {$ry - 0.8}] [expr {$rx_x + 0.8}] [expr {$ry + 0.8}]
shape metal6 [expr {$rx_x - 1.1}] [expr {$ry - 1.1}] [expr {$rx_x + 1.1}] [expr {$ry + 1.1}]
wire metal6 $rx_x $ry [expr {$cx1 + 2.0}] $ry 2.2

# ports at the left edge
foreach {ch net} {C5 up C5 dn C1 iref C3 icp3 C3 icp2 C3 icp1 C3 icp0 C3 hold C3 hsel1 C3 hsel0
    C6 vcp C6 vdd C6 vss} {
    lappend span($ch,$net) 0.3
}
draw_tracks
foreach {ch net} {C5 up C5 dn C1 iref C3 icp3 C3 icp2 C3 icp1 C3 icp0 C3 hold C3 hsel1 C3 hsel0
    C6 vcp C6 vdd C6 vss} {
    set y $track($ch,$net)
    port_label $net metal3 0.2 [expr {$y - 0.1}] 1.2 [expr {$y + 0.1}]
}
finish cp
