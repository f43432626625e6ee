package require math::statistics

namespace eval thimux::fit {
    namespace export conditions network measure fit_line condition_name

    variable corners {tt ss ff sf fs}
    variable temps {-40 27 125}

    # the device of each term, the cell it is taken from and how it sits there
    variable terms {
        n  {role nor4  polarity n shape single}
        p  {role nand4 polarity p shape single}
        n4 {role nand4 polarity n shape stack}
        p4 {role nor4  polarity p shape stack}
    }
}

proc thimux::fit::condition_name {condition} {
    set name [dict get $condition corner]_[dict get $condition temp]
    if {[dict exists $condition low] && [dict get $condition low]} {
        append name _[dict get $condition vdd]V
    }
    return $name
}

# The fifteen corner and temperature points at nominal supply, then slow
# cold and fast hot at the kit's low supply, which are reported but gate
# nothing. The short set is the typical point and the two ends of the span.
proc thimux::fit::conditions {spec table set} {
    variable corners
    variable temps
    set vdd [dict get $spec vdd]
    set low [dict get $table vdd_low]
    switch -- $set {
        all {
            set list {}
            foreach corner $corners {
                foreach temp $temps {
                    lappend list [dict create corner $corner temp $temp vdd $vdd low 0]
                }
            }
            lappend list [dict create corner ss temp -40 vdd $low low 1] \
                [dict create corner ff temp 125 vdd $low low 1]
            return $list
        }
        short {
            return [list [dict create corner tt temp 27 vdd $vdd low 0] \
                [dict create corner ss temp -40 vdd $vdd low 0] \
                [dict create corner ff temp 125 vdd $vdd low 0]]
        }
        typical {
            return [list [dict create corner tt temp 27 vdd $vdd low 0]]
        }
        default {
            error "fit: unknown condition set '$set' (known: all, short, typical)"
        }
    }
}

