namespace eval thimux::bank {
    namespace export pool positions ideal_ratios build yield format_report
}

# Every composition of at most limit gates in lowest terms, ordered by the
# share of NAND4 cells, which orders the switching points at every condition.
# Multiples of one ratio switch at the same point, so only the smallest
# stands for it here and the yield step scales it up.
proc thimux::bank::pool {limit} {
    if {![string is entier -strict $limit] || $limit < 1} {
        error "bank: gate limit '$limit' is not a count"
    }
    set pool {}
    for {set nand 0} {$nand <= $limit} {incr nand} {
        for {set nor 0} {$nand + $nor <= $limit} {incr nor} {
            if {[gcd $nand $nor] != 1} continue
            lappend pool [list $nand $nor [expr {double($nand) / ($nand + $nor)}]]
        }
    }
    return [lmap entry [lsort -real -index 2 $pool] {lrange $entry 0 1}]
}

proc thimux::bank::gcd {a b} {
    while {$b} {
        lassign [list $b [expr {$a % $b}]] a b
    }
    return $a
}

proc thimux::bank::share {composition} {
    lassign $composition nand nor
    return [expr {double($nand) / ($nand + $nor)}]
}

proc thimux::bank::gates {composition} {
    return [expr {[lindex $composition 0] + [lindex $composition 1]}]
}

# switching point of every composition at every condition, in the order of
# the conditions given
proc thimux::bank::positions {curves names compositions} {
    set prepared [lmap name $names {thimux::curves::prepare [thimux::curves::condition $curves $name]}]
    set result {}
    foreach composition $compositions {
        set key [key $composition]
        if {[dict exists $result $key]} continue
        dict set result $key [lmap columns $prepared {lindex [thimux::curves::balance $columns {*}$key] 0}]
    }
    return $result
}

# a composition in lowest terms, which is where its switching point is kept
proc thimux::bank::key {composition} {
    lassign $composition nand nor
    set base [gcd $nand $nor]
    return [list [expr {$nand / $base}] [expr {$nor / $base}]]
}

# NAND4 to NOR4 ratio that puts each inner output on its ideal point with
# the pure blocks as outputs 1 and 7, at one condition
proc thimux::bank::ideal_ratios {spec condition} {
    set prepared [thimux::curves::prepare $condition]
    set vnor [lindex [thimux::curves::balance $prepared 0 1] 0]
    set vnand [lindex [thimux::curves::balance $prepared 1 0] 0]
    set outputs [expr {(1 << [dict get $spec bits]) - 1}]
    set lsb [expr {($vnand - $vnor) / ($outputs - 1)}]
    set vin [dict get $prepared vin]
    set ratios {}
    for {set output 2} {$output < $outputs} {incr output} {
        set v [expr {$vnor + ($output - 1) * $lsb}]
        set inand [thimux::curves::at $vin [dict get $prepared nand] $v]
        set inor [thimux::curves::at $vin [dict get $prepared nor] $v]
        lappend ratios [expr {-$inor / $inand}]
    }
    return $ratios
}

# Candidate tables of a design at every condition: one list of transitions
# per output, codes in order.
proc thimux::bank::tables {design points count} {
    set tables [lrepeat $count {}]
    foreach candidates $design {
        set rows [lrepeat $count {}]
        foreach composition $candidates {
            set index 0
            foreach v [dict get $points [key $composition]] {
                lset rows $index end+1 $v
                incr index
            }
        }
        set index 0
        foreach row $rows {
            lset tables $index end+1 $row
            incr index
        }
    }
    return $tables
}

# A pair of codes whose largest |DNL| is at most limit, tried from the hint
# on, or an empty list
proc thimux::bank::meets {table floor limit hint} {
    if {$hint ne "" && [pair_meets $table $hint $floor $limit]} {
        return $hint
    }
    set count7 [llength [lindex $table end]]
    for {set k1 0} {$k1 < [llength [lindex $table 0]]} {incr k1} {
        for {set k7 [expr {$count7 - 1}]} {$k7 >= 0} {incr k7 -1} {
            if {[pair_meets $table [list $k1 $k7] $floor $limit]} {
                return [list $k1 $k7]
            }
        }
    }
    return {}
}

proc thimux::bank::pair_meets {table pair floor limit} {
    set chosen [thimux::codes::choose $table {*}$pair $floor]
    return [expr {$chosen ne "" && [dict get [thimux::codes::linearity [lindex $chosen 1]] dnl_max] <= $limit}]
}

# DNL and INL limits of the specification, which rank the code search's
# pairs, and the bank's own tighter limits on the nominal curves
proc thimux::bank::search_limits {spec} {
    return [list [dict get $spec dnl_limit_lsb] [dict get $spec inl_limit_lsb]]
}

proc thimux::bank::bounds {spec} {
    return [list [dict get $spec bank_dnl_lsb] [dict get $spec bank_inl_lsb]]
}

