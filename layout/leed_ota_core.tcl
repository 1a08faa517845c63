# HELPERS
source layout/shapes.tcl
source layout/rows.tcl

# RULES (um)
set type_gap 1.0        ;# between lvt and regular devices

# MILLER CAPACITORS (um)
set cap_half_x 9.93     ;# the generator's met3 plate about its centre
set cap_half_y 9.2
set cap_reach 8.075     ;# met4 over the top plate, from the centre toward the axis
set cap_clear 1.6       ;# from a plate to any other column, 1.34 um from the MIM

# DEVICES
set holder leed_ota_core_devices
load $holder
set straight_resistor {sky130_fd_pr__res_high_po_1p41 1.41 1.2 1.6}

# Rslow is generated before any transistor, because after one the generator draws a single leg
# whatever nx is.
set slow_legs 48
generate sky130_fd_pr__res_high_po_0p35 w 0.35 l [leg 500 $slow_legs] nx $slow_legs snake 1

# Unit devices by letter from a table of item specs
proc units {letters table} {
    return [lmap letter $letters { dict get $table $letter }]
}

# SINKS AND CMFB TAILS, 28/2 UNITS
set mirror_unit {n 7 2}
# A and B are the two sinks, mirror images about the axis; C and E the CMFB tails.
set sink_table [dict create \
    D [list {*}$mirror_unit VSS VSS VSS 4] \
    A [list {*}$mirror_unit sp vbn VSS 4] \
    B [list {*}$mirror_unit sn vbn VSS 4] \
    C [list {*}$mirror_unit cmsa vbn VSS 4] \
    E [list {*}$mirror_unit cmsb vbn VSS 4]]
row [list ptap {*}[units {D A C A E E B C B D} $sink_table]]
row [list ptap {*}[units {D C A E A B E B C D} $sink_table]]

# TAIL AND REPLICA TAIL, 28/2 UNITS
# One row, main tail T and replica tail R on one centroid. The units
# are two fingers of 14 so that the tail nodes, whose wiring costs common-mode phase margin,
# run on a single short track.
set tail_unit {n 14 2}
set tail_table [dict create \
    D [list {*}$tail_unit VSS VSS VSS 2] \
    T [list {*}$tail_unit tail vbn VSS 2] \
    R [list {*}$tail_unit rtail vbn VSS 2]]
row [list ptap {*}[units {D T R T T R T T R T T R T D} $tail_table]]

# BIAS NFETS, RSLOW AND CMFB PAIR
# The pair is an ABBA quad of 12/1 halves between dummies, with Rdeg at its end.
set pair_table [dict create \
    D {nl 6 1 VSS VSS VSS 2} \
    A {nl 6 1 cmd VCM cmsa 2} \
    B {nl 6 1 vcmfb CMS cmsb 2}]
row [list ptap \
         [list snake [leg 500 $slow_legs] $slow_legs vcmfb vslow] \
         {gap 0.6} \
         {n 8 2 vbpc vbn VSS 2} \
         {n 8 2 vbn vbn VSS 2} \
         {n 0.42 1 vbn OFF VSS} \
         {n 8 2 vpbo vbn VSS 2} \
         {n 8.55 2 cmrep vbn VSS 4} \
         {n 4.27 0.5 vbnc vbnc cmrep} \
         {nl 1.83 0.5 VDDA VCM cmrep} \
         {*}[units {D A B B A D} $pair_table] \
         {r 0.52 cmsb cmsa}]

# SIGNAL ROW
# Output pull-downs, output devices, nulling resistors and sink cascodes mirrored about the
# input quad, in which the pair (P, N) and its replica (R, Q) share one centroid.
set quad_table [dict create \
    D {nl 7.5 0.5 VSS VSS VSS} \
    P {nl 7.5 0.5 foldp INP tail} \
    N {nl 7.5 0.5 foldn INN tail} \
    R {nl 8.5 0.5 vcmfb INP rtail} \
    Q {nl 8.5 0.5 vcmfb INN rtail}]
set output_p [lrepeat 5 {n 8 0.25 OUTP x1p VSS}]
set output_n [lrepeat 5 {n 8 0.25 OUTN x1n VSS}]
row [list ptap \
         {n 1 0.5 OUTP OFF VSS} {*}$output_p {r 3 zp OUTP} {n 7 0.5 x1p vbnc sp 4} \
         {*}[units {D P N R Q N P P N Q R N P D} $quad_table] \
         {n 7 0.5 x1n vbnc sn 4} {r 3 zn OUTN} {*}$output_n {n 1 0.5 OUTN OFF VSS}]

