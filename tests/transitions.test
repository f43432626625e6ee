package require tcltest 2
namespace import tcltest::*
lappend auto_path [file join [file dirname [file normalize [info script]]] .. thimux]
package require thimux
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

proc write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# slice 4 of the bank on straight-line curves at 1.8 V
set blocks {{0 1} {1 3} {1 2} {1 1} {3 2} {2 1} {3 1} {1 0}}
set candidates {}
set code 0
foreach block $blocks {
    lappend candidates [dict create code $code nand [lindex $block 0] nor [lindex $block 1]]
    incr code
}
set bank [dict create kit sky130 outputs [dict create 4 [dict create gates_max 12 candidates $candidates]]]
set linear [helpers::linear_curves 0.6 1.0 1e-4 2e-4 361 1.8]
set curves [dict create kit sky130 vdd 1.8 conditions [dict create \
    tt_27 [dict merge $linear {corner tt temp 27 vdd 1.8 low 0}] \
    ss_-40_1.62V [dict merge $linear {corner ss temp -40 vdd 1.62 low 1}]]]
set points [lmap block $blocks {helpers::linear_point {*}$block 0.6 1.0}]

# window from the curves

test transitions-window-hand {a1b1 on the curves, 6 mV either side on the 3 mV grid} -body {
    set point [lindex [thimux::transitions::predicted [dict get $curves conditions tt_27] {{1 1}}] 0]
    set window [lindex [thimux::transitions::windows [list $point] 0.006 0.003 1.8] 0]
    list [format %.5f $point] [lmap index $window {format %.3f [thimux::transitions::volts $index 0.003]}]
} -result {0.86667 {0.858 0.873}}

test transitions-window-grid {a window edge on the grid stays there} -body {
    thimux::transitions::windows {0.6} 0.006 0.003 1.8
} -result {{198 202}}

test transitions-window-rails {a window is held inside 0 V to vdd} -body {
    thimux::transitions::windows {0.002 1.797} 0.006 0.003 1.8
} -result {{0 3} {597 600}}

test transitions-window-each {a margin for each candidate} -body {
    thimux::transitions::windows {0.6 0.9} {0.006 0.012} 0.003 1.8
} -result {{198 202} {296 304}}

test transitions-window-count {margins that do not match the candidates fail} -body {
    thimux::transitions::windows {0.6 0.9 1.0} {0.006 0.012} 0.003 1.8
} -returnCodes error -result {transitions: 2 margins for 3 candidates}

test transitions-condition {the condition is found by corner, temperature and supply} -body {
    list [dict get [thimux::transitions::condition $curves ss -40 1.62] low] \
        [dict get [thimux::transitions::condition $curves tt 27.0 1.8] low]
} -result {1 0}

test transitions-condition-missing {a corner that the curves lack fails} -body {
    thimux::transitions::condition $curves ff 27 1.8
} -returnCodes error -result {transitions: the curves hold no condition at ff, 27 C and 1.8 V}

test transitions-intervals {close windows share a sweep, distant ones do not} -body {
    thimux::transitions::intervals {{10 14} {30 34} {12 16} {19 22}} 3
} -result {{10 22} {30 34}}

# bracket of the coarse sweep

set vin {0.0 0.1 0.2 0.3}

test transitions-bracket-middle {a crossing between two inner points} -body {
    thimux::transitions::bracket $vin {0.0 0.2 1.4 1.8} 0.9
} -result {0.1 0.2}

test transitions-bracket-low-edge {a crossing in the first step} -body {
    thimux::transitions::bracket $vin {0.5 1.2 1.7 1.8} 0.9
} -result {0.0 0.1}

test transitions-bracket-high-edge {a crossing in the last step} -body {
    thimux::transitions::bracket $vin {0.0 0.1 0.3 1.1} 0.9
} -result {0.2 0.3}

test transitions-bracket-on-low-edge {a first point on the level} -body {
    thimux::transitions::bracket $vin {0.9 1.2 1.7 1.8} 0.9
} -result {0.0 0.1}

test transitions-bracket-on-high-edge {a last point on the level} -body {
    thimux::transitions::bracket $vin {0.0 0.1 0.3 0.9} 0.9
} -result {0.2 0.3}

test transitions-bracket-none {no crossing fails} -body {
    thimux::transitions::bracket $vin {1.0 1.2 1.7 1.8} 0.9
} -returnCodes error -result {no crossing}

