source [file join [file dirname [file normalize [info script]]] draw.tcl]

proc draw_cg {} {
    set previous [cellname list self]

    # CELL
    draw::open lna_cg

    # FLOOR PLAN
    set right 31.5
    set top 82.0
    set rail 2.4
    set d2left {22.4 24.4}       ;# d2 from the gap after lna_cs, on TopMetal1
    set d2right {26.0 28.0}      ;# d2 to the C3 block in lna_sum, on TopMetal1
    set d1band {49.2 51.2}       ;# d1 to C3a in lna_sum, on TopMetal1
    set xband {44.8 47.8}        ;# x strap to the left edge
    set xcb 5.5
    set ycb 21.6
    set xm1 26.5
    set ym1 45.0
    set xrl 26.7
    set yrla 51.8
    set yrlb 55.2
    set xsw 15.5
    set ysw 52.5
    set xrg 2.0
    set yrg 26.0
    set xvb1 10.4                ;# vb1 riser to the top edge

    # DEVICES
    set cap [draw::device cap_cmim w 20 l 20]
    # Each strip's Metal2 covers only the half under its own bar (drains on
    # the even strips), which halves the finger coupling between d1 and x.
    set input [draw::device sg13_lv_nmos w 5 l 0.13 nf 5 guard 1 viagate 0 conn_gates 1 \
        gbc 0 gtc 0 full_metal 0 viadrn -45 viasrc +45]
    set switch [draw::device sg13_lv_pmos w 5 l 0.13 nf 16 guard 1 viagate 0 conn_gates 1 \
        gbc 0 gtc 0 full_metal 0 viadrn +45 viasrc -45]
    set gate_bias [draw::device rppd w 0.5 l 19.2 bar 0]
    set load_a [draw::device rppd w 2 l 0.8 bar 0]
    # The generator draws l 0.503 as 0.50 (its grid), 0.6% short of the schematic.
    set load_b [draw::device rppd w 2 l 0.503 bar 0]

    # RAILS
    # with the substrate tie under the whole vss rail
    draw::rails $right $top $rail

    # BOOST CAPACITOR
    # Cb is turned over: its top plate takes d2 and its Metal5 plate g1, so
    # that the bottom plate loads the gate and not the d2 pole. Its upper right
    # corner lies under M1's gate, 2 um below the x strap, because at 0.6 um
    # the plate added 2 fF to x.
    draw::place_corner $cap Cb $xcb $ycb
    set xplate [expr {$xcb + 21.2}]
    set yplate [expr {$ycb + 21.2}]

    # d2 across the top plate on TopMetal1
    lassign $d2left y0 y1
    draw::rect m6 0 $y0 [expr {$xcb + 1.3}] $y1
    lassign $d2right y0 y1
    draw::rect m6 [expr {$xcb + 20.0}] $y0 $right $y1

    # g1 from the plate corner straight up to M1's lower gate bar
    set xgate [expr {$xm1 + 0.66}]
    draw::cut via1 $xgate [expr {$yplate - 0.45}]
    draw::stack m2 m5 $xplate [expr {$yplate - 0.9}] [expr {$xplate + 0.9}] $yplate
    draw::rect m1 [expr {$xgate - 0.15}] [expr {$yplate - 0.75}] [expr {$xgate + 0.15}] [expr {$ym1 + 0.45}]

    # GATE RESISTOR
    # Rg1 stands left of Cb, g1 at its lower head and vb1 at its upper one.
    draw::place_corner $gate_bias Rg1 $xrg $yrg
    draw::stack m2 m5 [expr {$xcb - 0.9}] [expr {$yrg + 0.35}] [expr {$xcb + 0.1}] [expr {$yrg + 1.15}]
    draw::rect m2 [expr {$xrg + 0.5}] [expr {$yrg + 0.45}] $xcb [expr {$yrg + 1.05}]

    # vb1 on Metal4 past the x strap, across to its riser and up to the top edge
    set yjog [expr {$yrg + 22.2}]
    draw::stack m2 m4 [expr {$xrg + 0.45}] [expr {$yrg + 20.1}] [expr {$xrg + 1.15}] [expr {$yrg + 21.0}]
    draw::rect m4 [expr {$xrg + 0.4}] [expr {$yrg + 20.1}] [expr {$xrg + 1.2}] [expr {$yjog + 0.8}]
    draw::rect m4 [expr {$xrg + 0.4}] $yjog [expr {$xvb1 + 0.8}] [expr {$yjog + 0.8}]
    draw::rect m4 $xvb1 $yjog [expr {$xvb1 + 0.8}] $top

    # INPUT TRANSISTOR
    # M1 at the right edge under RL1a, so that d1 reaches C3a in lna_sum within
    # a few um. Odd strips (x) join on the lower Metal3 bar, even strips (d1) on
    # the upper one, which runs on up to the head of RL1a.
    draw::place_corner $input M1 $xm1 $ym1
    set xl [expr {$xm1 + 0.36}]
    set xr [expr {$xm1 + 3.21}]
    draw::rect m3 $xl [expr {$ym1 + 0.7}] $xr [expr {$ym1 + 2.7}]
    draw::rect m3 $xl [expr {$ym1 + 3.2}] $xr [expr {$yrla + 1.1}]
    draw::strip_vias $xm1 $ym1 5 {0.8 2.6} {3.3 5.4}

    # x to the left edge on Metal5
    lassign $xband y0 y1
    draw::rect m4 $xl [expr {$ym1 + 0.7}] $xr [expr {$ym1 + 2.7}]
    draw::rect via3 [expr {$xl + 0.15}] [expr {$ym1 + 0.9}] [expr {$xr - 0.15}] [expr {$ym1 + 2.5}]
    draw::rect via4 [expr {$xl + 0.15}] [expr {$ym1 + 0.9}] [expr {$xr - 0.15}] [expr {$ym1 + 2.5}]
    draw::rect m5 0 $y0 $xr $y1

    # d1 up to TopMetal1 at the right end of its bar, and on to the right edge
    lassign $d1band y0 y1
    set xv [expr {$xr - 0.95}]
    draw::rect m4 $xv $y0 $xr [expr {$y1 - 0.25}]
    draw::rect m5 $xv $y0 $xr [expr {$y1 - 0.25}]
    draw::rect via3 [expr {$xv + 0.1}] [expr {$y0 + 0.1}] [expr {$xr - 0.1}] [expr {$y1 - 0.35}]
    draw::rect via4 [expr {$xv + 0.1}] [expr {$y0 + 0.1}] [expr {$xr - 0.1}] [expr {$y1 - 0.35}]
    draw::rect via5 [expr {$xv + 0.1}] [expr {$y0 + 0.1}] [expr {$xv + 0.8}] [expr {$y1 - 0.35}]
    draw::rect m6 [expr {$xv - 0.26}] [expr {$y0 - 0.25}] $right $y1

    # LOAD RESISTORS
    # RL1a right above the drain, RL1b above it, their mid1 heads joined on Metal2.
    draw::place_corner $load_a RL1a $xrl $yrla
    draw::place_corner $load_b RL1b $xrl $yrlb
    draw::rect via2 [expr {$xrl + 0.7}] [expr {$yrla + 0.65}] [expr {$xrl + 2.42}] [expr {$yrla + 0.85}]
    draw::rect m2 [expr {$xrl + 0.63}] [expr {$yrla + 1.845}] [expr {$xrl + 2.49}] [expr {$yrlb + 0.935}]

    # MODE SWITCH
    # Beside the loads, its lower bar (mid1) and upper bar (ld1) run straight
    # across to the resistor heads.
    draw::place_corner $switch Msw1 $xsw $ysw
    set xhead [expr {$xrl + 2.49}]
    draw::rect m3 [expr {$xsw + 0.36}] [expr {$ysw + 0.8}] $xhead [expr {$ysw + 2.7}]
    draw::rect m3 [expr {$xsw + 0.36}] [expr {$ysw + 3.0}] $xhead [expr {$ysw + 5.4}]
    draw::strip_vias $xsw $ysw 16 {3.3 5.3} {0.9 2.6}
    draw::rect via2 [expr {$xrl + 0.7}] [expr {$yrla + 2.3}] [expr {$xrl + 2.42}] [expr {$yrla + 3.1}]
    draw::rect via2 [expr {$xrl + 0.7}] [expr {$yrlb + 1.63}] [expr {$xrl + 2.42}] [expr {$yrlb + 1.83}]

    # ld1 up to the top edge
    set xld [expr {$xsw + 10.0}]
    draw::rect via3 [expr {$xld + 0.1}] [expr {$ysw + 3.1}] [expr {$xld + 0.9}] [expr {$ysw + 5.3}]
    draw::rect m4 $xld [expr {$ysw + 3.0}] [expr {$xld + 1.0}] $top

    # modeb from the upper gate bar to the top edge
    set xg [expr {$xsw + 4.0}]
    draw::rect m1 [expr {$xg - 0.15}] [expr {$ysw + 5.73}] [expr {$xg + 0.15}] [expr {$ysw + 7.3}]
    draw::rect via1 [expr {$xg - 0.1}] [expr {$ysw + 6.7}] [expr {$xg + 0.1}] [expr {$ysw + 7.2}]
    draw::stack m2 m4 [expr {$xg - 0.5}] [expr {$ysw + 6.6}] [expr {$xg + 0.5}] [expr {$ysw + 7.4}]
    draw::rect m4 [expr {$xg - 0.5}] [expr {$ysw + 6.6}] [expr {$xg + 0.5}] $top

    # well tie ring up to vdd
    draw::rect m1 [expr {$xsw - 0.7}] [expr {$ysw + 2.0}] [expr {$xsw + 0.08}] [expr {$ysw + 4.0}]
    draw::rect via1 [expr {$xsw - 0.6}] [expr {$ysw + 2.1}] [expr {$xsw - 0.1}] [expr {$ysw + 3.9}]
    draw::rect m2 [expr {$xsw - 0.7}] [expr {$ysw + 2.0}] [expr {$xsw}] [expr {$top - 1.6}]
    draw::rect via2 [expr {$xsw - 0.6}] [expr {$top - 2.2}] [expr {$xsw - 0.1}] [expr {$top - 1.7}]

    # PORTS
    draw::port_label x m5 0 [lindex $xband 0] 1.0 [lindex $xband 1]
    draw::port_label d1 m6 [expr {$right - 1.0}] [lindex $d1band 0] $right [lindex $d1band 1]
    draw::port_label d2 m6 0 [lindex $d2left 0] 1.0 [lindex $d2left 1]
    draw::port_label ld1 m4 $xld [expr {$top - 1.0}] [expr {$xld + 1.0}] $top
    draw::port_label vb1 m4 $xvb1 [expr {$top - 1.0}] [expr {$xvb1 + 0.8}] $top
    draw::port_label modeb m4 [expr {$xg - 0.5}] [expr {$top - 1.0}] [expr {$xg + 0.5}] $top
    draw::port_label vdd m3 0 [expr {$top - $rail}] 1.2 $top
    draw::port_label vss m3 0 0 1.2 $rail
    draw::port_label g1 m2 $xplate [expr {$yplate - 0.9}] [expr {$xplate + 0.9}] $yplate

    # SAVE
    draw::save lna_cg $previous
}