# FOLD SOURCES AND CMFB DIODE, 14/1.4 UNITS
# Every unit is mirrored about the axis into its other side's twin (p and n, P and N), and the
# fold units of both sides and the diode units d share one centroid. Lower case take vcmfb,
# upper case vslow. X is a dummy.
set fold_unit {p 7 1.4}
set fold_table [dict create \
    X [list {*}$fold_unit VDDA VDDA VDDA 2] \
    d [list {*}$fold_unit cmrb vcmfb VDDA 2] \
    p [list {*}$fold_unit foldp vcmfb VDDA 2] \
    n [list {*}$fold_unit foldn vcmfb VDDA 2] \
    P [list {*}$fold_unit foldp vslow VDDA 2] \
    N [list {*}$fold_unit foldn vslow VDDA 2]]
row [list ntap {*}[units {X P N d N P d p n d n d p d p n d N P d P N X} $fold_table]] n

# CASCODES AND HALF-WIDTH DIODE
set pcb {pl 5 0.5 vcmfb vbpc cmrb 2}
set pca {pl 5 0.5 cmd vbpc cmra}
set pda {p 7 1.4 cmra cmd VDDA}
row [list ntap {pl 7 0.5 x1p vbpc foldp 5} {*}[lrepeat 3 $pcb] {*}[lrepeat 3 $pca] \
         {*}[lrepeat 7 $pda] \
         {*}[lrepeat 4 $pca] {*}[lrepeat 4 $pcb] {pl 7 0.5 x1n vbpc foldn 5}] n

# OUTPUT LOADS AND PFET BIAS
row {
    ntap
    {pl 8 0.5 OUTP vpbo VDDA 20}
    {pl 5 0.5 vbpc vbpc rep}
    {pl 0.5 0.5 rep vbpc VDDA}
    {pl 5 0.5 vpbo vpbo VDDA}
    {p 0.42 0.5 vpbo ENA VDDA}
    {p 4 1 vbn IBO VDDA}
    {p 4 1 IBO IBO VDDA}
    {p 4 1 vbnc IBO VDDA}
    {pl 8 0.5 OUTN vpbo VDDA 20}
} n

set pfet_rows 3
set cap_cell [generate sky130_fd_pr__cap_mim_m3_1 w 18 l 18]

# CENTRING
# Every row is centred on the OTA's axis.
set count [llength $rows]
set row_width 0.0
foreach entry $rows { set row_width [expr {max($row_width, [lindex $entry 1])}] }
set row_width [expr {ceil($row_width * 10) / 10.0}]
set axis [expr {$row_width / 2.0}]
for {set index 0} {$index < $count} {incr index} {
    set shift($index) [expr {round(($row_width - [lindex $rows $index 1]) * 50) / 100.0}]
    set moved {}
    foreach placed [lindex $rows $index 0] {
        lset placed 1 [expr {[lindex $placed 1] + $shift($index)}]
        lappend moved $placed
    }
    lset rows $index 0 $moved
}
set pins [lmap pin $pins {
    lset pin 3 [expr {[lindex $pin 3] + $shift([lindex $pin 0])}]
    set pin
}]

# NETS
set ports {VDDA VSS INP INN OUTP OUTN CMS VCM IBO OFF ENA}
# The Miller capacitors stand at the two edges beside the two upper pfet rows, which are
# narrower. Each capacitor's nets rise to it like ports, the top plate on met4 and the bottom
# plate on its met3 column, inside its plate. The two columns keep 2 um apart, because a
# bottom plate wants 1.2 um to other met3, and the n side is the mirror image of the p side.
set cap_x(p) $cap_half_x
set cap_x(n) [expr {$row_width - $cap_half_x}]
for {set index [expr {$count - 2}]} {$index < $count} {incr index} {
    if {$shift($index) < 2 * $cap_half_x + 1.0} { error "row $index runs under a capacitor" }
}
set cap_nets [dict create \
    x1p [list [expr {$cap_x(p) + 1.0}] [expr {$cap_x(p) + $cap_reach - 0.6}]] \
    zp [list [expr {$cap_x(p) - $cap_half_x + 0.6}] [expr {$cap_x(p) - 1.0}]] \
    x1n [list [expr {$cap_x(n) - $cap_reach + 0.6}] [expr {$cap_x(n) - 1.0}]] \
    zn [list [expr {$cap_x(n) + 1.0}] [expr {$cap_x(n) + $cap_half_x - 0.6}]]]
set keepout [list [expr {2 * $cap_half_x + $cap_clear}] [expr {$row_width - 2 * $cap_half_x - $cap_clear}]]

collect_spans

