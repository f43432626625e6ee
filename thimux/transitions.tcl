namespace eval thimux::transitions {
    namespace export windows intervals bracket deck measure nearest figures

    # sweep steps and the span of out around each candidate (V)
    variable coarse 0.003
    variable fine 0.0005
    variable trim_span 0.003

    # The pure NAND4 block of the extracted slices sits up to 3.07 mV below
    # the curves at ff, whose passive corner the curves do not model. The
    # margin is about twice that, and the coarse grid widens it by up to one
    # step.
    variable margin 0.006

    # Each sweep starts with an operating point that costs about two or three
    # points of the sweep, so windows up to this many steps apart share one.
    variable join_steps 3

    # Two candidates within this of each other cannot be told apart through
    # out, because the rows sliceN_mux_err allow out 2 mV from its candidate.
    # A code that reaches either one of such a pair passes.
    variable mux_limit 0.002

    variable environment {DIR HEADER NETLIST PROCESS TEMP VDD}
}

# The curves of the condition that a corner and temperature stand for,
# matched on corner, temperature and supply.
proc thimux::transitions::condition {curves process temp vdd} {
    if {![dict exists $curves conditions]} {
        error "transitions: no conditions in the curves"
    }
    dict for {name condition} [dict get $curves conditions] {
        foreach key {corner temp vdd} {
            if {![dict exists $condition $key]} {
                error "transitions: condition $name of the curves has no '$key'"
            }
        }
        if {[dict get $condition corner] eq $process && [dict get $condition temp] == $temp
                && abs([dict get $condition vdd] - $vdd) < 1e-6} {
            return $condition
        }
    }
    error "transitions: the curves hold no condition at $process, $temp C and $vdd V"
}

# predicted transition of every candidate, in code order
proc thimux::transitions::predicted {condition blocks} {
    set prepared [thimux::curves::prepare $condition]
    return [lmap block $blocks {lindex [thimux::curves::balance $prepared {*}$block] 0}]
}

# Window of each candidate: its predicted transition plus and minus the
# margin, widened to the coarse grid and held inside 0 V to vdd. The margin
# is one value or one a candidate. Windows are kept as grid indices so that
# neighbours meet exactly.
proc thimux::transitions::windows {points margin step vdd} {
    if {[llength $margin] == 1} {
        set margin [lrepeat [llength $points] $margin]
    } elseif {[llength $margin] != [llength $points]} {
        error "transitions: [llength $margin] margins for [llength $points] candidates"
    }
    set top [expr {int(floor($vdd / $step + 1e-9))}]
    set windows {}
    foreach point $points margin $margin {
        set low [expr {max(0, int(floor(($point - $margin) / $step + 1e-9)))}]
        set high [expr {min($top, int(ceil(($point + $margin) / $step - 1e-9)))}]
        if {$high <= $low} {
            error "transitions: the window of [format %.3f [expr {$point * 1000}]] mV lies outside 0 V to $vdd V"
        }
        lappend windows [list $low $high]
    }
    return $windows
}

# windows that overlap or lie close, merged into one sweep each
proc thimux::transitions::intervals {windows {gap {}}} {
    if {$gap eq ""} {
        set gap $thimux::transitions::join_steps
    }
    set merged {}
    foreach window [lsort -integer -index 0 $windows] {
        lassign $window low high
        if {[llength $merged] && $low - [lindex $merged end 1] <= $gap} {
            lset merged end 1 [expr {max($high, [lindex $merged end 1])}]
        } else {
            lappend merged [list $low $high]
        }
    }
    return $merged
}

proc thimux::transitions::volts {index step} {
    return [expr {$index * $step}]
}

# The first pair of neighbouring points between which values reach level,
# a point on the level counting as reached.
proc thimux::transitions::bracket {vin values level} {
    if {[llength $vin] < 2 || [llength $values] != [llength $vin]} {
        error "transitions: a bracket needs two points or more of vin and values"
    }
    foreach v0 [lrange $vin 0 end-1] v1 [lrange $vin 1 end] y0 [lrange $values 0 end-1] y1 [lrange $values 1 end] {
        set a [expr {$y0 - $level}]
        set b [expr {$y1 - $level}]
        if {$a == 0 || $b == 0 || ($a < 0) != ($b < 0)} {
            return [list $v0 $v1]
        }
    }
    error "no crossing"
}

