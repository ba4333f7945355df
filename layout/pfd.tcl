source [file join [file dirname [info script]] common.tcl]
cellname rename (UNNAMED) pfd
load pfd

set half 13.2
set top 0
set bottom -23.4
# rails 0.6 um wide: vdd along both edges, vss across the middle
set vdd_top [expr {$top - 0.3}]
set vdd_bottom [expr {$bottom + 0.3}]
set vss_middle -12.45
array set rail [list vdd_c0 $vdd_top vdd_c4 $vdd_bottom vss_c2u $vss_middle vss_c2l $vss_middle]

# Sources and drains of a row go to the channel on one side, gates to the channel between the two
# rows of a tier, and nets cross channels on metal4 links. A row is its type, the side its sources and
# drains face (1 up), its diffusion edge on that side, their channel and its gate channel.
array set row {
    t1p {sg13_lv_pmos 1 -3.15 c0 c1}
    t1n {sg13_lv_nmos -1 -10.65 c2u c1}
    t2n {sg13_lv_nmos 1 -13.65 c2l c3}
    t2p {sg13_lv_pmos -1 -21.35 c4 c3}
}

# each up-side net and its dn-side twin
set twins {ref div rib dib refi divi su sd xu xd xub xdb up dn h1u h1d h2u h2d rsu rsd rsub rsdb
    hu hd gu3 gd3 ra rb}
foreach {u d} $twins {set twin($u) $d; set twin($d) $u}
proc twin {net} {
    global twin
    if {[info exists twin($net)]} {return $twin($net)}
    return $net
}

# metal3 tracks; `track` sets a net and its twin, `single` one net
proc single {channel y args} {
    foreach net $args {set ::track_y($channel,$net) $y}
}
proc track {channel y args} {
    foreach net $args {single $channel $y $net [twin $net]}
}
track c0 -1.0 rnb rsu rsub hu refi
track c0 -1.55 rnor rib
single c0 -2.1 ra
single c0 -2.65 rb
track c1 -6.45 rnb rsu rsub rib ref
track c1 -7.0 refi
track c1 -7.55 rnor
single c1 -8.1 h2u
single c1 -8.65 h2d
track c2u -11.2 rnor hu rib
track c2u -11.75 rnb rsu rsub gu3 refi
track c2l -13.15 up rst xub xu h1u h2u
track c3 -16.45 rsu rnb h1u
track c3 -17.0 xub
track c3 -17.55 refi xu
track c3 -18.1 hu
track c4 -21.85 up rst xu h1u
track c4 -22.4 xub su h2u

# a terminal on metal2 taken to its rail or to its net's track
proc connect {x y net channel} {
    global rail track_y reach
    if {$net in {vdd vss}} {
        wire metal2 $x $y $x $rail(${net}_$channel)
        return
    }
    set ty $track_y($channel,$net)
    wire metal2 $x $y $x $ty
    via via2 $x $ty
    lappend reach($channel,$net) $x
}

# a device of the up side with nets a (even diffusion strips, outermost first), gate g and b (odd);
# mirror draws the dn side's twin at -x
proc mos {name rw x w nf a g b {mirror 0} {l 0.13}} {
    global row
    lassign $row($rw) type side edge sd_channel gate_channel
    set keeper [expr {$l > 0.2}]
    set pitch [expr {$keeper ? 0.94 : 0.51}]
    # gate contact further out on narrow devices, clear of the drain and source via stubs
    set to_contact [expr {$keeper ? 0.35 : ($w < 1 ? 0.32 : 0.22)}]
    set reach_gate [expr {$to_contact + 0.15}]
    set gate_offset [expr {$w / 2.0 + $to_contact}]
    if {$mirror} {
        set x [expr {-$x}]
        set name ${name}_dn
        foreach var {a g b} {set $var [twin [set $var]]}
    }
    set contacts [expr {$side > 0 ? {topc 0 botc 1} : {topc 1 botc 0}}]
    set y_cell [expr {$edge - $side * ($w + $reach_gate)}]
    device_edge $name $type $x $y_cell [expr {$side > 0 ? "s" : "n"}] \
        w $w l $l nf $nf guard 0 gate_to_polycont $to_contact {*}$contacts
    set yc [expr {$edge - $side * $w / 2.0}]
    for {set k 0} {$k <= $nf} {incr k} {
        set offset [expr {($k - $nf / 2.0) * $pitch * ($mirror ? -1 : 1)}]
        connect [expr {$x + $offset}] $yc [expr {$k % 2 ? $b : $a}] $sd_channel
        # keeper contacts' metal1 grown to the least area
        if {$keeper} {
            shape metal1 [expr {$x + $offset - 0.15}] [expr {$yc + $side * 0.225}] \
                [expr {$x + $offset + 0.15}] [expr {$yc - $side * 0.105}]
        }
    }
    set yg [expr {$yc - $side * $gate_offset}]
    # fingers' gate contacts joined
    if {$nf > 1} {
        set span [expr {($nf - 1) / 2.0 * $pitch}]
        wire metal1 [expr {$x - $span}] $yg [expr {$x + $span}] $yg 0.21
        wire metal2 [expr {$x - $span}] $yg [expr {$x + $span}] $yg 0.29
    }
    connect $x $yg $g $gate_channel
}

