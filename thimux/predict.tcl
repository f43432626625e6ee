namespace eval thimux::predict {
    namespace export groups sweep compare format_report

    # Instance setup in the kit's models grows faster than the transistor
    # count (on sky130 a deck of 16 blocks of 12 gates took 38 s to expand
    # and one of 4 blocks 2 s), so blocks are swept in decks of at most this
    # many gates.
    variable gates_per_deck 96

    # each block is swept this far either side of its current-balance point
    variable half_window 0.01
}

proc thimux::predict::compositions {gates_max} {
    set list {}
    for {set total 1} {$total <= $gates_max} {incr total} {
        for {set nand 0} {$nand <= $total} {incr nand} {
            lappend list [list $nand [expr {$total - $nand}]]
        }
    }
    return $list
}

# consecutive compositions in decks of at most limit gates, a larger block alone
proc thimux::predict::groups {compositions limit} {
    set groups {}
    set group {}
    set gates 0
    foreach composition $compositions {
        lassign $composition nand nor
        set size [expr {$nand + $nor}]
        if {[llength $group] && $gates + $size > $limit} {
            lappend groups $group
            set group {}
            set gates 0
        }
        lappend group $composition
        incr gates $size
    }
    if {[llength $group]} {
        lappend groups $group
    }
    return $groups
}

# Every block of the group gets its own input, its current-balance point
# plus the common sweep t, so that one short sweep crosses them all.
proc thimux::predict::deck {spec table condition group centres} {
    variable half_window
    set vdd [dict get $condition vdd]
    set step [expr {[dict get $spec sweep_mv] / 1000.0}]

    set body [list "vdd vdd 0 $vdd" "vss vss 0 0" "vt t 0 0"]
    set vectors {}
    foreach composition $group {
        set name a[join $composition b]
        lappend body [string trimright [thimux::netlist::tblk $table {*}$composition]] \
            "vofs_$name vin_$name x_$name [format %.6f [dict get $centres $name]]" \
            "e_$name x_$name 0 t 0 1" \
            "x_$name vin_$name blk_$name out_$name vdd vss [thimux::netlist::tblk_name {*}$composition]"
        lappend vectors v(blk_$name)
    }
    set commands [list "dc vt [expr {-$half_window}] $half_window $step" "wrdata sweep.data [join $vectors]"]
    return [thimux::spice::deck "block sweeps at [thimux::fit::condition_name $condition]" $table \
        [dict get $condition corner] [dict get $condition temp] [join $body \n] $commands]
}

proc thimux::predict::check_fits {spec fits} {
    foreach key {kit vdd gates_max conditions} {
        if {![dict exists $fits $key]} {
            error "predict: the fits have no '$key'"
        }
    }
    if {[dict get $fits kit] ne [dict get $spec kit]} {
        error "predict: the fits are for kit [dict get $fits kit], the spec is for [dict get $spec kit]"
    }
    if {[dict get $fits gates_max] < [dict get $spec gates_max]} {
        error "predict: the fits hold blocks of up to [dict get $fits gates_max] gates, the spec asks for [dict get $spec gates_max]"
    }
    if {[dict size [dict get $fits conditions]] == 0} {
        error "predict: the fits hold no condition"
    }
}

# DC sweep of every block at every condition of the fits. Returns the block
# output's vdd/2 crossing of each composition by condition, and the run times.
proc thimux::predict::sweep {spec table fits dir jobs} {
    variable gates_per_deck
    check_fits $spec $fits
    set groups [groups [compositions [dict get $spec gates_max]] $gates_per_deck]

    set runs {}
    set plan {}
    dict for {name condition} [dict get $fits conditions] {
        foreach key {corner temp vdd low curve} {
            if {![dict exists $condition $key]} {
                error "predict: condition $name has no '$key'"
            }
        }
        set index 0
        foreach group $groups {
            set run [file join $dir run_${name}_$index]
            lappend runs $run [deck $spec $table $condition $group [dict get $condition curve]]
            lappend plan $name $run $group
            incr index
        }
    }
    set start [clock milliseconds]
    thimux::spice::run_all $table $runs $jobs
    set wall [expr {([clock milliseconds] - $start) / 1000.0}]

    set swept {}
    foreach {name run group} $plan {
        set condition [dict get $fits conditions $name]
        set half [expr {[dict get $condition vdd] / 2.0}]
        set data [thimux::spice::read_data [file join $run sweep.data]]
        if {![dict exists $data v-sweep]} {
            error "predict: run $run: no sweep column in sweep.data"
        }
        foreach composition $group {
            set block a[join $composition b]
            if {![dict exists $data v(blk_$block)]} {
                error "predict: run $run: no column 'v(blk_$block)' in sweep.data"
            }
            set centre [dict get $condition curve $block]
            set vin [lmap t [dict get $data v-sweep] {expr {$centre + $t}}]
            dict set swept $name $block [thimux::curves::crossing $vin [dict get $data v(blk_$block)] $half \
                "v(blk) of tblk_$block at $name"]
        }
    }
    return [dict create swept $swept wall_s $wall core_s [thimux::spice::core_seconds] \
        decks [expr {[llength $runs] / 2}]]
}

