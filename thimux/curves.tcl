package require math::interpolate

namespace eval thimux::curves {
    namespace export measure switch_point block_sweep compare
    variable agreement_mv 2.0
}

# Output currents of one tied NAND4 and one tied NOR4 with each output held
# at vdd/2, positive when the gate sources current.
proc thimux::curves::measure {spec table corner temp dir} {
    set vdd [dict get $spec vdd]
    set half [expr {$vdd / 2.0}]
    set step [expr {[dict get $spec sweep_mv] / 1000.0}]

    set body [join [list \
        "vdd vdd 0 $vdd" \
        "vss vss 0 0" \
        "vin vin 0 0" \
        "vnand ynand 0 $half" \
        "vnor ynor 0 $half" \
        [thimux::netlist::instance $table xnand nand4 {A vin B vin C vin D vin Y ynand}] \
        [thimux::netlist::instance $table xnor nor4 {A vin B vin C vin D vin Y ynor}]] \n]
    set commands [list \
        "dc vin 0 $vdd $step" \
        "let nand = i(vnand)" \
        "let nor = i(vnor)" \
        "wrdata curves.data nand nor"]
    set deck [thimux::spice::deck "current balance of nand4 and nor4" $table $corner $temp $body $commands]

    thimux::spice::run $table $dir $deck
    set data [thimux::spice::read_data [file join $dir curves.data]]
    foreach name {v-sweep nand nor} {
        if {![dict exists $data $name]} {
            error "curves: run $dir: no column '$name' in curves.data"
        }
    }
    set vin [dict get $data v-sweep]
    check_sweep $dir $vin $vdd $step

    return [dict create kit [dict get $spec kit] corner $corner temp $temp vdd $vdd \
        vin $vin nand [dict get $data nand] nor [dict get $data nor]]
}

# a sweep cut short would still cross, so its ends are checked
proc thimux::curves::check_sweep {dir vin vdd step} {
    set first [lindex $vin 0]
    set last [lindex $vin end]
    if {abs($first) > $step / 2.0 || abs($last - $vdd) > $step / 2.0} {
        error "curves: run $dir: sweep covers $first to $last V, not 0 to $vdd V"
    }
}

proc thimux::curves::columns {curves} {
    set columns {}
    foreach name {vin nand nor} {
        if {![dict exists $curves $name]} {
            error "curves: no '$name' curve"
        }
        set column [dict get $curves $name]
        set index 0
        foreach value $column {
            if {![string is double -strict $value] || [string match -nocase *nan* $value]
                    || [string match -nocase *inf* $value]} {
                error "curves: '$name' entry $index is '$value', not a number"
            }
            incr index
        }
        lappend columns $column
    }
    lassign $columns vin nand nor
    if {[llength $nand] != [llength $vin] || [llength $nor] != [llength $vin]} {
        error "curves: unequal lengths: vin [llength $vin], nand [llength $nand], nor [llength $nor]"
    }
    if {[llength $vin] < 2} {
        error "curves: fewer than two points"
    }
    foreach lower [lrange $vin 0 end-1] higher [lrange $vin 1 end] {
        if {$higher <= $lower} {
            error "curves: vin does not rise at $lower V"
        }
    }
    return $columns
}

# First input voltage at which values cross level, interpolated linearly
# between the two points either side.
proc thimux::curves::crossing {vin values level what} {
    foreach v $vin y $values {
        set y [expr {$y - $level}]
        if {$y == 0} {
            return [expr {double($v)}]
        }
        if {[info exists py] && ($y < 0) != ($py < 0)} {
            if {$py < $y} {
                set segment [list $py $pv $y $v]
            } else {
                set segment [list $y $v $py $pv]
            }
            return [math::interpolate::interp-linear $segment 0.0]
        }
        set pv $v
        set py $y
    }
    error "curves: $what never crosses [format %.6g $level] between [lindex $vin 0] and [lindex $vin end] V"
}

# input voltage at which a NAND4 and b NOR4 with joined outputs sit at vdd/2
proc thimux::curves::switch_point {curves nand nor} {
    thimux::netlist::check_composition $nand $nor
    lassign [columns $curves] vin inand inor
    set sum {}
    foreach current $inand other $inor {
        lappend sum [expr {$nand * $current + $nor * $other}]
    }
    return [crossing $vin $sum 0.0 "current sum of $nand nand4 and $nor nor4"]
}

