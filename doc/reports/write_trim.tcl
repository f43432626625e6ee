# writes the committed trim report of one kit: the trim bench at every
# condition and mismatch sample of the last sign-off run, with the margin of
# each row to the specification's limit
lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] thimux]
package require thimux

if {[llength $argv] != 4} {
    puts stderr "usage: tclsh write_trim.tcl KIT VALUES_CSV TRIM_RUNS OUT"
    exit 2
}
lassign $argv kit valuesfile runs out
proc quit {message} {
    puts stderr "write_trim: $message"
    exit 1
}
if {![file readable $valuesfile]} {
    quit "cannot read $valuesfile"
}
set channel [open $valuesfile r]
set text [read $channel]
close $channel

# figures by row and condition
if {[catch {thimux::converter::values_table $text} rows]} {
    quit "$valuesfile: $rows"
}
set values {}
foreach fields $rows {
    lassign $fields row where value
    if {![string is double -strict $value]} {
        quit "$valuesfile: row $row at $where holds '$value'"
    }
    dict set values $row $where $value
}
proc value {row where} {
    global values valuesfile
    if {![dict exists $values $row $where]} {
        quit "$valuesfile has no $row at $where"
    }
    return [dict get $values $row $where]
}

# limits of the rows, as the specification's table gives them
set limits {dnl_trim {max 0.5} inl_trim {max 0.5} lsb {min 20} predict {max 20} trim_mux_err {max 2.0}}
proc margin {row value} {
    global limits
    lassign [dict get $limits $row] sense limit
    return [expr {$sense eq "max" ? $limit - $value : $value - $limit}]
}

set report [list "Trim bench on $kit in sign-off" "" \
    "Written by 'make trim-report KIT=$kit' (doc/reports/write_trim.tcl) on\
        [clock format [clock seconds] -format %Y-%m-%d -gmt 1] from spec/values.csv of\
        'signoff run signoff/tflash_$kit.toml' and the calibrate.txt of its trim runs." "" \
    "codes: trim codes of outputs 1 to 7; DNL, INL: largest magnitudes after trim (LSB), limit 0.5;" \
    "LSB: endpoint fit (mV), limit at least 20; predict: largest |model - block output| (mV), limit 20;" \
    "mux: largest |out - chosen candidate| (mV), limit 2; s: wall time of the session." \
    "Margins are the distance to the limit, in the row's unit." ""]
lappend report [format "%-12s %-15s %7s %7s %7s %8s %8s %6s" condition codes DNL INL LSB predict mux s]
set worst {}
foreach corner {tt ss ff sf fs} {
    foreach temp {-40 27 125} {
        set where "$corner temp=$temp"
        set codes [lmap output {1 2 3 4 5 6 7} {expr {int([value trim_out${output}_code $where])}}]
        set row [list [value dnl_trim $where] [value inl_trim $where] [value lsb $where] \
            [value predict $where] [value trim_mux_err $where] [value trim_session_time $where]]
        lappend report [string trimright [format "%-12s %-15s %7.4f %7.4f %7.2f %8.2f %8.3f %6.2f" \
            "$corner $temp" [join $codes ""] {*}$row]]
        foreach name {dnl_trim inl_trim lsb predict trim_mux_err} value [lrange $row 0 4] {
            set left [margin $name $value]
            if {![dict exists $worst $name] || $left < [lindex [dict get $worst $name] 0]} {
                dict set worst $name [list $left $value $where]
            }
        }
    }
}
lappend report "" "Smallest margin of each row over the fifteen conditions" ""
dict for {name entry} $worst {
    lassign $entry left value where
    lappend report [format "  %-13s %9.4f at %-12s margin %.4f" $name $value $where $left]
}

# mismatch samples at tt 27 C
if {![dict exists $values trim_dnl_mc]} {
    quit "$valuesfile has no rows trim_dnl_mc"
}
set samples [lsort -integer [lmap where [dict keys [dict get $values trim_dnl_mc]] {
    if {![regexp {^tt sample (\d+)$} $where -> sample]} {
        quit "trim_dnl_mc has a point '$where'"
    }
    set sample
}]]
lappend report "" "Mismatch samples at tt 27 C (slice N of sample s draws with seed 100 s + N)" "" \
    [format "%-7s %7s %7s %8s" sample DNL INL mux]
set passed 0
set largest {0 ""}
foreach sample $samples {
    set where "tt sample $sample"
    set dnl [value trim_dnl_mc $where]
    lappend report [format "%-7d %7.4f %7.4f %8.3f" $sample $dnl [value trim_inl_mc $where] [value trim_mux_err_mc $where]]
    if {$dnl <= 0.5} {
        incr passed
    }
    if {$dnl > [lindex $largest 0]} {
        set largest [list $dnl $sample]
    }
}
lappend report "" [format "%d of %d samples at or under 0.5 LSB (mc_trim_yield %s, limit at least 0.9);\
    largest %.4f LSB, sample %s" $passed [llength $samples] \
    [lindex [dict values [dict get $values mc_trim_yield]] 0] {*}$largest]

# Stage 1 ramps the slices cut from tflash3 with their wiring, and the
# slice benches sweep the same slices in DC, at the corners at 27 C.
proc stage1 {path} {
    if {![file readable $path]} {
        quit "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^(\d+)\s+(\d+)\*?\s+tblk_\S+\s+(\S+)\s} $line -> output code transition]} {
            dict set found $output $code $transition
        }
    }
    if {[dict size $found] != 7} {
        quit "$path holds transitions of [dict size $found] outputs, not 7"
    }
    return $found
}
lappend report "" "Stage 1 (transient ramp of the slices cut from tflash3 with their wiring) against the" \
    "slice benches (DC sweeps of the same slices), the 56 candidates at 27 C, and the session time" \
    "against the run of the slice bench of output 4 in the same sign-off run" "" \
    [format "%-8s %12s %12s %12s" corner "mean (mV)" "largest (mV)" "session/slice4"]
foreach corner {tt ss ff sf fs} {
    set ramped [stage1 [file join $runs ${corner}_temp_27 calibrate.txt]]
    set sum 0.0
    set largest 0.0
    set count 0
    dict for {output codes} $ramped {
        dict for {code transition} $codes {
            set difference [expr {$transition - [value slice${output}_t$code $corner]}]
            set sum [expr {$sum + $difference}]
            set largest [expr {max($largest, abs($difference))}]
            incr count
        }
    }
    lappend report [format "%-8s %12.4f %12.4f %12.2f" $corner [expr {$sum / $count}] $largest \
        [expr {[value trim_session_time "$corner temp=27"] / [value slice4_seconds $corner]}]]
}

set channel [open $out w]
puts $channel [join $report \n]
close $channel
