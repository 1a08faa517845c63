# RULES (um)
set gap 0.4             ;# diffusion gap between neighbours in a row
set type_gap $gap       ;# between lvt and regular devices of one polarity
set track_pitch 0.5     ;# 0.3 met2 tracks
set track_width 0.3
set channel_margin 0.5  ;# from a row's edge to the nearest track centre
set column_width 0.4    ;# met3 columns
set ring_gap 2.0
set strip_room 0.3      ;# tap strip at the foot of each channel, under the lowest tracks
set strip_lift 0.5

# Straight resistors: generator, width, and room left and right of the centre
set straight_resistor {sky130_fd_pr__res_high_po_0p35 0.35 0.7 0.7}

# DEVICES
# One generated cell for each size inside the holder cell, placed by its centre. Gates are
# contacted on top only.
array set made {}
proc generate {device args} {
    global made holder
    set key [list $device {*}$args]
    if {![info exists made($key)]} { set made($key) [device_cell $holder $device {*}$args] }
    return $made($key)
}

# Snake legs, fitted to what Magic extracts for a snake of n legs.
proc leg {length legs} { return [format %.2f [expr {($length + 4.27 - 0.124 * $legs) / $legs}]] }

# ROW ITEMS
# Each item adds a device at the row's cursor and records its pins. A pin that points down
# lands in the upper half of the channel below the row, one that points up in the lower half
# of the channel above, so no met1 riser ever crosses another. A multi-finger device drops
# every source and drain contact and takes its gate from a met1 bar over the finger contacts.
set models {n sky130_fd_pr__nfet_01v8 nl sky130_fd_pr__nfet_01v8_lvt p sky130_fd_pr__pfet_01v8 pl sky130_fd_pr__pfet_01v8_lvt}

proc item {spec} {
    global row_items cursor gap type_gap models pins row_index last_kind straight_resistor
    set kind [lindex $spec 0]
    switch $kind {
        gap {
            set cursor [expr {$cursor + [lindex $spec 1]}]
        }
        n - nl - p - pl {
            lassign $spec kind w l drain gate source fingers
            if {$fingers eq ""} { set fingers 1 }
            if {$type_gap > $gap && $last_kind ne "" && $last_kind ne $kind
                && [string index $last_kind 0] eq [string index $kind 0]} {
                set cursor [expr {$cursor + $type_gap - $gap}]
            }
            set last_kind $kind
            set cell [generate [dict get $models $kind] w $w l $l nf $fingers topc 1 botc 0]
            # A single finger keeps its own sums. Both forms agree to within rounding, but the
            # bias's column placer breaks a tie on that rounding, and one form would move a column.
            set pitch [expr {$l + 0.29}]
            if {$fingers == 1} {
                set half [expr {$l / 2.0 + 0.29}]
                set contact [expr {$l / 2.0 + 0.145}]
                set offsets [list [expr {-$contact}] $contact]
            } else {
                set half [expr {$fingers * $pitch / 2.0 + 0.145}]
                set offsets {}
                for {set k 0} {$k <= $fingers} {incr k} { lappend offsets [expr {($k - $fingers / 2.0) * $pitch}] }
            }
            set x [expr {$cursor + $half}]
            # the generator centres its cell on diffusion and gate contact together
            set lift [expr {[string index $kind 0] eq "n" ? 0.155 : 0.18}]
            set gate_y [expr {$w + $lift + ([string index $kind 0] eq "n" ? 0.12 : 0.14)}]
            set tie 0
            if {$fingers == 1} {
                if {$gate eq $source} { set tie -1 } elseif {$gate eq $drain} { set tie 1 }
            }
            lappend row_items [list $cell $x [expr {$w / 2.0 + $lift}] [expr {$gate_y + 0.2}] $tie $l $w $gate_y $fingers]
            for {set k 0} {$k <= $fingers} {incr k} {
                set net [expr {$k % 2 ? $drain : $source}]
                lappend pins [list $row_index down $net [expr {$x + [lindex $offsets $k]}] 0]
            }
            if {!$tie} { lappend pins [list $row_index up $gate $x $gate_y] }
            set cursor [expr {$x + $half + $gap}]
        }
        r {
            # heads on met1 at the foot and the top
            lassign $spec kind l top bottom
            set last_kind ""
            lassign $straight_resistor model width left right
            set cell [generate $model w $width l $l]
            set x [expr {$cursor + $left}]
            lappend row_items [list $cell $x [expr {$l / 2.0 + 2.05}] [expr {$l + 4.4}]]
            lappend pins [list $row_index down $bottom $x 0]
            lappend pins [list $row_index up $top $x [expr {$l + 4.0}]]
            set cursor [expr {$x + $right}]
        }
        snake {
            # both heads at the foot, li only, so mcon and met1 are added at placement
            lassign $spec kind l legs from to
            set last_kind ""
            set cell [generate sky130_fd_pr__res_high_po_0p35 w 0.35 l $l nx $legs snake 1]
            set half [expr {($legs - 1) * 0.415 + 0.175}]
            set x [expr {$cursor + $half + 0.5}]
            set head [expr {($legs - 1) * 0.415}]
            lappend row_items [list $cell $x [expr {$l / 2.0}] [expr {$l + 0.3}] snake $head]
            lappend pins [list $row_index down $from [expr {$x - $head}] 0]
            lappend pins [list $row_index down $to [expr {$x + $head}] 0]
            set cursor [expr {$x + $half + 0.5}]
        }
        ptap - ntap {
            set x [expr {$cursor + 0.25}]
            lappend row_items [list $kind $x 0 0.9]
            lappend pins [list $row_index down [expr {$kind eq "ptap" ? "VSS" : "VDDA"}] $x 0]
            set cursor [expr {$x + 0.25 + $gap}]
        }
    }
}