test transitions-bracket-short {one point fails} -body {
    thimux::transitions::bracket {0.0} {1.0} 0.9
} -returnCodes error -match glob -result {*two points or more*}

# ngspice output

set data_dir [helpers::run_dir transitions data]

test transitions-data {a sweep and its columns} -body {
    set data [thimux::transitions::sweep_data [write_file [file join $data_dir good.data] \
        " v-sweep cand\n 7.9e-01 1.0e-01\n 7.95e-01 1.7e+00\n"] cand 0.79 0.795 0.0005]
    dict get $data cand
} -result {1.0e-01 1.7e+00}

test transitions-data-garbled {a garbled number fails} -body {
    thimux::transitions::sweep_data [write_file [file join $data_dir garbled.data] \
        " v-sweep cand\n 7.9e-01 1.0e-01\n 7.95e-01 1.7e+0x\n"] cand 0.79 0.795 0.0005
} -returnCodes error -match glob -result {*garbled.data line 3: '1.7e+0x' is not a number}

test transitions-data-missing {a missing column fails} -body {
    thimux::transitions::sweep_data [write_file [file join $data_dir missing.data] \
        " v-sweep cand\n 7.9e-01 1.0e-01\n 7.95e-01 1.7e+00\n"] out 0.79 0.795 0.0005
} -returnCodes error -match glob -result {transitions: no column 'out' in *missing.data}

test transitions-data-short {a sweep that stops early fails} -body {
    thimux::transitions::sweep_data [write_file [file join $data_dir short.data] \
        " v-sweep cand\n 7.9e-01 1.0e-01\n 7.95e-01 1.7e+00\n"] cand 0.79 0.8 0.0005
} -returnCodes error -match glob -result {transitions: *short.data covers 7.9e-01 to 7.95e-01 V, not 0.79 to 0.8 V}

test transitions-time {the last analysis time counts} -body {
    thimux::transitions::analysis_seconds "Total analysis time (seconds) = 1.25\nngspice 9 -> rusage time\nTotal analysis time (seconds) = 3.42\n"
} -result 3.42

test transitions-time-garbled {a garbled time fails} -body {
    thimux::transitions::analysis_seconds "Total analysis time (seconds) = abc\n"
} -returnCodes error -result {spice: unreadable time line: Total analysis time (seconds) = abc}

test transitions-time-missing {a log without the time fails} -body {
    thimux::transitions::analysis_seconds "ngspice 9 -> rusage time\n"
} -returnCodes error -result {transitions: no analysis time in the log}

# deck

set header "* tt\n.param MC_MM_SWITCH=0\n.option seed=1 reltol=1e-4\n.temp 27\n.param vdd=1.8\n"

test transitions-deck {one thread, the header's seed and the slice instance} -body {
    set deck [thimux::transitions::deck tslice4 $header /tmp/cells.spice 1.8]
    list [regexp -line {^set num_threads=1$} $deck] [regexp -all -line {^\.option seed=1 } $deck] \
        [regexp -line {^xdut vin trim2 trim1 trim0 out vdd vss tslice4$} $deck] [string index $deck 0]
} -result {1 1 1 *}

test transitions-deck-seed {a given seed replaces the header's} -body {
    set deck [thimux::transitions::deck tslice3 $header /tmp/cells.spice 1.8 17]
    list [regexp -all -line {seed=} $deck] [regexp -line {^\.option seed=17 reltol=1e-4$} $deck]
} -result {1 1}

test transitions-deck-seed-added {a seed is added to a header without one} -body {
    regexp -all -line {^\.option seed=5$} [thimux::transitions::seeded "* tt\n.temp 27\n" 5]
} -result 1

test transitions-deck-seed-bad {a seed that is not a count fails} -body {
    thimux::transitions::seeded $header x1
} -returnCodes error -result {transitions: seed 'x1' is not a positive count}

test transitions-trim-bits {code 6 puts trim[2] and trim[1] at vdd} -body {
    lrange [thimux::transitions::trim_commands {6 0.8} 1.8 0.003 0.0005] 0 3
} -result {{alter vtrim2 dc = 1.8} {alter vtrim1 dc = 1.8} {alter vtrim0 dc = 0} {dc vin 0.7970000 0.8030000 0.0005000}}

