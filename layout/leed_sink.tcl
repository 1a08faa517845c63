# GRID
set column_pitch 8.9    ;# one L=8 unit and the 0.27 um diffusion space
set columns 11
set rows 12

# Rows come in pairs that share one gate strip: the lower row has its gate on top and its channel
# below, the upper row is its mirror image. Pairs share the VSS rails between them.
set gate_gap 1.2        ;# origin of the upper row above the lower one, 0.21 um of poly space
set pair_pitch 5.45

# Thue-Morse order of the rows: a 0 row starts and ends with a SUMP unit, a 1 row with a SUMN
# unit. Both sets hold three upper rows and the same pair indices, so the SUMP and SUMN units
# share one centroid in y.
set row_order {0 1 1 0 1 0 0 1 1 0 0 1}
set short_rows {0 5 11} ;# seven units, the others nine

# ROW FLOORPLAN (um from a lower row's origin, mirrored for an upper row)
set contact_x 4.145     ;# diffusion contacts of the 0.42/8 unit
set contact_end -0.365
set gate_line {0.215 0.445}
set ap_y -1.0           ;# met2 drain lines of the two sides
set an_y -1.5
set rail {-2.45 -1.8}   ;# VSS met1 rail on its ptap

# CASCODES (um)
set centre_x [expr {5 * $column_pitch}]
set cascode_offset 4.3  ;# SUMP cascode left of the centre, SUMN cascode its mirror
set riser_offset 3.0    ;# their source, drain and pin columns
set cascode_width 2.5
set cascode_fingers 8
set finger_pitch 0.79
set cascode_y 33.07     ;# source strap 0.2 um above the top rail
set top_y 35.6

# HELPERS
source layout/shapes.tcl

# Magic draws a via as its cut with the minimum enclosure, 0.26 um for via1 and 0.28 um for via2.
proc via1 {x y} {
    square metal1 $x $y 0.16
    square metal2 $x $y 0.16
    square via1 $x $y 0.13
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.16}] [expr {$x + 0.2}] [expr {$y + 0.16}]
    square metal3 $x $y 0.2
    square via2 $x $y 0.14
}

# DEVICES
load leed_sink_devices
set unit_cell(1) [device_cell leed_sink_devices sky130_fd_pr__nfet_01v8 w 0.42 l 8 nf 1 topc 1 botc 0]
set unit_cell(-1) [device_cell leed_sink_devices sky130_fd_pr__nfet_01v8 w 0.42 l 8 nf 1 topc 0 botc 1]
set cascode_cell [device_cell leed_sink_devices sky130_fd_pr__nfet_01v8 w $cascode_width l 0.5 nf $cascode_fingers topc 1 botc 0]

# UNITS
load leed_sink

# A rectangle between two heights measured from a row's origin, upward or mirrored.
proc band {layer x1 x2 y flip a b} {
    set ya [expr {$y + $flip * $a}]
    set yb [expr {$y + $flip * $b}]
    rect $layer $x1 [expr {min($ya, $yb)}] $x2 [expr {max($ya, $yb)}]
}

proc unit {x y flip role} {
    global unit_cell contact_x contact_end ap_y an_y rail
    place $unit_cell($flip) $x $y
    set sx [expr {$x - $contact_x}]
    set dx [expr {$x + $contact_x}]
    band metal1 [expr {$sx - 0.115}] [expr {$sx + 0.115}] $y $flip [lindex $rail 1] [expr {$contact_end + 0.1}]
    if {$role eq "dummy"} {
        # gate and drain onto the source, so every terminal is VSS
        band metal1 [expr {$sx - 0.115}] [expr {$dx + 0.115}] $y $flip $contact_end 0.445
        return
    }
    set line [expr {$role eq "a" ? $ap_y : $an_y}]
    band metal1 [expr {$dx - 0.115}] [expr {$dx + 0.115}] $y $flip $line [expr {$contact_end + 0.1}]
    via1 $dx [expr {$y + $flip * $line}]
}

