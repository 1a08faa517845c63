# GRID
set pitch 24.0          ;# two cascode and switch legs side by side in the binary slot set the width
set size 10             ;# 8x8 tour positions in a ring of dummies
set edge [expr {$size * $pitch}]

# POSITION FLOORPLAN (um, from the lower left corner of a position)
set rail 1.0            ;# VDDA met1 rail on the left and bottom edges, carries the ntap
set track_base 1.6      ;# centre of the lowest T/TB track
set track_pitch 0.5     ;# 0.32 met2 and 0.18 space, one via1 fits under a track
set track_width 0.32
set unit_x 5.5          ;# unit stack centre, clears the rail by 0.5 um
set unit_rows {11.0 13.4 15.8 18.2} ;# 2.4 um step, set by poly and met1 spacing between units
set fifth_row 8.6       ;# diode or dummy unit, one step below the cell's units
set diode_line {8.25 8.65} ;# met2 row of the diode units' drains, over the fifth unit's drain strap
set track_shield {6.55 6.95} ;# VDDA met2 between the highest track and the diode row
set diode_column 12.0   ;# met3 in the ring columns joining the diode rows
set bar_x 9.45          ;# source bar of the unit drains (net s)
set casc_x 11.5
set casc_y 15.4
set switch_y 12.2
set leg_step 6.0        ;# second leg of the binary slot
set vbp_row {21.5 22.0} ;# met2 gate lines of each row
set vcasp_row {22.6 23.1}
set vbp_column 7.5      ;# met3 gate lines of each column
set vcasp_column 19.5
set sump_tap {12.3 12.2}
set sumn_pad {15.9 13.1}
set sumn_tap {15.9 18.2} ;# SUMN tree is the SUMP tree moved by (3.6, 6.0), 6 um keeps SUMP-SUMN coupling low
set tree_width 0.34     ;# met3 and met4, narrow to keep the summing nodes light

# RING AND PINS (top cell)
set strap_gap 2.0       ;# VBP and VCASP met4 straps above and below the array
set strap_step 1.6      ;# 0.8 um straps, 0.8 um apart
set ring_gap 5.0        ;# VSS ptap ring outside the nwell
set pin_reach 7.0

# HELPERS
source layout/shapes.tcl

# via1 to via3 with 0.6 um landing pads on both metals
proc via {level x y} {
    set below [list metal1 metal2 metal3]
    set above [list metal2 metal3 metal4]
    set cut [list via1 via2 via3]
    set half [list 0.13 0.14 0.16]
    set index [expr {$level - 1}]
    square [lindex $below $index] $x $y 0.3
    square [lindex $above $index] $x $y 0.3
    square [lindex $cut $index] $x $y [lindex $half $index]
}

# DEVICES
# Each generator call makes one cell, placed by its origin. Gates are contacted on one side only,
# so the units stack tighter and the switch gates face the track channel.
load leed_array_devices
set unit_cell [device_cell leed_array_devices sky130_fd_pr__pfet_01v8 w 1.4 l 7 topc 1 botc 0]
set cascode_cell [device_cell leed_array_devices sky130_fd_pr__pfet_01v8_lvt w 2 l 1 topc 1 botc 0]
set switch_cell [device_cell leed_array_devices sky130_fd_pr__pfet_01v8 w 1 l 0.15 topc 0 botc 1]

