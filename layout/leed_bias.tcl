# RULES (um)
set gap 0.4             ;# diffusion gap between neighbours in a row
set track_pitch 0.5     ;# 0.3 met2 tracks
set track_width 0.3
set channel_margin 0.5  ;# from a row's edge to the nearest track centre
set column_width 0.4     ;# met3 columns
set ring_gap 2.0
set strip_room 0.3      ;# tap strip at the foot of each channel, under the lowest tracks
set strip_lift 0.5

# HELPERS
source layout/shapes.tcl

# DEVICES
# One generated cell for each size, placed by its centre. Gates are contacted on top only.
load leed_bias_devices
array set made {}
proc generate {device args} {
    global made
    set key [list $device {*}$args]
    if {![info exists made($key)]} { set made($key) [device_cell leed_bias_devices $device {*}$args] }
    return $made($key)
}

# Snake legs, fitted to what Magic extracts for a snake of n legs.
proc leg {length legs} { return [format %.2f [expr {($length + 4.27 - 0.124 * $legs) / $legs}]] }

# The snakes are generated before any transistor, because after one the generator draws a
# single leg whatever nx is.
foreach {length legs} {25 2 20 2 120 8 100 8} {
    generate sky130_fd_pr__res_high_po_0p35 w 0.35 l [leg $length $legs] nx $legs snake 1
}

# ROW ITEMS
# Each item adds a device at the row's cursor and records its pins. A pin that points down
# lands in the upper half of the channel below the row, one that points up in the lower half
# of the channel above, so no met1 riser ever crosses another.
set models {n sky130_fd_pr__nfet_01v8 p sky130_fd_pr__pfet_01v8 pl sky130_fd_pr__pfet_01v8_lvt}

