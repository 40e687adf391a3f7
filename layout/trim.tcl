proc draw_trim {} {
    set previous [cellname list self]

    # HELPERS
    set rect {{layer x0 y0 x1 y1} {
        box values [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
        paint $layer
    }}
    set cut {{layer x y} {
        box values [format %.3fum [expr {$x - 0.1}]] [format %.3fum [expr {$y - 0.1}]] \
            [format %.3fum [expr {$x + 0.1}]] [format %.3fum [expr {$y + 0.1}]]
        paint $layer
    }}
    set device {{kind args} {
        box values 0um 0um 0um 0um
        magic::gencell sg13g2::$kind trim_template {*}$args
        set def [instance list celldef trim_template]
        select cell trim_template
        delete
        return $def
    }}
    set place {{def name x y} {
        set inst [getcell $def child 0 0 parent [format %.3fum $x] [format %.3fum $y]]
        select cell $inst
        identify $name
        select clear
    }}
    set port {{name layer x0 y0 x1 y1} {
        box values [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
        label $name c $layer
        select area label
        port make
        select clear
    }}

    # CELL
    # Created in memory first so that load never reads a stale lna_trim.mag.
    if {[cellname list exists lna_trim] == 0} {
        cellname create lna_trim
    }
    load lna_trim
    box values -1000um -1000um 1000um 1000um
    select area
    delete
    select clear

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
    set unit [apply $device sg13_lv_pmos w 4 l 1 nf 1 topc 0 botc 1 viagate 0]
    set switch [apply $device sg13_lv_pmos w 4 l 0.13 nf 1 topc 0 botc 1 viagate 0]
    set inverter_p [apply $device sg13_lv_pmos w 1 l 0.13 nf 1 topc 0 botc 1 viagate 0]
    set inverter_n [apply $device sg13_lv_nmos w 0.5 l 0.13 nf 1 topc 1 botc 0 viagate 0]
    # The long gates get a shorter contact row (polycov), which the generator
    # otherwise ends 0.15 um from the source and drain pads, under M1.b.
    set pull_down [apply $device sg13_lv_nmos w 0.15 l 20 nf 1 topc 1 botc 0 viagate 0 polycov 95]
    set pull_up [apply $device sg13_lv_pmos w 0.15 l 10 nf 1 topc 0 botc 1 viagate 0 polycov 95]

    # RAILS
    # The Metal2 half of vss stops at the port corridor, so that the port
    # stubs pass under the Metal3 rail to the bottom edge.
    lassign $corridor xleft xright
    apply $rect m3 0 0 $right 1.2                 ;# vss
    apply $rect m2 0 0.2 $xleft 1.0
    apply $rect m2 $xright 0.2 $right 1.0
    apply $rect m3 0 14.0 $right $top             ;# vdd
    apply $rect m2 0 13.8 $right 15.0
    for {set x 0.5} {$x < $right} {set x [expr {$x + 1.0}]} {
        apply $cut via2 $x 14.6
        if {$x < $xleft - 0.3 || $x > $xright + 0.3} {
            apply $cut via2 $x 0.6
        }
    }

    # NWELL AND TIES
    # One well holds both rows and the logic PMOS, tied along its whole top
    # edge so that every P+ area sits well inside 20 um of the tie.
    apply $rect nwell [expr {$x0 - 1.35}] 3.9 [expr {$x0 + 36 * $pitch + 1.35}] 14.6
    apply $rect nwell 0.4 6.6 [expr {$x0 - 1.35}] 14.6
    apply $rect nsd 0.8 13.7 [expr {$x0 + 36 * $pitch + 1.0}] 14.2
    apply $rect nsc 0.9 13.8 [expr {$x0 + 36 * $pitch + 0.9}] 14.1
    apply $rect m1 0.8 13.75 [expr {$x0 + 36 * $pitch + 1.0}] 14.15
    for {set x 1.0} {$x < $x0 + 36 * $pitch + 0.5} {set x [expr {$x + 1.0}]} {
        apply $cut via1 $x 13.95
    }

    # The substrate tie runs under the vss rail beneath the pulls and the
    # inverter NMOS, a few um from each N+ area, for LU.b.
    apply $rect psd 0.8 0.3 22.9 0.9
    apply $rect psc 0.9 0.4 22.8 0.8
    apply $rect m1 0.85 0.35 22.85 0.85
    for {set x 1.0} {$x < 22.8} {set x [expr {$x + 1.0}]} {
        if {$x < $xleft - 0.3 || $x > $xright + 0.3} {
            apply $cut via1 $x 0.6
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
        apply $place $unit MU$tag $xu $yunit
        apply $place $switch MS$tag $xs $yswitch

        # source to the tie and vdd
        apply $rect m1 [expr {$xu + 0.54}] 13.0 [expr {$xu + 0.84}] 13.9
        apply $rect m2 [expr {$xu + 0.59}] 13.0 [expr {$xu + 0.79}] 13.9

        # drain to switch
        apply $rect m2 [expr {$xu - 0.79}] 8.1 [expr {$xu - 0.59}] 9.4

        if {$group eq "D"} {
            # dummy gates and drains on vdd
            apply $rect m1 [expr {$xu - 0.84}] 13.0 [expr {$xu - 0.54}] 13.9
            apply $rect m1 [expr {$xu - 0.84}] [expr {$yunit - 2.205}] [expr {$xu + 0.84}] [expr {$yunit - 2.045}]
            apply $rect m1 [expr {$xu - 0.84}] [expr {$yunit - 2.205}] [expr {$xu - 0.54}] [expr {$yunit - 1.835}]
            apply $rect m1 [expr {$xu + 0.54}] [expr {$yunit - 2.205}] [expr {$xu + 0.84}] [expr {$yunit - 1.835}]
            apply $rect m1 [expr {$xs - 0.405}] [expr {$yswitch - 2.205}] [expr {$xs + 0.405}] [expr {$yswitch - 1.835}]
            continue
        }

        # switch drain to itrim
        apply $rect m2 [expr {$xs + 0.155}] [expr {$ytrim - 0.145}] [expr {$xs + 0.355}] 4.4
        apply $cut via2 [expr {$xs + 0.255}] $ytrim

        # switch gate to its bus
        set ybus [dict get $gatebus $group]
        apply $rect m1 [expr {$xs - 0.13}] [expr {$ybus - 0.15}] [expr {$xs + 0.13}] 4.0
        apply $cut via1 $xs $ybus
        if {$group ne "A"} {
            apply $rect m2 [expr {$xs - 0.15}] [expr {$ybus - 0.35}] [expr {$xs + 0.15}] [expr {$ybus + 0.15}]
            apply $cut via2 $xs $ybus
        }
    }

    # BUSES UNDER THE SWITCHES
    # itrim nearest the switches, so its drops end above the code buses and
    # the gate stacks below clear them.
    apply $rect m3 0 [expr {$ytrim - 0.15}] [expr {$xlast + 0.3}] [expr {$ytrim + 0.15}]
    set column {16.5 18.1 19.7}   ;# inverter columns
    foreach bit {0 1 2} {
        set ybus [dict get $gatebus B$bit]
        set xa [lindex $column $bit]
        apply $rect m3 [expr {$xa - 0.4}] [expr {$ybus - 0.15}] [expr {$xlast + 0.3}] [expr {$ybus + 0.15}]
    }

    # VBPT
    apply $rect m1 [expr {$x0 + $pitch - 0.48}] [expr {$yvbpt - 0.15}] [expr {$xlast + 0.48}] [expr {$yvbpt + 0.15}]
    set xv [expr {$x0 + $pitch + 0.2}]
    apply $rect m2 [expr {$xv - 0.15}] [expr {$yvbpt - 0.35}] [expr {$xv + 0.15}] [expr {$yvbpt + 0.15}]
    apply $cut via1 $xv $yvbpt
    apply $cut via2 $xv $yvbpt
    apply $rect m3 0 [expr {$yvbpt - 0.15}] [expr {$xv + 0.15}] [expr {$yvbpt + 0.15}]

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
        apply $place $inverter_n MINV${bit}N $xa $yn
        apply $place $inverter_p MINV${bit}P $xa $yp

        # gate
        apply $rect m1 [expr {$xa - 0.13}] [expr {$yn + 0.295}] [expr {$xa + 0.13}] [expr {$yp - 0.545}]
        apply $rect m1 [expr {$xa - 0.13}] [expr {$yc - 0.15}] [expr {$xa + 0.65}] [expr {$yc + 0.15}]
        apply $rect m2 [expr {$xa + 0.35}] [expr {$yc - 0.25}] [expr {$xa + 0.65}] [expr {$yc + 0.25}]
        apply $cut via1 [expr {$xa + 0.5}] $yc
        apply $cut via2 [expr {$xa + 0.5}] $yc
        apply $rect m3 0 [expr {$yc - 0.15}] [expr {$xa + 0.65}] [expr {$yc + 0.15}]

        # output to its bus
        apply $rect m2 [expr {$xa - 0.355}] [expr {$ybus - 0.145}] [expr {$xa - 0.155}] [expr {$yp + 0.565}]
        apply $cut via2 [expr {$xa - 0.255}] $ybus

        # sources
        apply $rect m2 [expr {$xa + 0.155}] 0.6 [expr {$xa + 0.355}] [expr {$yn + 0.125}]
        apply $rect m2 [expr {$xa + 0.155}] [expr {$yp - 0.375}] [expr {$xa + 0.355}] 13.9
    }

    # WEAK PULLS
    # The long channels lie along the row under the inverters. The two
    # pull-downs are offset by 1 um so that each end drops to its own line.
    set pulls [list MPULL0 $pull_down 11.3 1.6 MPULL1 $pull_down 12.3 2.8]
    foreach {name def xc yc} $pulls bit {0 1} {
        apply $place $def $name $xc $yc
        set yline [lindex $ycode $bit]

        # drain to the code line
        apply $rect m2 [expr {$xc - 10.32}] [expr {$yc - 0.245}] [expr {$xc - 10.12}] [expr {$yline + 0.145}]
        apply $cut via2 [expr {$xc - 10.22}] $yline

        # source to vss
        apply $rect m2 [expr {$xc + 10.12}] 0.6 [expr {$xc + 10.32}] [expr {$yc + 0.045}]

        # The generator's end pads are under the Metal1 minimum area at w 0.15.
        apply $rect m1 [expr {$xc - 10.52}] [expr {$yc - 0.205}] [expr {$xc - 10.07}] [expr {$yc + 0.005}]
        apply $rect m1 [expr {$xc + 10.07}] [expr {$yc - 0.205}] [expr {$xc + 10.52}] [expr {$yc + 0.005}]

        # gate to vdd
        apply $rect m1 13.85 [expr {$yc + 0.055}] 14.15 [expr {$yc + 0.355}]
        apply $cut via1 14.0 [expr {$yc + 0.205}]
    }
    apply $rect m2 13.85 1.655 14.15 13.9

    # The pull-up sits in the well above the vbpt line, its gate dropped to vss.
    set xc 7.0
    set yc 11.3
    apply $place $pull_up MPULL2 $xc $yc
    apply $rect m2 [expr {$xc - 5.32}] [expr {$yc - 0.045}] [expr {$xc - 5.12}] 13.9
    apply $rect m2 [expr {$xc + 5.12}] [expr {[lindex $ycode 2] - 0.145}] [expr {$xc + 5.32}] [expr {$yc + 0.245}]
    apply $cut via2 [expr {$xc + 5.22}] [lindex $ycode 2]
    apply $rect m1 [expr {$xc - 5.52}] [expr {$yc - 0.005}] [expr {$xc - 5.07}] [expr {$yc + 0.205}]
    apply $rect m1 [expr {$xc + 5.07}] [expr {$yc - 0.005}] [expr {$xc + 5.52}] [expr {$yc + 0.205}]
    apply $rect m1 3.85 [expr {$yc - 0.355}] 4.15 [expr {$yc - 0.055}]
    apply $cut via1 4.0 [expr {$yc - 0.205}]
    apply $rect m2 3.9 0.6 4.1 [expr {$yc - 0.06}]

    # PORTS
    apply $port vbpt m3 0 [expr {$yvbpt - 0.15}] 0.3 [expr {$yvbpt + 0.15}]
    foreach bit {0 1 2} {
        set yc [lindex $ycode $bit]
        apply $port code$bit m3 0 [expr {$yc - 0.15}] 0.3 [expr {$yc + 0.15}]
    }
    apply $port itrim m3 0 [expr {$ytrim - 0.15}] 0.3 [expr {$ytrim + 0.15}]
    apply $port vdd m3 0 14.0 1.2 $top
    apply $port vss m3 0 0 1.2 1.2

    # SAVE
    select clear
    box values 0um 0um 0um 0um
    writeall force lna_trim {*}[cellname list children lna_trim]
    if {$previous ne "" && $previous ne "lna_trim" && $previous ne "(UNNAMED)"} {
        load $previous
    }
}