# Shortfall of a design over the conditions: the sum of every condition's
# largest |DNL| and |INL| after the code search above the bank's bounds,
# zero for a design that meets them.
proc thimux::bank::shortfall {tables floor limits bounds} {
    lassign $bounds dnl_bound inl_bound
    set total 0.0
    foreach table $tables {
        if {[catch {thimux::codes::search $table $floor $limits} result]} {
            set total [expr {$total + 10.0}]
            continue
        }
        set total [expr {$total + max(0.0, [dict get $result dnl_max] - $dnl_bound)
            + max(0.0, [dict get $result inl_max] - $inl_bound)}]
    }
    return $total
}

# 1 when the code search meets both bounds at every condition
proc thimux::bank::holds {tables floor limits bounds} {
    lassign $bounds dnl_bound inl_bound
    foreach table $tables {
        if {[catch {thimux::codes::search $table $floor $limits} result]} {
            return 0
        }
        if {[dict get $result dnl_max] > $dnl_bound || [dict get $result inl_max] > $inl_bound} {
            return 0
        }
    }
    return 1
}

proc thimux::bank::design_gates {design} {
    set total 0
    foreach candidates $design {
        foreach composition $candidates {
            incr total [gates $composition]
        }
    }
    return $total
}

# First design: outputs 1 and 7 hold eight equal pure blocks of outer_gates
# gates, inner outputs eight compositions spread over the range of their
# ideal ratio. Any other candidate of an outer output could only narrow the
# span. Under mismatch the widest pair of the eight is taken, so every
# candidate of an outer output can serve.
proc thimux::bank::initial {spec limits ranges} {
    set count [dict get $spec candidates]
    set outputs [llength $limits]
    set design {}
    for {set output 1} {$output <= $outputs} {incr output} {
        if {$output == 1} {
            lappend design [lrepeat $count [list 0 [dict get $spec outer_gates]]]
            continue
        }
        if {$output == $outputs} {
            lappend design [lrepeat $count [list [dict get $spec outer_gates] 0]]
            continue
        }
        set pool [pool [lindex $limits $output-1]]
        if {[llength $pool] < $count} {
            error "bank: output $output has [llength $pool] distinct compositions of at most [lindex $limits $output-1] gates, fewer than $count candidates"
        }
        lassign [lindex $ranges $output-2] low high
        set low [expr {log($low) - 0.15}]
        set high [expr {log($high) + 0.15}]
        set chosen {}
        set available $pool
        for {set k 0} {$k < $count} {incr k} {
            set target [expr {$low + ($high - $low) * $k / double($count - 1)}]
            set best -1
            set index 0
            foreach composition $available {
                lassign $composition nand nor
                if {$nand > 0 && $nor > 0} {
                    set distance [expr {abs(log(double($nand) / $nor) - $target)}]
                    if {$best < 0 || $distance < $nearest} {
                        set best $index
                        set nearest $distance
                    }
                }
                incr index
            }
            if {$best < 0} {
                error "bank: output $output has too few mixed compositions"
            }
            lappend chosen [lindex $available $best]
            set available [lreplace $available $best $best]
        }
        lappend design [lsort -command compare_share $chosen]
    }
    return $design
}

proc thimux::bank::compare_share {a b} {
    set difference [expr {[share $a] - [share $b]}]
    return [expr {$difference < 0 ? -1 : $difference > 0 ? 1 : 0}]
}

# Compositions of the pool that may replace a candidate of an inner output,
# the others keeping their places in switching order. The outer outputs keep
# their pure blocks.
proc thimux::bank::alternatives {pool candidates output outputs} {
    if {$output == 1 || $output == $outputs} {
        return {}
    }
    set result {}
    foreach composition $pool {
        if {$composition ni $candidates} {
            lappend result $composition
        }
    }
    return [lsort -command compare_gates $result]
}

proc thimux::bank::compare_gates {a b} {
    return [expr {[gates $a] - [gates $b]}]
}

# Local search on the nominal tables. While the design misses, a move is
# taken when it lowers the shortfall; once it meets both limits everywhere,
# a move is taken when it saves gates and still meets them.
proc thimux::bank::optimise {spec pools points count design} {
    set floor [expr {[dict get $spec lsb_floor_mv] / 1000.0}]
    set limits [search_limits $spec]
    set bounds [bounds $spec]
    set outputs [llength $pools]

    set missing [shortfall [tables $design $points $count] $floor $limits $bounds]
    set moves 0
    set changed 1
    while {$changed} {
        set changed 0
        for {set output 1} {$output <= $outputs} {incr output} {
            set candidates [lindex $design $output-1]
            for {set k 0} {$k < [llength $candidates]} {incr k} {
                set here [lindex $candidates $k]
                foreach other [alternatives [lindex $pools $output-1] $candidates $output $outputs] {
                    if {$missing == 0 && [gates $other] >= [gates $here]} break
                    set trial [lsort -command compare_share [lreplace $candidates $k $k $other]]
                    set trial_design [lreplace $design $output-1 $output-1 $trial]
                    set trial_tables [tables $trial_design $points $count]
                    set accept 0
                    if {$missing > 0} {
                        set value [shortfall $trial_tables $floor $limits $bounds]
                        if {$value < $missing - 1e-12 || ($value <= $missing && [gates $other] < [gates $here])} {
                            set accept 1
                            set missing $value
                        }
                    } elseif {[holds $trial_tables $floor $limits $bounds]} {
                        set accept 1
                    }
                    if {$accept} {
                        set candidates $trial
                        set design $trial_design
                        set changed 1
                        incr moves
                        break
                    }
                }
            }
        }
    }
    return [dict create design $design shortfall $missing moves $moves]
}