# Every pair of neighbouring points between which values pass level, as
# {low high rises}, a point on the level counting as above it.
proc thimux::transitions::changes {vin values level} {
    set found {}
    set previous ""
    foreach v $vin y $values {
        set side [expr {$y >= $level}]
        if {$previous ne "" && $side != [lindex $previous 1]} {
            lappend found [list [lindex $previous 0] $v $side]
        }
        set previous [list $v $side]
    }
    return $found
}

# The one crossing of a net that must pass level once in its own sense,
# rising when sense is positive, or none. A net that crosses against its
# sense or more than once fails: an inverted output would otherwise read as
# a transition.
proc thimux::transitions::once {vin values level sense} {
    set found [changes $vin $values $level]
    if {[llength $found] > 1} {
        error [format "crosses %g V %d times, between %s mV" $level [llength $found] \
            [join [lmap change $found {format "%.3f and %.3f" [expr {1000 * [lindex $change 0]}] \
                [expr {1000 * [lindex $change 1]}]}] {, }]]
    }
    if {[llength $found] == 1} {
        lassign [lindex $found 0] low high rises
        if {$rises != ($sense > 0)} {
            error [format "%s through %g V between %.3f and %.3f mV, where it must %s" \
                [expr {$rises ? "rises" : "falls"}] $level [expr {1000 * $low}] [expr {1000 * $high}] \
                [expr {$sense > 0 ? "rise" : "fall"}]]
        }
    }
    return [lindex $found 0]
}

# a net that must rise through level once in a sweep
proc thimux::transitions::rising {vin values level what} {
    if {[catch {once $vin $values $level 1} message]} {
        error "$what $message"
    }
}

# points of a sweep from low to high, ends included
proc thimux::transitions::inside {vin values low high} {
    set tolerance 1e-9
    set kept_vin {}
    set kept_values {}
    foreach v $vin y $values {
        if {$v >= $low - $tolerance && $v <= $high + $tolerance} {
            lappend kept_vin $v
            lappend kept_values $y
        }
    }
    return [list $kept_vin $kept_values]
}

# A mismatch seed replaces the one of the header, so that the deck holds
# exactly one.
proc thimux::transitions::seeded {header seed} {
    if {$seed eq ""} {
        return $header
    }
    if {![string is entier -strict $seed] || $seed < 1} {
        error "transitions: seed '$seed' is not a positive count"
    }
    set lines {}
    set found 0
    foreach line [split [string trimright $header] \n] {
        if {[regexp -nocase {^\s*\.options?\s} $line] && [regexp -nocase {\mseed\s*=\s*\S+} $line]} {
            if {$found} {
                error "transitions: the header sets the seed twice"
            }
            regsub -nocase {\mseed\s*=\s*\S+} $line "seed=$seed" line
            set found 1
        }
        lappend lines $line
    }
    if {!$found} {
        lappend lines ".option seed=$seed"
    }
    return [join $lines \n]\n
}

# Circuit of one slice run. The sweeps are sent to the running ngspice
# afterwards, so that every step of a slice draws on the same sample. The
# trim bench drives vin from a piecewise-linear source instead.
proc thimux::transitions::deck {cell header netlist vdd {seed {}} {title {}} {source "vin vin 0 0"} {options {}}} {
    if {$title eq ""} {
        set title "candidate transitions of $cell and its output through the trim mux"
    }
    set lines [list "* $title" \
        [string trimright [seeded $header $seed]] \
        ".include \"$netlist\"" \
        "" \
        "xdut vin trim2 trim1 trim0 out vdd vss $cell" \
        "vdd vdd 0 $vdd" \
        "vss vss 0 0" \
        $source \
        "vtrim2 trim2 0 0" \
        "vtrim1 trim1 0 0" \
        "vtrim0 trim0 0 0" \
        {*}$options \
        "" \
        .control \
        "set num_threads=1" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "set nomoremode" \
        .endc \
        .end]
    return [join $lines \n]\n
}

proc thimux::transitions::sweep {low high step} {
    return [format "dc vin %.7f %.7f %.7f" $low $high $step]
}

