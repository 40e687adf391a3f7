# Drawing steps that the cell scripts share
namespace eval draw {}

proc draw::rect {layer x0 y0 x1 y1} {
    box values [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
    paint $layer
}

# A 0.2 um cut centred on (x, y)
proc draw::cut {layer x y} {
    box values [format %.3fum [expr {$x - 0.1}]] [format %.3fum [expr {$y - 0.1}]] \
        [format %.3fum [expr {$x + 0.1}]] [format %.3fum [expr {$y + 0.1}]]
    paint $layer
}

# A kit device is generated once and placed by its cell name.
proc draw::device {kind args} {
    box values 0um 0um 0um 0um
    magic::gencell sg13g2::$kind device_template {*}$args
    set def [instance list celldef device_template]
    select cell device_template
    delete
    return $def
}

# Places a cell by its own origin.
proc draw::place {def name x y} {
    set inst [getcell $def child 0 0 parent [format %.3fum $x] [format %.3fum $y]]
    select cell $inst
    identify $name
    select clear
}

# Places a device by the lower left corner of its nominal box.
proc draw::place_corner {def name x y} {
    lassign [cellname property $def FIXED_BBOX] left bottom
    draw::place $def $name [expr {$x - $left}] [expr {$y - $bottom}]
}

# Via2 on each source and drain strip of a MOS of nf fingers whose box starts
# at x: odd strips on one band, even strips on the other (offsets from y)
proc draw::strip_vias {x y nf odd even} {
    for {set k 0} {$k <= $nf} {incr k} {
        set xs [expr {$x + 0.41 + 0.51 * $k}]
        lassign [expr {$k % 2 ? "$odd" : "$even"}] low high
        draw::rect via2 $xs [expr {$y + $low}] [expr {$xs + 0.2}] [expr {$y + $high}]
    }
}

# A port label on metal already drawn
proc draw::port_label {name layer x0 y0 x1 y1} {
    box values [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
    label $name c $layer
    select area label
    port make
    select clear
}

# A port on a piece of its own metal
proc draw::pin {name layer x0 y0 x1 y1} {
    draw::rect $layer $x0 $y0 $x1 $y1
    draw::port_label $name $layer $x0 $y0 $x1 $y1
}

# One pad on each metal from lowest to highest, joined by via arrays
proc draw::stack {lowest highest x0 y0 x1 y1} {
    set metals {m2 m3 m4 m5}
    set vias {via2 via3 via4}
    set first [lsearch $metals $lowest]
    set last [lsearch $metals $highest]
    for {set i $first} {$i <= $last} {incr i} {
        draw::rect [lindex $metals $i] $x0 $y0 $x1 $y1
    }
    for {set i $first} {$i < $last} {incr i} {
        draw::rect [lindex $vias $i] [expr {$x0 + 0.1}] [expr {$y0 + 0.1}] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}]
    }
}

# Metal3 rails along the bottom (vss) and the top (vdd) of a stage, the
# substrate tie strapped under the vss rail
proc draw::rails {right top rail} {
    draw::rect m3 0 0 $right $rail
    draw::rect m3 0 [expr {$top - $rail}] $right $top
    draw::rect psd 0.8 0.9 [expr {$right - 0.8}] 1.5
    draw::rect psc 0.9 1.0 [expr {$right - 0.9}] 1.4
    draw::rect m1 0.85 0.95 [expr {$right - 0.85}] 1.45
    draw::rect m2 0.5 0.8 [expr {$right - 0.5}] 1.6
    for {set x 1.0} {$x < $right - 0.9} {set x [expr {$x + 1.0}]} {
        draw::cut via1 $x 1.2
        draw::cut via2 [expr {$x + 0.5}] 1.2
    }
}

# The cell is created in memory first, so that load never reads a stale .mag.
proc draw::open {cell} {
    if {[cellname list exists $cell] == 0} {
        cellname create $cell
    }
    load $cell
    box values -1000um -1000um 1000um 1000um
    select area
    delete
    select clear
}

proc draw::save {cell previous} {
    select clear
    box values 0um 0um 0um 0um
    writeall force $cell {*}[cellname list children $cell]
    if {$previous ne "" && $previous ne $cell && $previous ne "(UNNAMED)"} {
        load $previous
    }
}