test transitions-mux-error-either-order {the larger miss through the mux wins in either order} -body {
    list [thimux::transitions::mux_error {0.70 0.75} {0.7002 0.7496}] \
        [thimux::transitions::mux_error {0.75 0.70} {0.7496 0.7002}]
} -match near -result {0.0004 0.0004}

test transitions-mux-error-count {outputs missing for a candidate fail} -body {
    thimux::transitions::mux_error {0.70 0.75} {0.7002}
} -returnCodes error -result {transitions: 1 outputs through the mux for 2 candidates}

# nearest candidate to out

# candidates 5 and 6 lie 2.43 mV apart, just past the mux limit
set apart {0.669 0.748 0.762 0.786 0.811 0.8251 0.82753 0.910}

proc nearest_codes {found} {
    lmap pair [dict get $found nearest] {lindex $pair 0}
}

test transitions-nearest-own {out 0.25 mV below every candidate lies nearest its own} -body {
    set found [thimux::transitions::nearest 6 $apart [lmap t $apart {expr {$t - 0.00025}}]]
    list [nearest_codes $found] [format %.3f [expr {1000 * [lindex [dict get $found nearest] 6 1]}]] \
        [dict get $found close]
} -result {{0 1 2 3 4 5 6 7} 0.250 {}}

test transitions-nearest-below {code 6 whose out lies nearest candidate 5 fails} -body {
    thimux::transitions::nearest 6 $apart [lreplace $apart 6 6 0.82485]
} -returnCodes error -result {transitions: slice 6 at trim code 6: out at 824.850 mV lies nearest candidate 5 (0.250 mV away), not candidate 6 (2.680 mV away)}

test transitions-nearest-above {code 5 whose out lies nearest candidate 6 fails} -body {
    thimux::transitions::nearest 6 $apart [lreplace $apart 5 5 0.82778]
} -returnCodes error -result {transitions: slice 6 at trim code 5: out at 827.780 mV lies nearest candidate 6 (0.250 mV away), not candidate 5 (2.680 mV away)}

test transitions-nearest-close {out nearest a candidate 0.41 mV from its own passes, and the pair is reported} -body {
    set transitions {0.660 0.752 0.7685 0.798 0.79841 0.829 0.846 0.947}
    set found [thimux::transitions::nearest 4 $transitions [lreplace $transitions 4 4 0.79795]]
    list [nearest_codes $found] [lmap pair [dict get $found close] {
        list {*}[lrange $pair 0 1] [format %.2f [expr {1000 * [lindex $pair 2]}]]
    }]
} -result {{0 1 2 3 3 5 6 7} {{3 4 0.41}}}

test transitions-nearest-order {unequal distances decide in either order of the candidates} -body {
    set rising {0.800 0.80243}
    set falling {0.80243 0.800}
    list [nearest_codes [thimux::transitions::nearest 1 $rising {0.8012 0.80125}]] \
        [nearest_codes [thimux::transitions::nearest 1 $falling {0.80125 0.8012}]] \
        [catch {thimux::transitions::nearest 1 $rising {0.800 0.8012}} message] $message \
        [catch {thimux::transitions::nearest 1 $falling {0.8012 0.800}} message] $message
} -result {{0 1} {0 1} 1 {transitions: slice 1 at trim code 1: out at 801.200 mV lies nearest candidate 0 (1.200 mV away), not candidate 1 (1.230 mV away)} 1 {transitions: slice 1 at trim code 0: out at 801.200 mV lies nearest candidate 1 (1.200 mV away), not candidate 0 (1.230 mV away)}}

test transitions-nearest-equal {eight equal candidates pass whichever out reads, with every pair close} -body {
    set equal {0.6598 0.6597 0.6598 0.6599 0.6598 0.6597 0.6598 0.6598}
    set found [thimux::transitions::nearest 1 $equal [lmap t [lreverse $equal] {expr {$t - 0.00025}}]]
    list [llength [dict get $found close]] [llength [dict get $found nearest]]
} -result {28 8}

test transitions-nearest-limit {a pair 2.01 mV apart is not close, and out nearest the other fails} -body {
    list [dict get [thimux::transitions::nearest 2 {0.800 0.80201} {0.80001 0.80200}] close] \
        [catch {thimux::transitions::nearest 2 {0.800 0.80201} {0.80001 0.8001}} message] $message
} -result {{} 1 {transitions: slice 2 at trim code 1: out at 800.100 mV lies nearest candidate 0 (0.100 mV away), not candidate 1 (1.910 mV away)}}