# a metal4 link of one net through the given channels, with its twin at -x
proc link {net x channels {to ""}} {
    global track_y reach
    set ys {}
    foreach channel $channels {
        set y $track_y($channel,$net)
        via via3 $x $y
        lappend reach($channel,$net) $x
        lappend ys $y
    }
    if {$to ne ""} {lappend ys $to}
    wire metal4 $x [tcl::mathfunc::min {*}$ys] $x [tcl::mathfunc::max {*}$ys]
}
proc link_pair {net x channels {to ""}} {
    link $net $x $channels $to
    link [twin $net] [expr {-$x}] $channels $to
}

# The up side is drawn at negative x and again with x negated and nets twinned for the dn side.
# name, row, x, w, fingers, nets a g b; fingers of 2.5 um or less keep each row low
set devices {}
# input buffers
lappend devices {I1rp t1p -11.05 1.5 1 vdd ref rib} {I1rn t1n -11.05 0.75 1 vss ref rib}
lappend devices {I2rp t1p -9.6 2.5 2 refi rib vdd} {I2rn t1n -9.6 1.25 2 refi rib vss}
# hold nand, from the other side's delay
lappend devices {G1u t1p -8.15 2 1 vdd h2d hu} {G3u t1n -8.15 1.5 1 hu h2d gu3}
lappend devices {G2u t1p -6.95 2 1 hu rsub vdd} {G4u t1n -6.95 1.5 1 gu3 rsub vss}
# reset inverter and reset driver
lappend devices {Qup t1p -5.75 1 1 rsub rsu vdd} {Qun t1n -5.75 0.5 1 rsub rsu vss}
lappend devices {Rup t1p -4.3 2 2 rsu rnb vdd} {Run t1n -4.3 0.5 1 rsu refi vss}
# nor: each side holds the branches its own input drives
lappend devices {R1a t1p -2.85 2.5 1 vdd refi ra} {R3 t1n -2.85 2.5 1 vss refi rnor}
lappend devices {R2b t1p -1.65 2.5 1 rb refi rnor}
# hold delay
lappend devices {H2up t2p -11.7 2 1 h2u h1u vdd} {H2un t2n -11.7 1 1 h2u h1u vss}
lappend devices {H1up t2p -10.5 2 1 h1u xub vdd} {H1un t2n -10.5 1 1 h1u xub vss}
# latch
lappend devices {PAu t2p -9.05 2.5 2 vdd hu su} {PBu t2p -7.4 2.5 2 xu refi su}
lappend devices {N2u t2n -7.4 2 2 xu rsu vss}
# output buffers, next to the axis
lappend devices {B1up t2p -4.2 2 2 xub xu vdd} {B1un t2n -4.2 2 1 vss xu xub}
lappend devices {B2up t2p -1.9 2 4 up xub vdd} {B2un t2n -1.9 2 2 up xub vss}
# weak keepers, l 0.5 so the set path overrides them
set keepers {
    {Kun t2n -5.75 0.15 1 xu xub vss}
    {Kup t2p -5.75 0.15 1 xu xub vdd}
}
foreach mirror {0 1} {
    foreach d $devices {mos {*}$d $mirror}
    foreach d $keepers {mos {*}$d $mirror 0.5}
}