# coarse pass, every candidate output in each sweep
proc thimux::transitions::coarse_commands {intervals step} {
    set commands {}
    set index 0
    foreach interval $intervals {
        lassign $interval low high
        lappend commands [sweep [volts $low $step] [volts $high $step] $step]
        for {set k 0} {$k < 8} {incr k} {
            lappend commands "let cand$k = v(xdut.cand$k)"
        }
        lappend commands "wrdata coarse$index.data cand0 cand1 cand2 cand3 cand4 cand5 cand6 cand7"
        incr index
    }
    return $commands
}

# brackets as a dict of candidate and {low high}
proc thimux::transitions::fine_commands {brackets step} {
    set commands {}
    dict for {k range} $brackets {
        lassign $range low high
        lappend commands [sweep $low $high $step] "let cand = v(xdut.cand$k)" "wrdata fine$k.data cand"
    }
    return $commands
}

# The code writer: the level of each trim input for a code, bit 2 first.
# Bit 2 is the most significant, and trim[2] selects the upper mux4.
proc thimux::transitions::trim_levels {code vdd} {
    if {![string is entier -strict $code] || $code < 0 || $code > 7} {
        error "trim code '$code' is not 0 to 7"
    }
    set levels {}
    foreach bit {2 1 0} {
        lappend levels $bit [expr {(($code >> $bit) & 1) ? $vdd : 0}]
    }
    return $levels
}

# Trim code k on the trim sources, out swept about centre.
proc thimux::transitions::trim_commands {codes vdd span step} {
    set commands {}
    dict for {code centre} $codes {
        foreach {bit level} [trim_levels $code $vdd] {
            lappend commands [format "alter vtrim$bit dc = %g" $level]
        }
        lappend commands [sweep [expr {$centre - $span}] [expr {$centre + $span}] $step] \
            "let out = v(out)" "wrdata code$code.data out"
    }
    return $commands
}

# Columns of one sweep, which must run from low to high. A dc that fails
# leaves the previous plot current and wrdata would write that one, so the
# ends are checked.
proc thimux::transitions::sweep_data {path names low high step} {
    set data [thimux::spice::read_data $path]
    foreach name [concat v-sweep $names] {
        if {![dict exists $data $name]} {
            error "transitions: no column '$name' in $path"
        }
    }
    set vin [dict get $data v-sweep]
    if {abs([lindex $vin 0] - $low) > $step / 2.0 || abs([lindex $vin end] - $high) > $step / 2.0} {
        error "transitions: $path covers [lindex $vin 0] to [lindex $vin end] V, not $low to $high V"
    }
    return $data
}

proc thimux::transitions::analysis_seconds {log} {
    set times [thimux::spice::analysis_times $log]
    if {[llength $times] == 0} {
        error "transitions: no analysis time in the log"
    }
    return [lindex $times end]
}

# live ngspice

proc thimux::transitions::start {dir} {
    set program [list ngspice -p deck.sp]
    if {[auto_execok ngspice] eq ""} {
        error "spice: run $dir: cannot start ngspice, no such program"
    }
    # ngspice's stderr joins its stdout here, and a message written between
    # two flushes could split a line, so stdout is line-buffered
    if {[auto_execok stdbuf] ne ""} {
        set program [concat stdbuf -oL $program]
    }
    set saved [array get ::env OMP_NUM_THREADS]
    set ::env(OMP_NUM_THREADS) 1
    set here [pwd]
    cd $dir
    try {
        set channel [open |[concat $program [list 2>@1]] r+]
    } finally {
        cd $here
        unset ::env(OMP_NUM_THREADS)
        array set ::env $saved
    }
    chan configure $channel -buffering line -translation lf
    set log [open [file join $dir run.log] w]
    return [dict create channel $channel log $log dir $dir step 0 started [clock milliseconds]]
}

# Sends commands and returns what ngspice printed until the marker that
# follows them. A fault in that text ends the run.
proc thimux::transitions::send {sessionVar commands} {
    upvar 1 $sessionVar session
    dict incr session step
    set marker "thimux step [dict get $session step] done"
    set channel [dict get $session channel]
    set log [dict get $session log]
    if {[catch {puts $channel [join [concat $commands [list "echo $marker"]] \n]}]} {
        stop session
    }
    set reply {}
    while {1} {
        if {[gets $channel line] < 0} {
            puts -nonewline $log [join $reply \n]
            stop session [join $reply \n]
        }
        if {[string trim $line] eq $marker} break
        lappend reply $line
    }
    set reply [join $reply \n]
    puts $log $reply
    flush $log
    set offending [thimux::spice::first_fault $reply]
    if {$offending ne ""} {
        catch {close [dict get $session channel]}
        close $log
        error "spice: run [dict get $session dir]: $offending"
    }
    return $reply
}