test transitions-nearest-garbled {wrong counts and values that are not numbers fail} -body {
    lmap arguments {{{0.70 0.75} {0.7002}} {{} {}} {{0.70 0.75x} {0.70 0.75}} {{0.70 0.75} {nan 0.75}}} {
        catch {thimux::transitions::nearest 3 {*}$arguments} message
        set message
    }
} -result {{transitions: 1 outputs through the mux for 2 candidates} {transitions: 0 outputs through the mux for 0 candidates} {transitions: '0.75x' is not a transition} {transitions: 'nan' is not a transition}}

test transitions-figures-close {close pairs print as notes ahead of the figures, and are counted} -body {
    set result [dict create transitions {0.7 0.7004} outs {0.69975 0.69975} mux_err 0.00065 \
        close {{0 1 0.0004}} points 20 point_ms 25.0 seconds 1.5]
    set lines [split [thimux::transitions::figures $result] \n]
    list [lindex $lines 0] [lsearch -inline $lines {mux_close *}] \
        [llength [lsearch -all -regexp -inline $lines {^[a-z_0-9]+ = [0-9.]+$}]]
} -result {{note: candidates 0 and 1 lie 0.40 mV apart, within the 2 mV mux limit, and out cannot tell them apart} {mux_close = 1} 9}

# the command, with a stand-in ngspice first on the path

set fake [file join $helpers::cases ngspice_fake.tcl]

proc fake_bin {dir script} {
    file mkdir $dir
    write_file [file join $dir ngspice] "#!/bin/sh\n$script\n"
    file attributes [file join $dir ngspice] -permissions 0755
    return $dir
}

# exit status and output of thimux transitions for slice 4, with the given
# SIGNOFF_* names left out and the FAKE_* settings
proc run_command {dir bin unset settings args} {
    global bank curves header
    write_file [file join $dir bank.dict] [helpers::stage bank $bank]
    write_file [file join $dir curves.dict] [helpers::stage curves $curves]
    set variables [dict create SIGNOFF_DIR [file join $dir run] \
        SIGNOFF_HEADER [write_file [file join $dir header.spice] $header] \
        SIGNOFF_NETLIST [write_file [file join $dir cells.spice] ".subckt tslice4 vin t2 t1 t0 out vdd vss\n.ends tslice4\n"] \
        SIGNOFF_PROCESS tt SIGNOFF_TEMP 27 SIGNOFF_VDD 1.8 SIGNOFF_SEED "" \
        SPICE_USERINIT_DIR [file dirname [write_file [file join $dir init .spiceinit] "set ngbehavior=hsa\n"]]]
    file mkdir [file join $dir run]
    set variables [dict merge [dict remove $variables {*}$unset] $settings]
    dict set variables PATH "$bin:$::env(PATH)"
    set touched [lsort -unique [concat [dict keys $variables] $unset FAKE_TRANSITIONS FAKE_OFFSET FAKE_MODE]]
    set saved [array get ::env]
    foreach name $touched {
        unset -nocomplain ::env($name)
    }
    dict for {name value} $variables {
        set ::env($name) $value
    }
    set code [catch {exec [info nameofexecutable] [file join $helpers::root thimux thimux] transitions \
        [file join $helpers::root specs tflash3_sky130.spec] -bank [file join $dir bank.dict] \
        -curves [file join $dir curves.dict] -slice 4 {*}$args} message]
    foreach name $touched {
        unset -nocomplain ::env($name)
        if {[dict exists $saved $name]} {
            set ::env($name) [dict get $saved $name]
        }
    }
    list $code $message
}

proc shifted {points shift} {
    return [lmap point $points {expr {$point + $shift}}]
}

test transitions-cli {the figures of a slice, 1 mV off the curves and out 0.3 mV late} -body {
    set dir [helpers::run_dir transitions cli]
    lassign [run_command $dir [fake_bin [file join $dir bin] "exec tclsh $fake \"\$@\""] {} \
        [dict create FAKE_TRANSITIONS [shifted $points 0.001] FAKE_OFFSET 0.0003]] code message
    array set figure [regsub -all { = } $message { }]
    list $code [format %.2f [expr {$figure(t3_mv) - [lindex $points 3] * 1000}]] \
        [format %.2f [expr {$figure(out5_mv) - $figure(t5_mv)}]] $figure(mux_err_mv) \
        [expr {$figure(points) > 150 && $figure(points) < 300}] \
        [expr {abs($figure(point_ms) * $figure(points) - 420.0) < 0.5}] $figure(mux_close) [llength [array names figure]]
} -result {0 1.00 0.25 0.2500 1 1 0 21}

