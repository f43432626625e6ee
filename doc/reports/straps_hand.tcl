# hand calculation of the vdd drop from the port of tflash3 to the middle of
# slice 5's supply column, the straps taken as sheets of the typical
# resistance of the PDK's Magic technology file and each slice's current as
# leaving evenly along its column
#   tclsh straps_hand.tcl I1_uA I2_uA I3_uA I4_uA I5_uA I6_uA I7_uA

namespace eval straps {
    # sheets (Ohm/sq) and cuts (Ohm)
    variable met3 0.047
    variable met4 0.047
    variable met5 0.029
    variable via3 3.41
    variable via4 0.38

    # drawn shapes of the right column and the vdd bus (um), as in the GDS
    variable port {29.085 83.16}
    variable bus 32.0
    variable trunk {39.63 57.42}
    variable trunk_end 33.6
    variable plate_top 74.68
    variable column_width 2.9
    variable spans {5 {3.755 25.72} 6 {25.24 47.205} 7 {52.715 74.68}}
    variable via3_right 42.38
    variable via4_cuts 275

    # via3 arrays over slice 5's column, by the height of their middles
    variable junctions {9.16 14.60 20.04 25.48}
    variable array_cuts 28

    # A point has no finite spreading drop, so the port is given the radius
    # that one node of a 0.25 um mesh presents. Halving it adds
    # rho I ln(2) / 2 pi, 0.017 mV at 5.27 mA.
    variable port_radius 0.05
}

