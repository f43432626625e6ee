package require math::interpolate

namespace eval thimux::curves {
    namespace export measure_all mismatch sigma balance switch_point block_sweep compare
    variable agreement_mv 2.0

    # compositions whose sigma is checked against sampled blocks, and the
    # factor by which the two may differ; 40 blocks give a sample sigma
    # within about 11 % (one standard error), so 1.4 passes chance and
    # catches a factor of 2
    variable check_blocks {{1 1} {6 6}}
    variable sigma_ratio 1.4
}

# Output currents of tied NAND4 and NOR4 cells with each output held at the
# input of an inverter that puts its own output at vdd/2, positive when the
# gate sources current. A block whose current sum is zero there has its
# inverter output at vdd/2, so the balance points are the transitions of the
# candidates. A mismatch deck holds several cells of each kind, and the kit
# draws every instance on its own.
proc thimux::curves::deck {spec table condition {seed {}} {count 1}} {
    set vdd [dict get $condition vdd]
    set half [expr {$vdd / 2.0}]
    set step [expr {[dict get $spec sweep_mv] / 1000.0}]
    set corner [dict get $condition corner]
    set body [list "vdd vdd 0 $vdd" "vss vss 0 0" "vin vin 0 0" "vthreshold threshold 0 0" \
        [thimux::netlist::instance $table xthreshold inv {A threshold Y ythreshold}]]
    if {$seed ne ""} {
        set corner tt_mm
        lappend body ".option seed=$seed"
    }

    # inverter threshold first, then every held output moved onto it
    set commands [list "dc vthreshold 0 $vdd $step" "meas dc held when v(ythreshold)=$half cross=1" \
        "set held = \$&held"]
    set names {}
    set sweep {}
    for {set index 0} {$index < $count} {incr index} {
        set suffix [expr {$seed eq "" ? "" : $index}]
        foreach {role kind} {nand4 nand nor4 nor} {
            set connections [list A vin B vin C vin D vin Y y$kind$suffix]

            # the nominal run also takes each cell's supply current on a
            # source of its own, for the converter's current count
            if {$seed eq ""} {
                dict for {pin net} [dict get $table supplies] {
                    if {$net eq "vdd"} {
                        dict set connections $pin vdd$kind
                    }
                }
                lappend body "vsupply$kind vdd vdd$kind 0"
                lappend sweep "let ${kind}_supply = i(vsupply$kind)"
                lappend names ${kind}_supply
            }
            lappend body "v$kind$suffix y$kind$suffix 0 $half" \
                [thimux::netlist::instance $table x$kind$suffix $role $connections]
            lappend commands "alter v$kind$suffix dc = \$held"
            lappend sweep "let $kind$suffix = i(v$kind$suffix)"
            lappend names $kind$suffix
        }
    }
    lappend commands "dc vin 0 $vdd $step" {*}$sweep "let threshold = \$held + 0 * v(vin)" \
        "wrdata curves.data [join $names] threshold"
    set title "current balance of nand4 and nor4 at the inverter threshold, [thimux::fit::condition_name $condition]"
    if {$seed ne ""} {
        append title ", mismatch seed $seed"
    }
    return [thimux::spice::deck $title $table $corner [dict get $condition temp] [join $body \n] $commands]
}

proc thimux::curves::read_run {spec condition dir names} {
    set data [thimux::spice::read_data [file join $dir curves.data]]
    foreach name [concat v-sweep $names] {
        if {![dict exists $data $name]} {
            error "curves: run $dir: no column '$name' in curves.data"
        }
    }
    set vin [dict get $data v-sweep]
    check_sweep $dir $vin [dict get $condition vdd] [expr {[dict get $spec sweep_mv] / 1000.0}]
    return $data
}

# one run a condition, each in its own folder
proc thimux::curves::measure_all {spec table conditions dir jobs} {
    set runs {}
    foreach condition $conditions {
        lappend runs [file join $dir run_[thimux::fit::condition_name $condition]] [deck $spec $table $condition]
    }
    thimux::spice::run_all $table $runs $jobs

    set result [dict create kit [dict get $spec kit] vdd [dict get $spec vdd] conditions {}]
    foreach condition $conditions {
        set name [thimux::fit::condition_name $condition]
        set data [read_run $spec $condition [file join $dir run_$name] {nand nor threshold nand_supply nor_supply}]
        dict set result conditions $name [dict merge $condition [dict create kit [dict get $spec kit] \
            threshold [lindex [dict get $data threshold] 0] \
            vin [dict get $data v-sweep] nand [dict get $data nand] nor [dict get $data nor] \
            nand_supply [dict get $data nand_supply] nor_supply [dict get $data nor_supply]]]
    }
    return $result
}