# POSITION PIECES
proc frame {} {
    global pitch rail vbp_row vcasp_row vbp_column vcasp_column diode_line track_shield
    rect nwell 0 0 $pitch $pitch
    rect metal1 0 0 $rail $pitch
    rect metal1 0 0 $pitch $rail

    # ntap under the left rail
    rect nsubdiff 0.25 1.4 0.75 [expr {$pitch - 1.4}]
    rect locali 0.33 1.5 0.67 [expr {$pitch - 1.5}]
    rect nsubdiffcont 0.415 1.6 0.585 [expr {$pitch - 1.6}]
    rect viali 0.415 1.6 0.585 [expr {$pitch - 1.6}]

    # met2 shield on the bottom rail
    # Without it the lowest switch tracks lie 2.3 um above the VCASP row of the position below, and a
    # full-scale step kicked VCASP by 54 mV through their fringe field.
    rect metal2 0 0.2 $pitch 1.0
    foreach x {2.0 6.0 10.0 14.0 18.0 22.0} { square via1 $x 0.6 0.13 }

    # diode drain row and its shield
    # Without the shield the TB lines of column 4, on the highest track and running left under
    # three positions, coupled 1.8 fF each into the diode row against 0.2 fF for their T lines.
    # Each switching kicked VBP, and the model's cells run read that column 4.5 % low.
    rect metal2 0 [lindex $diode_line 0] $pitch [lindex $diode_line 1]
    rect metal2 0 [lindex $track_shield 0] $pitch [lindex $track_shield 1]
    square via1 [expr {$rail / 2}] [expr {([lindex $track_shield 0] + [lindex $track_shield 1]) / 2}] 0.13

    # gate grid
    rect metal2 0 [lindex $vbp_row 0] $pitch [lindex $vbp_row 1]
    rect metal2 0 [lindex $vcasp_row 0] $pitch [lindex $vcasp_row 1]
    rect metal3 [expr {$vbp_column - 0.2}] 0 [expr {$vbp_column + 0.2}] $pitch
    rect metal3 [expr {$vcasp_column - 0.2}] 0 [expr {$vcasp_column + 0.2}] $pitch
    set y [expr {([lindex $vbp_row 0] + [lindex $vbp_row 1]) / 2}]
    square via2 $vbp_column $y 0.14
    set y [expr {([lindex $vcasp_row 0] + [lindex $vcasp_row 1]) / 2}]
    square via2 $vcasp_column $y 0.14
}

# One unit device. role s: drain to the source bar. diode: drawn as s, with the drain strap on the
# diode row instead, because the bar stops above it. dummy: tied to VDDA, drain on the bar, which
# is then VDDA too. idle: tied to VDDA, bar untouched. The offsets follow the generator's 1.4/7
# device (diffusion contacts at 3.53 to 3.76 um from its centre, gate contact 0.725 to 0.955 um above).
proc unit {y role} {
    global unit_cell unit_x rail bar_x diode_line
    place $unit_cell $unit_x $y
    rect metal1 [expr {$rail - 0.1}] [expr {$y - 0.5}] [expr {$unit_x - 3.65}] [expr {$y + 0.2}]
    if {$role eq "s" || $role eq "diode"} {
        rect metal1 [expr {$unit_x + 3.65}] [expr {$y - 0.5}] [expr {$bar_x + 0.4}] [expr {$y + 0.2}]
        rect metal1 [expr {$unit_x - 0.3}] [expr {$y + 0.6}] [expr {$unit_x + 0.3}] [expr {$y + 1.1}]
        square via1 $unit_x [expr {$y + 0.84}] 0.13
        if {$role eq "diode"} {
            square via1 [expr {$bar_x + 0.2}] [expr {([lindex $diode_line 0] + [lindex $diode_line 1]) / 2}] 0.13
        }
    } else {
        # gate to the rail over the source, drain onto the gate
        rect metal1 [expr {$rail - 0.1}] [expr {$y + 0.725}] [expr {$unit_x - 3.4}] [expr {$y + 0.955}]
        rect metal1 [expr {$unit_x + 3.4}] [expr {$y + 0.3}] [expr {$unit_x + 3.76}] [expr {$y + 0.955}]
        if {$role eq "dummy"} {
            rect metal1 [expr {$unit_x + 3.65}] [expr {$y - 0.5}] [expr {$bar_x + 0.4}] [expr {$y + 0.2}]
        }
    }
}

proc vbp_riser {bottom} {
    global unit_x vbp_row
    rect metal2 [expr {$unit_x - 0.2}] [expr {$bottom + 0.6}] [expr {$unit_x + 0.2}] [lindex $vbp_row 1]
}