# Normal draws of a fixed seed, one row a draw and one value a candidate.
# Tcl's own generator is seeded here so that every run draws the same.
proc thimux::bank::normals {seed draws width} {
    expr {srand($seed)}
    set rows {}
    for {set draw 0} {$draw < $draws} {incr draw} {
        set row {}
        while {[llength $row] < $width} {
            set u [expr {1.0 - rand()}]
            set angle [expr {2.0 * acos(-1) * rand()}]
            set radius [expr {sqrt(-2.0 * log($u))}]
            lappend row [expr {$radius * cos($angle)}] [expr {$radius * sin($angle)}]
        }
        lappend rows [lrange $row 0 $width-1]
    }
    return $rows
}

# a table with every candidate moved by its own sigma times one row of draws
proc thimux::bank::drawn {table sigmas row} {
    set result {}
    set index 0
    foreach values $table spreads $sigmas {
        set moved {}
        foreach value $values sigma $spreads {
            lappend moved [expr {$value + $sigma * [lindex $row $index]}]
            incr index
        }
        lappend result $moved
    }
    return $result
}

# Share of mismatch draws, every candidate moved by its own sigma times a
# normal draw, in which some pair of codes gives a largest |DNL| of at most
# target. The search takes the widest pair within the specification's
# limits, so such a draw keeps a pair within them while the measured
# transitions stray from the model by less than the difference.
proc thimux::bank::yield {table sigmas normals floor target} {
    set passed 0
    set hint {}
    foreach row $normals {
        set pair [meets [drawn $table $sigmas $row] $floor $target $hint]
        if {$pair ne ""} {
            incr passed
            set hint $pair
        }
    }
    return [expr {double($passed) / [llength $normals]}]
}

# transition sigma of every composition of up to limit gates, multiples
# included, so that the search only looks them up
proc thimux::bank::spreads {mismatch limit} {
    set prepared [thimux::curves::prepare $mismatch]
    set result {}
    for {set nand 0} {$nand <= $limit} {incr nand} {
        for {set nor 0} {$nand + $nor <= $limit} {incr nor} {
            if {$nand + $nor == 0} continue
            dict set result [list $nand $nor] [thimux::curves::sigma $mismatch $prepared $nand $nor]
        }
    }
    return $result
}

proc thimux::bank::sigmas {design spreads} {
    return [lmap candidates $design {
        lmap composition $candidates {dict get $spreads $composition}
    }]
}

# Number of draws in which the code search takes each candidate, keyed by
# output index and code
proc thimux::bank::taken {table sigmas normals floor limits} {
    set counts {}
    foreach row $normals {
        if {[catch {thimux::codes::search [drawn $table $sigmas $row] $floor $limits} result]} continue
        set output 0
        foreach code [dict get $result codes] {
            dict incr counts [list $output $code]
            incr output
        }
    }
    return $counts
}

# Candidates that the code search takes in any of the draws, by output
# index and code. Only these are worth scaling up.
proc thimux::bank::used {table sigmas normals floor limits} {
    set used [dict keys [taken $table $sigmas $normals $floor $limits]]
    return [lsort -index 0 -integer [lsort -index 1 -integer $used]]
}

