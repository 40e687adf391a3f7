source [file join [file dirname [file normalize [info script]]] draw.tcl]

proc draw_cs {} {
    set previous [cellname list self]

    # CELL
    draw::open lna_cs

    # FLOOR PLAN
    set right 66.2
    set top 83.2
    set yrow 8.2                 ;# centre of the M2 row
    set xrow 22.8                ;# left edge of the row's first dummy
    set gap 0.5                  ;# active spacing inside the row
    set xcap 2.3                 ;# lower left corner of Cd
    set ycap 11.7
    set capsize 29.2             ;# Metal5 plate of one 28 um MIM
    set xswitch 5.35             ;# Msw
    set yswitch 8.4
    set xload 16.6               ;# RL2a and RL2b
    set yload_a 5.33
    set yload_b 9.2
    set xgate 63.6               ;# Rg2
    set ygate 9.91
    set xvb2 64.5                ;# vb2 and d2r risers
    set xd2r 65.7
    set yvb2 76.5                ;# vb2 and d2r lines to the left edge
    set yd2r 79.7
    set ymodeb 71.8
    set row {D0 dummy U00 unit U01 unit U02 unit U03 unit U04 unit U05 unit U06 unit U07 unit U08 unit U09 unit
             R replica U10 unit U11 unit U12 unit U13 unit U14 unit U15 unit U16 unit U17 unit U18 unit U19 unit
             D1 dummy}

    # DEVICES
    # The unit drain strips carry no Metal2. Beside the source strips it
    # added 20 fF to d2 in Magic's extraction.
    set unit [draw::device sg13_lv_nmos w 3.6 l 0.13 nf 2 guard 0 topc 1 botc 0 viagate 0 conn_gates 1 viasrc 0]
    set dummy [draw::device sg13_lv_nmos w 3.6 l 0.13 nf 1 guard 0 topc 1 botc 0 viagate 0 conn_gates 1]
    # M2r's gate leaves downward to vb2, away from the g2 bus above the row.
    set replica [draw::device sg13_lv_nmos w 3.6 l 0.13 nf 1 guard 0 topc 0 botc 1 viagate 0 conn_gates 1]
    # Gate contacts at both ends of the switches. With one end bare, the
    # generator leaves pSD only 0.22 um past the gates, and pSD.i asks 0.3.
    set switch [draw::device sg13_lv_pmos w 5 l 0.13 nf 16 guard 1 topc 1 botc 1 viagate 0 conn_gates 1 \
        gtc 0 gbc 0 full_metal 0]
    set replica_switch [draw::device sg13_lv_pmos w 2 l 0.13 nf 1 guard 1 topc 1 botc 1 viagate 0 conn_gates 1 \
        gtc 0 gbc 0 full_metal 0]
    # No resistor guard rings, so that the M2 row has no substrate tie but its own.
    set load_a [draw::device rppd w 10 l 3.58 bar 0 guard 0]
    set load_b [draw::device rppd w 10 l 1.85 bar 0 guard 0]
    set gate_resistor [draw::device rppd w 0.5 l 7.51 bar 0 guard 0]
    set replica_a [draw::device rppd w 0.5 l 8.19 bar 0 guard 0]
    set replica_b [draw::device rppd w 0.5 l 4.06 bar 0 guard 0]
    set mim [draw::device cap_cmim w 28 l 28]

    # RAILS
    draw::rect m3 0 0 $right 2.0                        ;# vss
    draw::rect m3 0 [expr {$top - 2.0}] $right $top     ;# vdd

    # M2 ROW
    # Unit middle strips are drains, outer strips sources. Sources drop to the
    # vss rail on Metal2. Each drain has a via stack at the foot of its strip
    # into the d2 bus, which lies along the lower edge of the row.
    set sources {}
    set units {}
    set x $xrow
    foreach {name kind} $row {
        set half [expr {$kind eq "unit" ? 0.66 : 0.405}]
        set xc [expr {$x + $half}]
        set x [expr {$xc + $half + $gap}]
        switch $kind {
            unit {
                draw::place $unit M2$name $xc $yrow
                lappend units $xc
                lappend sources [expr {$xc - 0.51}] [expr {$xc + 0.51}]
                draw::rect m2 [expr {$xc - 0.15}] [expr {$yrow - 1.85}] [expr {$xc + 0.15}] [expr {$yrow - 1.35}]
                draw::rect m3 [expr {$xc - 0.2}] [expr {$yrow - 1.85}] [expr {$xc + 0.2}] [expr {$yrow - 1.35}]
                foreach layer {via1 via2 via3} {
                    draw::cut $layer $xc [expr {$yrow - 1.6}]
                }
            }
            dummy {
                draw::place $dummy M2$name $xc $yrow
                lappend sources [expr {$xc - 0.255}] [expr {$xc + 0.255}]
                # gate tied to both strips
                draw::rect m1 [expr {$xc - 0.405}] [expr {$yrow + 1.4}] [expr {$xc + 0.405}] [expr {$yrow + 2.005}]
            }
            replica {
                # Shifted down so that its active area lines up with the units.
                set xreplica $xc
                draw::place $replica M2R $xc [expr {$yrow - 0.19}]
                lappend sources [expr {$xc + 0.255}]
            }
        }
    }
    set xend [expr {$x - $gap}]
    set xfirst [expr {[lindex $units 0] - 0.51}]
    set xlast [expr {[lindex $units end] + 0.51}]

    foreach xs $sources {
        draw::rect m2 [expr {$xs - 0.1}] 0.3 [expr {$xs + 0.1}] 6.4
        draw::rect via2 [expr {$xs - 0.1}] 0.4 [expr {$xs + 0.1}] 1.6
    }

    # TIE BESIDE M2
    # The row's only substrate tie, under its whole length, strapped to every source.
    draw::rect psd $xrow 4.45 $xend 5.05
    draw::rect psc [expr {$xrow + 0.1}] 4.55 [expr {$xend - 0.1}] 4.95
    draw::rect m1 [expr {$xrow - 0.2}] 4.5 [expr {$xend + 0.2}] 5.0
    foreach xs $sources {
        draw::cut via1 $xs 4.75
    }

    # D2 BUS
    # Metal4 from RL2a's lower head along the row to the d2 port, two levels
    # above the Metal2 sources it crosses. Metal3 is added only at RL2a, where
    # the bus carries the whole drain current.
    set xbus [expr {$xload - 5.0}]
    set xjoin [expr {$xload + 4.7}]
    set ybus0 [expr {$yrow - 3.85}]
    set ybus1 [expr {$yrow - 1.35}]
    foreach layer {m3 m4} {
        draw::rect $layer $xbus 3.0 [expr {$xload + 5.0}] 4.2
        draw::rect $layer $xjoin 3.0 $xrow $ybus1
    }
    draw::rect m4 $xjoin $ybus0 $right $ybus1
    draw::rect via3 [expr {$xbus + 0.2}] 3.2 [expr {$xload + 4.8}] 4.0
    draw::rect via3 [expr {$xjoin + 0.2}] [expr {$ybus0 + 0.2}] [expr {$xrow - 0.2}] [expr {$ybus1 - 0.2}]

    # M2R BIAS AND DRAIN
    # Both leave on Metal1 lines under the row, to the right-hand column.
    set xdrain [expr {$xreplica - 0.255}]
    draw::rect m1 [expr {$xreplica - 0.255}] 5.75 [expr {$xreplica + 0.255}] 6.165
    draw::rect m1 [expr {$xreplica - 0.255}] 5.75 [expr {$xgate + 0.23}] 6.05
    draw::rect m2 [expr {$xdrain - 0.1}] 5.15 [expr {$xdrain + 0.1}] 6.4
    draw::cut via1 $xdrain 5.375
    draw::rect m1 [expr {$xdrain - 0.15}] 5.25 [expr {$xd2r + 0.2}] 5.5

    # G2 BUS
    # Gate bars joined on Metal1, stacked up to a Metal5 strip 0.6 um below Cd,
    # and onto the MIM top plates through TopVia1.
    draw::rect m1 $xfirst [expr {$yrow + 1.845}] $xlast [expr {$yrow + 2.4}]
    draw::rect via1 [expr {$xfirst + 0.1}] [expr {$yrow + 2.05}] [expr {$xlast - 0.1}] [expr {$yrow + 2.25}]
    set ybar0 [expr {$yrow + 1.95}]
    set ybar1 [expr {$yrow + 2.9}]
    draw::rect m2 $xfirst $ybar0 [expr {$xgate + 0.3}] $ybar1
    foreach layer {m3 m4 m5} {
        draw::rect $layer $xfirst $ybar0 $xlast $ybar1
    }
    foreach layer {via2 via3 via4} {
        draw::rect $layer [expr {$xfirst + 0.15}] [expr {$ybar0 + 0.15}] [expr {$xlast - 0.15}] [expr {$ybar1 - 0.15}]
    }
    set xplate [expr {$xcap + 2 * $capsize - 0.8}]
    draw::rect via5 [expr {$xfirst + 0.5}] [expr {$yrow + 2.115}] [expr {$xplate - 0.5}] [expr {$yrow + 2.735}]
    draw::rect m6 $xfirst [expr {$yrow + 1.75}] $xplate [expr {$ycap + 1.0}]

    # RG2
    # Beside the row's right end: vb2 at its lower head, g2 at its upper head.
    draw::place $gate_resistor RG2 $xgate $ygate
    draw::rect m2 [expr {$xgate - 0.3}] $ybar0 [expr {$xgate + 0.3}] [expr {$ygate + 4.22}]
    draw::rect m2 [expr {$xgate - 0.18}] [expr {$ygate - 4.18}] [expr {$xvb2 + 0.1}] [expr {$ygate - 3.81}]

    # RISERS
    # vb2 and d2r pass under the d2 bus on Metal2 and climb beside Cd on
    # Metal3 to the lines that lead to the left edge.
    set yriser [expr {$ybus1 + 0.45}]
    draw::rect m2 [expr {$xvb2 - 0.1}] [expr {$ygate - 4.18}] [expr {$xvb2 + 0.1}] [expr {$yriser + 0.25}]
    draw::rect m2 [expr {$xd2r - 0.2}] 5.1 [expr {$xd2r + 0.2}] 5.6
    draw::rect m2 [expr {$xd2r - 0.1}] 5.1 [expr {$xd2r + 0.1}] [expr {$yriser + 0.25}]
    draw::cut via1 $xd2r 5.375
    foreach xriser [list $xvb2 $xd2r] yline [list $yvb2 $yd2r] {
        draw::rect m2 [expr {$xriser - 0.2}] [expr {$yriser - 0.2}] [expr {$xriser + 0.2}] [expr {$yriser + 0.25}]
        draw::cut via2 $xriser $yriser
        draw::rect m3 [expr {$xriser - 0.2}] [expr {$yriser - 0.2}] [expr {$xriser + 0.2}] [expr {$yline + 0.2}]
    }
    foreach {x y} [list $xvb2 $yvb2 $xd2r $yd2r] {
        draw::cut via3 $x $y
    }
    draw::rect m4 0 [expr {$yvb2 - 0.2}] [expr {$xvb2 + 0.2}] [expr {$yvb2 + 0.2}]
    draw::rect m4 0 [expr {$yd2r - 0.2}] [expr {$xd2r + 0.2}] [expr {$yd2r + 0.2}]

    # CD
    # The four plates abut, so the Metal5 plates (x) form one sheet. The top
    # plates (g2) would stand 1.6 um apart, under the 1.64 um TopMetal1 space,
    # so they are filled into one sheet as well.
    foreach {name col line} {CD0 0 0 CD1 1 0 CD2 0 1 CD3 1 1} {
        draw::place $mim $name [expr {$xcap + ($col + 0.5) * $capsize}] [expr {$ycap + ($line + 0.5) * $capsize}]
    }
    draw::rect m6 [expr {$xcap + 0.8}] [expr {$ycap + 0.8}] $xplate [expr {$ycap + 2 * $capsize - 0.8}]
    draw::rect m5 [expr {$xplate - 0.2}] 39.0 $right 43.0                ;# x to the right edge

    # LOAD
    # RL2a stands on the d2 bus and RL2b on RL2a. Msw, on their left, joins
    # them through the mid2 and ld2 buses.
    draw::place $load_a RL2A $xload $yload_a
    draw::place $load_b RL2B $xload $yload_b
    draw::rect via2 [expr {$xload - 4.8}] [expr {$yload_a - 2.13}] [expr {$xload + 4.8}] [expr {$yload_a - 1.93}]
    draw::rect m2 [expr {$xload - 4.93}] [expr {$yload_a + 1.845}] [expr {$xload + 4.93}] [expr {$yload_b - 0.98}]

    draw::place $switch MSW $xswitch $yswitch
    draw::rect m3 1.0 6.4 [expr {$xload + 4.4}] 8.2               ;# mid2
    draw::rect m4 1.2 6.4 [expr {$xload + 4.4}] 8.2
    draw::rect m3 0 8.6 [expr {$xload + 5.0}] 10.6                ;# ld2
    draw::rect m4 1.2 8.6 [expr {$xload + 5.0}] 10.6
    draw::rect via2 [expr {$xload - 4.8}] [expr {$yload_a + 1.95}] [expr {$xload + 4.2}] [expr {$yload_b - 1.1}]
    draw::rect via2 [expr {$xload - 4.8}] [expr {$yload_b + 1.065}] [expr {$xload + 4.8}] [expr {$yload_b + 1.265}]
    draw::rect via3 1.4 6.6 [expr {$xload + 4.2}] 8.0
    draw::rect via3 1.4 8.8 [expr {$xload + 4.8}] 10.4
    draw::strip_vias [expr {$xswitch - 4.59}] 0 16 {6.6 8.0} {8.8 10.4}    ;# Msw is placed by its centre

    # Msw gate to the modeb riser in the left column
    draw::rect m1 1.3 4.25 1.6 [expr {$yswitch - 2.64}]
    draw::rect m1 0.2 4.25 1.6 4.55
    draw::rect m2 0.2 4.2 0.7 4.6
    draw::rect m3 0.2 4.2 0.7 4.6
    foreach layer {via1 via2 via3} {
        draw::cut $layer 0.45 4.4
    }
    draw::rect m4 0 4.2 0.7 4.6
    draw::rect m4 0.2 4.2 0.7 [expr {$ymodeb + 0.2}]

    # Msw body to the vdd strap in the left column
    draw::rect m1 0.55 11.0 0.95 11.6
    draw::rect m1 0.68 [expr {$yswitch + 2.8}] 0.84 11.6
    draw::rect m2 0.55 11.2 1.5 11.6
    draw::cut via1 0.75 11.4
    draw::cut via2 1.2 11.4
    draw::rect m3 0.9 11.2 1.5 [expr {$top - 1.0}]

    # REPLICA LOAD
    # RCA from midr up to d2r, RCB from midr up to vdd, MSWR beside them.
    set xra 3.0
    set yra 75.45
    set xrb 5.0
    set yrb 78.5
    set xrs 7.6
    set yrs 78.9
    draw::place $replica_a RCA $xra $yra
    draw::place $replica_b RCB $xrb $yrb
    draw::place $replica_switch MSWR $xrs $yrs

    # midr
    draw::rect m2 [expr {$xra - 0.18}] [expr {$yra - 4.52}] [expr {$xrb - 1.0}] [expr {$yra - 4.15}]
    draw::rect m2 [expr {$xrb - 1.2}] [expr {$yra - 4.52}] [expr {$xrb - 0.8}] [expr {$yrb - 2.085}]
    draw::rect m2 [expr {$xrb - 1.2}] [expr {$yrb - 2.455}] [expr {$xrs - 0.155}] [expr {$yrb - 2.085}]
    draw::rect m2 [expr {$xrs - 0.355}] [expr {$yrb - 2.455}] [expr {$xrs - 0.155}] [expr {$yrs - 0.8}]

    # d2r onto the line to the left edge
    draw::rect m2 [expr {$xra - 0.25}] [expr {$yd2r - 0.25}] [expr {$xra + 0.25}] [expr {$yra + 4.52}]
    draw::rect m3 [expr {$xra - 0.25}] [expr {$yd2r - 0.25}] [expr {$xra + 0.25}] [expr {$yd2r + 0.25}]
    draw::cut via2 $xra $yd2r
    draw::cut via3 $xra $yd2r

    # vdd
    draw::rect m2 [expr {$xrb - 0.18}] [expr {$yrb + 2.085}] [expr {$xrb + 0.18}] [expr {$top - 1.0}]
    draw::cut via2 $xrb [expr {$top - 1.4}]
    draw::rect m2 [expr {$xrs + 0.155}] [expr {$yrs + 0.8}] [expr {$xrs + 0.355}] [expr {$top - 1.0}]
    draw::cut via2 [expr {$xrs + 0.255}] [expr {$top - 1.4}]
    draw::rect m1 [expr {$xrs - 0.255}] [expr {$yrs + 1.14}] [expr {$xrs + 0.255}] [expr {$yrs + 1.4}]   ;# Metal1 area
    draw::rect m1 [expr {$xrs - 0.845}] [expr {$yrs + 1.2}] [expr {$xrs - 0.685}] [expr {$yrs + 1.8}]
    draw::rect m1 [expr {$xrs - 0.8}] [expr {$yrs + 1.4}] [expr {$xrs - 0.5}] [expr {$yrs + 1.8}]
    draw::rect m2 [expr {$xrs - 0.8}] [expr {$yrs + 1.4}] [expr {$xrs - 0.5}] [expr {$top - 1.0}]
    draw::cut via1 [expr {$xrs - 0.65}] [expr {$yrs + 1.6}]
    draw::cut via2 [expr {$xrs - 0.65}] [expr {$top - 1.4}]

    # modeb from the left riser to the MSWR gate
    draw::rect m4 0.2 [expr {$ymodeb - 0.2}] [expr {$xrs + 0.2}] [expr {$ymodeb + 0.2}]
    draw::rect m1 [expr {$xrs - 0.15}] [expr {$ymodeb - 0.2}] [expr {$xrs + 0.15}] [expr {$yrs - 1.14}]
    draw::rect m2 [expr {$xrs - 0.2}] [expr {$ymodeb - 0.2}] [expr {$xrs + 0.2}] [expr {$ymodeb + 0.2}]
    draw::rect m3 [expr {$xrs - 0.2}] [expr {$ymodeb - 0.2}] [expr {$xrs + 0.2}] [expr {$ymodeb + 0.2}]
    foreach layer {via1 via2 via3} {
        draw::cut $layer $xrs $ymodeb
    }

    # PORTS
    draw::port_label x m5 [expr {$right - 1.0}] 39.0 $right 43.0
    draw::port_label d2 m4 [expr {$right - 1.0}] $ybus0 $right $ybus1
    draw::port_label ld2 m3 0 8.6 1.0 10.6
    draw::port_label modeb m4 0 4.2 0.7 4.6
    draw::port_label vb2 m4 0 [expr {$yvb2 - 0.2}] 1.0 [expr {$yvb2 + 0.2}]
    draw::port_label d2r m4 0 [expr {$yd2r - 0.2}] 1.0 [expr {$yd2r + 0.2}]
    draw::port_label g2 m2 [expr {$xgate - 0.3}] $ybar0 [expr {$xgate + 0.3}] $ybar1
    draw::port_label vdd m3 0 [expr {$top - 2.0}] 2.0 $top
    draw::port_label vss m3 0 0 2.0 2.0

    # SAVE
    draw::save lna_cs $previous
}
