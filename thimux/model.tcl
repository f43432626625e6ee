namespace eval thimux::model {
    namespace export parameters switch_point heuristic

    variable forms {stack paper}
    variable bisections 60
}

# Square-law parameters of the four terms of a block. The stack form takes
# each stack's own fit. The paper's form counts a stack of four as one
# device of four times the length, with the single device's threshold.
proc thimux::model::parameters {condition form} {
    if {![dict exists $condition devices]} {
        error "model: the condition has no device fits"
    }
    set devices [dict get $condition devices]
    foreach term {n p n4 p4} {
        foreach key {k vt} {
            if {![dict exists $devices $term $key]} {
                error "model: no $key of term $term"
            }
            set value [dict get $devices $term $key]
            if {![string is double -strict $value] || $value != $value} {
                error "model: $key of term $term is '$value', not a number"
            }
            if {$key eq "k" && $value <= 0} {
                error "model: k of term $term is $value, not positive"
            }
        }
    }
    set kn [dict get $devices n k]
    set vtn [dict get $devices n vt]
    set kp [dict get $devices p k]
    set vtp [dict get $devices p vt]
    switch -- $form {
        stack {
            return [dict create kn $kn vtn $vtn kp $kp vtp $vtp \
                kn4 [dict get $devices n4 k] vtn4 [dict get $devices n4 vt] \
                kp4 [dict get $devices p4 k] vtp4 [dict get $devices p4 vt]]
        }
        paper {
            return [dict create kn $kn vtn $vtn kp $kp vtp $vtp \
                kn4 [expr {$kn / 4.0}] vtn4 $vtn kp4 [expr {$kp / 4.0}] vtp4 $vtp]
        }
        default {
            error "model: unknown form '$form' (known: stack, paper)"
        }
    }
}

proc thimux::model::square {overdrive} {
    return [expr {$overdrive > 0 ? $overdrive * $overdrive : 0.0}]
}

# overdrive of a p-channel term, thresholds held as magnitudes
proc thimux::model::overdrive_p {vdd vin vtp} {
    return [expr {$vdd - $vin - $vtp}]
}

# Current into the joined output of a NAND4 and b NOR4 with every device in
# saturation: the NAND4 stacks and the NOR4 parallel devices pull down, the
# NAND4 parallel devices and the NOR4 stacks pull up.
proc thimux::model::excess {parameters vdd nand nor vin} {
    dict with parameters {}
    set down [expr {$nand * $kn4 * [square [expr {$vin - $vtn4}]] \
        + 4 * $nor * $kn * [square [expr {$vin - $vtn}]]}]
    set up [expr {4 * $nand * $kp * [square [overdrive_p $vdd $vin $vtp]] \
        + $nor * $kp4 * [square [overdrive_p $vdd $vin $vtp4]]}]
    return [expr {$down - $up}]
}

