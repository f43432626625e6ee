namespace eval thimux::bank {
    namespace export compositions targets assign choose format_table

    # squared distances closer than this (V^2) tie, and so do switching
    # points closer than this (V)
    variable tie_v2 1e-15
    variable same_v 1e-9
}

# Every composition up to gates_max. Multiples of one ratio switch at the
# same point and stay in, since the assignment keeps the largest of them.
proc thimux::bank::compositions {spec curves} {
    set limit [dict get $spec gates_max]
    set points {}
    for {set nand 0} {$nand <= $limit} {incr nand} {
        for {set nor 0} {$nand + $nor <= $limit} {incr nor} {
            if {$nand + $nor == 0} continue
            lappend points [dict create nand $nand nor $nor gates [expr {$nand + $nor}] \
                vsw [thimux::curves::switch_point $curves $nand $nor]]
        }
    }
    return [lsort -real -index end $points]
}

# the slice output's ideal point and the candidate targets around it
proc thimux::bank::targets {spec vnor vnand} {
    set span [expr {$vnand - $vnor}]
    if {$span <= 0} {
        error "bank: pure nand4 switches at [millivolts $vnand] mV, not above pure nor4 at [millivolts $vnor] mV"
    }
    set lsb [expr {$span / double(1 << [dict get $spec bits])}]
    set output [dict get $spec slice]
    set ideal [expr {$vnor + $output * $lsb}]
    set count [dict get $spec candidates]
    set pitch [expr {[dict get $spec step_lsb] * $lsb}]

    set targets {}
    for {set k 0} {$k < $count} {incr k} {
        lappend targets [expr {$ideal + ($k - ($count - 1) / 2.0) * $pitch}]
    }
    return [dict create output $output lsb $lsb span $span vnor $vnor vnand $vnand \
        ideal $ideal targets $targets]
}

# Order-preserving choice of one point for every target (both ascending)
# that minimises the sum of squared distances. Of compositions at one
# switching point the one with most gates stands for the point, because its
# mismatch averages over more cells. Equal sums go to fewer gates in total,
# then to lower switching points.
proc thimux::bank::assign {targets points} {
    variable same_v

    foreach point $points {
        foreach key {nand nor gates vsw} {
            if {![dict exists $point $key]} {
                error "bank: composition '$point' has no '$key'"
            }
        }
    }
    set sorted [lmap point $points {
        dict create nand [dict get $point nand] nor [dict get $point nor] \
            gates [dict get $point gates] vsw [dict get $point vsw]
    }]
    set sorted [lsort -real -index 7 [lsort -integer -index 5 $sorted]]

    set distinct {}
    foreach point $sorted {
        if {[llength $distinct] && abs([dict get $point vsw] - [dict get [lindex $distinct end] vsw]) < $same_v} {
            if {[dict get $point gates] > [dict get [lindex $distinct end] gates]} {
                lset distinct end $point
            }
            continue
        }
        lappend distinct $point
    }

    set count [llength $targets]
    set available [llength $distinct]
    if {$available < $count} {
        set noun [expr {$available == 1 ? "point" : "points"}]
        error "bank: only $available distinct switching $noun for $count candidates"
    }

    # best(k, j): cost of targets 0..k with target k on point j
    set best {}
    set from {}
    for {set k 0} {$k < $count} {incr k} {
        set target [lindex $targets $k]
        set row [lrepeat $available {}]
        set links [lrepeat $available -1]
        set running {}
        set running_at -1
        for {set j $k} {$j <= $available - $count + $k} {incr j} {
            if {$k > 0} {
                set earlier [lindex $best end $j-1]
                if {$earlier ne "" && ($running eq "" || [better $earlier $running])} {
                    set running $earlier
                    set running_at [expr {$j - 1}]
                }
                if {$running eq ""} continue
            }
            set point [lindex $distinct $j]
            set vsw [dict get $point vsw]
            set cost [list [expr {($vsw - $target) ** 2}] [dict get $point gates] $vsw]
            if {$k > 0} {
                set cost [lmap own $cost prior $running {expr {$own + $prior}}]
            }
            lset row $j $cost
            lset links $j $running_at
        }
        lappend best $row
        lappend from $links
    }

    set end -1
    set last [lindex $best end]
    for {set j 0} {$j < $available} {incr j} {
        set cost [lindex $last $j]
        if {$cost ne "" && ($end < 0 || [better $cost [lindex $last $end]])} {
            set end $j
        }
    }
    set picks {}
    for {set k [expr {$count - 1}]} {$k >= 0} {incr k -1} {
        set picks [linsert $picks 0 [lindex $distinct $end]]
        set end [lindex $from $k $end]
    }
    return $picks
}