# Device lines of one network of a kit cell, gates on vin and the output on
# the given net. A single device is one that joins the output to a supply.
# A stack is every device of the polarity, four of them, none of which joins
# the output straight to a supply.
proc thimux::fit::network {table role polarity shape output prefix} {
    set cell [thimux::kit::cell $table $role]
    set pins [thimux::kit::pins $table $cell]
    set supplies [dict get $table supplies]
    set outputs [lsearch -all -inline -regexp $pins {^[XY]$}]
    if {[llength $outputs] != 1} {
        error "fit: $cell has no single output pin among $pins"
    }
    set outpin [lindex $outputs 0]

    set chosen {}
    foreach device [thimux::kit::devices $table $cell] {
        set isn [regexp {nfet|nmos} [dict get $device model]]
        if {($polarity eq "n") != $isn} continue
        set ends [list [dict get $device drain] [dict get $device source]]
        set supplied 0
        foreach end $ends {
            incr supplied [dict exists $supplies $end]
        }
        set outer [expr {$outpin in $ends && $supplied == 1}]
        if {$shape eq "single" && $outer} {
            set chosen [list $device]
            break
        }
        if {$shape eq "stack"} {
            if {$outer} {
                error "fit: $cell $polarity-channel [dict get $device name] joins $outpin to a supply, not a stack"
            }
            lappend chosen $device
        }
    }
    if {[llength $chosen] == 0} {
        error "fit: $cell has no $polarity-channel $shape network"
    }
    if {$shape eq "stack" && [llength $chosen] != 4} {
        error "fit: $cell has [llength $chosen] $polarity-channel devices in its stack, not 4"
    }

    set lines {}
    foreach device $chosen {
        set nets {}
        foreach terminal {drain gate source bulk} {
            set net [dict get $device $terminal]
            if {$net eq $outpin} {
                lappend nets $output
            } elseif {[dict exists $supplies $net]} {
                lappend nets [dict get $supplies $net]
            } elseif {$net in $pins} {
                lappend nets vin
            } else {
                lappend nets ${prefix}_[string map {# h} $net]
            }
        }
        set parameters {}
        dict for {key value} $device {
            if {$key in {name drain gate source bulk model}} continue
            lappend parameters $key=[format %.12g $value]
        }
        lappend lines "[dict get $device name]_$prefix [join $nets] [dict get $device model] [join $parameters]"
    }
    return [join $lines \n]
}

# One sweep per condition: the four fitted networks and the tied NAND4 and
# NOR4 of the current-balance method, every output held at vdd/2.
proc thimux::fit::deck {spec table condition} {
    variable terms
    set vdd [dict get $condition vdd]
    set half [expr {$vdd / 2.0}]
    set step [expr {[dict get $spec sweep_mv] / 1000.0}]

    set body [list "vdd vdd 0 $vdd" "vss vss 0 0" "vin vin 0 0"]
    dict for {term facts} $terms {
        lappend body "vy_$term y_$term 0 $half" \
            [network $table [dict get $facts role] [dict get $facts polarity] [dict get $facts shape] y_$term $term]
    }
    lappend body "vnand ynand 0 $half" "vnor ynor 0 $half" \
        [thimux::netlist::instance $table xnand nand4 {A vin B vin C vin D vin Y ynand}] \
        [thimux::netlist::instance $table xnor nor4 {A vin B vin C vin D vin Y ynor}]

    # pull-down current leaves the held output, pull-up current enters it
    set commands [list "dc vin 0 $vdd $step"]
    set names {}
    dict for {term facts} $terms {
        if {[dict get $facts polarity] eq "n"} {
            lappend commands "let $term = -i(vy_$term)"
        } else {
            lappend commands "let $term = i(vy_$term)"
        }
        lappend names $term
    }
    lappend commands "let nand = i(vnand)" "let nor = i(vnor)" "wrdata fit.data [join $names] nand nor"
    return [thimux::spice::deck "device fits at [condition_name $condition]" $table \
        [dict get $condition corner] [dict get $condition temp] [join $body \n] $commands]
}

# Least-squares line through sqrt(I) against the overdrive variable, which
# is vin for n-channel and vdd - vin for p-channel devices. Returns k and vt
# of I = k (x - vt)^2 and the rms residual of sqrt(I) in percent of its mean.
proc thimux::fit::fit_line {xs currents what} {
    if {[llength $xs] != [llength $currents]} {
        error "fit: $what: [llength $xs] voltages and [llength $currents] currents"
    }
    if {[llength $xs] < 3} {
        error "fit: $what: [llength $xs] points in the window, a fit needs 3"
    }
    set roots {}
    foreach x $xs current $currents {
        if {![string is double -strict $current] || $current <= 0} {
            error "fit: $what: current '$current' at [format %.4f $x] V is not positive"
        }
        lappend roots [expr {sqrt($current)}]
    }
    lassign [math::statistics::linear-model $xs $roots 1] intercept slope
    if {$slope <= 0} {
        error "fit: $what: sqrt(I) does not rise with the overdrive"
    }

    set sum 0.0
    set squares 0.0
    foreach x $xs root $roots {
        set sum [expr {$sum + $root}]
        set squares [expr {$squares + ($root - $intercept - $slope * $x) ** 2}]
    }
    set count [llength $xs]
    set residual [expr {100.0 * sqrt($squares / $count) / ($sum / $count)}]
    return [dict create k [expr {$slope * $slope}] vt [expr {-$intercept / $slope}] \
        residual_pct $residual points $count]
}

proc thimux::fit::read_run {spec table condition dir} {
    variable terms
    set data [thimux::spice::read_data [file join $dir fit.data]]
    set names [concat v-sweep [dict keys $terms] nand nor]
    foreach name $names {
        if {![dict exists $data $name]} {
            error "fit: run $dir: no column '$name' in fit.data"
        }
    }
    set vdd [dict get $condition vdd]
    set vin [dict get $data v-sweep]
    thimux::curves::check_sweep $dir $vin $vdd [expr {[dict get $spec sweep_mv] / 1000.0}]

    set curves [dict create vin $vin nand [dict get $data nand] nor [dict get $data nor]]
    set low [thimux::curves::switch_point $curves 0 1]
    set high [thimux::curves::switch_point $curves 1 0]
    if {$high <= $low} {
        error "fit: run $dir: pure nand4 switches at [format %.1f [expr {$high * 1000}]] mV, not above pure nor4"
    }

    # the window is where blocks switch at this condition
    set devices {}
    dict for {term facts} $terms {
        set xs {}
        set currents {}
        foreach v $vin current [dict get $data $term] {
            if {$v < $low || $v > $high} continue
            lappend xs [expr {[dict get $facts polarity] eq "n" ? $v : $vdd - $v}]
            lappend currents $current
        }
        set fitted [fit_line $xs $currents "$term at [condition_name $condition]"]
        dict set devices $term [dict merge $facts $fitted]
    }

    set curve {}
    foreach composition [thimux::predict::compositions [dict get $spec gates_max]] {
        dict set curve a[join $composition b] [thimux::curves::switch_point $curves {*}$composition]
    }
    return [dict merge $condition [dict create window [list $low $high] devices $devices curve $curve]]
}

proc thimux::fit::measure {spec table conditions dir jobs} {
    set runs {}
    foreach condition $conditions {
        lappend runs [file join $dir run_[condition_name $condition]] [deck $spec $table $condition]
    }
    thimux::spice::run_all $table $runs $jobs

    set fitted {}
    foreach condition $conditions {
        set name [condition_name $condition]
        dict set fitted $name [read_run $spec $table $condition [file join $dir run_$name]]
    }
    return [dict create kit [dict get $spec kit] vdd [dict get $spec vdd] \
        gates_max [dict get $spec gates_max] conditions $fitted]
}

proc thimux::fit::format_table {fits} {
    set lines [list [format "%-14s  %-4s  %11s  %8s  %8s" condition term "k uA/V2" "vt mV" "resid %"]]
    dict for {name condition} [dict get $fits conditions] {
        dict for {term device} [dict get $condition devices] {
            lappend lines [format "%-14s  %-4s  %11.2f  %8.1f  %8.2f" $name $term \
                [expr {[dict get $device k] * 1e6}] [expr {[dict get $device vt] * 1000}] \
                [dict get $device residual_pct]]
        }
        lassign [dict get $condition window] low high
        lappend lines [format "%-14s  window %.1f to %.1f mV, span %.1f mV" $name \
            [expr {$low * 1000}] [expr {$high * 1000}] [expr {($high - $low) * 1000}]]
    }
    return [join $lines \n]
}

namespace eval thimux::cli {}

proc thimux::cli::cmd_fit {spec arguments} {
    set options [dict merge {conditions all jobs 1} [options $arguments {out conditions jobs}]]
    require $options out
    set table [thimux::kit::table [dict get $spec kit]]
    set conditions [thimux::fit::conditions $spec $table [dict get $options conditions]]
    set out [dict get $options out]

    set start [clock milliseconds]
    set fits [thimux::fit::measure $spec $table $conditions $out [dict get $options jobs]]
    write_stage $spec fits [file join $out fits.dict] $fits
    puts [thimux::fit::format_table $fits]
    puts [format "fit: %d conditions in %.1f s, written to %s" [llength $conditions] \
        [expr {([clock milliseconds] - $start) / 1000.0}] [file join $out fits.dict]]
}
