# Run from build/layout as: magic -dnull -noconsole -rcfile MAGICRC layout/lna_core.tcl
set here [file dirname [file normalize [info script]]]
foreach part {trim cs cg sum} {
    source [file join $here $part.tcl]
}

# CELLS
draw_trim
draw_cs
draw_cg
draw_sum

# HELPERS
# A piece of two metals with the via array between them
proc core_joined {lower upper cut x0 y0 x1 y1} {
    draw::rect $lower $x0 $y0 $x1 $y1
    draw::rect $upper $x0 $y0 $x1 $y1
    draw::rect $cut [expr {$x0 + 0.1}] [expr {$y0 + 0.1}] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}]
}

# CELL
draw::open lna_core

# FLOOR PLAN
# The trim row runs along the bottom, its pins on the left edge with the
# other bias pins. Above it the cancelling stage sits at the left, and the
# input and summing stages to its right, so that d2 and x cross only the
# gaps between them.
set ystage 17.2              ;# 2 um above the trim's vdd rail
set xcg 69.2                 ;# 3 um gap after lna_cs (66.2 wide) for the d2 and x jogs
set xsum 102.7               ;# 2 um gap after lna_cg (31.5 wide), as the two cells were checked
set right 162.2              ;# end of lna_sum (59.5 wide)
set top [expr {$ystage + 83.2}]

draw::place lna_trim XTRIM 0 0
draw::place lna_cs XCS 0 $ystage
draw::place lna_cg XCG $xcg $ystage
draw::place lna_sum XSUM $xsum $ystage

# D2
# The cancelling stage's Metal4 bus steps up to TopMetal1 in the gap and
# rises there to lna_cg's strap onto Cb's top plate. One more TopMetal1 piece
# joins Cb to the C3 top plates.
set y0 $ystage
draw::rect m4 66.2 [expr {$y0 + 4.35}] 68.6 [expr {$y0 + 6.85}]
core_joined m4 m5 via4 66.6 [expr {$y0 + 4.35}] 68.6 [expr {$y0 + 6.85}]
draw::rect via5 66.95 [expr {$y0 + 4.7}] 68.25 [expr {$y0 + 6.5}]
draw::rect m6 66.6 [expr {$y0 + 4.35}] 68.6 [expr {$y0 + 24.4}]
draw::rect m6 66.6 [expr {$y0 + 22.4}] $xcg [expr {$y0 + 24.4}]
draw::rect m6 [expr {$xsum - 2.0}] [expr {$y0 + 26.0}] $xsum [expr {$y0 + 28.0}]

# X
# One Metal5 jog joins Cd's bottom plate to M1's source strap.
draw::rect m5 66.2 [expr {$y0 + 39.0}] $xcg [expr {$y0 + 47.8}]

# D1
draw::rect m6 [expr {$xsum - 2.0}] [expr {$y0 + 49.2}] $xsum [expr {$y0 + 51.2}]

# RAILS
# The stage rails meet in the gaps; the trim's rails reach them through two
# Metal4 risers right of the summing stage.
draw::rect m3 66.2 $y0 $xcg [expr {$y0 + 2.0}]
draw::rect m3 66.2 [expr {$y0 + 81.2}] $xcg [expr {$y0 + 82.0}]
draw::rect m3 [expr {$xsum - 2.0}] $y0 $xsum [expr {$y0 + 2.4}]
draw::rect m3 [expr {$xsum - 2.0}] [expr {$y0 + 79.6}] $xsum [expr {$y0 + 82.0}]

set xvss 163.2
set xvdd 166.2
draw::rect m3 97.5 0 [expr {$xvss + 2.0}] 1.2
core_joined m3 m4 via3 $xvss 0 [expr {$xvss + 2.0}] 1.2
draw::rect m4 $xvss 0 [expr {$xvss + 2.0}] [expr {$y0 + 2.4}]
core_joined m3 m4 via3 $xvss $y0 [expr {$xvss + 2.0}] [expr {$y0 + 2.4}]
draw::rect m3 $right $y0 $xvss [expr {$y0 + 2.4}]

