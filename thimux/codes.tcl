namespace eval thimux::codes {
    namespace export search choose linearity check_table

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

# Every pair of codes of the outer outputs whose LSB reaches the floor, and
# of those the pair with the smallest largest |DNL|, then |INL|. Ties keep
# the lower codes.
proc thimux::codes::search {table floor} {
    variable tie_lsb
    check_table $table
    set steps [expr {[llength $table] - 1}]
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
            set pair [choose $table $k1 $k7 $floor]
            incr k7
            if {$pair eq ""} continue
            lassign $pair codes chosen
            set figures [linearity $chosen]
            set dnl [dict get $figures dnl_max]
            set inl [dict get $figures inl_max]
            if {$best eq "" || $dnl < [dict get $best dnl_max] - $tie_lsb
                    || (abs($dnl - [dict get $best dnl_max]) <= $tie_lsb && $inl < [dict get $best inl_max] - $tie_lsb)} {
                set best [dict merge $figures [dict create codes $codes transitions $chosen]]
            }
        }
        incr k1
    }
    if {$best eq ""} {
        error [format "codes: no pair of codes for outputs 1 and %d gives an LSB of %.2f mV or more (widest %.2f mV)" \
            [llength $table] [expr {$floor * 1000.0}] [expr {$widest * 1000.0}]]
    }
    return $best
}