# the curves of one condition out of a set
proc thimux::curves::condition {curves name} {
    if {![dict exists $curves conditions]} {
        error "curves: no conditions in the curves"
    }
    if {![dict exists $curves conditions $name]} {
        error "curves: no condition '$name' in the curves (held: [join [dict keys [dict get $curves conditions]] {, }])"
    }
    return [dict get $curves conditions $name]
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
    return [lindex [balance [prepare $curves] $nand $nor] 0]
}

# Per-gate spread of Inand and Inor at tt 27 C from the kit's mismatch
# models, over samples decks of count cells of each kind, seeds 1 to samples.
proc thimux::curves::mismatch {spec table samples count dir jobs} {
    set condition [dict create corner tt temp 27 vdd [dict get $spec vdd] low 0]
    set runs {}
    set seeds {}
    for {set seed 1} {$seed <= $samples} {incr seed} {
        lappend seeds $seed
        lappend runs [file join $dir run_seed$seed] [deck $spec $table $condition $seed $count]
    }
    thimux::spice::run_all $table $runs $jobs

    set names {}
    for {set index 0} {$index < $count} {incr index} {
        lappend names nand$index nor$index
    }
    set vin {}
    foreach seed $seeds {
        set data [read_run $spec $condition [file join $dir run_seed$seed] $names]
        if {$vin eq ""} {
            set vin [dict get $data v-sweep]
            foreach kind {nand nor} {
                set sum($kind) [lrepeat [llength $vin] 0.0]
                set square($kind) [lrepeat [llength $vin] 0.0]
            }
        } elseif {[llength [dict get $data v-sweep]] != [llength $vin]} {
            error "curves: run seed $seed has [llength [dict get $data v-sweep]] points, seed 1 has [llength $vin]"
        }
        foreach name $names {
            set kind [string trimright $name 0123456789]
            set sum($kind) [lmap total $sum($kind) value [dict get $data $name] {expr {$total + $value}}]
            set square($kind) [lmap total $square($kind) value [dict get $data $name] {expr {$total + $value * $value}}]
        }
    }

    set draws [expr {$samples * $count}]
    if {$draws < 2} {
        error "curves: a spread needs two draws or more, got $draws"
    }
    set result [dict merge $condition [dict create kit [dict get $spec kit] seeds $seeds draws $draws vin $vin]]
    foreach kind {nand nor} {
        set means [lmap total $sum($kind) {expr {$total / $draws}}]
        dict set result $kind $means
        dict set result ${kind}_sigma [lmap total $sum($kind) squares $square($kind) {
            expr {sqrt(max(0.0, ($squares - $total * $total / $draws) / ($draws - 1)))}
        }]
    }
    return $result
}

# Switching-point sigma of a NAND4 and b NOR4 cells: the spread of their
# current sum over the slope of that sum, gates drawn independently.
proc thimux::curves::sigma {mismatch prepared nand nor} {
    lassign [balance $prepared $nand $nor] vsw slope
    set vin [dict get $mismatch vin]
    set spread {}
    foreach kind {nand nor} {
        lappend spread [thimux::curves::at $vin [dict get $mismatch ${kind}_sigma] $vsw]
    }
    lassign $spread snand snor
    return [expr {sqrt($nand * $snand ** 2 + $nor * $snor ** 2) / abs($slope)}]
}

# value of a sampled column at v, linear between samples
proc thimux::curves::at {vin values v} {
    set low 0
    set high [expr {[llength $vin] - 1}]
    if {$v < [lindex $vin 0] || $v > [lindex $vin end]} {
        error "curves: $v V lies outside the sweep"
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $vin $middle] <= $v} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set v0 [lindex $vin $low]
    set v1 [lindex $vin $high]
    set y0 [lindex $values $low]
    set y1 [lindex $values $high]
    return [expr {$y0 + ($y1 - $y0) * ($v - $v0) / ($v1 - $v0)}]
}