# Mismatch step. While the lower end of the yield's 95 % interval is short
# of the target, one of two moves is taken, whichever gains most yield for
# each gate that it adds: a candidate of an inner output that the search
# takes in the first 200 draws goes to its next multiple, which keeps its
# switching point and averages over more cells, or the unused candidate of
# most gates of an inner output gives way to a composition near that
# output's ideal point at tt 27 C, which gives the trim a second choice
# there. A move must keep the nominal limits at every condition.
proc thimux::bank::strengthen {spec gate_limits pools points names spreads design normals} {
    set floor [expr {[dict get $spec lsb_floor_mv] / 1000.0}]
    set limits [search_limits $spec]
    set bounds [bounds $spec]
    set dnl_target [dict get $spec bank_yield_dnl_lsb]
    set count [llength $names]
    set typical [lsearch $names tt_27]
    set outputs [llength $gate_limits]

    set value [yield [lindex [tables $design $points $count] $typical] [sigmas $design $spreads] $normals $floor $dnl_target]
    set steps 0
    while {[yield_short $spec $value [llength $normals]]} {
        set table [lindex [tables $design $points $count] $typical]
        set sigmas [sigmas $design $spreads]
        set places [used $table $sigmas [lrange $normals 0 199] $floor $limits]
        set trials {}

        # next multiples
        foreach place $places {
            lassign $place output k
            if {$output == 0 || $output == $outputs - 1} continue
            lassign [lindex $design $output $k] nand nor
            set base [gcd $nand $nor]
            set next [list [expr {$nand / $base * ($base + 1)}] [expr {$nor / $base * ($base + 1)}]]
            if {[gates $next] <= [lindex $gate_limits $output]} {
                lappend trials [lreplace $design $output $output [lreplace [lindex $design $output] $k $k $next]]
            }
        }

        # a second choice near each ideal point
        set first [lindex $table 0 0]
        set lsb [expr {([lindex $table end end] - $first) / ($outputs - 1.0)}]
        for {set output 1} {$output < $outputs - 1} {incr output} {
            set candidates [lindex $design $output]
            set spare -1
            for {set k 0} {$k < [llength $candidates]} {incr k} {
                if {[list $output $k] in $places} continue
                if {$spare < 0 || [gates [lindex $candidates $k]] > [gates [lindex $candidates $spare]]} {
                    set spare $k
                }
            }
            if {$spare < 0} continue
            set ideal [expr {$first + $output * $lsb}]
            set near {}
            foreach composition [lindex $pools $output] {
                if {$composition in $candidates} continue
                lappend near [list [expr {abs([lindex [dict get $points [key $composition]] $typical] - $ideal)}] $composition]
            }
            foreach entry [lrange [lsort -real -index 0 $near] 0 2] {
                set trial [lsort -command compare_share [lreplace $candidates $spare $spare [lindex $entry 1]]]
                lappend trials [lreplace $design $output $output $trial]
            }
        }

        set best {}
        foreach trial $trials {
            set tables [tables $trial $points $count]
            if {![holds $tables $floor $limits $bounds]} continue
            set gain [expr {[yield [lindex $tables $typical] [sigmas $trial $spreads] $normals $floor $dnl_target] - $value}]
            set added [expr {max(1, [design_gates $trial] - [design_gates $design])}]
            if {$gain > 0 && ($best eq "" || $gain / $added > [lindex $best 0])} {
                set best [list [expr {$gain / $added}] $trial [expr {$value + $gain}]]
            }
        }
        if {$best eq ""} break
        lassign $best rate design value
        incr steps
    }
    return [dict create design $design yield $value steps $steps]
}

# Wilson interval of a share at about two standard errors
proc thimux::bank::interval {share count} {
    set z 1.96
    set centre [expr {($share + $z * $z / (2.0 * $count)) / (1 + $z * $z / $count)}]
    set half [expr {$z / (1 + $z * $z / $count) * sqrt($share * (1 - $share) / $count + $z * $z / (4.0 * $count * $count))}]
    return [list [expr {$centre - $half}] [expr {$centre + $half}]]
}

# 1 when the low end of the yield's 95 % interval falls under bank_yield.
# A low end equal to bank_yield meets it.
proc thimux::bank::yield_short {spec yield draws} {
    if {![string is double -strict $yield] || $yield != $yield} {
        error "bank: yield '$yield' is not a share"
    }
    if {![string is entier -strict $draws] || $draws < 1} {
        error "bank: '$draws' is not a count of draws"
    }
    return [expr {[lindex [interval $yield $draws] 0] < [dict get $spec bank_yield]}]
}

proc thimux::bank::limits {spec} {
    set limits [dict get $spec block_gates]
    set outputs [expr {(1 << [dict get $spec bits]) - 1}]
    if {[llength $limits] != $outputs} {
        error "bank: block_gates gives [llength $limits] gate limits for $outputs outputs"
    }
    return $limits
}