proc thimux::bank::better {cost other} {
    variable tie_v2
    lassign $cost square gates vsw
    lassign $other other_square other_gates other_vsw
    if {abs($square - $other_square) > $tie_v2} {
        return [expr {$square < $other_square}]
    }
    if {$gates != $other_gates} {
        return [expr {$gates < $other_gates}]
    }
    return [expr {$vsw < $other_vsw}]
}

proc thimux::bank::choose {spec curves} {
    set vnor [thimux::curves::switch_point $curves 0 1]
    set vnand [thimux::curves::switch_point $curves 1 0]
    set slice [targets $spec $vnor $vnand]
    set picks [assign [dict get $slice targets] [compositions $spec $curves]]

    set candidates {}
    set code 0
    foreach pick $picks target [dict get $slice targets] {
        set vsw [dict get $pick vsw]
        lappend candidates [dict create code $code nand [dict get $pick nand] nor [dict get $pick nor] \
            gates [dict get $pick gates] vsw $vsw target $target \
            error_mv [expr {($vsw - $target) * 1000.0}]]
        incr code
    }
    if {[dict exists $curves kit]} {
        dict set slice kit [dict get $curves kit]
    }
    dict set slice candidates $candidates
    return $slice
}

proc thimux::bank::millivolts {volts} {
    return [format %.2f [expr {$volts * 1000.0}]]
}

# Largest step between neighbouring candidates, in volts. The choice does
# not bound it, so the table prints it beside the LSB.
proc thimux::bank::largest_step {slice} {
    set points [lmap candidate [dict get $slice candidates] {dict get $candidate vsw}]
    if {[llength $points] < 2} {
        error "bank: a step needs two candidates"
    }
    set largest 0.0
    foreach low [lrange $points 0 end-1] high [lrange $points 1 end] {
        set largest [expr {max($largest, $high - $low)}]
    }
    return $largest
}

proc thimux::bank::format_table {slice} {
    set lines [list [format "output %d: span %s mV, LSB %s mV, ideal point %s mV" \
        [dict get $slice output] [millivolts [dict get $slice span]] \
        [millivolts [dict get $slice lsb]] [millivolts [dict get $slice ideal]]]]
    lappend lines [format "%4s  %5s  %4s  %5s  %12s  %9s  %8s  %7s" \
        code NAND4 NOR4 gates "switching mV" "target mV" "error mV" "step mV"]
    set previous {}
    foreach candidate [dict get $slice candidates] {
        dict with candidate {}
        set step [expr {$previous eq "" ? "" : [format %.2f [expr {($vsw - $previous) * 1000.0}]]}]
        lappend lines [format "%4d  %5d  %4d  %5d  %12.2f  %9.2f  %+8.2f  %7s" \
            $code $nand $nor $gates [expr {$vsw * 1000.0}] [expr {$target * 1000.0}] $error_mv $step]
        set previous $vsw
    }
    set step [largest_step $slice]
    lappend lines [format "largest step %s mV (%.3f LSB)" [millivolts $step] [expr {$step / [dict get $slice lsb]}]]
    return [join $lines \n]
}

namespace eval thimux::cli {}

proc thimux::cli::cmd_slice {spec arguments} {
    set options [options $arguments {curves out}]
    require $options {curves out}
    set curves [read_dict [dict get $options curves]]

    # the choice is made on nominal curves only
    set path [dict get $options curves]
    foreach key {kit corner temp} {
        if {![dict exists $curves $key]} {
            fail "$path has no '$key'"
        }
    }
    if {[dict get $curves kit] ne [dict get $spec kit] || [dict get $curves corner] ne "tt"
            || [dict get $curves temp] != 27} {
        fail "$path holds curves of [dict get $curves kit] at [dict get $curves corner]\
            [dict get $curves temp] C, the slice needs [dict get $spec kit] at tt 27 C"
    }

    set slice [thimux::bank::choose $spec $curves]
    dict set slice gates_max [dict get $spec gates_max]
    set bank [dict create kit [dict get $spec kit] outputs [dict create [dict get $slice output] $slice]]
    write_dict [file join [dict get $options out] bank.dict] $bank
    puts [thimux::bank::format_table $slice]
}