# Second look at the spread: DC sweeps of sampled blocks themselves, each
# instance drawn on its own, in decks of at most limit gates with seeds
# counted on from first_seed. Returns the transitions, inverter output at
# vdd/2.
proc thimux::curves::sampled_blocks {spec table nand nor count centre width first_seed limit dir jobs} {
    thimux::netlist::check_composition $nand $nor
    set vdd [dict get $spec vdd]
    set name [thimux::netlist::tblk_name $nand $nor]
    set per_deck [expr {max(1, $limit / ($nand + $nor))}]
    set step [expr {[dict get $spec sweep_mv] / 2000.0}]
    set low [expr {$centre - $width}]
    set high [expr {$centre + $width}]

    set runs {}
    set groups {}
    set seed $first_seed
    for {set first 0} {$first < $count} {incr first $per_deck} {
        set last [expr {min($count, $first + $per_deck) - 1}]
        set body [list [string trimright [thimux::netlist::tblk $table $nand $nor]] \
            ".option seed=$seed" "vdd vdd 0 $vdd" "vss vss 0 0" "vin vin 0 0"]
        set names {}
        for {set index $first} {$index <= $last} {incr index} {
            lappend body "xblock$index vin blk$index out$index vdd vss $name"
            lappend names out$index
        }
        set commands [list "dc vin $low $high $step" {*}[lmap net $names {string cat "let $net = v($net)"}] \
            "wrdata block.data [join $names]"]
        set dir_run [file join $dir run_seed$seed]
        lappend runs $dir_run [thimux::spice::deck "sampled $name, mismatch seed $seed" $table tt_mm 27 \
            [join $body \n] $commands]
        lappend groups $dir_run $names
        incr seed
    }
    thimux::spice::run_all $table $runs $jobs

    set points {}
    foreach {dir_run names} $groups {
        set data [thimux::spice::read_data [file join $dir_run block.data]]
        foreach net $names {
            if {![dict exists $data $net]} {
                error "curves: run $dir_run: no column '$net' in block.data"
            }
            lappend points [crossing [dict get $data v-sweep] [dict get $data $net] [expr {$vdd / 2.0}] \
                "v($net) of $name in $dir_run"]
        }
    }
    return $points
}

proc thimux::curves::spread {values} {
    set count [llength $values]
    if {$count < 2} {
        error "curves: a spread needs two values or more, got $count"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($sum / ($count - 1))}]
}

# Validated columns of one condition, for many balance points at once.
# Every gate's output current falls as vin rises, so the current sum of any
# composition falls too and a bisection finds its one crossing.
proc thimux::curves::prepare {curves} {
    lassign [columns $curves] vin nand nor
    return [dict create vin $vin nand $nand nor $nor]
}

# switching point of a NAND4 and b NOR4 cells and the slope of their
# current sum there (A/V), linear between the two samples either side
proc thimux::curves::balance {prepared nand nor} {
    thimux::netlist::check_composition $nand $nor
    set vin [dict get $prepared vin]
    set inand [dict get $prepared nand]
    set inor [dict get $prepared nor]
    set low 0
    set high [expr {[llength $vin] - 1}]
    set first [expr {$nand * [lindex $inand 0] + $nor * [lindex $inor 0]}]
    set last [expr {$nand * [lindex $inand $high] + $nor * [lindex $inor $high]}]
    if {$first <= 0 || $last >= 0} {
        error "curves: current sum of $nand nand4 and $nor nor4 does not fall through zero between [lindex $vin 0] and [lindex $vin end] V"
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {$nand * [lindex $inand $middle] + $nor * [lindex $inor $middle] > 0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set before [expr {$nand * [lindex $inand $low] + $nor * [lindex $inor $low]}]
    set after [expr {$nand * [lindex $inand $high] + $nor * [lindex $inor $high]}]
    set v0 [lindex $vin $low]
    set v1 [lindex $vin $high]
    set slope [expr {($after - $before) / ($v1 - $v0)}]
    if {$after == 0} {
        return [list [expr {double($v1)}] $slope]
    }
    return [list [expr {$v0 - $before / $slope}] $slope]
}

# DC sweep of the block itself, its transition at the inverter output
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
        "let block = v(out)" \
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
        "v(out) of [thimux::netlist::tblk_name $nand $nor]"]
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
    set options [dict merge {conditions all jobs 1} [options $arguments {out conditions jobs}]]
    require $options out
    dict with options {}

    set table [thimux::kit::table [dict get $spec kit]]
    set chosen [thimux::fit::conditions $spec $table $conditions]
    set curves [thimux::curves::measure_all $spec $table $chosen $out $jobs]
    write_stage $spec curves [file join $out curves.dict] $curves
    puts [format "curves: %d conditions in %.0f s of ngspice, written to %s" [llength $chosen] \
        [thimux::spice::core_seconds] [file join $out curves.dict]]
}