test transitions-cli-window {a candidate outside its window fails and names slice, candidate and window} -body {
    set dir [helpers::run_dir transitions window]
    set moved [lreplace $points 5 5 [expr {[lindex $points 5] + 0.02}]]
    lassign [run_command $dir [fake_bin [file join $dir bin] "exec tclsh $fake \"\$@\""] {} \
        [dict create FAKE_TRANSITIONS $moved]] code message
    list $code [regexp {^thimux: transitions: slice 4 candidate 5 \(tblk_a2b1\): v\(cand5\) does not cross 0\.9 V between [0-9.]+ and [0-9.]+ mV$} $message]
} -result {1 1}

test transitions-cli-mux {a code whose out misses its candidate by more than the span fails} -body {
    set dir [helpers::run_dir transitions mux]
    lassign [run_command $dir [fake_bin [file join $dir bin] "exec tclsh $fake \"\$@\""] {} \
        [dict create FAKE_TRANSITIONS $points FAKE_OFFSET 0.012]] code message
    list $code [regexp {slice 4 candidate 0 \(tblk_a0b1\): at trim code 0, v\(out\) does not cross} $message]
} -result {1 1}

# slice 4 with a3b1 and a4b1 as candidates 5 and 6, whose windows overlap
proc run_close {dir settings} {
    global bank fake
    set saved $bank
    dict set bank outputs 4 candidates [lreplace [dict get $bank outputs 4 candidates] 5 6 \
        {code 5 nand 3 nor 1} {code 6 nand 4 nor 1}]
    try {
        return [run_command $dir [fake_bin [file join $dir bin] "exec tclsh $fake \"\$@\""] {} $settings]
    } finally {
        set bank $saved
    }
}

test transitions-cli-wrong-code {a code whose out lies nearest another candidate fails the command} -body {
    lassign [run_close [helpers::run_dir transitions wrong_code] \
        [dict create FAKE_TRANSITIONS [lreplace $points 5 6 0.9484 0.95083] FAKE_OFFSET -0.0024]] code message
    list $code [regexp {^thimux: transitions: slice 4 at trim code 6: out at 948\.\d{3} mV lies nearest candidate 5 \(0\.\d{3} mV away\), not candidate 6 \(2\.\d{3} mV away\)$} $message]
} -result {1 1}

test transitions-cli-close {candidates 1.6 mV apart pass with a note and a count} -body {
    lassign [run_close [helpers::run_dir transitions close] \
        [dict create FAKE_TRANSITIONS [lreplace $points 5 6 0.9484 0.9500] FAKE_OFFSET 0.0003]] code message
    list $code [regexp -all -line {^note: } $message] \
        [regexp -line {^note: candidates 5 and 6 lie 1\.[56]\d mV apart, within the 2 mV mux limit, and out cannot tell them apart$} $message] \
        [regexp -line {^mux_close = 1$} $message]
} -result {0 1 1 1}

test transitions-cli-inverted {an out that falls as vin rises fails} -body {
    set dir [helpers::run_dir transitions inverted]
    lassign [run_command $dir [fake_bin [file join $dir bin] "exec tclsh $fake \"\$@\""] {} \
        [dict create FAKE_TRANSITIONS $points FAKE_MODE invert]] code message
    list $code [regexp {slice 4 candidate 0 \(tblk_a0b1\): at trim code 0, v\(out\) falls through 0\.9 V} $message]
} -result {1 1}

test transitions-rising {a net that rises once passes, one that falls or crosses twice fails} -body {
    list [catch {thimux::transitions::rising {0.1 0.2 0.3} {0 1 1.8} 0.9 v(a)}] \
        [catch {thimux::transitions::rising {0.1 0.2 0.3} {1.8 1 0} 0.9 v(a)} message] $message \
        [catch {thimux::transitions::rising {0.1 0.2 0.3 0.4} {0 1.8 0 1.8} 0.9 v(a)} message] $message
} -result {0 1 {v(a) falls through 0.9 V between 200.000 and 300.000 mV, where it must rise} 1 {v(a) crosses 0.9 V 3 times, between 100.000 and 200.000, 200.000 and 300.000, 300.000 and 400.000 mV}}