# Every row has a tap strip in the channel above it, within the 15 um latch-up reach of each
# device. A ptap strip runs out to the ring on li, an ntap strip rises to VDDA from its tap,
# which starts the row.
proc row {items {well p}} {
    global rows row_items cursor row_index pins strip_lift last_kind
    set row_items {}
    set cursor 0.0
    set last_kind ""
    foreach spec $items { item $spec }
    set height 0.0
    foreach placed $row_items { set height [expr {max($height, [lindex $placed 3])}] }
    if {$well eq "n"} { lappend pins [list $row_index up VDDA 0.25 [expr {$height + $strip_lift}]] }
    lappend rows [list $row_items $cursor $height $well]
    incr row_index
}

set rows {}
set pins {}
set row_index 0

# NETS
# The span of each net in each half channel, and the half channels of each net
proc collect_spans {} {
    global pins span halves
    array set span {}
    foreach pin $pins {
        lassign $pin index side net x
        set channel [expr {$side eq "down" ? $index : $index + 1}]
        set half [expr {$side eq "down" ? "sd" : "g"}]
        set key "$channel,$half,$net"
        if {![info exists span($key)]} { set span($key) [list $x $x] }
        lassign $span($key) low high
        set span($key) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    }
    array set halves {}
    foreach key [array names span] {
        lassign [split $key ,] channel half net
        lappend halves($net) [list $channel {*}$span($key)]
    }
}

# COLUMNS
# Places a column may take: steps of 0.8 um about the net's pins, then a grid across the rows
proc column_candidates {net} {
    global halves row_width
    set candidates {}
    foreach half $halves($net) {
        foreach x [lrange $half 1 2] {
            for {set k -6} {$k <= 6} {incr k} { lappend candidates [expr {$x + 0.8 * $k}] }
        }
    }
    for {set x 0.6} {$x < $row_width} {set x [expr {$x + 0.4}]} { lappend candidates $x }
    return $candidates
}

# Track length a column at x adds to the net
proc column_cost {net x} {
    global halves
    set cost 0.0
    foreach half $halves($net) {
        lassign $half channel low high
        set cost [expr {$cost + max(0, $low - $x) + max(0, $x - $high)}]
    }
    return $cost
}