# Input at which the pull-down and pull-up currents of a block are equal.
# The pull-down grows and the pull-up falls with vin, so the balance has one
# root between the rails, found by bisection. With equal thresholds in each
# network this is equation (4) of the paper with r = sqrt(betaN / betaP).
proc thimux::model::switch_point {parameters vdd nand nor} {
    variable bisections
    thimux::netlist::check_composition $nand $nor
    set low 0.0
    set high [expr {double($vdd)}]
    if {[excess $parameters $vdd $nand $nor $low] >= 0 || [excess $parameters $vdd $nand $nor $high] <= 0} {
        error "model: a${nand}b$nor has no balance between 0 and $vdd V"
    }
    for {set i 0} {$i < $bisections} {incr i} {
        set middle [expr {($low + $high) / 2.0}]
        if {[excess $parameters $vdd $nand $nor $middle] < 0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# The paper's heuristic (section 3.1): for every output, the NAND count of a
# block of q gates whose threshold is nearest the ideal one. thresholds holds
# the threshold of every NAND count 0 to q. Equal errors go to the lower
# count.
proc thimux::model::heuristic {ideals thresholds} {
    if {[llength $thresholds] < 2} {
        error "heuristic: [llength $thresholds] thresholds, at least 2 are needed"
    }
    foreach value [concat $ideals $thresholds] {
        if {![string is double -strict $value] || $value != $value} {
            error "heuristic: '$value' is not a voltage"
        }
    }
    set picks {}
    foreach ideal $ideals {
        set best -1
        set count 0
        foreach threshold $thresholds {
            set error [expr {($ideal - $threshold) ** 2}]
            if {$best < 0 || $error < $least} {
                set best $count
                set least $error
            }
            incr count
        }
        lappend picks $best
    }
    return $picks
}

proc thimux::model::squared_error {ideals thresholds counts} {
    set sum 0.0
    foreach ideal $ideals count $counts {
        set sum [expr {$sum + ($ideal - [lindex $thresholds $count]) ** 2}]
    }
    return $sum
}

# Block of q gates for every output, NAND counts evenly spaced before and
# chosen by the heuristic after. The ideal thresholds lie evenly between the
# pure NOR4 and the pure NAND4 block, which are the first and last outputs.
proc thimux::model::heuristic_table {thresholds outputs} {
    set q [expr {[llength $thresholds] - 1}]
    if {$outputs < 2 || $q % ($outputs - 1)} {
        error "heuristic: $q gates cannot be spaced evenly over $outputs outputs"
    }
    set first [lindex $thresholds 0]
    set last [lindex $thresholds end]
    set ideals {}
    set even {}
    for {set i 0} {$i < $outputs} {incr i} {
        lappend ideals [expr {$first + $i * ($last - $first) / ($outputs - 1.0)}]
        lappend even [expr {$i * $q / ($outputs - 1)}]
    }
    set picks [heuristic $ideals $thresholds]
    set before [squared_error $ideals $thresholds $even]
    set after [squared_error $ideals $thresholds $picks]
    return [dict create ideals $ideals even $even picks $picks before $before after $after]
}

namespace eval thimux::cli {}

# heuristic of both forms at one condition, with the simulated thresholds
# of the picked blocks beside the predicted ones
proc thimux::model::run_heuristic {spec condition} {
    variable forms
    set vdd [dict get $condition vdd]
    set q [dict get $spec gates_max]
    set outputs [expr {(1 << [dict get $spec bits]) - 1}]

    set simulated {}
    for {set nand 0} {$nand <= $q} {incr nand} {
        set block a${nand}b[expr {$q - $nand}]
        if {![dict exists $condition curve $block]} {
            error "heuristic: no current-balance point of $block"
        }
        lappend simulated [dict get $condition curve $block]
    }

    set result [dict create q $q outputs $outputs simulated $simulated]
    foreach form $forms {
        set parameters [parameters $condition $form]
        set predicted {}
        for {set nand 0} {$nand <= $q} {incr nand} {
            lappend predicted [switch_point $parameters $vdd $nand [expr {$q - $nand}]]
        }
        set table [heuristic_table $predicted $outputs]
        set check [heuristic_table $simulated $outputs]
        dict set table predicted $predicted
        dict set table simulated_before [dict get $check before]
        dict set table simulated_after [squared_error [dict get $check ideals] $simulated [dict get $table picks]]
        dict set result $form $table
    }
    return $result
}

proc thimux::model::percent {after before} {
    if {$before <= 0} {
        error "heuristic: the squared error before the heuristic is zero, so no ratio can be given"
    }
    return [format %.1f%% [expr {100.0 * $after / $before}]]
}

proc thimux::model::format_heuristic {result} {
    variable forms
    set lines {}
    foreach form $forms {
        set table [dict get $result $form]
        lappend lines "$form form, blocks of [dict get $result q] gates" \
            [format "%6s  %9s  %5s  %9s  %6s  %9s  %9s" output "ideal mV" even "model mV" picked "model mV" "sim mV"]
        for {set i 0} {$i < [dict get $result outputs]} {incr i} {
            set even [lindex [dict get $table even] $i]
            set pick [lindex [dict get $table picks] $i]
            lappend lines [format "%6d  %9.2f  %5d  %9.2f  %6d  %9.2f  %9.2f" [expr {$i + 1}] \
                [expr {[lindex [dict get $table ideals] $i] * 1000}] \
                $even [expr {[lindex [dict get $table predicted] $even] * 1000}] \
                $pick [expr {[lindex [dict get $table predicted] $pick] * 1000}] \
                [expr {[lindex [dict get $result simulated] $pick] * 1000}]]
        }
        lappend lines [format "squared error on the model %.3g V2 before, %.3g V2 after, ratio %s (paper 9.1%%)" \
            [dict get $table before] [dict get $table after] [percent [dict get $table after] [dict get $table before]]] \
            [format "squared error on the simulated points %.3g V2 before, %.3g V2 after, ratio %s" \
            [dict get $table simulated_before] [dict get $table simulated_after] \
            [percent [dict get $table simulated_after] [dict get $table simulated_before]]] ""
    }
    return [string trimright [join $lines \n]]
}

namespace eval thimux::cli {}

proc thimux::cli::cmd_heuristic {spec arguments} {
    set options [options $arguments {fits out}]
    require $options fits
    set fits [read_stage $spec fits [dict get $options fits]]
    if {![dict exists $fits conditions tt_27]} {
        fail "[dict get $options fits] has no fits at tt 27 C"
    }
    set result [thimux::model::run_heuristic $spec [dict get $fits conditions tt_27]]
    puts "heuristic on [dict get $spec kit] at tt 27 C"
    puts [thimux::model::format_heuristic $result]
    if {[dict exists $options out]} {
        write_stage $spec heuristic [file join [dict get $options out] heuristic.dict] $result
    }
}
