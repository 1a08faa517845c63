# HELPERS
source layout/shapes.tcl
source layout/rows.tcl

# DEVICES
set holder leed_bias_devices
load $holder

# The snakes are generated before any transistor, because after one the generator draws a
# single leg whatever nx is.
foreach {length legs} {25 2 20 2 120 8 100 8} {
    generate sky130_fd_pr__res_high_po_0p35 w 0.35 l [leg $length $legs] nx $legs snake 1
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
collect_spans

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
    set best {}
    foreach x [column_candidates $net] {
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
        set cost [column_cost $net $x]
        if {$best eq "" || $cost < [lindex $best 1]} { set best [list $x $cost] }
    }
    if {$best eq ""} { error "no room for the column of $net" }
    dict set column $net [lindex $best 0]
    lappend placed_columns [list [lindex $best 0] $first $last $port]
}

# TRACKS AND ROWS
pack_tracks
stack_rows

# DRAWING
load leed_bias
place_rows
tap_strips
cover_pfet_rows $pfet_rows
draw_tracks
ring_bounds $top
draw_columns
draw_ring
label_ports

# OUTPUT
file mkdir build/layout
select top cell
gds write build/layout/leed_bias.gds
quit -noprompt