# Cascode and switch pair. mode: leg (switches to the taps), dummy (all on VDDA) or diode (drain to VBP, no switches).
proc leg {dx mode} {
    global cascode_cell switch_cell casc_x casc_y switch_y vcasp_row vbp_row sump_tap sumn_pad
    set cx [expr {$casc_x + $dx}]
    place $cascode_cell $cx $casc_y
    if {$mode eq "dummy"} {
        rect metal1 [expr {$cx - 0.76}] [expr {$casc_y + 0.6}] [expr {$cx - 0.3}] [expr {$casc_y + 1.255}]
        rect metal1 [expr {$cx + 0.3}] [expr {$casc_y + 0.6}] [expr {$cx + 0.76}] [expr {$casc_y + 1.255}]
    } else {
        rect metal1 [expr {$cx - 0.2}] [expr {$casc_y + 1.0}] [expr {$cx + 0.2}] [lindex $vcasp_row 1]
        square via1 $cx [expr {([lindex $vcasp_row 0] + [lindex $vcasp_row 1]) / 2}] 0.13
    }
    if {$mode eq "diode"} {
        rect metal1 [expr {$cx + 0.65}] [expr {$casc_y + 0.5}] [expr {$cx + 0.95}] [lindex $vbp_row 1]
        rect metal1 [expr {$cx + 0.53}] [expr {$casc_y + 0.5}] [expr {$cx + 0.95}] [expr {$casc_y + 0.82}]
        square via1 [expr {$cx + 0.8}] [expr {([lindex $vbp_row 0] + [lindex $vbp_row 1]) / 2}] 0.13
        return
    }

    # cascode drain (net d) to both switch sources
    set xp [expr {$cx + 1.9}]
    set xn [expr {$cx + 3.5}]
    place $switch_cell $xp $switch_y
    place $switch_cell $xn $switch_y
    rect metal1 [expr {$cx + 0.53}] [expr {$switch_y + 0.9}] [expr {$xn - 0.105}] [expr {$switch_y + 1.2}]
    rect metal1 [expr {$cx + 0.53}] [expr {$switch_y + 0.9}] [expr {$cx + 0.76}] [expr {$casc_y - 1.0}]
    rect metal1 [expr {$xp + 0.105}] [expr {$switch_y + 0.6}] [expr {$xp + 0.335}] [expr {$switch_y + 1.2}]
    rect metal1 [expr {$xn - 0.335}] [expr {$switch_y + 0.6}] [expr {$xn - 0.105}] [expr {$switch_y + 1.2}]
    if {$mode eq "dummy"} {
        foreach x [list $xp $xn] {
            rect metal1 [expr {$x - 0.335}] [expr {$switch_y - 0.755}] [expr {$x + 0.335}] [expr {$switch_y - 0.25}]
        }
        return
    }

    # drains to the tap pads
    set px [expr {[lindex $sump_tap 0] + $dx}]
    set py [lindex $sump_tap 1]
    square metal1 $px $py 0.3
    rect metal1 [expr {$px + 0.3}] [expr {$py - 0.15}] [expr {$xp - 0.105}] [expr {$py + 0.15}]
    set nx [expr {[lindex $sumn_pad 0] + $dx}]
    set ny [lindex $sumn_pad 1]
    square metal1 $nx $ny 0.3
    rect metal1 [expr {$xn + 0.105}] [expr {$switch_y + 0.35}] [expr {$nx + 0.3}] [expr {$ny - 0.1}]
    via 1 $px $py
    via 1 $nx $ny
}

proc taps {} {
    global sump_tap sumn_pad sumn_tap tree_width
    via 2 {*}$sump_tap
    via 3 {*}$sump_tap
    via 2 {*}$sumn_pad
    set x [lindex $sumn_tap 0]
    rect metal3 [expr {$x - $tree_width / 2}] [lindex $sumn_pad 1] [expr {$x + $tree_width / 2}] [lindex $sumn_tap 1]
    via 3 {*}$sumn_tap
}

proc source_bar {bottom top} {
    global bar_x
    rect metal1 $bar_x $bottom [expr {$bar_x + 0.4}] $top
}

proc cascode_source {} {
    global bar_x casc_x casc_y
    rect metal1 $bar_x [expr {$casc_y - 0.8}] [expr {$casc_x - 0.53}] [expr {$casc_y - 0.4}]
}

# POSITION CELLS
set bottom [lindex $unit_rows 0]
set top [lindex $unit_rows end]