proc item {spec} {
    global row_items cursor gap models pins row_index
    set kind [lindex $spec 0]
    switch $kind {
        gap {
            set cursor [expr {$cursor + [lindex $spec 1]}]
        }
        n - p - pl {
            lassign $spec kind w l drain gate source
            set cell [generate [dict get $models $kind] w $w l $l topc 1 botc 0]
            set half [expr {$l / 2.0 + 0.29}]
            set x [expr {$cursor + $half}]
            # the generator centres its cell on diffusion and gate contact together
            set lift [expr {$kind eq "n" ? 0.155 : 0.18}]
            set gate_y [expr {$w + $lift + ($kind eq "n" ? 0.12 : 0.14)}]
            set contact [expr {$l / 2.0 + 0.145}]
            set tie 0
            if {$gate eq $source} { set tie -1 } elseif {$gate eq $drain} { set tie 1 }
            lappend row_items [list $cell $x [expr {$w / 2.0 + $lift}] [expr {$gate_y + 0.2}] $tie $l $w $gate_y]
            lappend pins [list $row_index down $source [expr {$x - $contact}] 0]
            lappend pins [list $row_index down $drain [expr {$x + $contact}] 0]
            if {!$tie} { lappend pins [list $row_index up $gate $x $gate_y] }
            set cursor [expr {$x + $half + $gap}]
        }
        r {
            lassign $spec kind l top bottom
            set cell [generate sky130_fd_pr__res_high_po_0p35 w 0.35 l $l]
            set x [expr {$cursor + 0.7}]
            lappend row_items [list $cell $x [expr {$l / 2.0 + 2.05}] [expr {$l + 4.4}]]
            lappend pins [list $row_index down $bottom $x 0]
            lappend pins [list $row_index up $top $x [expr {$l + 4.0}]]
            set cursor [expr {$x + 0.7}]
        }
        snake {
            # both heads at the foot, li only, so mcon and met1 are added at placement
            lassign $spec kind l legs from to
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
# device. A ptap strip runs out to the ring on li, an ntap strip rises to VDDA from its left end.
proc row {items {well p}} {
    global rows row_items cursor row_index pins strip_lift
    set row_items {}
    set cursor 0.0
    foreach spec $items { item $spec }
    set height 0.0
    foreach placed $row_items { set height [expr {max($height, [lindex $placed 3])}] }
    if {$well eq "n"} { lappend pins [list $row_index up VDDA 0.25 [expr {$height + $strip_lift}]] }
    lappend rows [list $row_items $cursor $height $well]
    incr row_index
}

# Unit devices by letter: each letter names its drain net and optionally its own width. D is a
# dummy with every terminal on its net.
proc units {kind w l gate source letters table} {
    set items {}
    foreach letter $letters {
        set entry [dict get $table $letter]
        set width [expr {[llength $entry] > 1 ? [lindex $entry 1] : $w}]
        set drain [lindex $entry 0]
        if {$letter eq "D"} {
            lappend items [list $kind $width $l $drain $drain $drain]
        } else {
            lappend items [list $kind $width $l $drain $gate $source]
        }
    }
    return $items
}

set rows {}
set pins {}
set row_index 0

# POWER-DOWN EDGE
row {
    ptap
    {n 1 0.5 iref_in ENA IREF}
    {n 0.42 0.5 OFF EN VSS}
    {n 0.42 0.5 ENA OFF VSS}
    {n 0.42 1 refg OFF VSS}
    {n 0.42 1 trg OFF VSS}
    {n 0.42 1 bg OFF VSS}
    {n 0.42 1 VBN OFF VSS}
    {n 0.42 1 VBNC OFF VSS}
}

# SINK DIODE, 0.42/8
row {
    ptap
    {n 0.42 8 VSS VSS VSS}
    {n 0.42 8 sda VBN VSS}
    {n 0.42 8 sda VBN VSS}
    {n 0.42 8 sda VBN VSS}
    {n 0.42 8 sda VBN VSS}
    {n 0.42 8 VSS VSS VSS}
    {n 1.57 0.5 VBN VBNC sda}
}

# TRIM UNITS, 0.5/7
# Nine rows of five about the centre unit (bit 0), every unit paired with its point mirror.
set trim_table {D VSS r tra f tfa 0 tba0 1 tba1 2 tba2 3 tba3 4 tba4 X tra Y tfa}
set trim_grid {
    {4 3 r 3 4}
    {2 4 f 4 2}
    {4 r X r 4}
    {3 4 1 4 3}
    {D f 0 f D}
    {3 4 1 4 3}
    {4 r Y r 4}
    {2 4 f 4 2}
    {4 3 r 3 4}
}
foreach letters $trim_grid {
    row [list ptap {*}[units n 0.5 7 trg VSS [list D {*}$letters D] $trim_table]]
}

# TRIM CASCODES AND SWITCHES
# They share the resistor row, right above the trim units.
set trim_row {{gap 0.6} {n 0.42 1 trg iref_in tra} {n 0.6 1 mi iref_in tfa}}
foreach k {0 1 2 3 4} width {0.42 0.42 0.48 0.96 1.92} {
    lappend trim_row [list n 1 0.15 mi TRIM$k tbs$k] [list n $width 1 tbs$k iref_in tba$k]
}

# RESISTORS
# Each resistor is one snake from the generator, so it keeps a single pair of heads as in the
# schematic.
proc serpentine {length legs from to} {
    return [list snake [leg $length $legs] $legs $from $to]
}
row [list ptap {r 11 VSS VSS} \
         [serpentine 25 2 iref_in refg] \
         [serpentine 20 2 mg mi] \
         [serpentine 120 8 VBNC VBN] \
         [serpentine 100 8 bc bg] \
         {r 11 VSS VSS} {*}$trim_row]

# REFERENCE, OTA BIAS AND FIXED LEGS, 2/4
# Point-symmetric 4x7 block; fix_7 and the wider fd_1 take the two middle places.
set reference_table {D VSS R refa I iboa F fixa X fixa d {fda 2.08}}
set reference_grid {
    {I R F I F R I}
    {R I R X I F R}
    {R F I d R I R}
    {I R F I F R I}
}
set reference_cascodes {
    {n 4 1 refg iref_in refa}
    {n 4 1 IBO iref_in iboa}
    {n 2.8 1 mi iref_in fixa}
    {n 0.42 1 fd iref_in fda}
}
foreach letters $reference_grid cascode $reference_cascodes {
    row [list ptap {*}[units n 2 4 refg VSS [list D {*}$letters D] $reference_table] $cascode]
}

# IBP DIODE, IBP AND VCASP LEGS, 4/4
set ibp_table {D VSS b bda i ibpa c cpn}
row [list ptap {*}[units n 4 4 bg VSS {D i b i b c i b i D} $ibp_table] {n 5 1 bg bc bda} {n 2 1 VCASP bc cpn}]
row [list ptap {*}[units n 4 4 bg VSS {D i b i c D i b i D} $ibp_table] {n 4 1 IBP bc ibpa} {n 4 1 IBP bc ibpa}]

# PFET MIRROR, 4/2 LVT
set mirror_table {D VDDA m ma s msa b mba}
row [list ntap {*}[units pl 4 2 mg VDDA {D m s m m m b m D} $mirror_table] \
         {pl 5 0.5 mg mi ma} {pl 5 0.5 mg mi ma} {pl 2 0.5 VBNC mi msa} {pl 2 0.5 bc mi mba}] n

# TRIM TURN, VCASP STACK, IREF SWITCH AND PFET POWER-DOWN EDGE
row {
    ntap
    {pl 1 4 VDDA VDDA VDDA}
    {pl 1 4 fd fd VDDA}
    {pl 1 4 trg fd VDDA}
    {pl 1 4 trg fd VDDA}
    {pl 1 4 fd fd VDDA}
    {pl 1 4 VDDA VDDA VDDA}
    {gap 0.6}
    {pl 0.42 4 cpa VCASP VDDA}
    {pl 2 1 VCASP VCASP cpa}
    {pl 2 0.5 iref_in OFF IREF}
    {gap 1.0}
    {p 0.42 0.5 OFF EN VDDA}
    {p 0.42 0.5 ENA OFF VDDA}
    {p 0.42 0.5 mg ENA VDDA}
    {p 1 0.5 IBP ENA VDDA}
    {p 0.42 0.5 VCASP ENA VDDA}
} n

set pfet_rows 2

# NETS
set ports {VDDA VSS IREF EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 IBP VCASP VBN VBNC IBO OFF ENA}
set count [llength $rows]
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

# COLUMNS
# A net in more than one half channel, and every port, gets a met3 column at the pin position
# that needs the least track. Columns of nets that share channels keep 0.8 um apart, and port
# columns 1.2 um, because each port rises on met4 from its column's top to the pin row.
set row_width 0.0
foreach entry $rows { set row_width [expr {max($row_width, [lindex $entry 1])}] }
set column {}
set placed_columns {}
set order {}
foreach net [lsort [array names halves]] {
    if {[llength $halves($net)] > 1 || [lsearch $ports $net] >= 0} {
        lappend order [list $net [llength $halves($net)]]
    }
}
foreach entry [lsort -integer -decreasing -index 1 $order] {
    set net [lindex $entry 0]
    set port [expr {[lsearch $ports $net] >= 0}]
    set channels [lsort -integer [lmap half $halves($net) { lindex $half 0 }]]
    set first [expr {$net eq "VSS" ? -1 : [lindex $channels 0]}]
    set last [expr {[lindex $channels end] + $port}]
    set candidates {}
    foreach half $halves($net) {
        foreach x [lrange $half 1 2] {
            for {set k -6} {$k <= 6} {incr k} { lappend candidates [expr {$x + 0.8 * $k}] }
        }
    }
    for {set x 0.6} {$x < $row_width} {set x [expr {$x + 0.4}]} { lappend candidates $x }
    set best {}
    foreach x $candidates {
        if {$x < 0.5} continue
        set clear 1
        foreach other $placed_columns {
            lassign $other x2 first2 last2 port2
            set apart [expr {abs($x - $x2)}]
            if {($apart < 0.8 && $first <= $last2 && $first2 <= $last) || ($port && $port2 && $apart < 1.2)} {
                set clear 0
                break
            }
        }
        if {!$clear} continue
        set cost 0.0
        foreach half $halves($net) {
            lassign $half channel low high
            set cost [expr {$cost + max(0, $low - $x) + max(0, $x - $high)}]
        }
        if {$best eq "" || $cost < [lindex $best 1]} { set best [list $x $cost] }
    }
    if {$best eq ""} { error "no room for the column of $net" }
    dict set column $net [lindex $best 0]
    lappend placed_columns [list [lindex $best 0] $first $last $port]
}

# TRACKS
# Left-edge packing of each half channel's nets onto levels.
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

# ROW HEIGHTS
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
proc track_y {channel half net} {
    global channel_base channel_margin track_pitch level levels
    set k $level($channel,$half,$net)
    if {$half eq "sd"} { set k [expr {$levels($channel,g) + $k}] }
    return [expr {$channel_base($channel) + $channel_margin + $k * $track_pitch}]
}

# PLACEMENT
load leed_bias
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
            # a gate on its own source or drain is tied round the corner on met1
            lassign [lrange $placed 4 7] tie l w gate_y
            if {$tie eq "snake"} {
                foreach head [list [expr {$x - $l}] [expr {$x + $l}]] {
                    rect viali [expr {$head - 0.085}] [expr {$y0 + 0.15}] [expr {$head + 0.085}] [expr {$y0 + 2.01}]
                    rect metal1 [expr {$head - 0.145}] [expr {$y0 + 0.1}] [expr {$head + 0.145}] [expr {$y0 + 2.06}]
                }
            } elseif {$tie ne "" && $tie != 0} {
                set inner [expr {$x + $tie * ($l / 2.0 - 0.1)}]
                set outer [expr {$x + $tie * ($l / 2.0 + 0.26)}]
                rect metal1 [expr {min($inner, $outer)}] [expr {$y0 + $w - 0.2}] [expr {max($inner, $outer)}] [expr {$y0 + $gate_y + 0.115}]
            }
        }
    }
}

