namespace eval thimux::codes {
    namespace export search linearity check_table

    # figures closer than this (in LSB) count as equal in the ranking
    variable tie_lsb 1e-9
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
    set count [llength $transitions]
    set first [lindex $transitions 0]
    set lsb [expr {([lindex $transitions end] - $first) / double($count - 1)}]
    if {$lsb <= 0} {
        error "codes: the last transition does not lie above the first"
    }
    set dnl {}
    set inl {}
    foreach low [lrange $transitions 0 end-1] high [lrange $transitions 1 end] {
        lappend dnl [expr {($high - $low) / $lsb - 1.0}]
    }
    set k 0
    foreach value $transitions {
        lappend inl [expr {($value - $first) / $lsb - $k}]
        incr k
    }
    return [dict create lsb $lsb dnl $dnl inl $inl \
        dnl_max [largest $dnl] inl_max [largest $inl]]
}

proc thimux::codes::largest {values} {
    set largest 0.0
    foreach value $values {
        set largest [expr {max($largest, abs($value))}]
    }
    return $largest
}

# Every pair of codes of the outer outputs whose LSB reaches the floor, the
# inner outputs on the candidate nearest their ideal point, and the pair with
# the smallest largest |DNL|, then |INL|. Ties keep the lower codes.
proc thimux::codes::search {table floor} {
    variable tie_lsb
    check_table $table
    set count [llength $table]
    set steps [expr {$count - 1}]
    set inner [lrange $table 1 end-1]
    set best {}
    set widest {}

    set k1 0
    foreach t1 [lindex $table 0] {
        set k7 0
        foreach t7 [lindex $table end] {
            set lsb [expr {($t7 - $t1) / double($steps)}]
            if {$widest eq "" || $lsb > $widest} {
                set widest $lsb
            }
            if {$lsb < $floor} {
                incr k7
                continue
            }
            set codes [list $k1]
            set chosen [list $t1]
            set index 1
            foreach row $inner {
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
            lappend codes $k7
            lappend chosen $t7
            set figures [linearity $chosen]
            set dnl [dict get $figures dnl_max]
            set inl [dict get $figures inl_max]
            if {$best eq "" || $dnl < [dict get $best dnl_max] - $tie_lsb
                    || (abs($dnl - [dict get $best dnl_max]) <= $tie_lsb && $inl < [dict get $best inl_max] - $tie_lsb)} {
                set best [dict merge $figures [dict create codes $codes transitions $chosen]]
            }
            incr k7
        }
        incr k1
    }
    if {$best eq ""} {
        error [format "codes: no pair of codes for outputs 1 and %d gives an LSB of %.2f mV or more (widest %.2f mV)" \
            $count [expr {$floor * 1000.0}] [expr {$widest * 1000.0}]]
    }
    return $best
}