# A position of four units, the fifth unit and one leg. role: the four units' role. fifth: the
# fifth unit's role. mode: the leg's mode.
proc single_leg {cell role fifth mode} {
    global unit_rows bottom top fifth_row
    load $cell
    frame
    foreach y $unit_rows { unit $y $role }
    unit $fifth_row $fifth
    if {$role eq "s"} { vbp_riser $fifth_row }
    source_bar [expr {$bottom - 0.5}] [expr {$top + 0.2}]
    cascode_source
    leg 0 $mode
}

single_leg leed_unary s idle leg
taps
single_leg leed_unary_diode s diode leg
taps
single_leg leed_dummy dummy idle dummy

# Ring corner: a diode cascode fed from the diode row through the source bar, units idle
load leed_corner
frame
foreach y $unit_rows { unit $y idle }
unit $fifth_row idle
set y [expr {([lindex $diode_line 0] + [lindex $diode_line 1]) / 2}]
source_bar [expr {$y - 0.3}] [expr {$top + 0.2}]
square via1 [expr {$bar_x + 0.2}] $y 0.13
cascode_source
leg 0 diode

# Binary slot: the two lower units feed the 2-LSB leg, the third the 1-LSB leg, the top one is a dummy.
load leed_binary
frame
lassign $unit_rows ya yb yc yd
unit $ya s
unit $yb s
unit $yc s
unit $yd idle
unit $fifth_row idle
vbp_riser $fifth_row
source_bar [expr {$ya - 0.5}] [expr {$yb + 0.2}]
source_bar [expr {$casc_y - 0.9}] [expr {$yc + 0.2}]
cascode_source
leg 0 leg
leg $leg_step leg
taps
# 2-LSB source over met2 to the second cascode
set link_y [expr {$casc_y + 0.35}]
via 1 [expr {$bar_x + 0.2}] [expr {$yb - 0.1}]
rect metal2 [expr {$bar_x - 0.1}] [expr {$yb - 0.1}] [expr {$bar_x + 0.5}] [expr {$link_y + 0.15}]
set sx [expr {$casc_x + $leg_step - 0.645}]
rect metal2 [expr {$bar_x - 0.1}] [expr {$link_y - 0.15}] [expr {$sx + 0.3}] [expr {$link_y + 0.15}]
via 1 $sx $link_y
# both legs onto the one pair of taps
rect metal2 [lindex $sump_tap 0] [expr {[lindex $sump_tap 1] - 0.15}] [expr {[lindex $sump_tap 0] + $leg_step}] [expr {[lindex $sump_tap 1] + 0.15}]
rect metal2 [lindex $sumn_pad 0] [expr {[lindex $sumn_pad 1] - 0.15}] [expr {[lindex $sumn_pad 0] + $leg_step}] [expr {[lindex $sumn_pad 1] + 0.15}]

# TOP CELL
proc read_table {path} {
    set lines {}
    set handle [open $path]
    foreach line [split [read $handle] "\n"] {
        set text [string trim [lindex [split $line "#"] 0]]
        if {$text ne ""} { lappend lines $text }
    }
    close $handle
    return $lines
}
set rows [read_table design/tour.txt]
if {[llength $rows] != 8} { error "design/tour.txt: expected 8 rows, found [llength $rows]" }
set diodes {}
foreach entry [read_table design/diode.txt] {
    lassign $entry row column
    lappend diodes "$row,$column"
}
if {[llength [lsort -unique $diodes]] != 16} { error "design/diode.txt: expected 16 different positions" }

load leed_array
for {set row 0} {$row < $size} {incr row} {
    for {set column 0} {$column < $size} {incr column} {
        set x [expr {$column * $pitch}]
        set y [expr {($size - 1 - $row) * $pitch}]
        set corner [expr {($row == 0 || $row == $size - 1) && ($column == 0 || $column == $size - 1)}]
        set ring [expr {$row == 0 || $row == $size - 1 || $column == 0 || $column == $size - 1}]
        if {$corner} {
            place leed_corner $x $y
        } elseif {$ring} {
            place leed_dummy $x $y
        } elseif {[lindex $rows [expr {$row - 1}] [expr {$column - 1}]] == 64} {
            if {[lsearch $diodes "$row,$column"] >= 0} { error "design/diode.txt: the binary slot holds no diode unit" }
            place leed_binary $x $y
        } elseif {[lsearch $diodes "$row,$column"] >= 0} {
            place leed_unary_diode $x $y
        } else {
            place leed_unary $x $y
        }
    }
}