test transitions-cli-garbled {a garbled data file fails} -body {
    set dir [helpers::run_dir transitions garbled]
    lassign [run_command $dir [fake_bin [file join $dir bin] "exec tclsh $fake \"\$@\""] {} \
        [dict create FAKE_TRANSITIONS $points FAKE_MODE garble]] code message
    list $code [regexp {coarse0.data line 2: '\S+x' is not a number} $message]
} -result {1 1}

test transitions-cli-no-time {a run without its analysis time fails} -body {
    set dir [helpers::run_dir transitions silent]
    run_command $dir [fake_bin [file join $dir bin] "exec tclsh $fake \"\$@\""] {} \
        [dict create FAKE_TRANSITIONS $points FAKE_MODE silent]
} -result {1 {thimux: transitions: no analysis time in the log}}

test transitions-cli-exits {ngspice exiting with an error fails the command} -body {
    set dir [helpers::run_dir transitions exits]
    run_command $dir [fake_bin [file join $dir bin] "echo 'simulation interrupted'; exit 3"] {} {}
} -match glob -result {1 {thimux: spice: run */run: ngspice exited with status 3: simulation interrupted}}

test transitions-cli-error-line {an error line from a running ngspice fails the command} -body {
    set dir [helpers::run_dir transitions error_line]
    run_command $dir [fake_bin [file join $dir bin] \
        "echo 'Error: unknown subckt: xdut'; while read line; do case \"\$line\" in echo*) echo \"\${line#echo }\";; esac; done"] {} {}
} -match glob -result {1 {thimux: spice: run */run: Error: unknown subckt: xdut}}

test transitions-chosen-code {stage 2 with one chosen code, on a seeded deck} -body {
    set dir [helpers::run_dir transitions chosen]
    set bin [fake_bin [file join $dir bin] "exec tclsh $fake \"\$@\""]
    set saved [array get ::env]
    set ::env(PATH) "$bin:$::env(PATH)"
    set ::env(FAKE_TRANSITIONS) $points
    set ::env(FAKE_OFFSET) 0.0003
    try {
        set run [dict create dir [file join $dir run] process tt temp 27 vdd 1.8 seed 12 \
            header [write_file [file join $dir header.spice] $header] \
            netlist [write_file [file join $dir cells.spice] ".subckt tslice4 vin\n.ends\n"]]
        set slice [thimux::transitions::open_slice $bank $curves 4 $run]
        set transitions [thimux::transitions::stage1 slice]
        set outs [thimux::transitions::stage2 slice [dict create 3 [lindex $transitions 3]]]
        set cost [thimux::transitions::close_slice slice]
    } finally {
        set ::env(PATH) [dict get $saved PATH]
        unset ::env(FAKE_TRANSITIONS) ::env(FAKE_OFFSET)
    }
    list [dict keys $outs] [format %.2f [expr {([dict get $outs 3] - [lindex $points 3]) * 1000}]] \
        [llength [glob -directory [file join $dir run] code*.data]] \
        [regexp -all -line {^\.option seed=12 reltol=1e-4$} [helpers::read_text [file join $dir run deck.sp]]]
} -result {3 0.25 1 1}

foreach name {DIR HEADER NETLIST PROCESS TEMP VDD} {
    test transitions-cli-unset-$name "a missing SIGNOFF_$name fails" -body {
        set dir [helpers::run_dir transitions unset]
        run_command $dir [fake_bin [file join $dir bin] "exit 0"] SIGNOFF_$name {}
    } -result [list 1 "thimux: transitions: SIGNOFF_$name is not set"]
}

test transitions-cli-no-init {a run without sign-off's init fails} -body {
    set dir [helpers::run_dir transitions cli no_init]
    run_command $dir [fake_bin [file join $dir bin] "exit 0"] SPICE_USERINIT_DIR {}
} -result {1 {thimux: transitions: SPICE_USERINIT_DIR holds no .spiceinit of sign-off}}

test transitions-cli-bad-vdd {a supply that is not a number fails} -body {
    set dir [helpers::run_dir transitions bad_vdd]
    run_command $dir [fake_bin [file join $dir bin] "exit 0"] {} {SIGNOFF_VDD 1.8V}
} -result {1 {thimux: transitions: SIGNOFF_VDD '1.8V' is not a number}}