# TRACKS
# Left-edge packing of each half channel's nets onto levels.
proc pack_tracks {} {
    global span column count level levels width row_width
    foreach key [array names span] {
        set net [lindex [split $key ,] 2]
        if {[dict exists $column $net]} {
            lassign $span($key) low high
            set x [dict get $column $net]
            set span($key) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
        }
    }
    array set level {}
    array set levels {}
    for {set channel 0} {$channel <= $count} {incr channel} {
        foreach half {g sd} {
            set intervals {}
            foreach key [lsort [array names span "$channel,$half,*"]] {
                set net [lindex [split $key ,] 2]
                lassign $span($key) low high
                lappend intervals [list $net [expr {$low - 0.3}] [expr {$high + 0.3}]]
            }
            set ends {}
            foreach interval [lsort -real -index 1 $intervals] {
                lassign $interval net low high
                set chosen -1
                for {set k 0} {$k < [llength $ends]} {incr k} {
                    if {[lindex $ends $k] + 0.3 < $low} { set chosen $k; break }
                }
                if {$chosen < 0} { lappend ends $high; set chosen [expr {[llength $ends] - 1}] } else { lset ends $chosen $high }
                set level($channel,$half,$net) $chosen
            }
            set levels($channel,$half) [llength $ends]
        }
    }
    set width $row_width
    dict for {net x} $column { set width [expr {max($width, $x + 0.5)}] }
}

# ROW HEIGHTS
proc stack_rows {} {
    global rows count levels strip_room channel_base channel_margin track_pitch base top
    set base {}
    set y 0.0
    for {set channel 0} {$channel <= $count} {incr channel} {
        set tracks [expr {$levels($channel,g) + $levels($channel,sd)}]
        if {$channel > 0} { set y [expr {$y + $strip_room}] }
        set channel_base($channel) $y
        set y [expr {$y + 2 * $channel_margin + max(0, $tracks - 1) * $track_pitch}]
        if {$channel < $count} {
            lappend base $y
            set y [expr {$y + [lindex $rows $channel 2]}]
        }
    }
    set top $y
}

proc track_y {channel half net} {
    global channel_base channel_margin track_pitch level levels
    set k $level($channel,$half,$net)
    if {$half eq "sd"} { set k [expr {$levels($channel,g) + $k}] }
    return [expr {$channel_base($channel) + $channel_margin + $k * $track_pitch}]
}

# PLACEMENT
proc place_rows {} {
    global rows base count
    for {set index 0} {$index < $count} {incr index} {
        set y0 [lindex $base $index]
        foreach placed [lindex $rows $index 0] {
            lassign $placed cell x lift
            if {$cell eq "ptap" || $cell eq "ntap"} {
                set diffusion [expr {$cell eq "ptap" ? "psubdiff" : "nsubdiff"}]
                rect $diffusion [expr {$x - 0.25}] $y0 [expr {$x + 0.25}] [expr {$y0 + 0.9}]
                rect locali [expr {$x - 0.17}] [expr {$y0 + 0.08}] [expr {$x + 0.17}] [expr {$y0 + 0.82}]
                rect ${diffusion}cont [expr {$x - 0.085}] [expr {$y0 + 0.165}] [expr {$x + 0.085}] [expr {$y0 + 0.735}]
                rect viali [expr {$x - 0.085}] [expr {$y0 + 0.165}] [expr {$x + 0.085}] [expr {$y0 + 0.735}]
                rect metal1 [expr {$x - 0.145}] [expr {$y0 + 0.1}] [expr {$x + 0.145}] [expr {$y0 + 0.8}]
            } else {
                place $cell $x [expr {$y0 + $lift}]
                lassign [lrange $placed 4 8] tie l w gate_y fingers
                if {$tie eq "snake"} {
                    foreach head [list [expr {$x - $l}] [expr {$x + $l}]] {
                        rect viali [expr {$head - 0.085}] [expr {$y0 + 0.15}] [expr {$head + 0.085}] [expr {$y0 + 2.01}]
                        rect metal1 [expr {$head - 0.145}] [expr {$y0 + 0.1}] [expr {$head + 0.145}] [expr {$y0 + 2.06}]
                    }
                } elseif {$tie ne "" && $tie != 0} {
                    # a gate on its own source or drain is tied round the corner on met1
                    set inner [expr {$x + $tie * ($l / 2.0 - 0.1)}]
                    set outer [expr {$x + $tie * ($l / 2.0 + 0.26)}]
                    rect metal1 [expr {min($inner, $outer)}] [expr {$y0 + $w - 0.2}] [expr {max($inner, $outer)}] [expr {$y0 + $gate_y + 0.115}]
                }
                if {$fingers ne "" && $fingers > 1} {
                    set bar [expr {($fingers - 1) * ($l + 0.29) / 2.0 + max($l / 2.0 - 0.02, 0.23)}]
                    rect metal1 [expr {$x - $bar}] [expr {$y0 + $gate_y - 0.115}] [expr {$x + $bar}] [expr {$y0 + $gate_y + 0.115}]
                }
            }
        }
    }
}