# model against sweep for every composition, condition and form
proc thimux::predict::compare {fits swept} {
    set result {}
    dict for {name condition} [dict get $fits conditions] {
        if {![dict exists $swept $name]} {
            error "predict: no sweep at $name"
        }
        set vdd [dict get $condition vdd]
        foreach form $thimux::model::forms {
            set parameters($form) [thimux::model::parameters $condition $form]
        }
        dict for {block measured} [dict get $swept $name] {
            regexp {^a(\d+)b(\d+)$} $block -> nand nor
            set entry [dict create swept $measured curve [dict get $condition curve $block]]
            foreach form $thimux::model::forms {
                if {[catch {thimux::model::switch_point $parameters($form) $vdd $nand $nor} model]} {
                    if {![string match "model: * has no balance *" $model]} {
                        error $model
                    }
                    set model none
                }
                dict set entry $form $model
                dict set entry ${form}_error [expr {$model eq "none" ? "none" : $model - $measured}]
            }
            dict set result $name $block $entry
        }
    }
    return $result
}

# A model that finds no balance between the rails has missed by more than
# any figure, so such an error counts as infinite.
proc thimux::predict::magnitude {value} {
    if {$value eq "none"} {
        return Inf
    }
    if {![string is double -strict $value] || $value != $value} {
        error "predict: error '$value' is not a voltage"
    }
    return [expr {abs($value)}]
}

# largest magnitude of an error, with its block and condition; equal
# magnitudes keep the first found
proc thimux::predict::worst {errors key {names {}}} {
    set best {}
    dict for {name blocks} $errors {
        if {[llength $names] && $name ni $names} continue
        dict for {block entry} $blocks {
            set value [dict get $entry $key]
            set size [magnitude $value]
            if {$best eq "" || $size > [magnitude [lindex $best 0]]} {
                set best [list $value $block $name]
            }
        }
    }
    if {$best eq ""} {
        error "predict: no error to rank"
    }
    return $best
}

# every composition whose error exceeds limit at some condition, with its
# largest error there
proc thimux::predict::over {errors key limit {names {}}} {
    set blocks {}
    dict for {name entries} $errors {
        if {[llength $names] && $name ni $names} continue
        dict for {block entry} $entries {
            set value [dict get $entry $key]
            if {[magnitude $value] <= $limit} continue
            if {![dict exists $blocks $block] || [magnitude $value] > [magnitude [lindex [dict get $blocks $block] 0]]} {
                dict set blocks $block [list $value $name]
            }
        }
    }
    return $blocks
}

proc thimux::predict::millivolts {volts} {
    if {$volts eq "none"} {
        return none
    }
    return [format %+.1f [expr {$volts * 1000.0}]]
}

proc thimux::predict::describe {volts} {
    if {$volts eq "none"} {
        return "no balance between the rails"
    }
    return "[millivolts $volts] mV"
}