# The bank: candidates of every output from the nominal curves at the
# conditions that gate, then scaled for the mismatch yield at tt 27 C.
proc thimux::bank::build {spec curves mismatch} {
    set limits [limits $spec]
    set all [dict keys [dict get $curves conditions]]
    set gating [lmap name $all {expr {[dict get $curves conditions $name low] ? [continue] : $name}}]
    if {"tt_27" ni $gating} {
        error "bank: the curves hold no tt_27 condition"
    }
    foreach key {kit corner temp} value [list [dict get $spec kit] tt 27] {
        if {![dict exists $mismatch $key] || [dict get $mismatch $key] ne $value} {
            error "bank: the mismatch spread is not of [dict get $spec kit] at tt 27 C"
        }
    }

    # range of the ideal ratio of each inner output
    set ratios {}
    foreach name $gating {
        dict set ratios $name [ideal_ratios $spec [thimux::curves::condition $curves $name]]
    }
    set ranges {}
    for {set index 0} {$index < [llength $limits] - 2} {incr index} {
        set values [lmap name $gating {lindex [dict get $ratios $name] $index}]
        lappend ranges [list [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]]
    }

    # transitions of every composition at every condition, once
    set pools [lmap gate_limit $limits {pool $gate_limit}]
    set all_points [positions $curves $all [lsort -unique [concat {*}$pools]]]
    set columns [lmap name $gating {lsearch $all $name}]
    set points [dict map {key values} $all_points {lmap column $columns {lindex $values $column}}]
    set spreads [spreads $mismatch [tcl::mathfunc::max {*}$limits]]

    set nominal [optimise $spec $pools $points [llength $gating] [initial $spec $limits $ranges]]
    set design [dict get $nominal design]
    if {[dict get $nominal shortfall] > 0} {
        error [format "bank: no design within the gate limits %s keeps the largest |DNL| and |INL| at %.2f and %.2f LSB at every condition (short by %.3f LSB in all)" \
            [join $limits /] [dict get $spec bank_dnl_lsb] [dict get $spec bank_inl_lsb] [dict get $nominal shortfall]]
    }
    set nominal_gates [design_gates $design]

    set width [llength [concat {*}$design]]
    set normals [normals [dict get $spec draw_seed] [dict get $spec bank_draws] $width]
    set scaled [strengthen $spec $limits $pools $points $gating $spreads $design $normals]
    set design [dict get $scaled design]
    set typical [lindex [tables $design $points [llength $gating]] [lsearch $gating tt_27]]

    # the same bank on ten times as many draws of another seed, against the
    # target and against the specification's DNL limit
    set floor [expr {[dict get $spec lsb_floor_mv] / 1000.0}]
    set search_limits [search_limits $spec]
    set sigmas [sigmas $design $spreads]
    set fresh [normals [expr {[dict get $spec draw_seed] + 1}] [expr {10 * [dict get $spec bank_draws]}] $width]
    set confirmed [yield $typical $sigmas $fresh $floor [dict get $spec bank_yield_dnl_lsb]]
    set confirmed_limit [yield $typical $sigmas $fresh $floor [dict get $spec dnl_limit_lsb]]
    set counts [taken $typical $sigmas $normals $floor $search_limits]

    # results at every condition, the low-supply ones included
    set results {}
    set index 0
    foreach table [tables $design $all_points [llength $all]] {
        set name [lindex $all $index]
        if {[catch {thimux::codes::search $table $floor $search_limits} result]} {
            set result [dict create failed $result]
        }
        dict set result low [dict get $curves conditions $name low]
        dict set results $name $result
        incr index
    }

    set outputs {}
    set output 1
    foreach candidates $design spreads $sigmas limit $limits {
        set listed {}
        set code 0
        foreach composition $candidates sigma $spreads {
            lassign $composition nand nor
            set place [list [expr {$output - 1}] $code]
            set share [expr {[dict exists $counts $place] ? [dict get $counts $place] / double([llength $normals]) : 0.0}]
            lappend listed [dict create code $code nand $nand nor $nor gates [expr {$nand + $nor}] \
                vsw [lindex [dict get $all_points [key $composition]] [lsearch $all tt_27]] sigma $sigma taken $share]
            incr code
        }
        dict set outputs $output [dict create gates_max $limit candidates $listed]
        incr output
    }
    return [dict create kit [dict get $spec kit] vdd [dict get $spec vdd] outputs $outputs \
        conditions $results ratios $ratios yield [dict get $scaled yield] confirmed $confirmed \
        confirmed_limit $confirmed_limit \
        nominal_gates $nominal_gates scale_steps [dict get $scaled steps] \
        draws [dict get $spec bank_draws] draw_seed [dict get $spec draw_seed] \
        mismatch_draws [dict get $mismatch draws] mismatch_seeds [dict get $mismatch seeds]]
}

proc thimux::bank::transistors {table bank} {
    set count {}
    foreach role {nand4 nor4 inv mux4 mux2} {
        dict set count $role [llength [thimux::kit::devices $table [thimux::kit::cell $table $role]]]
    }
    set total 0
    dict for {output slice} [dict get $bank outputs] {
        foreach candidate [dict get $slice candidates] {
            incr total [expr {[dict get $candidate nand] * [dict get $count nand4]
                + [dict get $candidate nor] * [dict get $count nor4] + [dict get $count inv]}]
        }
        incr total [expr {2 * [dict get $count mux4] + [dict get $count mux2]}]
    }
    return $total
}

proc thimux::bank::total_gates {bank} {
    set total 0
    dict for {output slice} [dict get $bank outputs] {
        foreach candidate [dict get $slice candidates] {
            incr total [dict get $candidate gates]
        }
    }
    return $total
}