# COLUMNS
# A net in more than one half channel, every port and every capacitor net gets a met3 column
# at the pin position that needs the least track. Columns of nets that share channels keep
# 0.8 um apart, and rising columns 1.2 um, because each rises on met4 from its column's top.
# Port columns, and columns that reach the capacitors' channels, stay between them. CMS keeps
# 2.4 um from its neighbours, because each femtofarad on it costs about 0.1 deg of
# common-mode phase margin. The second net of a differential pair takes the mirror image of
# the first one's column wherever that is free, and the pairs are placed first.
set twins {INP INN OUTP OUTN foldp foldn x1p x1n zp zn sp sn}
set column {}
set placed_columns {}
set order {}
foreach net [lsort [array names halves]] {
    if {[llength $halves($net)] > 1 || [lsearch $ports $net] >= 0 || [dict exists $cap_nets $net]} {
        lappend order [list $net [llength $halves($net)]]
    }
}
set sequence [lmap entry [lsort -integer -decreasing -index 1 $order] { lindex $entry 0 }]
set paired [lmap net $twins { expr {[lsearch $sequence $net] >= 0 ? $net : [continue]} }]
set sequence [list {*}$paired {*}[lmap net $sequence { expr {[lsearch $paired $net] >= 0 ? [continue] : $net} }]]
foreach net $sequence {
    set port [expr {[lsearch $ports $net] >= 0}]
    set capacitor [dict exists $cap_nets $net]
    set rising [expr {$port || $capacitor}]
    set channels [lsort -integer [lmap half $halves($net) { lindex $half 0 }]]
    set first [expr {$net eq "VSS" ? -1 : [lindex $channels 0]}]
    # a capacitor's bottom-plate column runs on up to its plate
    set last [expr {$capacitor ? $count + 1 : [lindex $channels end] + $rising}]
    if {$capacitor} {
        set candidates {}
        lassign [dict get $cap_nets $net] from to
        for {set x $from} {$x <= $to} {set x [expr {$x + 0.2}]} { lappend candidates $x }
    } else {
        set candidates [column_candidates $net]
    }
    set preferred ""
    foreach {a b} $twins {
        foreach {mine twin} [list $a $b $b $a] {
            if {$net eq $mine && [dict exists $column $twin]} {
                set preferred [expr {round((2 * $axis - [dict get $column $twin]) * 100) / 100.0}]
                set candidates [linsert $candidates 0 $preferred]
            }
        }
    }
    set best {}
    foreach x $candidates {
        set x [expr {round($x * 100) / 100.0}]
        if {$x < 0.5} continue
        if {!$capacitor && ($port || [lindex $channels end] >= $count - 2)
            && ($x < [lindex $keepout 0] || $x > [lindex $keepout 1])} continue
        set clear 1
        foreach other $placed_columns {
            lassign $other x2 first2 last2 rising2
            set apart [expr {abs($x - $x2)}]
            set wide [expr {$net eq "CMS" || [lindex $other 4] eq "CMS" ? 2.4 : 1.2}]
            if {($apart < 0.8 && $first <= $last2 && $first2 <= $last) || ($rising && $rising2 && $apart < $wide)} {
                set clear 0
                break
            }
        }
        if {!$clear} continue
        if {$x == $preferred} {
            set best [list $x -1]
            break
        }
        set cost [column_cost $net $x]
        if {$best eq "" || $cost < [lindex $best 1]} { set best [list $x $cost] }
    }
    if {$best eq ""} { error "no room for the column of $net" }
    dict set column $net [lindex $best 0]
    lappend placed_columns [list [lindex $best 0] $first $last $rising $net]
}

# TRACKS AND ROWS
pack_tracks
stack_rows

# DRAWING
load leed_ota_core
place_rows
tap_strips 1
cover_pfet_rows $pfet_rows
draw_tracks

# MILLER CAPACITORS
# Their plates start above the top-plate columns, one each side of the axis.
set cap_bottom 0.0
foreach net {x1p x1n} {
    set cap_bottom [expr {max($cap_bottom, [lindex [lsort -real $reach($net)] end] + 2.3)}]
}
set cap_y [expr {$cap_bottom + $cap_half_y}]
# XCcn is XCcp's mirror image, with its bottom-plate contact strip on the inner side too.
place $cap_cell $cap_x(p) $cap_y
box [um $cap_x(n)] [um $cap_y] [um $cap_x(n)] [um $cap_y]
getcell $cap_cell child 0 0 h

# COLUMNS AND RING
ring_bounds [expr {max($top, $cap_y + $cap_half_y)}]
# The top plates are reached on met4 and the bottom plates by their columns on met3.
set plate_top [expr {$cap_bottom + 1.0}]
set plate_bottom [expr {$cap_bottom + 0.6}]
draw_columns [dict create x1p $plate_top x1n $plate_top] [dict create zp $plate_bottom zn $plate_bottom]
draw_ring
label_ports

# OUTPUT
file mkdir build/layout
select top cell
gds write build/layout/leed_ota_core.gds
quit -noprompt