proc thimux::predict::format_report {fits errors limit} {
    set names [dict keys $errors]
    set gating [lmap name $names {
        expr {[dict get $fits conditions $name low] ? [continue] : $name}
    }]

    lappend lines "Largest |model - sweep| at each condition, in mV"
    lappend lines [format "%-14s  %8s  %-9s  %8s  %-9s  %10s" condition stack block paper block "curve-sweep"]
    foreach name $names {
        lassign [worst [dict create $name [dict get $errors $name]] stack_error] stack stack_block
        lassign [worst [dict create $name [dict get $errors $name]] paper_error] paper paper_block
        set agreement [worst [dict create $name [dict map {block entry} [dict get $errors $name] {
            dict create gap [expr {[dict get $entry curve] - [dict get $entry swept]}]
        }]] gap]
        lappend lines [format "%-14s  %8s  %-9s  %8s  %-9s  %10s" $name [millivolts $stack] $stack_block \
            [millivolts $paper] $paper_block [format %+.4f [expr {[lindex $agreement 0] * 1000}]]]
    }

    foreach form $thimux::model::forms {
        lappend lines ""
        set key ${form}_error
        lassign [worst $errors $key $gating] value block name
        lappend lines "$form form: largest error [describe $value] ($block at $name) over the\
            [llength $gating] conditions at nominal supply"
        set failing [over $errors $key $limit $gating]
        if {[dict size $failing] == 0} {
            lappend lines "$form form: every composition within [format %g [expr {$limit * 1000}]] mV"
        } else {
            lappend lines "$form form: [dict size $failing] compositions exceed [format %g [expr {$limit * 1000}]] mV:"
            set row {}
            dict for {block entry} $failing {
                lappend row [format "%s %s (%s)" $block [describe [lindex $entry 0]] [lindex $entry 1]]
                if {[llength $row] == 3} {
                    lappend lines "  [join $row {, }]"
                    set row {}
                }
            }
            if {[llength $row]} {
                lappend lines "  [join $row {, }]"
            }
        }
    }

    foreach form $thimux::model::forms {
        lappend lines "" "$form form, model - sweep in mV, by composition and condition"
        set header [format %-6s block]
        foreach name $names {
            append header [format " %8s" [string map {_ " "} $name]]
        }
        lappend lines $header
        foreach block [dict keys [dict get $errors [lindex $names 0]]] {
            set row [format %-6s $block]
            foreach name $names {
                append row [format " %8s" [millivolts [dict get $errors $name $block ${form}_error]]]
            }
            lappend lines $row
        }
    }
    return [join $lines \n]
}

# The stack form against the limit at the conditions of nominal supply.
# Returns the failure, or nothing when every block holds.
proc thimux::predict::verdict {fits errors limit} {
    set names [lmap name [dict keys $errors] {
        expr {[dict get $fits conditions $name low] ? [continue] : $name}
    }]
    if {[llength $names] == 0} {
        error "predict: no condition at nominal supply to judge"
    }
    set row [format %g [expr {$limit * 1000}]]
    lassign [worst $errors stack_error $names] value block name
    if {$value eq "none"} {
        return "tblk_$block at $name misses the $row mV of the predict row:\
            the model finds no switching point between the rails"
    }
    if {abs($value) > $limit} {
        return "tblk_$block at $name misses the $row mV of the predict row: model - sweep is [describe $value]"
    }
    return ""
}

namespace eval thimux::cli {}

proc thimux::cli::cmd_predict {spec arguments} {
    set options [dict merge {jobs 1} [options $arguments {fits out jobs max_mv}]]
    require $options {fits out}
    set table [thimux::kit::table [dict get $spec kit]]
    set fits [read_stage $spec fits [dict get $options fits]]
    set out [dict get $options out]
    set limit 0.020
    if {[dict exists $options max_mv]} {
        set max_mv [dict get $options max_mv]
        if {![string is double -strict $max_mv] || $max_mv <= 0} {
            fail "option -max_mv: '$max_mv' is not a positive voltage in mV"
        }
        set limit [expr {$max_mv / 1000.0}]
    }

    set result [thimux::predict::sweep $spec $table $fits $out [dict get $options jobs]]
    set errors [thimux::predict::compare $fits [dict get $result swept]]
    set report [thimux::predict::format_report $fits $errors $limit]
    set timing [format "%d decks, %.1f s of ngspice on %d jobs, %.1f s wall" [dict get $result decks] \
        [dict get $result core_s] [dict get $options jobs] [dict get $result wall_s]]
    write_stage $spec predict [file join $out predict.dict] [dict create errors $errors timing $result]
    set channel [open [file join $out report.txt] w]
    puts $channel "$report\n\n$timing"
    close $channel
    puts $report
    puts "\npredict: $timing"

    if {[dict exists $options max_mv]} {
        set message [thimux::predict::verdict $fits $errors $limit]
        if {$message ne ""} {
            fail $message
        }
        puts [format "predict: every block within %s mV" [dict get $options max_mv]]
    }
}