# ngspice has gone: its exit status and last words
proc thimux::transitions::stop {sessionVar {text {}}} {
    upvar 1 $sessionVar session
    set channel [dict get $session channel]
    catch {chan configure $channel -blocking 1}
    append text [read $channel]
    close [dict get $session log]
    set status [catch {close $channel} message options]
    if {$status && [lindex [dict get $options -errorcode] 0] in {CHILDSTATUS CHILDKILLED}} {
        thimux::spice::judge [dict get $session dir] ngspice $status $message $options $text
    }
    set offending [thimux::spice::first_fault $text]
    if {$offending eq ""} {
        set offending [lindex [split [string trim $text] \n] end]
    }
    error "spice: run [dict get $session dir]: ngspice ended before its commands did: $offending"
}

# quits, and returns the wall time of the whole run in seconds
proc thimux::transitions::finish {sessionVar} {
    upvar 1 $sessionVar session
    set channel [dict get $session channel]
    set log [dict get $session log]
    puts $channel quit
    chan close $channel write
    set rest [read $channel]
    puts -nonewline $log $rest
    close $log
    set status [catch {close $channel} message options]
    set seconds [expr {([clock milliseconds] - [dict get $session started]) / 1000.0}]
    thimux::spice::judge [dict get $session dir] ngspice $status $message $options $rest
    return $seconds
}

# one slice

# What sign-off passes to a command bench. Every name is required except
# SIGNOFF_SEED, which is empty or missing for a nominal run.
proc thimux::transitions::signoff_run {} {
    variable environment
    set run {}
    foreach name $environment {
        if {![info exists ::env(SIGNOFF_$name)] || $::env(SIGNOFF_$name) eq ""} {
            error "transitions: SIGNOFF_$name is not set"
        }
        dict set run [string tolower $name] $::env(SIGNOFF_$name)
    }
    foreach name {temp vdd} {
        if {![string is double -strict [dict get $run $name]]} {
            error "transitions: SIGNOFF_[string toupper $name] '[dict get $run $name]' is not a number"
        }
    }
    dict set run seed ""
    if {[info exists ::env(SIGNOFF_SEED)]} {
        dict set run seed $::env(SIGNOFF_SEED)
    }
    foreach name {header netlist} {
        if {![file readable [dict get $run $name]]} {
            error "transitions: cannot read SIGNOFF_[string toupper $name] '[dict get $run $name]'"
        }
    }
    if {![file isdirectory [dict get $run dir]]} {
        error "transitions: SIGNOFF_DIR '[dict get $run dir]' is not a folder"
    }

    # Sign-off points ngspice at its own init, whose compatibility mode draws
    # the kit's mismatch as sign-off does and runs about six times slower
    # than a plain init, so a run without it would mislead on both.
    if {![info exists ::env(SPICE_USERINIT_DIR)] || ![file readable [file join $::env(SPICE_USERINIT_DIR) .spiceinit]]} {
        error "transitions: SPICE_USERINIT_DIR holds no .spiceinit of sign-off"
    }
    return $run
}

proc thimux::transitions::read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# The run ends on a failure, and the message names the slice, the candidate
# and the range swept.
proc thimux::transitions::fail_candidate {sliceVar k range what} {
    upvar 1 $sliceVar slice
    catch {finish slice}
    lassign $range low high
    error [format "transitions: slice %d candidate %d (%s): %s between %.3f and %.3f mV" [dict get $slice output] \
        $k [thimux::netlist::tblk_name {*}[lindex [dict get $slice blocks] $k]] $what \
        [expr {$low * 1000}] [expr {$high * 1000}]]
}