# conditions at which each code of an output is chosen
proc thimux::bank::chosen_at {bank output code} {
    set names {}
    dict for {name result} [dict get $bank conditions] {
        if {[dict exists $result codes] && ![dict get $result low]
                && [lindex [dict get $result codes] $output-1] == $code} {
            lappend names $name
        }
    }
    return $names
}

# rows of one condition set; a row above the bank's limits or without a
# pair is marked and listed
proc thimux::bank::condition_rows {spec bank low} {
    set rows {}
    set missed {}
    dict for {name result} [dict get $bank conditions] {
        if {[dict get $result low] != $low} continue
        if {[dict exists $result failed]} {
            lappend rows [format "%-14s  %s" $name [dict get $result failed]]
            lappend missed $name
            continue
        }
        set mark ""
        if {[dict get $result dnl_max] > [dict get $spec bank_dnl_lsb] || [dict get $result inl_max] > [dict get $spec bank_inl_lsb]} {
            set mark "  over"
            lappend missed $name
        }
        lappend rows [format "%-14s  %7.2f  %8.3f  %8.3f  %s%s" $name [expr {[dict get $result lsb] * 1000}] \
            [dict get $result dnl_max] [dict get $result inl_max] [join [dict get $result codes]] $mark]
    }
    return [list $rows $missed]
}

proc thimux::bank::format_report {spec table bank mismatch} {
    set lines {}
    set total [total_gates $bank]
    lappend lines [format "Bank of %s: %d gates, %d transistors in blocks and muxes, gate limits %s (output 1 first)" \
        [dict get $bank kit] $total [transistors $table $bank] [join [dict get $spec block_gates] /]]
    lappend lines "" "Ideal NAND4:NOR4 ratio of the inner outputs, pure blocks as outputs 1 and 7" ""
    set header [format "%-14s" condition]
    for {set output 2} {$output < [dict size [dict get $bank outputs]]} {incr output} {
        append header [format "  %9s" "output $output"]
    }
    lappend lines $header
    dict for {name ratios} [dict get $bank ratios] {
        lappend lines [format "%-14s[string repeat {  %9.3f} [llength $ratios]]" $name {*}$ratios]
    }

    lappend lines "" [format "Candidates (switching point and sigma at tt 27 C; share of the %d draws at tt 27 C in which the code search takes the candidate; nominal conditions whose code search takes it)" \
        [dict get $bank draws]]
    dict for {output slice} [dict get $bank outputs] {
        lappend lines "" "output $output, gate limit [dict get $slice gates_max]" \
            [format "%4s  %5s  %4s  %5s  %8s  %8s  %6s  %s" code NAND4 NOR4 gates "vsw mV" "sigma mV" draws "chosen at"]
        foreach candidate [dict get $slice candidates] {
            dict with candidate {}
            set at [chosen_at $bank $output $code]
            lappend lines [format "%4d  %5d  %4d  %5d  %8.2f  %8.2f  %6.3f  %s" $code $nand $nor $gates \
                [expr {$vsw * 1000}] [expr {$sigma * 1000}] $taken [expr {[llength $at] ? [join $at] : "none"}]]
        }
    }

    set columns [format "%-14s  %7s  %8s  %8s  %s" condition "LSB mV" "|DNL|" "|INL|" "codes, output 1 first"]
    lassign [condition_rows $spec $bank 0] rows missed
    lappend lines "" [format "Code search on the nominal curves (widest pair within %.2f LSB DNL and %.2f LSB INL, LSB floor %s mV; bank limits %.2f LSB DNL and %.2f LSB INL)" \
        {*}[search_limits $spec] [dict get $spec lsb_floor_mv] [dict get $spec bank_dnl_lsb] [dict get $spec bank_inl_lsb]] \
        "" $columns {*}$rows
    lassign [condition_rows $spec $bank 1] rows low_missed
    lappend lines "" "Low supply, gating nothing" "" $columns {*}$rows
    if {[llength $low_missed]} {
        lappend lines "" "Missed at low supply: [join $low_missed {, }]"
    }

    lappend lines "" "Mismatch at tt 27 C" ""
    lappend lines [format "gate spread from %d draws of each gate (%d seeds of %d cells of each kind)" \
        [dict get $mismatch draws] [llength [dict get $mismatch seeds]] [dict get $spec mismatch_gates]]
    foreach check [dict get $mismatch checks] {
        dict with check {}
        lappend lines [format "%s: sigma %.2f mV from the gate spread, %.2f mV over %d sampled blocks, ratio %.2f" \
            [thimux::netlist::tblk_name $nand $nor] [expr {$predicted * 1000}] [expr {$sampled * 1000}] $blocks $ratio]
    }
    lassign [interval [dict get $bank yield] [dict get $bank draws]] low high
    lappend lines [format "predicted yield %.4f of %d draws (seed %d, %.4f to %.4f at 95 %%) with |DNL| at most %.2f LSB, %.3f needed" \
        [dict get $bank yield] [dict get $bank draws] [dict get $bank draw_seed] $low $high \
        [dict get $spec bank_yield_dnl_lsb] [dict get $spec bank_yield]]
    lappend lines [format "the same bank on %d draws of seed %d: %.4f with |DNL| at most %.2f LSB, %.4f at most %.2f LSB" \
        [expr {10 * [dict get $bank draws]}] [expr {[dict get $bank draw_seed] + 1}] \
        [dict get $bank confirmed] [dict get $spec bank_yield_dnl_lsb] \
        [dict get $bank confirmed_limit] [dict get $spec dnl_limit_lsb]]

    lappend lines "" "Binding constraint" ""
    set worst {}
    dict for {name result} [dict get $bank conditions] {
        if {[dict get $result low] || [dict exists $result failed]} continue
        if {$worst eq "" || [dict get $result dnl_max] > [lindex $worst 1]} {
            set worst [list $name [dict get $result dnl_max]]
        }
    }
    lappend lines [format "The nominal limits bind the first phase: it ends at %d gates, where no exchange of one candidate for a composition of fewer gates keeps every condition within them." \
        [dict get $bank nominal_gates]] \
        [format "The largest nominal |DNL| of the bank is %.3f LSB, at %s." [lindex $worst 1] [lindex $worst 0]]
    if {[dict get $bank scale_steps]} {
        lappend lines [format "The mismatch yield binds the rest: %d moves (next multiples and second choices near an ideal point) took the bank from %d to %d gates." \
            [dict get $bank scale_steps] [dict get $bank nominal_gates] $total]
    } else {
        lappend lines [format "The mismatch yield does not bind: the nominal design gives %.4f against %.3f." \
            [dict get $bank yield] [dict get $spec bank_yield]]
    }
    set full {}
    dict for {output slice} [dict get $bank outputs] {
        foreach candidate [dict get $slice candidates] {
            if {[dict get $candidate gates] == [dict get $slice gates_max]} {
                lappend full "output $output code [dict get $candidate code]"
            }
        }
    }
    if {[llength $full]} {
        lappend lines "At the gate limit: [join $full {, }]."
    }
    return [join $lines \n]
}