proc ptap_rail {y1 y2} {
    global column_pitch columns
    set x1 [expr {-$column_pitch / 2 - 0.75}]
    set x2 [expr {($columns - 0.5) * $column_pitch + 0.75}]
    rect metal1 $x1 $y1 $x2 $y2
    rect psubdiff [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    rect locali [expr {$x1 + 0.155}] [expr {$y1 + 0.155}] [expr {$x2 - 0.155}] [expr {$y2 - 0.155}]
    rect psubdiffcont [expr {$x1 + 0.24}] [expr {$y1 + 0.24}] [expr {$x2 - 0.24}] [expr {$y2 - 0.24}]
    rect viali [expr {$x1 + 0.24}] [expr {$y1 + 0.24}] [expr {$x2 - 0.24}] [expr {$y2 - 0.24}]
}

proc row_y {row} {
    global pair_pitch gate_gap
    return [expr {($row / 2) * $pair_pitch + ($row % 2) * $gate_gap}]
}

for {set row 0} {$row < $rows} {incr row} {
    set y [row_y $row]
    set flip [expr {$row % 2 ? -1 : 1}]
    set first($row) [expr {[lsearch $short_rows $row] >= 0 ? 2 : 1}]
    set last($row) [expr {$columns - 1 - $first($row)}]
    for {set column 0} {$column < $columns} {incr column} {
        set x [expr {$column * $column_pitch}]
        if {$column < $first($row) || $column > $last($row)} {
            unit $x $y $flip dummy
        } elseif {(($column - $first($row)) % 2 == 0) == ([lindex $row_order $row] == 0)} {
            unit $x $y $flip a
        } else {
            unit $x $y $flip b
        }
    }

    # gate line and drain lines
    set left [expr {$first($row) * $column_pitch}]
    set right [expr {$last($row) * $column_pitch}]
    band metal1 [expr {$left - 3.98}] [expr {$right + 3.98}] $y $flip {*}$gate_line
    foreach line [list $ap_y $an_y] {
        band metal2 [expr {$left - 4.4}] [expr {$right + 4.4}] $y $flip [expr {$line - 0.16}] [expr {$line + 0.16}]
    }
    if {$flip == 1} {
        ptap_rail [expr {$y + [lindex $rail 0]}] [expr {$y + [lindex $rail 1]}]
    }
}
set top_row [row_y [expr {$rows - 1}]]
ptap_rail [expr {$top_row - [lindex $rail 1]}] [expr {$top_row - [lindex $rail 0]}]

# Gate strips: the two gate lines of a pair joined where both rows hold units. A dummy gate
# beside a shorter row is VSS, so the joint stops short of it.
set strip_y {}
for {set row 0} {$row < $rows} {incr row 2} {
    set y [row_y $row]
    set from [expr {max($first($row), $first([expr {$row + 1}]))}]
    set to [expr {min($last($row), $last([expr {$row + 1}]))}]
    set top [expr {$y + $gate_gap - [lindex $gate_line 1]}]
    rect metal1 [expr {$from * $column_pitch - 3.98}] [expr {$y + [lindex $gate_line 1]}] [expr {$to * $column_pitch + 3.98}] $top
    lappend strip_y [expr {$y + $gate_gap / 2}]
}

# VSS spines joining the rails at both ends
set spine_bottom [lindex $rail 0]
set spine_top [expr {$top_row - [lindex $rail 0]}]
set spine_left [expr {-$column_pitch / 2 - 0.75}]
set spine_right [expr {($columns - 0.5) * $column_pitch + 0.75}]
rect metal1 $spine_left $spine_bottom [expr {$spine_left + 0.7}] $spine_top
rect metal1 [expr {$spine_right - 0.7}] $spine_bottom $spine_right $spine_top

# VBN column on met3 down the centre, onto every gate strip
foreach y $strip_y {
    via1 $centre_x $y
    via2 $centre_x $y
}
rect metal3 [expr {$centre_x - 0.2}] $spine_bottom [expr {$centre_x + 0.2}] [lindex $strip_y end]

# CASCODES
# Both cascodes are the same eight-finger cell, mirrored about the centre with their wiring, so
# SUMP and SUMN see the same metal. Sources on the even diffusions, drains on the odd ones.
set bottom [expr {$cascode_y - $cascode_width / 2 - 0.155}]
set gate_strip [list [expr {$bottom + $cascode_width + 0.16}] [expr {$bottom + $cascode_width + 0.39}]]
set strap [list [expr {$bottom - 0.565}] [expr {$bottom - 0.225}]]
set drain_via_y [expr {$bottom + $cascode_width - 0.445}]
set drain_strap_y [expr {$bottom + $cascode_width + 0.915}]
set source_y [expr {([lindex $strap 0] + [lindex $strap 1]) / 2}]
set half [expr {$cascode_fingers / 2}]
foreach {sign line} {-1 ap_y 1 an_y} {
    set cx [expr {$centre_x + $sign * $cascode_offset}]
    set rx [expr {$centre_x + $sign * $riser_offset}]
    place $cascode_cell $cx $cascode_y
    set reach [expr {$half * $finger_pitch + 0.115}]
    rect metal1 [expr {$cx - $reach}] [lindex $strap 0] [expr {$cx + $reach}] [lindex $strap 1]
    for {set k [expr {-$half}]} {$k <= $half} {incr k 2} {
        set x [expr {$cx + $k * $finger_pitch}]
        rect metal1 [expr {$x - 0.115}] [lindex $strap 1] [expr {$x + 0.115}] [expr {$bottom + 0.055}]
    }
    for {set k [expr {1 - $half}]} {$k < $half} {incr k 2} {
        set x [expr {$cx + $k * $finger_pitch}]
        via1 $x $drain_via_y
        rect metal2 [expr {$x - 0.16}] $drain_via_y [expr {$x + 0.16}] [expr {$drain_strap_y + 0.16}]
    }
    set reach [expr {($half - 1) * $finger_pitch + 0.16}]
    rect metal2 [expr {$cx - $reach}] [expr {$drain_strap_y - 0.16}] [expr {$cx + $reach}] [expr {$drain_strap_y + 0.16}]
    via2 $rx $drain_strap_y
    rect metal3 [expr {$rx - 0.2}] $drain_strap_y [expr {$rx + 0.2}] $top_y

    # source down to the drain line of every row
    via1 $rx $source_y
    via2 $rx $source_y
    set offset [set $line]
    for {set row 0} {$row < $rows} {incr row} {
        set flip [expr {$row % 2 ? -1 : 1}]
        via2 $rx [expr {[row_y $row] + $flip * $offset}]
    }
    rect metal3 [expr {$rx - 0.2}] $offset [expr {$rx + 0.2}] $source_y
}

# VBNC from the joined gate strips to the top edge
set left [expr {$centre_x - $cascode_offset - ($half - 0.5) * $finger_pitch}]
set right [expr {$centre_x + $cascode_offset + ($half - 0.5) * $finger_pitch}]
rect metal1 $left [lindex $gate_strip 0] $right [lindex $gate_strip 1]
set vbnc_y [expr {([lindex $gate_strip 0] + [lindex $gate_strip 1]) / 2}]
via1 $centre_x $vbnc_y
via2 $centre_x $vbnc_y
rect metal3 [expr {$centre_x - 0.2}] $vbnc_y [expr {$centre_x + 0.2}] $top_y

# PORTS
# Labelled in the schematic's order.
set xa [expr {$centre_x - $riser_offset}]
set xb [expr {$centre_x + $riser_offset}]
pin SUMP metal3 [expr {$xa - 0.2}] [expr {$top_y - 0.4}] [expr {$xa + 0.2}] $top_y 1
pin SUMN metal3 [expr {$xb - 0.2}] [expr {$top_y - 0.4}] [expr {$xb + 0.2}] $top_y 2
pin VBN metal3 [expr {$centre_x - 0.2}] $spine_bottom [expr {$centre_x + 0.2}] [expr {$spine_bottom + 0.4}] 3
pin VBNC metal3 [expr {$centre_x - 0.2}] [expr {$top_y - 0.4}] [expr {$centre_x + 0.2}] $top_y 4
pin VSS metal1 $spine_left $spine_bottom [expr {$spine_left + 0.7}] [expr {$spine_bottom + 0.7}] 5

# OUTPUT
file mkdir build/layout
select top cell
gds write build/layout/leed_sink.gds
quit -noprompt