# Writes the deck of one slice in the run folder and starts ngspice on it.
# The slice dict carries the session and the sweep plan through both
# stages.
proc thimux::transitions::open_slice {bank curves output run {margin {}}} {
    variable coarse
    if {$margin eq ""} {
        set margin $thimux::transitions::margin
    }
    set cell [thimux::netlist::tslice_name $output]
    set blocks [thimux::netlist::slice_blocks $bank $output]
    set vdd [dict get $run vdd]
    set dir [file normalize [dict get $run dir]]

    set condition [condition $curves [dict get $run process] [dict get $run temp] $vdd]
    set windows [windows [predicted $condition $blocks] $margin $coarse $vdd]

    set netlist [dict get $run netlist]
    set text [read_text $netlist]
    file mkdir $dir
    foreach old [glob -nocomplain -directory $dir *.data run.log] {
        file delete $old
    }
    if {[regexp -nocase -line {^\s*\.subckt\s+tflash3\s(.*)$} $text -> ports]} {
        set view [expr {[dict exists $run view] ? [dict get $run view] : "reduced"}]
        set netlist [carved $text [llength [lsearch -all [split $ports] therm*]] $output $dir $view]
    } elseif {![regexp -nocase -line "^\\s*\\.subckt\\s+$cell\\s" $text]} {
        error "transitions: $netlist holds no subcircuit $cell or tflash3"
    } elseif {[dict exists $run view]} {
        error "transitions: $netlist holds $cell itself, which has no view to cut"
    }
    set seed [expr {[dict exists $run seed] ? [dict get $run seed] : ""}]
    set channel [open [file join $dir deck.sp] w]
    puts -nonewline $channel [deck $cell [read_text [dict get $run header]] $netlist $vdd $seed]
    close $channel

    set slice [start $dir]
    dict set slice output $output
    dict set slice blocks $blocks
    dict set slice vdd $vdd
    dict set slice windows $windows
    dict set slice points 0
    send slice {}
    return $slice
}

# The slice of output cut from an extracted tflash3 with its wiring, in the
# reduced or full view of thimux::calibrate::carve, written to the run
# folder.
proc thimux::transitions::carved {text count output dir {view reduced}} {
    set slices [thimux::calibrate::carve $text $count $view]
    if {![dict exists $slices $output]} {
        error "transitions: tflash3 has no slice $output"
    }
    set path [file join $dir slice.spice]
    set channel [open $path w]
    puts -nonewline $channel [dict get $slices $output]
    close $channel
    return $path
}

# columns of a sweep that the session wrote, its points counted
proc thimux::transitions::collect {sliceVar file names range step} {
    upvar 1 $sliceVar slice
    set data [sweep_data [file join [dict get $slice dir] $file] $names {*}$range $step]
    dict incr slice points [llength [dict get $data v-sweep]]
    return $data
}

# Stage 1: coarse sweeps over the candidates' windows, then a fine sweep of
# the coarse step in which each candidate crossed. Returns the transitions
# in code order.
proc thimux::transitions::stage1 {sliceVar} {
    upvar 1 $sliceVar slice
    variable coarse
    variable fine
    set level [expr {[dict get $slice vdd] / 2.0}]
    set windows [dict get $slice windows]
    set intervals [intervals $windows]
    set names {cand0 cand1 cand2 cand3 cand4 cand5 cand6 cand7}

    send slice [coarse_commands $intervals $coarse]
    set brackets {}
    set index 0
    foreach interval $intervals {
        lassign $interval low high
        set data [collect slice coarse$index.data $names [list [volts $low $coarse] [volts $high $coarse]] $coarse]
        set k 0
        foreach window $windows {
            lassign $window first last
            if {$first >= $low && $last <= $high} {
                set range [list [volts $first $coarse] [volts $last $coarse]]
                lassign [inside [dict get $data v-sweep] [dict get $data cand$k] {*}$range] vin values
                if {[catch {rising $vin $values $level v(cand$k)} message]} {
                    fail_candidate slice $k $range $message
                }
                if {[catch {bracket $vin $values $level} found]} {
                    fail_candidate slice $k $range "v(cand$k) does not cross $level V"
                }
                dict set brackets $k $found
            }
            incr k
        }
        incr index
    }

    # One fine step more at either end: a crossing that lies on a coarse
    # point to within the solver's tolerance can fall just outside the step.
    set brackets [dict map {k range} [lsort -integer -stride 2 -index 0 $brackets] {
        list [expr {[lindex $range 0] - $fine}] [expr {[lindex $range 1] + $fine}]
    }]
    send slice [fine_commands $brackets $fine]
    set transitions {}
    dict for {k range} $brackets {
        set data [collect slice fine$k.data cand $range $fine]
        if {[catch {rising [dict get $data v-sweep] [dict get $data cand] $level v(cand$k)} message]} {
            fail_candidate slice $k $range $message
        }
        if {[catch {thimux::curves::crossing [dict get $data v-sweep] [dict get $data cand] $level cand$k} t]} {
            fail_candidate slice $k $range "v(cand$k) does not cross $level V in the fine sweep"
        }
        lappend transitions $t
    }
    return $transitions
}