namespace eval thimux::cli {}

proc thimux::cli::cmd_bank {spec arguments} {
    set options [options $arguments {curves mismatch out}]
    require $options {curves mismatch out}
    set curves [read_stage $spec curves [dict get $options curves]]
    set mismatch [read_stage $spec mismatch [dict get $options mismatch]]
    if {![dict exists $mismatch checks]} {
        fail "[dict get $options mismatch] holds no check of the spread against sampled blocks"
    }

    set table [thimux::kit::table [dict get $spec kit]]
    set bank [thimux::bank::build $spec $curves $mismatch]
    set report [thimux::bank::format_report $spec $table $bank $mismatch]
    set out [dict get $options out]
    write_stage $spec bank [file join $out bank.dict] $bank
    set channel [open [file join $out report.txt] w]
    puts $channel $report
    close $channel
    puts $report

    if {[thimux::bank::yield_short $spec [dict get $bank yield] [dict get $bank draws]]} {
        set low [lindex [thimux::bank::interval [dict get $bank yield] [dict get $bank draws]] 0]
        fail [format "predicted yield %.4f (%.4f at the low end of its interval) is under %.3f and no move within the gate limits raises it" \
            [dict get $bank yield] $low [dict get $spec bank_yield]]
    }
    foreach {name result} [dict get $bank conditions] {
        if {![dict get $result low] && [dict exists $result failed]} {
            fail "$name: [dict get $result failed]"
        }
    }
}

# Transistor-level check of the predicted yield: every candidate of the bank
# in one deck a seed with the kit's mismatch models, swept over the bank's
# range at tt 27 C with 100 mV to spare, each transition where a candidate's
# inverter output crosses vdd/2, and then the code search.
proc thimux::bank::sample_deck {spec table bank seed temp} {
    set points {}
    set lines {}
    set names {}
    set blocks {}
    dict for {output slice} [dict get $bank outputs] {
        foreach candidate [dict get $slice candidates] {
            set name [thimux::netlist::tblk_name [dict get $candidate nand] [dict get $candidate nor]]
            if {$name ni $blocks} {
                lappend blocks $name
                lappend lines [string trimright [thimux::netlist::tblk $table [dict get $candidate nand] [dict get $candidate nor]]]
            }
            set net c${output}_[dict get $candidate code]
            lappend lines "x$net vin b$net $net vdd vss $name"
            lappend names $net
            lappend points [dict get $candidate vsw]
        }
    }
    set vdd [dict get $spec vdd]
    set low [expr {max(0.0, [tcl::mathfunc::min {*}$points] - 0.1)}]
    set high [expr {min($vdd, [tcl::mathfunc::max {*}$points] + 0.1)}]
    lappend lines ".option seed=$seed" "vdd vdd 0 $vdd" "vss vss 0 0" "vin vin 0 0"
    set commands [list [format "dc vin %.4f %.4f %g" $low $high [expr {[dict get $spec sweep_mv] / 1000.0}]]]
    foreach net $names {
        lappend commands "let $net = v($net)"
    }
    lappend commands "wrdata sample.data [join $names]"
    return [thimux::spice::deck "bank of tflash3, mismatch seed $seed" $table tt_mm $temp [join $lines \n] $commands]
}