# shared reset, on the axis
mos D1p t1p 0 2.5 2 rnb rnor vdd
mos D1n t1n 0 1.5 2 rnb rnor vss
mos E1p t2p 0 1 1 rst rnb vdd
mos E1n t2n 0 0.5 1 rst rnb vss

link_pair rnor -0.6 {c0 c1 c2u}
link_pair rnb -1.2 {c0 c1 c2u c3}
link_pair rsu -4.85 {c0 c1 c2u c3}
link_pair rsub -6.35 {c0 c1 c2u}
link_pair hu -7.55 {c0 c2u c3}
link_pair refi -8.85 {c0 c1 c2u c3}
link_pair rib -10.45 {c0 c1 c2u}
link_pair h2u -12.3 {c1 c2l c4}
set out_x 1.9
link_pair up -$out_x {c2l c4} [expr {$bottom + 0.1}]
link_pair xub -3.3 {c2l c3 c4}
link_pair xu -5.4 {c2l c3 c4}
link_pair h1u -11.1 {c2l c3 c4}
link rst 0 {c2l c4} [expr {$top - 0.1}]

# inputs from the cell's sides
lappend reach(c1,ref) [expr {-$half + 0.15}]
lappend reach(c1,div) [expr {$half - 0.15}]

foreach key [array names reach] {
    lassign [split $key ,] channel net
    set xs $reach($key)
    wire metal3 [tcl::mathfunc::min {*}$xs] $track_y($key) [tcl::mathfunc::max {*}$xs] $track_y($key) 0.3
}

# rails, with well ties 0.25 um inside the cell edge for the well's enclosure
foreach {net y y_tap} [list vdd $vdd_top [expr {$vdd_top - 0.1}] vss $vss_middle $vss_middle \
        vdd $vdd_bottom [expr {$vdd_bottom + 0.1}]] {
    shape metal2 -$half [expr {$y - 0.3}] $half [expr {$y + 0.3}]
    shape metal1 [expr {-$half + 0.2}] [expr {$y_tap - 0.2}] [expr {$half - 0.2}] [expr {$y_tap + 0.2}]
    shape via1 [expr {-$half + 0.3}] [expr {$y_tap - 0.1}] [expr {$half - 0.3}] [expr {$y_tap + 0.1}]
    set tap [expr {$net eq "vdd" ? "nsubdiff" : "psubdiff"}]
    shape $tap [expr {-$half + 0.3}] [expr {$y_tap - 0.15}] [expr {$half - 0.3}] [expr {$y_tap + 0.15}]
    shape ${tap}cont [expr {-$half + 0.4}] [expr {$y_tap - 0.08}] [expr {$half - 0.4}] [expr {$y_tap + 0.08}]
}
# wells 0.31 um past the widest pmos
shape nwell -$half -6.0 $half $top
shape nwell -$half $bottom $half -18.5

# the two vdd rails joined at both sides
foreach x [list [expr {-$half + 0.3}] [expr {$half - 0.3}]] {
    foreach y [list $vdd_top $vdd_bottom] {
        via via2 $x $y
        via via3 $x $y
        shape metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
    wire metal4 $x $vdd_top $x $vdd_bottom
}

set y $track_y(c1,ref)
port_label ref metal3 -$half [expr {$y - 0.15}] [expr {-$half + 0.3}] [expr {$y + 0.15}]
port_label div metal3 [expr {$half - 0.3}] [expr {$y - 0.15}] $half [expr {$y + 0.15}]
foreach {net x} [list up -$out_x dn $out_x] {
    port_label $net metal4 [expr {$x - 0.1}] $bottom [expr {$x + 0.1}] [expr {$bottom + 0.3}]
}
port_label rst metal4 -0.1 [expr {$top - 0.3}] 0.1 $top
foreach {net y} [list vdd $vdd_top vss $vss_middle] {
    port_label $net metal2 -$half [expr {$y - 0.3}] $half [expr {$y + 0.3}]
}

finish pfd
