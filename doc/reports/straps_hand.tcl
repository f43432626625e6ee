# hand calculation of the vdd drop from the port of tflash3 to the middle of
# slice 5's supply column, the straps taken as sheets of the typical
# resistance of the PDK's Magic technology file and each slice's current as
# leaving evenly along its column
#   tclsh straps_hand.tcl I5_uA I6_uA I7_uA
if {[llength $argv] != 3} {
    puts stderr "usage: tclsh straps_hand.tcl I5_uA I6_uA I7_uA"
    exit 2
}
foreach value $argv {
    if {![string is double -strict $value] || $value <= 0} {
        puts stderr "straps_hand: '$value' is not a current in uA"
        exit 1
    }
}
lassign [lmap value $argv {expr {$value * 1e-6}}] i5 i6 i7
set current [dict create 5 $i5 6 $i6 7 $i7]

# geometry of the right column (um) and sheet resistance (Ohm/sq)
set width 17.79
set met5 0.029
set met4 0.047
set both [expr {$met5 * $met4 / ($met5 + $met4)}]
set port {29.09 83.16}
set trunk_left 39.63
set bus 32.0
set plate_top 74.68
set trunk_low 33.6
set spans {5 {3.755 25.72} 6 {25.24 47.205} 7 {52.715 74.68}}
set via3 3.41
set cuts 385

# current that passes height y on its way down
proc below {y} {
    global spans current
    set total 0.0
    dict for {slice span} $spans {
        lassign $span low high
        if {$y >= $high} {
            set total [expr {$total + [dict get $current $slice]}]
        } elseif {$y > $low} {
            set total [expr {$total + [dict get $current $slice] * ($y - $low) / ($high - $low)}]
        }
    }
    return $total
}

proc sheet {y} {
    global met5 met4 both plate_top trunk_low
    if {$y > $plate_top} {
        return $met5
    }
    return [expr {$y >= $trunk_low ? $both : $met4}]
}

# drop down the trunk from high to low, in steps of 10 nm
proc down {high low} {
    global width
    set drop 0.0
    for {set y $high} {$y > $low} {set y [expr {$y - 0.01}]} {
        set drop [expr {$drop + [sheet $y] / $width * 0.01 * [below $y]}]
    }
    return $drop
}

set middle [expr {(3.755 + 25.72) / 2.0}]
set total_current [expr {$i5 + $i6 + $i7}]
set parts [list \
    "bus, port to the trunk" [expr {$met5 * ($trunk_left - [lindex $port 0]) / $bus * $total_current}] \
    "met5 from the middle of the bus to the plate" [down [lindex $port 1] $plate_top] \
    "met5 and met4 plate to the end of the trunk" [down $plate_top $trunk_low] \
    "met4 plate alone to the top of slice 5" [down $trunk_low 25.72] \
    "plate along slice 5 to its middle" [down 25.72 $middle] \
    "via3 array of the column, half the slice's current" [expr {$via3 / $cuts * $i5 / 2.0}]]
set sum 0.0
foreach {part drop} $parts {
    puts [format "%-52s %.4f mV" $part [expr {1000 * $drop}]]
    set sum [expr {$sum + $drop}]
}
puts [format "%-52s %.4f mV" total [expr {1000 * $sum}]]