# Stage 2: each code of a dict of code and centre on the trim sources, out
# swept about its centre. Returns the transitions of out, by code.
proc thimux::transitions::stage2 {sliceVar codes} {
    upvar 1 $sliceVar slice
    variable fine
    variable trim_span
    set level [expr {[dict get $slice vdd] / 2.0}]

    send slice [trim_commands $codes [dict get $slice vdd] $trim_span $fine]
    set outs {}
    dict for {code centre} $codes {
        set range [list [expr {$centre - $trim_span}] [expr {$centre + $trim_span}]]
        set data [collect slice code$code.data out $range $fine]
        if {[catch {rising [dict get $data v-sweep] [dict get $data out] $level v(out)} message]} {
            fail_candidate slice $code $range "at trim code $code, $message"
        }
        if {[catch {thimux::curves::crossing [dict get $data v-sweep] [dict get $data out] $level out} value]} {
            fail_candidate slice $code $range "at trim code $code, v(out) does not cross $level V"
        }
        dict set outs $code $value
    }
    return $outs
}

# ends the run; returns its points, the analysis time a point and the wall
# time of the whole run in seconds
proc thimux::transitions::close_slice {sliceVar} {
    upvar 1 $sliceVar slice
    set reply [send slice {{rusage time}}]
    set seconds [finish slice]
    set points [dict get $slice points]
    if {$points == 0} {
        error "transitions: the run swept no points"
    }
    return [dict create points $points point_ms [expr {1000.0 * [analysis_seconds $reply] / $points}] \
        seconds $seconds]
}

# both stages, every code through the mux
proc thimux::transitions::measure {bank curves output run {margin {}}} {
    set slice [open_slice $bank $curves $output $run $margin]
    set transitions [stage1 slice]
    set codes {}
    set code 0
    foreach t $transitions {
        dict set codes $code $t
        incr code
    }
    set outs [dict values [stage2 slice $codes]]
    set cost [close_slice slice]
    set found [nearest $output $transitions $outs]

    return [dict merge [dict create slice $output transitions $transitions outs $outs \
        mux_err [mux_error $transitions $outs] nearest [dict get $found nearest] \
        close [dict get $found close]] $cost]
}

# largest |out - candidate| over the codes
proc thimux::transitions::mux_error {transitions outs} {
    if {[llength $transitions] == 0 || [llength $outs] != [llength $transitions]} {
        error "transitions: [llength $outs] outputs through the mux for [llength $transitions] candidates"
    }
    set error 0.0
    foreach t $transitions value $outs {
        set error [expr {max($error, abs($value - $t))}]
    }
    return $error
}

# The candidate nearest to out at every code, as {candidate distance}, and
# every pair of candidates within the mux limit of each other, as {first
# second gap}. A tie goes to the code's own candidate. A code whose out lies
# nearest another candidate fails unless the two form such a pair.
proc thimux::transitions::nearest {output transitions outs} {
    variable mux_limit
    if {[llength $transitions] == 0 || [llength $outs] != [llength $transitions]} {
        error "transitions: [llength $outs] outputs through the mux for [llength $transitions] candidates"
    }
    foreach value [concat $transitions $outs] {
        if {![string is double -strict $value] || [string match -nocase *nan* $value]
                || [string match -nocase *inf* $value]} {
            error "transitions: '$value' is not a transition"
        }
    }

    set close {}
    set count [llength $transitions]
    for {set first 0} {$first < $count} {incr first} {
        for {set second [expr {$first + 1}]} {$second < $count} {incr second} {
            set gap [expr {abs([lindex $transitions $first] - [lindex $transitions $second])}]
            if {$gap <= $mux_limit} {
                lappend close [list $first $second $gap]
            }
        }
    }

    set nearest {}
    set code 0
    foreach out $outs {
        set addressed [lindex $transitions $code]
        set best $code
        set distance [expr {abs($out - $addressed)}]
        set k 0
        foreach t $transitions {
            if {abs($out - $t) < $distance} {
                set best $k
                set distance [expr {abs($out - $t)}]
            }
            incr k
        }
        if {abs([lindex $transitions $best] - $addressed) > $mux_limit} {
            error [format "transitions: slice %s at trim code %d: out at %.3f mV lies nearest candidate %d (%.3f mV away), not candidate %d (%.3f mV away)" \
                $output $code [expr {1000 * $out}] $best [expr {1000 * $distance}] \
                $code [expr {1000 * abs($out - $addressed)}]]
        }
        lappend nearest [list $best $distance]
        incr code
    }
    return [dict create nearest $nearest close $close]
}