# TAP STRIPS
for {set index 0} {$index < $count} {incr index} {
    lassign [lindex $rows $index] placed length height well
    set y [expr {[lindex $base $index] + $height + $strip_lift}]
    if {$well eq "p"} {
        set x1 [expr {-$ring_gap - 0.6}]
        set diffusion psubdiff
    } else {
        set x1 0.0
        set diffusion nsubdiff
        rect metal1 0.1 [expr {$y - 0.15}] 0.4 [expr {$y + 0.15}]
        rect viali 0.165 [expr {$y - 0.085}] 0.335 [expr {$y + 0.085}]
    }
    rect $diffusion $x1 [expr {$y - 0.21}] $length [expr {$y + 0.21}]
    rect locali $x1 [expr {$y - 0.085}] $length [expr {$y + 0.085}]
    rect ${diffusion}cont [expr {max($x1, -1.8) + 0.3}] [expr {$y - 0.085}] [expr {$length - 0.3}] [expr {$y + 0.085}]
}

# NWELL OVER THE PFET ROWS
set first [expr {$count - $pfet_rows}]
rect nwell -0.6 [expr {[lindex $base $first] - 0.6}] [expr {$width + 0.2}] [expr {$top - 0.3}]

# RISERS AND TRACKS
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

# COLUMNS AND RING
set low [expr {-$ring_gap - 1.0}]
set right [expr {$width + $ring_gap}]
set high [expr {$top + $ring_gap}]
set pin_y [expr {$high + 2.0}]
dict for {net x} $column {
    set ys [lsort -real $reach($net)]
    # pads of one net on neighbouring levels are merged
    foreach a [lrange $ys 0 end-1] b [lrange $ys 1 end] {
        if {$b - $a < 0.7} { rect metal2 [expr {$x - 0.2}] $a [expr {$x + 0.2}] $b }
    }
    set y1 [expr {$net eq "VSS" ? $low + 0.5 : [lindex $ys 0]}]
    set y2 [lindex $ys end]
    if {[lsearch $ports $net] >= 0} {
        # met4 from the column's top to the pin row
        set y2 [expr {$y2 + 0.6}]
        square metal3 $x $y2 0.2
        square via3 $x $y2 0.16
        rect metal4 [expr {$x - 0.2}] [expr {$y2 - 0.2}] [expr {$x + 0.2}] [expr {$pin_y + 0.2}]
    }
    rect metal3 [expr {$x - $column_width / 2.0}] [expr {$y1 - 0.2}] [expr {$x + $column_width / 2.0}] [expr {$y2 + 0.2}]
}

# ptap ring around the block, joined to the VSS column at the bottom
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

# PORTS
# Labelled in the schematic's order on met4 above the ring.
set index 1
foreach net $ports {
    set x [dict get $column $net]
    box [um [expr {$x - 0.2}]] [um [expr {$pin_y - 0.6}]] [um [expr {$x + 0.2}]] [um [expr {$pin_y + 0.2}]]
    paint metal4
    label $net center metal4
    port make $index
    incr index
}

# OUTPUT
file mkdir build/layout
select top cell
gds write build/layout/leed_bias.gds
quit -noprompt
