# ROW OF SEGMENTS (um, from the row's centre)
# Order D P N N P N P P N D: P at 1 4 6 7 and N at 2 3 5 8, so the N set is the P set turned
# half a turn about the centre. The P side's wiring in the top channel is drawn, then drawn
# again turned half a turn for the N side, so both sides see the same metal.
set segments 10
set pitch 1.89          ;# the generator's spacing for nx 10
set head {10.185 12.29} ;# met1 head of a segment, above the body
set head_half 0.655
set via_y 11.24         ;# centre of the head
set link_met1 {12.45 12.75}

# RING AND CAPACITORS
set ring_inner {10.3 13.0}
set ring_width 0.7
set cap_y 21.4          ;# plate bottom 14.0
set plate_half 7.4
set top_plate_half 7.005

# HELPERS
source layout/shapes.tcl

proc segment_x {index} {
    global pitch segments
    return [expr {($index - ($segments - 1) / 2.0) * $pitch}]
}

# A rectangle drawn as given for the P side (turn 1) or turned half a turn (turn -1).
proc turned {turn layer x1 y1 x2 y2} {
    rect $layer [expr {min($turn * $x1, $turn * $x2)}] [expr {min($turn * $y1, $turn * $y2)}] \
        [expr {max($turn * $x1, $turn * $x2)}] [expr {max($turn * $y1, $turn * $y2)}]
}

proc turned_square {turn layer x y half} {
    turned $turn $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via_stack {turn x y top} {
    turned_square $turn metal1 $x $y 0.16
    turned_square $turn via1 $x $y 0.13
    turned_square $turn metal2 $x $y 0.2
    if {$top eq "metal2"} return
    turned_square $turn via2 $x $y 0.14
    turned_square $turn metal3 $x $y 0.2
    if {$top eq "metal3"} return
    turned $turn metal3 [expr {$x - 0.2}] [expr {$y - 0.35}] [expr {$x + 0.2}] [expr {$y + 0.35}]
    turned_square $turn via3 $x $y 0.16
    turned_square $turn metal4 $x $y 0.2
}

proc ptap {x1 y1 x2 y2} {
    rect metal1 $x1 $y1 $x2 $y2
    rect psubdiff [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    rect locali [expr {$x1 + 0.155}] [expr {$y1 + 0.155}] [expr {$x2 - 0.155}] [expr {$y2 - 0.155}]
    rect psubdiffcont [expr {$x1 + 0.24}] [expr {$y1 + 0.24}] [expr {$x2 - 0.24}] [expr {$y2 - 0.24}]
    rect viali [expr {$x1 + 0.24}] [expr {$y1 + 0.24}] [expr {$x2 - 0.24}] [expr {$y2 - 0.24}]
}

# DEVICES
load leed_feedback_devices
set row_cell [device_cell leed_feedback_devices sky130_fd_pr__res_high_po_1p41 w 1.41 l 20.48 nx $segments]
set cap_cell [device_cell leed_feedback_devices sky130_fd_pr__cap_mim_m3_1 w 14.4 l 14.4]

# PLACEMENT
load leed_feedback
place $row_cell 0 0
box [um 0] [um $cap_y] [um 0] [um $cap_y]
getcell $cap_cell child 0 0
box [um 0] [um [expr {-$cap_y}]] [um 0] [um [expr {-$cap_y}]]
getcell $cap_cell 180 child 0 0

# CHANNEL WIRING, ONCE A SIDE
lassign $head head_low head_high
lassign $ring_inner inner_x inner_y
foreach turn {1 -1} {
    # P link 4-6 over the heads
    set x4 [segment_x 4]
    set x6 [segment_x 6]
    via_stack $turn $x4 $via_y metal2
    via_stack $turn $x6 $via_y metal2
    turned $turn metal2 $x4 [expr {$via_y - 0.16}] $x6 [expr {$via_y + 0.16}]

    # N link 5-8 above the heads
    set x5 [segment_x 5]
    set x8 [segment_x 8]
    foreach x [list $x5 $x8] {
        turned $turn metal1 [expr {$x - $head_half}] $head_low [expr {$x + $head_half}] [lindex $link_met1 1]
    }
    turned $turn metal1 [expr {$x5 - $head_half}] [lindex $link_met1 0] [expr {$x8 + $head_half}] [lindex $link_met1 1]

    # N link 2-3 between the heads
    turned $turn metal1 [segment_x 2] $head_low [segment_x 3] $head_high

    # SUMP up to the top plate
    set x1 [segment_x 1]
    set plate_foot [expr {$cap_y - $top_plate_half}]
    via_stack $turn $x1 $via_y metal4
    turned $turn metal4 [expr {$x1 - 0.2}] $via_y [expr {$x1 + 0.2}] [expr {$plate_foot + 0.4}]

    # OUTN up into the bottom plate
    set x7 [segment_x 7]
    via_stack $turn $x7 $via_y metal3
    turned $turn metal3 [expr {$x7 - 0.2}] $via_y [expr {$x7 + 0.2}] [expr {$cap_y - $plate_half + 0.4}]

    # dummy heads to the ring
    turned $turn metal1 [expr {-$inner_x - 0.1}] [expr {$head_low + 0.2}] [segment_x 0] [expr {$head_high - 0.2}]
    turned $turn metal1 [segment_x 9] [expr {$head_low + 0.2}] [expr {$inner_x + 0.1}] [expr {$head_high - 0.2}]
}

# VSS RING
set outer_x [expr {$inner_x + $ring_width}]
set outer_y [expr {$inner_y + $ring_width}]
ptap [expr {-$outer_x}] $inner_y $outer_x $outer_y
ptap [expr {-$outer_x}] [expr {-$outer_y}] $outer_x [expr {-$inner_y}]
ptap [expr {-$outer_x}] [expr {-$outer_y}] [expr {-$inner_x}] $outer_y
ptap $inner_x [expr {-$outer_y}] $outer_x $outer_y

# PORTS
# Labelled in the schematic's order. Each side's pair leaves by its own capacitor's far edge.
set edge [expr {$cap_y + $plate_half}]
set x1 [segment_x 1]
set x7 [segment_x 7]
pin SUMP metal4 [expr {$x1 - 0.2}] [expr {$edge - 0.8}] [expr {$x1 + 0.2}] $edge 1
pin SUMN metal4 [expr {-$x1 - 0.2}] [expr {-$edge}] [expr {-$x1 + 0.2}] [expr {-$edge + 0.8}] 2
pin OUTP metal3 [expr {-$x7 - 0.2}] [expr {-$edge}] [expr {-$x7 + 0.2}] [expr {-$edge + 0.4}] 3
pin OUTN metal3 [expr {$x7 - 0.2}] [expr {$edge - 0.4}] [expr {$x7 + 0.2}] $edge 4
pin VSS metal1 [expr {-$outer_x}] -0.3 [expr {-$inner_x}] 0.3 5

# OUTPUT
file mkdir build/layout
select top cell
gds write build/layout/leed_feedback.gds
quit -noprompt