# Notes on close pairs first, then one figure a line. Sign-off reads only
# the lines of the form name = number.
proc thimux::transitions::figures {result} {
    variable mux_limit
    set lines {}
    foreach pair [dict get $result close] {
        lassign $pair first second gap
        lappend lines [format "note: candidates %d and %d lie %.2f mV apart, within the %g mV mux limit, and out cannot tell them apart" \
            $first $second [expr {1000 * $gap}] [expr {1000 * $mux_limit}]]
    }
    set k 0
    foreach t [dict get $result transitions] {
        lappend lines [format "t%d_mv = %.4f" $k [expr {$t * 1000}]]
        incr k
    }
    set k 0
    foreach value [dict get $result outs] {
        lappend lines [format "out%d_mv = %.4f" $k [expr {$value * 1000}]]
        incr k
    }
    lappend lines [format "mux_err_mv = %.4f" [expr {[dict get $result mux_err] * 1000}]] \
        "mux_close = [llength [dict get $result close]]" \
        "points = [dict get $result points]" \
        [format "point_ms = %.3f" [dict get $result point_ms]] \
        [format "seconds = %.2f" [dict get $result seconds]]
    return [join $lines \n]
}

# The figures that a bench printed, as a dict of name to value, from its
# lines of the form name = number. Notes and other words are passed over.
proc thimux::transitions::read_figures {text} {
    set figures {}
    foreach line [split $text \n] {
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} continue
        if {![string is double -strict $value] || $value != $value} {
            error "transitions: $name reads '$value'"
        }
        if {[dict exists $figures $name]} {
            error "transitions: $name is printed twice"
        }
        dict set figures $name $value
    }
    return $figures
}

# The candidate transitions and the outputs through the mux of one slice in
# two views, row by row as {name first second difference} in mV, and the
# largest |difference| with its name.
proc thimux::transitions::view_difference {first second} {
    set rows {}
    set worst {0.0 {}}
    set names [lsort -dictionary [lsearch -all -inline -regexp [dict keys $first] {^(t|out)[0-9]+_mv$}]]
    if {![llength $names]} {
        error "transitions: the first view holds no transitions"
    }
    foreach name $names {
        if {![dict exists $second $name]} {
            error "transitions: the second view has no $name"
        }
        set difference [expr {[dict get $second $name] - [dict get $first $name]}]
        lappend rows [list $name [dict get $first $name] [dict get $second $name] $difference]
        if {abs($difference) > [lindex $worst 0] || [lindex $worst 1] eq ""} {
            set worst [list [expr {abs($difference)}] $name]
        }
    }
    foreach name [dict keys $second] {
        if {[regexp {^(t|out)[0-9]+_mv$} $name] && $name ni $names} {
            error "transitions: the first view has no $name"
        }
    }
    return [list $rows $worst]
}

namespace eval thimux::cli {}

# a sign-off command bench: one slice at the corner that sign-off names
proc thimux::cli::cmd_transitions {spec arguments} {
    set options [options $arguments {bank curves slice margin_mv view}]
    require $options {bank curves slice}
    set margin ""
    if {[dict exists $options margin_mv]} {
        set margin [dict get $options margin_mv]
        if {![string is double -strict $margin] || $margin <= 0} {
            fail "margin '$margin' mV is not a positive number"
        }
        set margin [expr {$margin / 1000.0}]
    }
    if {[dict exists $options view] && [dict get $options view] ni {reduced full}} {
        fail "view '[dict get $options view]' is not reduced or full"
    }
    set curves [read_stage $spec curves [dict get $options curves]]
    set bank [read_stage $spec bank [dict get $options bank]]
    set run [thimux::transitions::signoff_run]
    if {[dict exists $options view]} {
        dict set run view [dict get $options view]
    }
    set result [thimux::transitions::measure $bank $curves [dict get $options slice] $run $margin]
    puts [thimux::transitions::figures $result]
}