# VDDA rails closing the grid on the right and top
rect metal1 $edge 0 [expr {$edge + $rail}] [expr {$edge + $rail}]
rect metal1 0 $edge [expr {$edge + $rail}] [expr {$edge + $rail}]

# DIODE ROWS
# The rows run through every position of the grid and meet on met3 in both ring columns, which
# carry them to the cascodes in the corners.
set y [expr {([lindex $diode_line 0] + [lindex $diode_line 1]) / 2}]
foreach column [list 0 [expr {$size - 1}]] {
    set x [expr {$column * $pitch + $diode_column}]
    rect metal3 [expr {$x - 0.2}] $y [expr {$x + 0.2}] [expr {($size - 1) * $pitch + $y}]
    for {set row 0} {$row < $size} {incr row} { via 2 $x [expr {$row * $pitch + $y}] }
}

# SWITCH LINES
# Columns 1 to 4 leave to the left edge, 5 to 8 to the right, so a track serves one of each.
set pins {}
set left [expr {-$pin_reach}]
set right [expr {$edge + $pin_reach}]
proc switch_line {name gate_x base_y track side} {
    global track_base track_pitch track_width switch_y left right pins
    set y [expr {$base_y + $track_base + $track * $track_pitch}]
    set half [expr {$track_width / 2}]
    rect metal1 [expr {$gate_x - 0.16}] [expr {$y - 0.16}] [expr {$gate_x + 0.16}] [expr {$base_y + $switch_y - 0.6}]
    square via1 $gate_x $y 0.13
    if {$side eq "left"} {
        rect metal2 $left [expr {$y - $half}] [expr {$gate_x + 0.16}] [expr {$y + $half}]
        lappend pins [list $name $left [expr {$y - $half}] [expr {$left + 0.5}] [expr {$y + $half}]]
    } else {
        rect metal2 [expr {$gate_x - 0.16}] [expr {$y - $half}] $right [expr {$y + $half}]
        lappend pins [list $name [expr {$right - 0.5}] [expr {$y - $half}] $right [expr {$y + $half}]]
    }
}
for {set row 1} {$row <= 8} {incr row} {
    for {set column 1} {$column <= 8} {incr column} {
        set number [lindex $rows [expr {$row - 1}] [expr {$column - 1}]]
        set x [expr {$column * $pitch}]
        set y [expr {($size - 1 - $row) * $pitch}]
        set side [expr {$column <= 4 ? "left" : "right"}]
        set track [expr {2 * (($column - 1) % 4)}]
        set xp [expr {$x + $casc_x + 1.9}]
        set xn [expr {$x + $casc_x + 3.5}]
        if {$number == 64} {
            switch_line B0 $xn $y $track $side
            switch_line BB0 $xp $y [expr {$track + 1}] $side
            switch_line B1 [expr {$xn + $leg_step}] $y [expr {$track + 2}] $side
            switch_line BB1 [expr {$xp + $leg_step}] $y [expr {$track + 3}] $side
        } else {
            switch_line T$number $xn $y $track $side
            switch_line TB$number $xp $y [expr {$track + 1}] $side
        }
    }
}

# SUMMING NODE H-TREES
# Leaves at the same tap of every tour position, halved in x and y by turns, so every tap sits
# the same wire length from the root. The root runs to the right edge on met4.
proc htree {name x0 y0} {
    global pitch tree_width right pins
    set half [expr {$tree_width / 2}]
    set xs {}
    set ys {}
    for {set n 1} {$n <= 8} {incr n} {
        lappend xs [expr {$x0 + $n * $pitch}]
        lappend ys [expr {$y0 + $n * $pitch}]
    }
    set horizontal 1
    while {[llength $xs] > 1 || [llength $ys] > 1} {
        if {$horizontal} {
            set next {}
            foreach {a b} $xs {
                foreach y $ys { rect metal4 $a [expr {$y - $half}] $b [expr {$y + $half}] }
                lappend next [expr {($a + $b) / 2}]
            }
            set xs $next
        } else {
            set next {}
            foreach {a b} $ys {
                set middle [expr {($a + $b) / 2}]
                foreach x $xs {
                    rect metal3 [expr {$x - $half}] $a [expr {$x + $half}] $b
                    foreach y [list $a $middle $b] { via 3 $x $y }
                }
                lappend next $middle
            }
            set ys $next
        }
        set horizontal [expr {!$horizontal}]
    }
    set x [lindex $xs 0]
    set y [lindex $ys 0]
    rect metal4 $x [expr {$y - $half}] $right [expr {$y + $half}]
    lappend pins [list $name [expr {$right - 0.5}] [expr {$y - $half}] $right [expr {$y + $half}] metal4]
}
htree SUMP {*}$sump_tap
htree SUMN {*}$sumn_tap

