namespace eval thimux::codes {
    namespace export search choose linearity check_table check_limits rank

    # figures closer than this count as equal in the ranking (LSB, V)
    variable tie_lsb 1e-9
    variable tie_volts 1e-9
}

# A table is one list of candidate transitions (V) per output, output 1
# first, candidates in code order.
proc thimux::codes::check_table {table} {
    if {![string is list $table] || [llength $table] < 3} {
        error "codes: the candidate table needs three outputs or more, got '[string range $table 0 60]'"
    }
    set output 1
    foreach row $table {
        if {![string is list $row] || [llength $row] == 0} {
            error "codes: output $output has no candidates"
        }
        set code 0
        foreach value $row {
            if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
                error "codes: output $output code $code is '$value', not a transition"
            }
            incr code
        }
        incr output
    }
}

# endpoint fit over the chosen transitions, output 1 first
proc thimux::codes::linearity {transitions} {
    set first [lindex $transitions 0]
    set lsb [expr {([lindex $transitions end] - $first) / double([llength $transitions] - 1)}]
    if {$lsb <= 0} {
        error "codes: the last transition does not lie above the first"
    }
    set dnl {}
    set inl {}
    set dnl_max 0.0
    set inl_max 0.0
    set previous $first
    set k 0
    foreach value $transitions {
        set error [expr {($value - $first) / $lsb - $k}]
        lappend inl $error
        set inl_max [expr {max($inl_max, abs($error))}]
        if {$k} {
            set step [expr {($value - $previous) / $lsb - 1.0}]
            lappend dnl $step
            set dnl_max [expr {max($dnl_max, abs($step))}]
        }
        set previous $value
        incr k
    }
    return [list lsb $lsb dnl $dnl inl $inl dnl_max $dnl_max inl_max $inl_max]
}

# Codes and transitions of one pair of codes of the outer outputs, every
# inner output on the candidate nearest its ideal point (ties to the lower
# code), or an empty list for a pair whose LSB is below the floor.
proc thimux::codes::choose {table k1 k7 floor} {
    set t1 [lindex $table 0 $k1]
    set t7 [lindex $table end $k7]
    set lsb [expr {($t7 - $t1) / double([llength $table] - 1)}]
    if {$lsb < $floor} {
        return {}
    }
    set codes [list $k1]
    set chosen [list $t1]
    set index 1
    foreach row [lrange $table 1 end-1] {
        set ideal [expr {$t1 + $index * $lsb}]
        set pick 0
        set distance Inf
        set code 0
        foreach value $row {
            set here [expr {abs($value - $ideal)}]
            if {$here < $distance} {
                set distance $here
                set pick $code
            }
            incr code
        }
        lappend codes $pick
        lappend chosen [lindex $row $pick]
        incr index
    }
    return [list [lappend codes $k7] [lappend chosen $t7]]
}

proc thimux::codes::check_limits {limits} {
    if {![string is list $limits] || [llength $limits] != 2} {
        error "codes: the limits are a DNL and an INL limit, got '$limits'"
    }
    foreach value $limits {
        if {![string is double -strict $value] || !($value > 0) || $value == Inf} {
            error "codes: limit '$value' is not a positive number of LSB"
        }
    }
}

# Figures of one pair, the codes and transitions included, or an empty list
# under the floor.
proc thimux::codes::figures {table k1 k7 floor} {
    set pair [choose $table $k1 $k7 $floor]
    if {$pair eq ""} {
        return {}
    }
    lassign $pair codes chosen
    return [dict merge [linearity $chosen] [dict create codes $codes transitions $chosen]]
}

# Order of two pairs' figures: -1 where the first ranks higher. With wide
# set the wider LSB ranks first, and then in every case the smaller largest
# |DNL|, the smaller largest |INL| and the lower codes of outputs 1 and 7.
proc thimux::codes::rank {wide a b} {
    variable tie_lsb
    variable tie_volts
    if {$wide} {
        set difference [expr {[dict get $a lsb] - [dict get $b lsb]}]
        if {abs($difference) > $tie_volts} {
            return [expr {$difference > 0 ? -1 : 1}]
        }
    }
    foreach key {dnl_max inl_max} {
        set difference [expr {[dict get $a $key] - [dict get $b $key]}]
        if {abs($difference) > $tie_lsb} {
            return [expr {$difference < 0 ? -1 : 1}]
        }
    }
    foreach code {0 end} {
        set difference [expr {[lindex [dict get $a codes] $code] - [lindex [dict get $b codes] $code]}]
        if {$difference} {
            return [expr {$difference < 0 ? -1 : 1}]
        }
    }
    return 0
}

# Every pair of codes of the outer outputs whose LSB reaches the floor.
# Pairs within both limits come first, the widest LSB of them taken, so
# that a sample keeps its full span where it can. Where no pair is within
# the limits, the smallest largest |DNL| and then |INL| is taken. The
# result holds within 1 when its pair meets both limits.
proc thimux::codes::search {table floor limits} {
    variable tie_volts
    check_table $table
    check_limits $limits
    lassign $limits dnl_limit inl_limit
    set steps [expr {[llength $table] - 1}]

    # Pairs over the floor, widest first. Equal candidates give equal
    # figures, so of equal pairs only the one of the lowest codes is kept.
    set pairs {}
    set seen {}
    set widest {}
    set k1 0
    foreach t1 [lindex $table 0] {
        set k7 0
        foreach t7 [lindex $table end] {
            set lsb [expr {($t7 - $t1) / double($steps)}]
            if {$widest eq "" || $lsb > $widest} {
                set widest $lsb
            }
            if {$lsb >= $floor && ![dict exists $seen [list $t1 $t7]]} {
                dict set seen [list $t1 $t7] {}
                lappend pairs [list $k1 $k7 $lsb]
            }
            incr k7
        }
        incr k1
    }
    if {![llength $pairs]} {
        error [format "codes: no pair of codes for outputs 1 and %d gives an LSB of %.2f mV or more (widest %.2f mV)" \
            [llength $table] [expr {$floor * 1000.0}] [expr {$widest * 1000.0}]]
    }
    set pairs [lsort -real -decreasing -index 2 $pairs]

    # The first pair within the limits ends the walk, once the pairs of
    # equal LSB after it have been compared with it.
    set best {}
    set tried {}
    foreach pair $pairs {
        lassign $pair k1 k7 lsb
        if {$best ne "" && $lsb < [dict get $best lsb] - $tie_volts} break
        set figures [figures $table $k1 $k7 $floor]
        lappend tried $figures
        if {[dict get $figures dnl_max] > $dnl_limit || [dict get $figures inl_max] > $inl_limit} continue
        if {$best eq "" || [rank 1 $figures $best] < 0} {
            set best $figures
        }
    }
    if {$best ne ""} {
        return [dict merge $best {within 1}]
    }
    foreach figures $tried {
        if {$best eq "" || [rank 0 $figures $best] < 0} {
            set best $figures
        }
    }
    return [dict merge $best {within 0}]
}
