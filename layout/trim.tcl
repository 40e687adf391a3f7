source [file join [file dirname [file normalize [info script]]] draw.tcl]

proc draw_trim {} {
    set previous [cellname list self]

    # CELL
    draw::open lna_trim

    # FLOOR PLAN
    set pitch 2.0                ;# unit column pitch
    set x0 24.0                  ;# column 00, right of the logic
    set yswitch 6.15
    set yunit 11.15
    set right 97.5
    set top 15.2
    set row {D A A A A B2 A B1 A B2 A B0 A B2 A B1 A B2 A B2 A B1 A B2 A B0 A B2 A B1 A B2 A A A A D}
    set gatebus {A 0.6 B0 1.65 B1 2.25 B2 2.85}
    set ytrim 3.45
    set yvbpt 8.955
    set ycode {5.7 6.3 6.9}
    set corridor {4.45 9.55}     ;# port stubs, clear of the vss rail and tie vias
    set xlast [expr {$x0 + 35 * $pitch}]

    # DEVICES
    # Gate contacts only on the lower side, so the sources run straight up to
    # the tie and the rails, and the drains straight down to the switches.
    set unit [draw::device sg13_lv_pmos w 4 l 1 nf 1 topc 0 botc 1 viagate 0]
    set switch [draw::device sg13_lv_pmos w 4 l 0.13 nf 1 topc 0 botc 1 viagate 0]
    set inverter_p [draw::device sg13_lv_pmos w 1 l 0.13 nf 1 topc 0 botc 1 viagate 0]
    set inverter_n [draw::device sg13_lv_nmos w 0.5 l 0.13 nf 1 topc 1 botc 0 viagate 0]
    # The long gates get a shorter contact row (polycov), which the generator
    # otherwise ends 0.15 um from the source and drain pads, under M1.b.
    set pull_down [draw::device sg13_lv_nmos w 0.15 l 20 nf 1 topc 1 botc 0 viagate 0 polycov 95]
    set pull_up [draw::device sg13_lv_pmos w 0.15 l 10 nf 1 topc 0 botc 1 viagate 0 polycov 95]

    # RAILS
    # The Metal2 half of vss stops at the port corridor, so that the port
    # stubs pass under the Metal3 rail to the bottom edge.
    lassign $corridor xleft xright
    draw::rect m3 0 0 $right 1.2                 ;# vss
    draw::rect m2 0 0.2 $xleft 1.0
    draw::rect m2 $xright 0.2 $right 1.0
    draw::rect m3 0 14.0 $right $top             ;# vdd
    draw::rect m2 0 13.8 $right 15.0
    for {set x 0.5} {$x < $right} {set x [expr {$x + 1.0}]} {
        draw::cut via2 $x 14.6
        if {$x < $xleft - 0.3 || $x > $xright + 0.3} {
            draw::cut via2 $x 0.6
        }
    }

    # NWELL AND TIES
    # One well holds both rows and the logic PMOS, tied along its whole top
    # edge so that every P+ area sits well inside 20 um of the tie.
    draw::rect nwell [expr {$x0 - 1.35}] 3.9 [expr {$x0 + 36 * $pitch + 1.35}] 14.6
    draw::rect nwell 0.4 6.6 [expr {$x0 - 1.35}] 14.6
    draw::rect nsd 0.8 13.7 [expr {$x0 + 36 * $pitch + 1.0}] 14.2
    draw::rect nsc 0.9 13.8 [expr {$x0 + 36 * $pitch + 0.9}] 14.1
    draw::rect m1 0.8 13.75 [expr {$x0 + 36 * $pitch + 1.0}] 14.15
    for {set x 1.0} {$x < $x0 + 36 * $pitch + 0.5} {set x [expr {$x + 1.0}]} {
        draw::cut via1 $x 13.95
    }

    # The substrate tie runs under the vss rail beneath the pulls and the
    # inverter NMOS, a few um from each N+ area, for LU.b.
    draw::rect psd 0.8 0.3 22.9 0.9
    draw::rect psc 0.9 0.4 22.8 0.8
    draw::rect m1 0.85 0.35 22.85 0.85
    for {set x 1.0} {$x < 22.8} {set x [expr {$x + 1.0}]} {
        if {$x < $xleft - 0.3 || $x > $xright + 0.3} {
            draw::cut via1 $x 0.6
        }
    }

    # UNIT AND SWITCH ROWS
    # The generator's common-centroid order, one column per position, so that
    # the centroids of A, B0, B1 and B2 all fall on column 18. The dummies at
    # columns 00 and 36 give the outer units the same neighbours as the inner
    # ones. Each switch sits under its unit, its left strip on the unit's drain.
    for {set i 0} {$i < 37} {incr i} {
        set group [lindex $row $i]
        set tag [format %02d%s $i $group]
        set xu [expr {$x0 + $i * $pitch}]
        set xs [expr {$xu - 0.435}]
        draw::place $unit MU$tag $xu $yunit
        draw::place $switch MS$tag $xs $yswitch

        # source to the tie and vdd
        draw::rect m1 [expr {$xu + 0.54}] 13.0 [expr {$xu + 0.84}] 13.9
        draw::rect m2 [expr {$xu + 0.59}] 13.0 [expr {$xu + 0.79}] 13.9

        # drain to switch
        draw::rect m2 [expr {$xu - 0.79}] 8.1 [expr {$xu - 0.59}] 9.4

        if {$group eq "D"} {
            # dummy gates and drains on vdd
            draw::rect m1 [expr {$xu - 0.84}] 13.0 [expr {$xu - 0.54}] 13.9
            draw::rect m1 [expr {$xu - 0.84}] [expr {$yunit - 2.205}] [expr {$xu + 0.84}] [expr {$yunit - 2.045}]
            draw::rect m1 [expr {$xu - 0.84}] [expr {$yunit - 2.205}] [expr {$xu - 0.54}] [expr {$yunit - 1.835}]
            draw::rect m1 [expr {$xu + 0.54}] [expr {$yunit - 2.205}] [expr {$xu + 0.84}] [expr {$yunit - 1.835}]
            draw::rect m1 [expr {$xs - 0.405}] [expr {$yswitch - 2.205}] [expr {$xs + 0.405}] [expr {$yswitch - 1.835}]
            continue
        }

        # switch drain to itrim
        draw::rect m2 [expr {$xs + 0.155}] [expr {$ytrim - 0.145}] [expr {$xs + 0.355}] 4.4
        draw::cut via2 [expr {$xs + 0.255}] $ytrim

        # switch gate to its bus
        set ybus [dict get $gatebus $group]
        draw::rect m1 [expr {$xs - 0.13}] [expr {$ybus - 0.15}] [expr {$xs + 0.13}] 4.0
        draw::cut via1 $xs $ybus
        if {$group ne "A"} {
            draw::rect m2 [expr {$xs - 0.15}] [expr {$ybus - 0.35}] [expr {$xs + 0.15}] [expr {$ybus + 0.15}]
            draw::cut via2 $xs $ybus
        }
    }

    # BUSES UNDER THE SWITCHES
    # itrim nearest the switches, so its drops end above the code buses and
    # the gate stacks below clear them.
    draw::rect m3 0 [expr {$ytrim - 0.15}] [expr {$xlast + 0.3}] [expr {$ytrim + 0.15}]
    set column {16.5 18.1 19.7}   ;# inverter columns
    foreach bit {0 1 2} {
        set ybus [dict get $gatebus B$bit]
        set xa [lindex $column $bit]
        draw::rect m3 [expr {$xa - 0.4}] [expr {$ybus - 0.15}] [expr {$xlast + 0.3}] [expr {$ybus + 0.15}]
    }

    # VBPT
    draw::rect m1 [expr {$x0 + $pitch - 0.48}] [expr {$yvbpt - 0.15}] [expr {$xlast + 0.48}] [expr {$yvbpt + 0.15}]
    set xv [expr {$x0 + $pitch + 0.2}]
    draw::rect m2 [expr {$xv - 0.15}] [expr {$yvbpt - 0.35}] [expr {$xv + 0.15}] [expr {$yvbpt + 0.15}]
    draw::cut via1 $xv $yvbpt
    draw::cut via2 $xv $yvbpt
    draw::rect m3 0 [expr {$yvbpt - 0.15}] [expr {$xv + 0.15}] [expr {$yvbpt + 0.15}]

    # INVERTERS
    # Left of the rows, above the pull-downs: NMOS under the well edge, PMOS in
    # the well, gates joined between them and taken to the code pins on Metal3.
    set yn 4.8
    set yp 8.0
    set ycode {5.7 6.3 6.9}
    foreach bit {0 1 2} {
        set xa [lindex $column $bit]
        set yc [lindex $ycode $bit]
        set ybus [dict get $gatebus B$bit]
        draw::place $inverter_n MINV${bit}N $xa $yn
        draw::place $inverter_p MINV${bit}P $xa $yp

        # gate
        draw::rect m1 [expr {$xa - 0.13}] [expr {$yn + 0.295}] [expr {$xa + 0.13}] [expr {$yp - 0.545}]
        draw::rect m1 [expr {$xa - 0.13}] [expr {$yc - 0.15}] [expr {$xa + 0.65}] [expr {$yc + 0.15}]
        draw::rect m2 [expr {$xa + 0.35}] [expr {$yc - 0.25}] [expr {$xa + 0.65}] [expr {$yc + 0.25}]
        draw::cut via1 [expr {$xa + 0.5}] $yc
        draw::cut via2 [expr {$xa + 0.5}] $yc
        draw::rect m3 0 [expr {$yc - 0.15}] [expr {$xa + 0.65}] [expr {$yc + 0.15}]

        # output to its bus
        draw::rect m2 [expr {$xa - 0.355}] [expr {$ybus - 0.145}] [expr {$xa - 0.155}] [expr {$yp + 0.565}]
        draw::cut via2 [expr {$xa - 0.255}] $ybus

        # sources
        draw::rect m2 [expr {$xa + 0.155}] 0.6 [expr {$xa + 0.355}] [expr {$yn + 0.125}]
        draw::rect m2 [expr {$xa + 0.155}] [expr {$yp - 0.375}] [expr {$xa + 0.355}] 13.9
    }

    # WEAK PULLS
    # The long channels lie along the row under the inverters. The two
    # pull-downs are offset by 1 um so that each end drops to its own line.
    set pulls [list MPULL0 $pull_down 11.3 1.6 MPULL1 $pull_down 12.3 2.8]
    foreach {name def xc yc} $pulls bit {0 1} {
        draw::place $def $name $xc $yc
        set yline [lindex $ycode $bit]

        # drain to the code line
        draw::rect m2 [expr {$xc - 10.32}] [expr {$yc - 0.245}] [expr {$xc - 10.12}] [expr {$yline + 0.145}]
        draw::cut via2 [expr {$xc - 10.22}] $yline

        # source to vss
        draw::rect m2 [expr {$xc + 10.12}] 0.6 [expr {$xc + 10.32}] [expr {$yc + 0.045}]

        # The generator's end pads are under the Metal1 minimum area at w 0.15.
        draw::rect m1 [expr {$xc - 10.52}] [expr {$yc - 0.205}] [expr {$xc - 10.07}] [expr {$yc + 0.005}]
        draw::rect m1 [expr {$xc + 10.07}] [expr {$yc - 0.205}] [expr {$xc + 10.52}] [expr {$yc + 0.005}]

        # gate to vdd
        draw::rect m1 13.85 [expr {$yc + 0.055}] 14.15 [expr {$yc + 0.355}]
        draw::cut via1 14.0 [expr {$yc + 0.205}]
    }
    draw::rect m2 13.85 1.655 14.15 13.9

    # The pull-up sits in the well above the vbpt line, its gate dropped to vss.
    set xc 7.0
    set yc 11.3
    draw::place $pull_up MPULL2 $xc $yc
    draw::rect m2 [expr {$xc - 5.32}] [expr {$yc - 0.045}] [expr {$xc - 5.12}] 13.9
    draw::rect m2 [expr {$xc + 5.12}] [expr {[lindex $ycode 2] - 0.145}] [expr {$xc + 5.32}] [expr {$yc + 0.245}]
    draw::cut via2 [expr {$xc + 5.22}] [lindex $ycode 2]
    draw::rect m1 [expr {$xc - 5.52}] [expr {$yc - 0.005}] [expr {$xc - 5.07}] [expr {$yc + 0.205}]
    draw::rect m1 [expr {$xc + 5.07}] [expr {$yc - 0.005}] [expr {$xc + 5.52}] [expr {$yc + 0.205}]
    draw::rect m1 3.85 [expr {$yc - 0.355}] 4.15 [expr {$yc - 0.055}]
    draw::cut via1 4.0 [expr {$yc - 0.205}]
    draw::rect m2 3.9 0.6 4.1 [expr {$yc - 0.06}]

    # PORTS
    draw::port_label vbpt m3 0 [expr {$yvbpt - 0.15}] 0.3 [expr {$yvbpt + 0.15}]
    foreach bit {0 1 2} {
        set yc [lindex $ycode $bit]
        draw::port_label code$bit m3 0 [expr {$yc - 0.15}] 0.3 [expr {$yc + 0.15}]
    }
    draw::port_label itrim m3 0 [expr {$ytrim - 0.15}] 0.3 [expr {$ytrim + 0.15}]
    draw::port_label vdd m3 0 14.0 1.2 $top
    draw::port_label vss m3 0 0 1.2 1.2

    # SAVE
    draw::save lna_trim $previous
}
