units microns
drc off

# a kit device from magic's generator, centred on x y
proc device {name type x y args} {
    box 0 0 0 0
    magic::gencell sg13g2::$type $name {*}$args
    select cell $name
    set bounds [box values]
    set centre_x [expr {([lindex $bounds 0] + [lindex $bounds 2]) / 2.0}]
    set centre_y [expr {([lindex $bounds 1] + [lindex $bounds 3]) / 2.0}]
    move [expr {$x - $centre_x}]um [expr {$y - $centre_y}]um
    select clear
}

proc shape {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# a wire of width 0.2 um between two points on one axis
proc wire {layer x1 y1 x2 y2 {width 0.2}} {
    set half [expr {$width / 2.0}]
    shape $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

# one cut with 0.05 um of metal around it on both layers
array set via_metals {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4} via4 {metal4 metal5}}
proc via {cut x y} {
    global via_metals
    foreach metal $via_metals($cut) {
        shape $metal [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    }
    shape $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc port_label {name layer x1 y1 x2 y2} {
    shape $layer $x1 $y1 $x2 $y2
    label $name FreeSans 0.1um 0 0 0 c $layer
    port make
}

proc finish {cell} {
    select top cell
    port renumber
    writeall force
    gds write $cell.gds
    quit -noprompt
}

# a kit device centred on x with the top (n) or bottom (s) of its cell at y
proc device_edge {name type x y edge args} {
    device $name $type $x $y {*}$args
    select cell $name
    set bounds [box values]
    set current [expr {$edge eq "n" ? [lindex $bounds 3] : [lindex $bounds 1]}]
    move 0um [expr {$y - $current}]um
    select clear
}
