source [file join [file dirname [file normalize [info script]]] draw.tcl]

proc draw_sum {} {
    set previous [cellname list self]

    # CELL
    draw::open lna_sum

    # FLOOR PLAN
    set right 59.5
    set top 82.0
    set rail 2.4
    set d2band {26.0 28.0}       ;# d2 from lna_cg, on TopMetal1
    set d1band {49.2 51.2}       ;# d1 from lna_cg, on TopMetal1
    set bridges {11.6 13.6}      ;# lower row of plate bridges
    set pitch 22.2               ;# C3 block
    set xc3 0.5
    set yc3 3.0
    set xc3a 0.5
    set yc3a 48.4
    set xm 48.0                  ;# follower column
    set ylow 40.5
    set yhigh 47.4
    set xrg 40.5
    set yrg 47.6
    set xrga 44.5
    set yrga 55.0
    set xpad_high 36.9           ;# g3a pad
    set ypad_high 53.7

    # DEVICES
    set unit [draw::device cap_cmim w 20 l 20]
    set coupling [draw::device cap_cmim w 28 l 28]
    # Each strip's Metal2 covers only the half under its own bar (drains on
    # the even strips), which halves the finger coupling of sum to the rails.
    set follower_low [draw::device sg13_lv_nmos w 5 l 0.13 nf 16 guard 1 viagate 0 conn_gates 1 \
        gbc 0 gtc 0 full_metal 0 viadrn +45 viasrc -45]
    set follower_high [draw::device sg13_lv_nmos w 5 l 0.13 nf 16 guard 1 viagate 0 conn_gates 1 \
        gbc 0 gtc 0 full_metal 0 viadrn -45 viasrc +45]
    set bias_low [draw::device rppd w 0.5 l 15.3 bar 0]
    set bias_high [draw::device rppd w 0.5 l 19.2 bar 0]

    # RAILS
    # with the substrate tie under the whole vss rail
    draw::rails $right $top $rail

    # C3 BLOCK
    # A 2x2 block at the bottom left, turned over so that the Metal5 plates
    # (g3) load the gate and not the d2 pole. d2 enters the upper left top
    # plate on TopMetal1, and M3b stands beside the upper right unit.
    foreach {name column row} {C3_0 0 0 C3_1 1 0 C3_2 0 1 C3_3 1 1} {
        draw::place_corner $unit $name [expr {$xc3 + $column * $pitch}] [expr {$yc3 + $row * $pitch}]
    }
    set xgap [expr {$xc3 + 21.2}]
    set ygap [expr {$yc3 + 21.2}]
    lassign $bridges y0 y1

    # plates bridged on Metal5 (g3) and TopMetal1 (d2)
    draw::rect m5 $xgap $y0 [expr {$xgap + 1.0}] $y1
    draw::rect m5 $xgap [expr {$y0 + $pitch}] [expr {$xgap + 1.0}] [expr {$y1 + $pitch}]
    draw::rect m5 [expr {$xc3 + 9.6}] $ygap [expr {$xc3 + 11.6}] [expr {$ygap + 1.0}]
    draw::rect m5 [expr {$xc3 + 9.6 + $pitch}] $ygap [expr {$xc3 + 11.6 + $pitch}] [expr {$ygap + 1.0}]
    draw::rect m6 [expr {$xgap - 1.2}] $y0 [expr {$xgap + 2.2}] $y1
    draw::rect m6 [expr {$xgap - 1.2}] [expr {$y0 + $pitch}] [expr {$xgap + 2.2}] [expr {$y1 + $pitch}]
    draw::rect m6 [expr {$xc3 + 9.6}] [expr {$ygap - 1.2}] [expr {$xc3 + 11.6}] [expr {$ygap + 2.2}]
    draw::rect m6 [expr {$xc3 + 9.6 + $pitch}] [expr {$ygap - 1.2}] [expr {$xc3 + 11.6 + $pitch}] [expr {$ygap + 2.2}]

    # d2 in from the left edge
    lassign $d2band y0 y1
    draw::rect m6 0 $y0 [expr {$xc3 + 1.3}] $y1

    # g3 leaves the upper right plate through a tab just below the M3b gate.
    set xpad_low [expr {$xc3 + $pitch + 21.8}]
    draw::rect m5 [expr {$xpad_low - 0.8}] [expr {$ylow - 3.3}] $xpad_low [expr {$ylow - 0.3}]
    draw::stack m2 m5 $xpad_low [expr {$ylow - 3.3}] [expr {$xpad_low + 2.9}] [expr {$ylow - 0.3}]

    # C3A
    # At the left edge right above the block, so that its top plate (d1) meets
    # the strap from lna_cg. Turned over like C3, its Metal5 plate is g3a.
    draw::place_corner $coupling C3a $xc3a $yc3a
    lassign $d1band y0 y1
    draw::rect m6 0 $y0 [expr {$xc3a + 1.3}] $y1

    # g3a out through a Metal5 tab to the right
    draw::rect m5 [expr {$xc3a + 29.0}] $ypad_high $xpad_high [expr {$ypad_high + 3.0}]
    draw::stack m2 m5 $xpad_high $ypad_high [expr {$xpad_high + 2.6}] [expr {$ypad_high + 3.0}]

    # FOLLOWERS
    # M3b under M3a in one column. Even strips carry vss (M3b) and vdd (M3a),
    # odd strips sum, so sum is one Metal3 plate across the gap between them.
    draw::place_corner $follower_low M3b $xm $ylow
    draw::place_corner $follower_high M3a $xm $yhigh
    set xl [expr {$xm + 0.36}]
    set xr [expr {$xm + 8.82}]
    draw::strip_vias $xm $ylow 16 {3.3 5.35} {0.8 2.6}
    draw::strip_vias $xm $yhigh 16 {0.8 2.6} {3.3 5.35}
    draw::rect m3 $xl 0 $xr [expr {$ylow + 2.7}]                                  ;# vss
    draw::rect m3 $xl [expr {$ylow + 3.2}] [expr {$right - 0.7}] [expr {$yhigh + 2.7}] ;# sum
    draw::rect m3 $xl [expr {$yhigh + 3.2}] $xr $top                              ;# vdd

    # M3b guard ring to the vss plate
    set xring [expr {$xm + 9.18}]
    draw::rect m1 [expr {$xring - 0.08}] [expr {$ylow + 0.5}] [expr {$xring + 0.6}] [expr {$ylow + 2.5}]
    draw::rect via1 [expr {$xring + 0.1}] [expr {$ylow + 0.6}] [expr {$xring + 0.5}] [expr {$ylow + 2.4}]
    draw::rect m2 [expr {$xring}] [expr {$ylow + 0.5}] [expr {$xring + 0.6}] [expr {$ylow + 2.5}]
    draw::rect via2 [expr {$xring + 0.1}] [expr {$ylow + 0.6}] [expr {$xring + 0.5}] [expr {$ylow + 2.4}]
    draw::rect m3 $xr 0 [expr {$xring + 0.6}] [expr {$ylow + 2.5}]

    # sum up to the top edge, right of the vdd plate
    draw::rect via3 [expr {$right - 1.4}] [expr {$ylow + 3.3}] [expr {$right - 1.0}] [expr {$yhigh + 2.6}]
    draw::rect m4 [expr {$right - 1.5}] [expr {$ylow + 3.2}] [expr {$right - 0.9}] $top

    # M3b gate from the g3 pad, below its lower gate bar
    draw::rect m2 $xpad_low [expr {$ylow - 1.1}] [expr {$xm + 0.95}] [expr {$ylow - 0.5}]
    draw::rect via1 [expr {$xm + 0.56}] [expr {$ylow - 1.0}] [expr {$xm + 0.76}] [expr {$ylow - 0.6}]
    draw::rect m1 [expr {$xm + 0.51}] [expr {$ylow - 1.1}] [expr {$xm + 0.81}] [expr {$ylow + 0.45}]

    # M3a gate from its upper gate bar to the g3a line
    set yline [expr {$ypad_high + 1.9}]
    draw::rect m1 [expr {$xm + 0.51}] [expr {$yhigh + 5.73}] [expr {$xm + 0.81}] [expr {$yline + 0.3}]
    draw::rect via1 [expr {$xm + 0.56}] [expr {$yline - 0.2}] [expr {$xm + 0.76}] [expr {$yline + 0.2}]
    draw::rect m2 [expr {$xpad_high + 2.6}] [expr {$yline - 0.3}] [expr {$xm + 0.95}] [expr {$yline + 0.3}]

    # BIAS RESISTORS
    # Rg3 stands above the block beside the g3 riser, vb3 at its top head.
    draw::place_corner $bias_low Rg3 $xrg $yrg
    draw::rect m2 $xpad_low [expr {$ylow - 0.3}] [expr {$xpad_low + 0.5}] [expr {$yrg + 1.1}]
    draw::rect m2 [expr {$xrg + 0.5}] [expr {$yrg + 0.45}] [expr {$xpad_low + 0.5}] [expr {$yrg + 1.1}]
    draw::stack m2 m4 [expr {$xrg + 0.45}] [expr {$yrg + 16.2}] [expr {$xrg + 1.15}] [expr {$yrg + 17.1}]
    draw::rect m4 [expr {$xrg + 0.4}] [expr {$yrg + 16.2}] [expr {$xrg + 1.2}] $top

    # Rg3a hangs from vdd, its lower head on the g3a line.
    draw::place_corner $bias_high Rg3a $xrga $yrga
    draw::rect m2 [expr {$xrga + 0.5}] [expr {$yrga + 0.45}] [expr {$xrga + 1.1}] $yline
    draw::rect m2 [expr {$xrga + 0.5}] [expr {$yrga + 20.1}] [expr {$xrga + 1.1}] [expr {$top - 1.6}]
    draw::rect via2 [expr {$xrga + 0.6}] [expr {$top - 2.2}] [expr {$xrga + 1.0}] [expr {$top - 1.7}]

    # PORTS
    draw::port_label d1 m6 0 [lindex $d1band 0] 1.0 [lindex $d1band 1]
    draw::port_label d2 m6 0 [lindex $d2band 0] 1.0 [lindex $d2band 1]
    draw::port_label sum m4 [expr {$right - 1.5}] [expr {$top - 1.0}] [expr {$right - 0.9}] $top
    draw::port_label vb3 m4 [expr {$xrg + 0.4}] [expr {$top - 1.0}] [expr {$xrg + 1.2}] $top
    draw::port_label vdd m3 0 [expr {$top - $rail}] 1.2 $top
    draw::port_label vss m3 0 0 1.2 $rail
    draw::port_label g3a m2 [expr {$xpad_high + 3.0}] [expr {$yline - 0.3}] [expr {$xpad_high + 4.0}] [expr {$yline + 0.3}]
    draw::port_label g3 m2 $xpad_low [expr {$ylow + 1.0}] [expr {$xpad_low + 0.5}] [expr {$ylow + 2.0}]

    # SAVE
    draw::save lna_sum $previous
}
