# RESISTOR ROW (um)
# Eighteen legs on the generator's 1.17 um pitch about x = 0: a dummy at each end and eight
# segments of each side between them. Leg k sits at (k - 8.5) * pitch.
set segment_length 27.63
set legs 18
set pitch 1.17
set head {13.75 15.855}     ;# met1 of a top head, mirrored for a bottom one
set track_y {14.05 14.55 15.05 15.55}

# Legs 1 to 16 in the order of each chain, OUTP or OUTN first and CMS last. RSN is the mirror
# image of RSP, which gives both sides the centroid x = 0 and the same spread about it. No link
# at the bottom crosses the axis, where CMS leaves the row.
set chain_p {15 14 12 1 4 6 7 9}
set chain_n [lmap leg $chain_p { expr {17 - $leg} }]

# CAPACITORS AND PORTS
set cap_gap 1.2             ;# between the two bottom plates (capm.2b)
set stack_y -15.655         ;# via stacks on the bottom heads
set cap_y -21.4
set bottom_y -25.6          ;# bottom plate edge
set strap {10.4 10.8}       ;# VSS straps outside the dummies
set tap {-17.0 -16.35}     ;# ptap between the row and the capacitors

# HELPERS
source layout/shapes.tcl

proc leg_x {leg} {
    global pitch
    return [expr {($leg - 8.5) * $pitch}]
}

proc via1 {x y} {
    square metal1 $x $y 0.16
    square metal2 $x $y 0.16
    square via1 $x $y 0.13
}

# met1 up to met4, with Magic's minimum via sizes
proc stack {x y} {
    via1 $x $y
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.16}] [expr {$x + 0.2}] [expr {$y + 0.16}]
    square metal3 $x $y 0.25
    square via2 $x $y 0.14
    square metal4 $x $y 0.2
    square via3 $x $y 0.16
}

# DEVICES
load leed_ota_sense_devices
set row_cell [device_cell leed_ota_sense_devices sky130_fd_pr__res_high_po_0p69 w 0.69 l $segment_length nx $legs]
set cap_cell [device_cell leed_ota_sense_devices sky130_fd_pr__cap_mim_m3_1 w 8 l 8]

load leed_ota_sense
place $row_cell 0 0

# SEGMENT LINKS
# A chain enters its first leg at the bottom head and its links alternate top and bottom, so it
# leaves its eighth leg at the bottom too. Links run on met2 across the heads. Each link of RSP
# takes the lowest track where it clears the links already there, and its mirror link of RSN
# takes the same track wherever the two do not overlap.
proc clear {side level low high} {
    global taken
    if {![info exists taken($side,$level)]} { return 1 }
    foreach span $taken($side,$level) {
        lassign $span a b
        if {$low <= $b && $a <= $high} { return 0 }
    }
    return 1
}

proc link {side level low high} {
    global taken track_y
    lappend taken($side,$level) [list $low $high]
    set y [expr {$side * [lindex $track_y $level]}]
    rect metal2 [expr {[leg_x $low] - 0.16}] [expr {$y - 0.16}] [expr {[leg_x $high] + 0.16}] [expr {$y + 0.16}]
    via1 [leg_x $low] $y
    via1 [leg_x $high] $y
}

array set taken {}
set side 1
foreach a [lrange $chain_p 0 end-1] b [lrange $chain_p 1 end] {
    set low [expr {min($a, $b)}]
    set high [expr {max($a, $b)}]
    set mirror_low [expr {17 - $high}]
    set mirror_high [expr {17 - $low}]
    set apart [expr {$high < $mirror_low || $mirror_high < $low}]
    set level 0
    while {![clear $side $level $low $high] || ($apart && ![clear $side $level $mirror_low $mirror_high])} { incr level }
    link $side $level $low $high
    while {![clear $side $level $mirror_low $mirror_high]} { incr level }
    link $side $level $mirror_low $mirror_high
    set side [expr {-$side}]
}