# a current in uA as written on the command line, in A
proc straps::current {text} {
    if {![regexp {^(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $text] || !($text > 0) || $text >= 1e6} {
        error "'$text' is not a current in uA"
    }
    return [expr {$text * 1e-6}]
}

proc straps::width {} {
    variable trunk
    return [expr {[lindex $trunk 1] - [lindex $trunk 0]}]
}

# current that passes height y on its way down the right column
proc straps::below {currents y} {
    variable spans
    set total 0.0
    dict for {slice span} $spans {
        lassign $span low high
        set share [expr {min(1.0, max(0.0, ($y - $low) / ($high - $low)))}]
        set total [expr {$total + [dict get $currents $slice] * $share}]
    }
    return $total
}

# Conductance of a unit length at height y (S um): plate, trunk above its end
# and the met3 column where a slice has one. A column meets the plate only at
# its via3 arrays, 5.44 um apart, but the arrays hand it its share of the
# flow within about 6 um, so it is counted over its whole length.
proc straps::conductance {y} {
    variable met3
    variable met4
    variable met5
    variable trunk_end
    variable plate_top
    variable column_width
    variable spans
    set siemens [expr {[width] / $met4}]
    if {$y >= $trunk_end && $y <= $plate_top} {
        set siemens [expr {$siemens + [width] / $met5}]
    }
    foreach span [dict values $spans] {
        lassign $span low high
        if {$y > $low && $y < $high} {
            return [expr {$siemens + $column_width / $met3}]
        }
    }
    return $siemens
}

# drop from high down to low, in steps of 10 nm taken at their middle
proc straps::down {currents high low} {
    set steps [expr {max(1, round(($high - $low) / 0.01))}]
    set step [expr {($high - $low) / $steps}]
    set drop 0.0
    for {set k 0} {$k < $steps} {incr k} {
        set y [expr {$high - ($k + 0.5) * $step}]
        set drop [expr {$drop + [below $currents $y] * $step / [conductance $y]}]
    }
    return $drop
}

# Where met5 and met4 overlap, met5 carries its share r4 / (r4 + r5). At the
# top of the plate met4 takes its share over the via4 length lambda, and at
# the end of the trunk met4 takes it all.
proc straps::handover {currents} {
    variable met4
    variable met5
    variable via4
    variable via4_cuts
    variable trunk_end
    variable plate_top
    set r4 [expr {$met4 / [width]}]
    set r5 [expr {$met5 / [width]}]
    set g [expr {$via4_cuts / ($plate_top - $trunk_end) / $via4}]
    set lambda [expr {1.0 / sqrt($g * ($r4 + $r5))}]
    set top [below $currents $plate_top]
    set end [below $currents $trunk_end]
    return [expr {($r5 * $r5 * $top + $r4 * $r4 * $end) / ($r4 + $r5) * $lambda}]
}

# Slice 5 draws its current through the via3 arrays at the plate's left
# edge, so the plate beside them feeds them sideways. The draw is taken as
# even along the edge, and the mean over the plate's width of the sideways
# drop is then rho j w^3 / (3 W^2), w being the plate right of the arrays and
# j the current per um of the column.
proc straps::sideways {currents} {
    variable met4
    variable trunk
    variable via3_right
    variable spans
    lassign [dict get $spans 5] low high
    set perum [expr {[dict get $currents 5] / ($high - $low)}]
    set beside [expr {[lindex $trunk 1] - $via3_right}]
    return [expr {$met4 * $perum * $beside ** 3 / (3.0 * [width] ** 2)}]
}

# The via3 array nearest the middle of slice 5's column and the current it
# passes, the column's draw from halfway to the array below to halfway to the
# one above, or to the column's end beyond the last array.
proc straps::junction {currents} {
    variable spans
    variable junctions
    lassign [dict get $spans 5] low high
    set middle [expr {($low + $high) / 2.0}]
    set nearest 0
    for {set k 1} {$k < [llength $junctions]} {incr k} {
        if {abs([lindex $junctions $k] - $middle) < abs([lindex $junctions $nearest] - $middle)} {
            set nearest $k
        }
    }
    set y [lindex $junctions $nearest]
    set from $low
    set to $high
    if {$nearest > 0} {
        set from [expr {($y + [lindex $junctions $nearest-1]) / 2.0}]
    }
    if {$nearest < [llength $junctions] - 1} {
        set to [expr {($y + [lindex $junctions $nearest+1]) / 2.0}]
    }
    return [list $y [expr {[dict get $currents 5] * ($to - $from) / ($high - $low)}]]
}

proc straps::milliamps {amps} {
    return [format %.3f [expr {1000 * $amps}]]
}

# current at the two ends of a stretch of the right column
proc straps::between {currents high low} {
    return "[milliamps [below $currents $high]] to [milliamps [below $currents $low]]"
}

# Every part of the path as {part current_mA drop_V}. A point source on the
# middle line of a sheet H high adds rho I / 2 pi ln(H / 2 pi r) to the even
# flow along the sheet.
proc straps::parts {currents} {
    variable met5
    variable via3
    variable array_cuts
    variable port
    variable port_radius
    variable bus
    variable trunk
    variable trunk_end
    variable plate_top
    variable spans
    set total [tcl::mathop::+ {*}[dict values $currents]]
    set right [below $currents $plate_top]
    lassign [dict get $spans 5] low high
    set top5 $high
    set middle [expr {($low + $high) / 2.0}]
    set along [expr {([lindex $trunk 0] + [lindex $trunk 1]) / 2.0 - [lindex $port 0]}]
    lassign [junction $currents] junction passed
    return [list \
        [list "spreading from the port, all seven slices" [milliamps $total] \
            [expr {$met5 * $total / (2 * acos(-1)) * log($bus / (2 * acos(-1) * $port_radius))}]] \
        [list "bus as a 32 um sheet to the middle of the trunk" [milliamps $right] \
            [expr {$met5 * $right * $along / $bus}]] \
        [list "trunk, plate and columns to the end of the trunk" [between $currents $plate_top $trunk_end] \
            [down $currents $plate_top $trunk_end]] \
        [list "via4 hand-over at the plate's top and the trunk's end" [between $currents $plate_top $trunk_end] \
            [handover $currents]] \
        [list "plate and slice 6's column to the top of slice 5" [between $currents $trunk_end $top5] \
            [down $currents $trunk_end $top5]] \
        [list "plate and slice 5's column to its middle" [between $currents $top5 $middle] \
            [down $currents $top5 $middle]] \
        [list "across the plate to the via3 arrays" [milliamps [dict get $currents 5]] \
            [sideways $currents]] \
        [list [format "via3 array at %.2f um (%d cuts)" $junction $array_cuts] [milliamps $passed] \
            [expr {$passed * $via3 / $array_cuts}]]]
}

proc straps::main {arguments} {
    if {[llength $arguments] != 7} {
        puts stderr "usage: tclsh straps_hand.tcl I1_uA I2_uA I3_uA I4_uA I5_uA I6_uA I7_uA"
        exit 2
    }
    set currents {}
    foreach text $arguments slice {1 2 3 4 5 6 7} {
        if {[catch {current $text} amps]} {
            puts stderr "straps_hand: $amps"
            exit 1
        }
        dict set currents $slice $amps
    }
    puts [format "%-56s %16s %9s" part current_mA drop_mV]
    set sum 0.0
    foreach part [parts $currents] {
        lassign $part name current drop
        puts [format "%-56s %16s %9.4f" $name $current [expr {1000 * $drop}]]
        set sum [expr {$sum + $drop}]
    }
    puts [format "%-56s %16s %9.4f" total "" [expr {1000 * $sum}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    straps::main $argv
}