# the spread of one gate, then the same figure from sampled blocks
proc thimux::cli::cmd_mismatch {spec arguments} {
    set options [dict merge {jobs 1} [options $arguments {out jobs}]]
    require $options out
    dict with options {}

    set table [thimux::kit::table [dict get $spec kit]]
    set samples [dict get $spec mismatch_samples]
    set mismatch [thimux::curves::mismatch $spec $table $samples [dict get $spec mismatch_gates] \
        [file join $out gates] $jobs]
    set seconds [thimux::spice::core_seconds]
    set prepared [thimux::curves::prepare $mismatch]

    set checks {}
    set seed [expr {$samples + 1}]
    foreach composition $thimux::curves::check_blocks {
        lassign $composition nand nor
        lassign [thimux::curves::balance $prepared $nand $nor] centre
        set predicted [thimux::curves::sigma $mismatch $prepared $nand $nor]
        set name [thimux::netlist::tblk_name $nand $nor]
        set points [thimux::curves::sampled_blocks $spec $table $nand $nor $samples $centre \
            [expr {8.0 * $predicted}] $seed 96 [file join $out $name] $jobs]
        set seconds [expr {$seconds + [thimux::spice::core_seconds]}]
        incr seed [expr {($samples * ($nand + $nor) + 95) / 96}]
        set sampled [thimux::curves::spread $points]
        lappend checks [dict create nand $nand nor $nor predicted $predicted sampled $sampled \
            ratio [expr {$predicted / $sampled}] blocks $samples]
    }
    dict set mismatch checks $checks
    write_stage $spec mismatch [file join $out mismatch.dict] $mismatch

    puts [format "mismatch: %d draws of each gate at tt 27 C in %.0f s of ngspice" [dict get $mismatch draws] $seconds]
    set wrong {}
    foreach check $checks {
        dict with check {}
        puts [format "%s: sigma %.2f mV from the gate spread, %.2f mV over %d sampled blocks, ratio %.2f" \
            [thimux::netlist::tblk_name $nand $nor] [expr {$predicted * 1000}] [expr {$sampled * 1000}] $blocks $ratio]
        if {$ratio > $thimux::curves::sigma_ratio || $ratio < 1.0 / $thimux::curves::sigma_ratio} {
            lappend wrong [thimux::netlist::tblk_name $nand $nor]
        }
    }
    if {[llength $wrong]} {
        fail "the gate spread and the sampled blocks differ by more than a factor of $thimux::curves::sigma_ratio for [join $wrong {, }]"
    }
}

# curve prediction against the block sweep at one condition of the curves
proc thimux::cli::cmd_compare {spec arguments} {
    set options [dict merge {nand 5 nor 7 condition tt_27} [options $arguments {curves out nand nor condition}]]
    require $options {curves out}
    dict with options {}

    set table [thimux::kit::table [dict get $spec kit]]
    set all [read_stage $spec curves $curves]
    set curve_data [thimux::curves::condition $all $condition]
    set run [file join $out run_block_[thimux::netlist::tblk_name $nand $nor]_$condition]
    set result [thimux::curves::compare $spec $table $curve_data $nand $nor $run]
    write_stage $spec compare [file join $out compare.dict] $result

    set difference_mv [expr {[dict get $result difference] * 1000.0}]
    puts [format "%s at %s %s C: curves %.3f mV, block sweep %.3f mV, difference %+.3f mV" \
        [thimux::netlist::tblk_name $nand $nor] [dict get $result corner] [dict get $result temp] \
        [expr {[dict get $result curve] * 1000.0}] [expr {[dict get $result block] * 1000.0}] $difference_mv]
    if {abs($difference_mv) > $thimux::curves::agreement_mv} {
        fail [format "curve prediction and block sweep differ by %.2f mV, more than %.1f mV" \
            $difference_mv $thimux::curves::agreement_mv]
    }
}