# TAP STRIPS
# Each strip ends with its row. With across set, which centred rows need, the ptap strips run
# into the ring on both sides and the ntap strips span the block.
proc tap_strips {{across 0}} {
    global rows base count strip_lift ring_gap width
    for {set index 0} {$index < $count} {incr index} {
        lassign [lindex $rows $index] placed length height well
        set y [expr {[lindex $base $index] + $height + $strip_lift}]
        if {$well eq "p"} {
            set x1 [expr {-$ring_gap - 0.6}]
            set x2 [expr {$across ? $width + $ring_gap - 0.4 : $length}]
            set diffusion psubdiff
        } else {
            set x1 0.0
            set x2 [expr {$across ? $width : $length}]
            set diffusion nsubdiff
            set tap [lindex $placed 0 1]
            rect metal1 [expr {$tap - 0.15}] [expr {$y - 0.15}] [expr {$tap + 0.15}] [expr {$y + 0.15}]
            rect viali [expr {$tap - 0.085}] [expr {$y - 0.085}] [expr {$tap + 0.085}] [expr {$y + 0.085}]
        }
        rect $diffusion $x1 [expr {$y - 0.21}] $x2 [expr {$y + 0.21}]
        rect locali $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
        rect ${diffusion}cont [expr {max($x1, -1.8) + 0.3}] [expr {$y - 0.085}] [expr {min($x2, $width + 1.4) - 0.3}] [expr {$y + 0.085}]
    }
}

# NWELL OVER THE PFET ROWS
proc cover_pfet_rows {pfet_rows} {
    global base count width top
    set first [expr {$count - $pfet_rows}]
    rect nwell -0.6 [expr {[lindex $base $first] - 0.6}] [expr {$width + 0.2}] [expr {$top - 0.3}]
}

# RISERS AND TRACKS
proc draw_tracks {} {
    global pins base span column reach track_width
    foreach pin $pins {
        lassign $pin index side net x offset
        set y0 [lindex $base $index]
        if {$side eq "down"} {
            set channel $index
            set y [track_y $channel sd $net]
            rect metal1 [expr {$x - 0.115}] [expr {$y - 0.16}] [expr {$x + 0.115}] [expr {$y0 + 0.2}]
        } else {
            set channel [expr {$index + 1}]
            set y [track_y $channel g $net]
            rect metal1 [expr {$x - 0.115}] [expr {$y0 + $offset - 0.1}] [expr {$x + 0.115}] [expr {$y + 0.16}]
        }
        square metal1 $x $y 0.16
        square via1 $x $y 0.13
    }
    foreach key [array names span] {
        lassign [split $key ,] channel half net
        lassign $span($key) low high
        set y [track_y $channel $half $net]
        rect metal2 [expr {$low - 0.2}] [expr {$y - $track_width / 2.0}] [expr {$high + 0.2}] [expr {$y + $track_width / 2.0}]
        if {[dict exists $column $net]} {
            set x [dict get $column $net]
            square metal2 $x $y 0.2
            square via2 $x $y 0.14
            lappend reach($net) $y
        }
    }
}