# GATE STRAPS
# VBP and VCASP columns are tied by met4 straps above and below the array, so the grid is fed
# from both ends with the pins at the middle of the top straps.
foreach {name column offset} [list VBP $vbp_column 0 VCASP $vcasp_column 1] {
    set first $vbp_column
    set last [expr {($size - 1) * $pitch + $vcasp_column}]
    set top_y [expr {$edge + $rail + $strap_gap + $offset * $strap_step}]
    set bottom_y [expr {-$strap_gap - $offset * $strap_step}]
    foreach y [list $top_y $bottom_y] {
        rect metal4 [expr {$first - 0.4}] [expr {$y - 0.4}] [expr {$last + 0.4}] [expr {$y + 0.4}]
    }
    for {set n 0} {$n < $size} {incr n} {
        set x [expr {$n * $pitch + $column}]
        rect metal3 [expr {$x - 0.2}] $bottom_y [expr {$x + 0.2}] $top_y
        via 3 $x $top_y
        via 3 $x $bottom_y
    }
    set middle [expr {$edge / 2}]
    lappend pins [list $name [expr {$middle - 0.4}] [expr {$top_y - 0.4}] [expr {$middle + 0.4}] [expr {$top_y + 0.4}] metal4]
}

# VSS RING
# ptap ring around the nwell, so the substrate has its own labelled net
set low [expr {-$ring_gap - 1.0}]
set high [expr {$edge + $rail + $ring_gap + 1.0}]
foreach {x1 y1 x2 y2} [list $low $low $high [expr {$low + 1.0}] \
                           $low [expr {$high - 1.0}] $high $high \
                           $low $low [expr {$low + 1.0}] $high \
                           [expr {$high - 1.0}] $low $high $high] {
    rect metal1 $x1 $y1 $x2 $y2
    rect psubdiff [expr {$x1 + 0.25}] [expr {$y1 + 0.25}] [expr {$x2 - 0.25}] [expr {$y2 - 0.25}]
    rect locali [expr {$x1 + 0.33}] [expr {$y1 + 0.33}] [expr {$x2 - 0.33}] [expr {$y2 - 0.33}]
    rect psubdiffcont [expr {$x1 + 0.415}] [expr {$y1 + 0.415}] [expr {$x2 - 0.415}] [expr {$y2 - 0.415}]
    rect viali [expr {$x1 + 0.415}] [expr {$y1 + 0.415}] [expr {$x2 - 0.415}] [expr {$y2 - 0.415}]
}

# PORTS
# Labelled in the schematic's order.
set order [list VDDA VSS VBP VCASP SUMP SUMN]
for {set k 1} {$k <= 63} {incr k} { lappend order T$k }
for {set k 1} {$k <= 63} {incr k} { lappend order TB$k }
lappend order B0 B1 BB0 BB1
lappend pins [list VDDA $edge 0 [expr {$edge + $rail}] $rail metal1]
lappend pins [list VSS $low $low $high [expr {$low + 1.0}] metal1]
foreach entry $pins {
    set where([lindex $entry 0]) $entry
}
set index 1
foreach name $order {
    if {![info exists where($name)]} { error "no pin drawn for $name" }
    lassign $where($name) name x1 y1 x2 y2 layer
    if {$layer eq ""} { set layer metal2 }
    pin $name $layer $x1 $y1 $x2 $y2 $index
    incr index
}

# OUTPUT
file mkdir build/layout
select top cell
gds write build/layout/leed_array.gds
quit -noprompt