# CAPACITORS
# CSP right of the axis, on the side of RSP's output leg, and CSN its mirror image. The top
# plates face each other across the axis and carry CMS, so the bottom plates' larger capacitance
# to the substrate lands on the driven outputs instead. Each bottom plate strap sits on its
# cap's outer edge.
set cap_x [expr {$cap_gap / 2 + 4.93}]
box [um -$cap_x] [um $cap_y] [um -$cap_x] [um $cap_y]
getcell $cap_cell h child 0 0
place $cap_cell $cap_x $cap_y

# OUTP AND OUTN
# A stack on the first leg's bottom head, then met4 over to the bottom plate strap and down it
# to the bottom edge. The stacks' met3 keeps 1.2 um from the bottom plates (capm.2b_a), which
# sets the gap between the row and the capacitors.
set plate_x [expr {$cap_x + 4.67}]
set low_head [expr {-[lindex $head 1]}]
foreach leg [list [lindex $chain_p 0] [lindex $chain_n 0]] {
    set x [leg_x $leg]
    set column [expr {$x > 0 ? $plate_x : -$plate_x}]
    stack $x $stack_y
    rect metal4 [expr {min($x, $column) - 0.24}] [expr {$stack_y - 0.2}] [expr {max($x, $column) + 0.24}] [expr {$stack_y + 0.2}]
    rect metal4 [expr {$column - 0.24}] $bottom_y [expr {$column + 0.24}] [expr {$stack_y + 0.2}]
}

# CMS
# The two last legs are neighbours on the axis. Their bottom heads are bridged on met1 and go
# straight down to the top plates.
set half_bridge [expr {[leg_x 9] + 0.295}]
rect metal1 [expr {-$half_bridge}] $low_head $half_bridge [expr {$low_head + 0.55}]
stack 0 $stack_y
rect metal4 -1.2 $bottom_y 1.2 [expr {$stack_y + 0.2}]

# DUMMIES AND VSS
# Both heads of each dummy go out to a met1 strap, and the straps run down to the ptap under the
# row, which is also the body of every segment.
lassign $strap inner outer
foreach sign {-1 1} leg {0 17} {
    set x [leg_x $leg]
    foreach level [list $head [lmap y $head { expr {-$y} }]] {
        lassign $level y1 y2
        rect metal1 [expr {min($sign * $inner, $x)}] [expr {min($y1, $y2)}] [expr {max($sign * $inner, $x)}] [expr {max($y1, $y2)}]
    }
    rect metal1 [expr {min($sign * $inner, $sign * $outer)}] [lindex $tap 0] [expr {max($sign * $inner, $sign * $outer)}] [lindex $head 1]
}
lassign $tap y1 y2
rect metal1 [expr {-$outer}] $y1 $outer $y2
rect psubdiff [expr {-$outer + 0.1}] [expr {$y1 + 0.1}] [expr {$outer - 0.1}] [expr {$y2 - 0.1}]
rect locali [expr {-$outer + 0.155}] [expr {$y1 + 0.155}] [expr {$outer - 0.155}] [expr {$y2 - 0.155}]
rect psubdiffcont [expr {-$outer + 0.24}] [expr {$y1 + 0.24}] [expr {$outer - 0.24}] [expr {$y2 - 0.24}]
rect viali [expr {-$outer + 0.24}] [expr {$y1 + 0.24}] [expr {$outer - 0.24}] [expr {$y2 - 0.24}]

# PORTS
# Labelled in the schematic's order, the three signals on met4 at the bottom edge.
set pin_top [expr {$bottom_y + 0.4}]
pin OUTP metal4 [expr {$plate_x - 0.24}] $bottom_y [expr {$plate_x + 0.24}] $pin_top 1
pin OUTN metal4 [expr {-$plate_x - 0.24}] $bottom_y [expr {-$plate_x + 0.24}] $pin_top 2
pin CMS metal4 -1.2 $bottom_y 1.2 $pin_top 3
pin VSS metal1 [expr {-$outer}] [expr {[lindex $head 1] - 0.4}] [expr {-$inner}] [lindex $head 1] 4

# OUTPUT
file mkdir build/layout
select top cell
gds write build/layout/leed_ota_sense.gds
quit -noprompt