proc thimux::bank::sample_table {bank data vdd dir} {
    set table {}
    dict for {output slice} [dict get $bank outputs] {
        set row {}
        foreach candidate [dict get $slice candidates] {
            set net c${output}_[dict get $candidate code]
            if {![dict exists $data $net]} {
                error "bank: run $dir: no column '$net' in sample.data"
            }
            lappend row [thimux::curves::crossing [dict get $data v-sweep] [dict get $data $net] [expr {$vdd / 2.0}] \
                "$net in $dir"]
        }
        lappend table $row
    }
    return $table
}

proc thimux::bank::montecarlo {spec table bank samples temp dir jobs} {
    set runs {}
    for {set seed 1} {$seed <= $samples} {incr seed} {
        lappend runs [file join $dir run_seed$seed] [sample_deck $spec $table $bank $seed $temp]
    }
    thimux::spice::run_all $table $runs $jobs
    set floor [expr {[dict get $spec lsb_floor_mv] / 1000.0}]
    set results {}
    for {set seed 1} {$seed <= $samples} {incr seed} {
        set run [file join $dir run_seed$seed]
        set data [thimux::spice::read_data [file join $run sample.data]]
        set found [sample_table $bank $data [dict get $spec vdd] $run]
        if {[catch {thimux::codes::search $found $floor [search_limits $spec]} result]} {
            set result [dict create failed $result]
        } else {
            dict set result target [expr {[meets $found $floor [dict get $spec bank_yield_dnl_lsb] {}] ne ""}]
        }
        lappend results $result
    }
    return $results
}

# One line a seed with the span T7 - T1 of the chosen codes, the count
# against the specification's limit, and the count of samples in which some
# pair meets the target of the bank's mismatch phase, which is what its
# predicted yield counts.
proc thimux::bank::format_montecarlo {spec results temp seconds} {
    set limit [dict get $spec dnl_limit_lsb]
    set target [dict get $spec bank_yield_dnl_lsb]
    set lines [list [format "%-5s  %7s  %7s  %8s  %8s  %-14s  %s" seed "span mV" "LSB mV" "|DNL|" "|INL|" codes verdict]]
    set passed 0
    set within 0
    set spans {}
    set seed 1
    foreach result $results {
        if {[dict exists $result failed]} {
            lappend lines [format "%-5d  %s  fail" $seed [dict get $result failed]]
        } else {
            set pass [expr {[dict get $result dnl_max] <= $limit}]
            incr passed $pass
            incr within [dict get $result target]
            set span [expr {([lindex [dict get $result transitions] end] - [lindex [dict get $result transitions] 0]) * 1000}]
            lappend spans $span
            lappend lines [format "%-5d  %7.2f  %7.2f  %8.3f  %8.3f  %-14s  %s" $seed $span [expr {[dict get $result lsb] * 1000}] \
                [dict get $result dnl_max] [dict get $result inl_max] [join [dict get $result codes]] \
                [expr {$pass ? "pass" : "fail"}]]
        }
        incr seed
    }
    lappend lines "" [format "%d of %d samples at tt %s C with |DNL| at most %.2f LSB after the code search (%.0f s of ngspice)" \
        $passed [llength $results] $temp $limit $seconds]
    lappend lines [format "%d of %d in which some pair of codes gives |DNL| at most %.2f LSB, as the predicted yield counts" \
        $within [llength $results] $target]
    if {[llength $spans]} {
        lappend lines [format "span %.2f to %.2f mV" [tcl::mathfunc::min {*}$spans] [tcl::mathfunc::max {*}$spans]]
    }
    return [join $lines \n]
}

proc thimux::cli::cmd_montecarlo {spec arguments} {
    set options [dict merge {samples 40 temp 27 jobs 1} [options $arguments {bank out samples temp jobs}]]
    require $options {bank out}
    dict with options {}
    if {![string is entier -strict $samples] || $samples < 1} {
        fail "option -samples: '$samples' is not a count"
    }
    if {![string is double -strict $temp]} {
        fail "option -temp: '$temp' is not a temperature"
    }
    set table [thimux::kit::table [dict get $spec kit]]
    set results [thimux::bank::montecarlo $spec $table [read_stage $spec bank $bank] $samples $temp $out $jobs]
    set text [thimux::bank::format_montecarlo $spec $results $temp [thimux::spice::core_seconds]]
    set channel [open [file join $out montecarlo.txt] w]
    puts $channel $text
    close $channel
    puts $text
}
