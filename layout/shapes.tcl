proc um {value} { return [format "%.3fum" $value] }

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc place {cell x y} {
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0
}

# A port label on metal in the top cell, numbered in the schematic's order
proc pin {name layer x1 y1 x2 y2 index} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
    label $name center $layer
    port make $index
}

# One device cell from the kit's generator inside holder, without guard rings
proc device_cell {holder device args} {
    set parameters [sky130::${device}_defaults]
    dict set parameters guard 0
    foreach {name value} $args { dict set parameters $name $value }
    set before [cellname list children $holder]
    box 0 0 0 0
    magic::gencell sky130::$device generated {*}$parameters
    foreach child [cellname list children $holder] {
        if {[lsearch $before $child] < 0} { return $child }
    }
    error "generator made no cell for $device"
}