# DC sweep of the block itself, the check on the curve method
proc thimux::curves::block_sweep {spec table nand nor corner temp dir} {
    thimux::netlist::check_composition $nand $nor
    set vdd [dict get $spec vdd]
    set step [expr {[dict get $spec sweep_mv] / 1000.0}]

    set body [join [list \
        [string trimright [thimux::netlist::tblk $table $nand $nor]] \
        "vdd vdd 0 $vdd" \
        "vss vss 0 0" \
        "vin vin 0 0" \
        "xblock vin blk out vdd vss [thimux::netlist::tblk_name $nand $nor]"] \n]
    set commands [list \
        "dc vin 0 $vdd $step" \
        "let block = v(blk)" \
        "wrdata block.data block"]
    set deck [thimux::spice::deck "dc sweep of [thimux::netlist::tblk_name $nand $nor]" \
        $table $corner $temp $body $commands]

    thimux::spice::run $table $dir $deck
    set data [thimux::spice::read_data [file join $dir block.data]]
    foreach name {v-sweep block} {
        if {![dict exists $data $name]} {
            error "curves: run $dir: no column '$name' in block.data"
        }
    }
    set vin [dict get $data v-sweep]
    check_sweep $dir $vin $vdd $step
    return [crossing $vin [dict get $data block] [expr {$vdd / 2.0}] \
        "v(blk) of [thimux::netlist::tblk_name $nand $nor]"]
}

# curve prediction against the block sweep at the corner of the curves
proc thimux::curves::compare {spec table curves nand nor dir} {
    foreach key {kit corner temp} {
        if {![dict exists $curves $key]} {
            error "curves: no '$key' in the curves"
        }
    }
    if {[dict get $curves kit] ne [dict get $spec kit]} {
        error "curves: curves are for kit [dict get $curves kit], the spec is for [dict get $spec kit]"
    }
    set predicted [switch_point $curves $nand $nor]
    set swept [block_sweep $spec $table $nand $nor [dict get $curves corner] [dict get $curves temp] $dir]
    return [dict create nand $nand nor $nor corner [dict get $curves corner] temp [dict get $curves temp] \
        curve $predicted block $swept difference [expr {$predicted - $swept}]]
}

namespace eval thimux::cli {}

proc thimux::cli::cmd_curves {spec arguments} {
    set options [dict merge {corner tt temp 27} [options $arguments {out corner temp}]]
    require $options out
    dict with options {}
    if {![string is double -strict $temp]} {
        fail "option -temp: '$temp' is not a temperature"
    }

    set table [thimux::kit::table [dict get $spec kit]]
    set run [file join $out run_${corner}_$temp]
    set curves [thimux::curves::measure $spec $table $corner $temp $run]
    write_dict [file join $out curves.dict] $curves
    puts "curves: [llength [dict get $curves vin]] points at $corner $temp C, written to [file join $out curves.dict]"
}

proc thimux::cli::cmd_compare {spec arguments} {
    set options [dict merge {nand 5 nor 7} [options $arguments {curves out nand nor}]]
    require $options {curves out}
    dict with options {}

    set table [thimux::kit::table [dict get $spec kit]]
    set curve_data [read_dict $curves]
    set run [file join $out run_block_[thimux::netlist::tblk_name $nand $nor]_[dict get $curve_data corner]_[dict get $curve_data temp]]
    set result [thimux::curves::compare $spec $table $curve_data $nand $nor $run]
    write_dict [file join $out compare.dict] $result

    set difference_mv [expr {[dict get $result difference] * 1000.0}]
    puts [format "%s at %s %s C: curves %.3f mV, block sweep %.3f mV, difference %+.3f mV" \
        [thimux::netlist::tblk_name $nand $nor] [dict get $result corner] [dict get $result temp] \
        [expr {[dict get $result curve] * 1000.0}] [expr {[dict get $result block] * 1000.0}] $difference_mv]
    if {abs($difference_mv) > $thimux::curves::agreement_mv} {
        fail [format "curve prediction and block sweep differ by %.2f mV, more than %.1f mV" \
            $difference_mv $thimux::curves::agreement_mv]
    }
}