test transitions-cli-wrong-cell {a netlist without the slice fails} -body {
    set dir [helpers::run_dir transitions wrong_cell]
    run_command $dir [fake_bin [file join $dir bin] "exit 0"] {} \
        [dict create SIGNOFF_NETLIST [write_file [file join $dir other.spice] ".subckt tslice3 vin\n.ends\n"]]
} -match glob -result {1 {thimux: transitions: */other.spice holds no subcircuit tslice4 or tflash3}}

test transitions-cli-tflash3 {an extracted tflash3 is carved, and the bench sweeps slice 4 cut from it} -body {
    set dir [helpers::run_dir transitions tflash3]
    lassign [run_command $dir [fake_bin [file join $dir bin] "exec tclsh $fake \"\$@\""] {} \
        [dict create FAKE_TRANSITIONS $points SIGNOFF_NETLIST [file join $helpers::cases calibrate tflash3_flat.spice]]] code message
    set slice [file join $dir run slice.spice]
    list $code [string match "* tslice4, carved from the extracted tflash3 (reduced view*" [helpers::read_text $slice]] \
        [expr {[string first ".include \"$slice\"" [helpers::read_text [file join $dir run deck.sp]]] >= 0}]
} -result {0 1 1}

test transitions-cli-view {the full view is carved on request, an unknown view fails} -body {
    set dir [helpers::run_dir transitions view]
    set netlist [dict create FAKE_TRANSITIONS $points SIGNOFF_NETLIST [file join $helpers::cases calibrate tflash3_flat.spice]]
    set full [run_command $dir [fake_bin [file join $dir bin] "exec tclsh $fake \"\$@\""] {} $netlist -view full]
    set header [lindex [split [helpers::read_text [file join $dir run slice.spice]] \n] 0]
    list [lindex $full 0] [string match "*(full view*" $header] \
        [run_command $dir [fake_bin [file join $dir bin] "exit 0"] {} $netlist -view joined]
} -result {0 1 {1 {thimux: view 'joined' is not reduced or full}}}

test transitions-cli-view-slice {a view asked of a netlist that holds the slice itself fails} -body {
    set dir [helpers::run_dir transitions view_slice]
    run_command $dir [fake_bin [file join $dir bin] "exit 0"] {} {} -view full
} -match glob -result {1 {thimux: transitions: */cells.spice holds tslice4 itself, which has no view to cut}}

# two views of one slice in mV: t1 moves most, by +0.19 mV
set reduced_view [thimux::transitions::read_figures [helpers::read_text [file join $helpers::cases view_reduced.txt]]]
set full_view [thimux::transitions::read_figures [helpers::read_text [file join $helpers::cases view_full.txt]]]

test transitions-view-difference {every transition and out, and the largest move} -body {
    lassign [thimux::transitions::view_difference $reduced_view $full_view] rows worst
    list [lmap row $rows {format "%s %.2f" [lindex $row 0] [lindex $row 3]}] [format "%.2f %s" {*}$worst]
} -result {{{out0_mv -0.10} {out1_mv 0.01} {t0_mv -0.05} {t1_mv 0.19}} {0.19 t1_mv}}

test transitions-view-difference-order {the largest move is found with the views either way round} -body {
    lassign [thimux::transitions::view_difference $full_view $reduced_view] rows worst
    format "%.2f %s" {*}$worst
} -result {0.19 t1_mv}

test transitions-view-difference-first {a move of the first row is the largest when it is} -body {
    lassign [thimux::transitions::view_difference [dict replace $reduced_view out0_mv 621.0] $full_view] rows worst
    format "%.2f %s" {*}$worst
} -result {1.10 out0_mv}

test transitions-view-difference-missing {a transition missing from either view fails} -body {
    list [catch {thimux::transitions::view_difference $reduced_view [dict remove $full_view t1_mv]} one] $one \
        [catch {thimux::transitions::view_difference [dict remove $reduced_view out1_mv] $full_view} two] $two
} -result {1 {transitions: the second view has no t1_mv} 1 {transitions: the first view has no out1_mv}}

test transitions-read-figures-garbled {a figure that is no number fails, and so does one printed twice} -body {
    list [catch {thimux::transitions::read_figures "t0_mv = 622.3x"} one] $one \
        [catch {thimux::transitions::read_figures "t0_mv = 1\nt0_mv = 2"} two] $two
} -result {1 {transitions: t0_mv reads '622.3x'} 1 {transitions: t0_mv is printed twice}}

cleanupTests