draw::rect m3 97.5 14.0 [expr {$xvdd + 2.0}] 15.2
core_joined m3 m4 via3 $xvdd 14.0 [expr {$xvdd + 2.0}] 15.2
draw::rect m4 $xvdd 14.0 [expr {$xvdd + 2.0}] [expr {$y0 + 82.0}]
core_joined m3 m4 via3 $xvdd [expr {$y0 + 79.6}] [expr {$xvdd + 2.0}] [expr {$y0 + 82.0}]
draw::rect m3 $right [expr {$y0 + 79.6}] $xvdd [expr {$y0 + 82.0}]

# MODEB
# Both mode switches take modeb: from the cancelling stage's pin on the left
# edge up a Metal4 line outside the cell and over the top to lna_cg's pin.
set xmode -2.0
set ymode [expr {$top + 1.0}]
set xgate [expr {$xcg + 19.0}]
draw::rect m4 $xmode [expr {$y0 + 4.2}] 0.7 [expr {$y0 + 4.6}]
draw::rect m4 $xmode [expr {$y0 + 4.2}] [expr {$xmode + 0.4}] [expr {$ymode + 0.4}]
draw::rect m4 $xmode $ymode [expr {$xgate + 1.0}] [expr {$ymode + 0.4}]
draw::rect m4 $xgate [expr {$y0 + 81.0}] [expr {$xgate + 1.0}] [expr {$ymode + 0.4}]

# PROBE
# The drain of the trim's centre unit (column 18) is named, so that the trim
# benches read the drop across that unit and its switch on the extracted core.
draw::rect m2 59.21 8.1 59.41 9.4
label drain18 c m2

# PORTS
draw::pin x m5 66.2 [expr {$y0 + 40.0}] $xcg [expr {$y0 + 42.0}]
draw::pin ld1 m4 [expr {$xcg + 25.5}] [expr {$y0 + 81.0}] [expr {$xcg + 26.5}] [expr {$y0 + 82.0}]
draw::pin ld2 m3 0 [expr {$y0 + 8.6}] 1.0 [expr {$y0 + 10.6}]
draw::pin vb1 m4 [expr {$xcg + 10.4}] [expr {$y0 + 81.0}] [expr {$xcg + 11.2}] [expr {$y0 + 82.0}]
draw::pin vb2 m4 0 [expr {$y0 + 76.3}] 1.0 [expr {$y0 + 76.7}]
draw::pin d2r m4 0 [expr {$y0 + 79.5}] 1.0 [expr {$y0 + 79.9}]
draw::pin modeb m4 $xmode [expr {$y0 + 4.2}] [expr {$xmode + 0.4}] [expr {$y0 + 4.6}]
draw::pin sum m4 [expr {$xsum + 58.0}] [expr {$y0 + 81.0}] [expr {$xsum + 58.6}] [expr {$y0 + 82.0}]
draw::pin vb3 m4 [expr {$xsum + 40.9}] [expr {$y0 + 81.0}] [expr {$xsum + 41.7}] [expr {$y0 + 82.0}]
draw::pin vbpt m3 0 8.805 0.3 9.105
draw::pin code0 m3 0 5.55 0.3 5.85
draw::pin code1 m3 0 6.15 0.3 6.45
draw::pin code2 m3 0 6.75 0.3 7.05
draw::pin itrim m3 0 3.3 0.3 3.6
draw::pin vdd m3 0 [expr {$y0 + 81.2}] 2.0 [expr {$y0 + 83.2}]
draw::pin vss m3 0 $y0 2.0 [expr {$y0 + 2.0}]

# SAVE
select clear
box values 0um 0um 0um 0um
writeall force lna_core {*}[cellname list children lna_core]
select top cell
gds write lna_core
quit -noprompt