# COLUMNS AND RING
# The ring stands ring_gap outside the block and the drawing's highest point, the pin row
# 2 um above it.
proc ring_bounds {highest} {
    global ring_gap width low right high pin_y
    set low [expr {-$ring_gap - 1.0}]
    set right [expr {$width + $ring_gap}]
    set high [expr {$highest + $ring_gap}]
    set pin_y [expr {$high + 2.0}]
}

# Port columns rise on met4 to the pin row, and the nets in raised on met4 to the height given
# there. The met3 column of a net in extended runs on to the height given there.
proc draw_columns {{raised {}} {extended {}}} {
    global column reach ports low pin_y column_width
    dict for {net x} $column {
        set ys [lsort -real $reach($net)]
        # pads of one net on neighbouring levels are merged
        foreach a [lrange $ys 0 end-1] b [lrange $ys 1 end] {
            if {$b - $a < 0.7} { rect metal2 [expr {$x - 0.2}] $a [expr {$x + 0.2}] $b }
        }
        set y1 [expr {$net eq "VSS" ? $low + 0.5 : [lindex $ys 0]}]
        set y2 [lindex $ys end]
        if {[lsearch $ports $net] >= 0 || [dict exists $raised $net]} {
            set y2 [expr {$y2 + 0.6}]
            square metal3 $x $y2 0.2
            square via3 $x $y2 0.16
            set end [expr {[dict exists $raised $net] ? [dict get $raised $net] : $pin_y + 0.2}]
            rect metal4 [expr {$x - 0.2}] [expr {$y2 - 0.2}] [expr {$x + 0.2}] $end
        } elseif {[dict exists $extended $net]} {
            set y2 [dict get $extended $net]
        }
        rect metal3 [expr {$x - $column_width / 2.0}] [expr {$y1 - 0.2}] [expr {$x + $column_width / 2.0}] [expr {$y2 + 0.2}]
    }
}

# ptap ring around the block, joined to the VSS column at the bottom
proc draw_ring {} {
    global low right high column
    foreach {x1 y1 x2 y2} [list $low $low $right [expr {$low + 1.0}] \
                               $low $high $right [expr {$high + 1.0}] \
                               $low $low [expr {$low + 1.0}] [expr {$high + 1.0}] \
                               [expr {$right - 1.0}] $low $right [expr {$high + 1.0}]] {
        rect metal1 $x1 $y1 $x2 $y2
        rect psubdiff [expr {$x1 + 0.25}] [expr {$y1 + 0.25}] [expr {$x2 - 0.25}] [expr {$y2 - 0.25}]
        rect locali [expr {$x1 + 0.33}] [expr {$y1 + 0.33}] [expr {$x2 - 0.33}] [expr {$y2 - 0.33}]
        rect psubdiffcont [expr {$x1 + 0.415}] [expr {$y1 + 0.415}] [expr {$x2 - 0.415}] [expr {$y2 - 0.415}]
        rect viali [expr {$x1 + 0.415}] [expr {$y1 + 0.415}] [expr {$x2 - 0.415}] [expr {$y2 - 0.415}]
    }
    set x [dict get $column VSS]
    set y [expr {$low + 0.5}]
    square metal2 $x $y 0.3
    square via2 $x $y 0.14
    square via1 [expr {$x - 0.7}] $y 0.13
    rect metal2 [expr {$x - 1.0}] [expr {$y - 0.3}] $x [expr {$y + 0.3}]
}

# PORTS
# Labelled in the schematic's order on met4 above the ring.
proc label_ports {} {
    global ports column pin_y
    set index 1
    foreach net $ports {
        set x [dict get $column $net]
        box [um [expr {$x - 0.2}]] [um [expr {$pin_y - 0.6}]] [um [expr {$x + 0.2}]] [um [expr {$pin_y + 0.2}]]
        paint metal4
        label $net center metal4
        port make $index
        incr index
    }
}
