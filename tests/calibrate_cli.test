package require tcltest 2
namespace import tcltest::*
lappend auto_path [file join [file dirname [file normalize [info script]]] .. thimux]
package require thimux
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set cases [file join $helpers::cases calibrate]
set fake [file join $helpers::cases ngspice_ramp_fake.tcl]
set bank [file join $helpers::cases bank_full.dict]
set fits [file join $cases fits.dict]
set header "* tt\n.param MC_MM_SWITCH=0\n.option seed=1 reltol=1e-4\n.temp 27\n.param vdd=1.8\n"
set linear [helpers::linear_curves 0.6 1.0 1e-4 2e-4 361 1.8]
set curves [dict create kit sky130 vdd 1.8 conditions [dict create \
    tt_27 [dict merge $linear {corner tt temp 27 vdd 1.8 low 0}]]]

# transitions in mV, output 1 first, within 2.2 mV of what the curves
# predict for the bank; the widest pair is 600 and 1000 mV, and the inner
# outputs take codes 1 1 2 3 4 at 668 735 802 865 945 mV: an LSB of
# 66.667 mV, the largest DNL 0.2 (865 to 945 mV) and the largest INL
# 0.175 (945 mV)
set table {
    {600 733 760 800 867 920 943 1000}
    {600 668 680 800 867 920 943 1000}
    {600 735 760 778 800 867 920 1000}
    {600 760 802 867 900 920 943 1000}
    {600 760 800 865 920 943 950 1000}
    {600 800 867 920 945 976 979 1000}
    {600 733 760 800 867 920 943 1000}
}

set figures {dnl_max_lsb inl_max_lsb lsb_mv dnl_pass predict_err_mv mux_err_mv mux_wrong points stage1_s search_s stage2_s session_s}
foreach output {1 2 3 4 5 6 7} {
    lappend figures out${output}_code out${output}_mv
}

proc write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc fake_bin {dir script} {
    file mkdir $dir
    write_file [file join $dir ngspice] "#!/bin/sh\n$script\n"
    file attributes [file join $dir ngspice] -permissions 0755
    return $dir
}

proc ramp_bin {dir} {
    return [fake_bin [file join $dir bin] "exec tclsh $::fake \"\$@\""]
}

# FAKE_TRANSITIONS_N of a table in mV, with one entry replaced
proc fake_settings {table {output 0} {code 0} {mv 0}} {
    set settings {}
    set index 1
    foreach row $table {
        if {$index == $output} {
            lset row $code $mv
        }
        dict set settings FAKE_TRANSITIONS_$index [lmap value $row {expr {$value / 1000.0}}]
        incr index
    }
    return $settings
}

# exit status, stdout and stderr of thimux calibrate, with the given
# SIGNOFF_* names left out and the FAKE_* settings
proc run_command {dir bin unset settings} {
    global bank curves fits header cases
    set variables [dict create SIGNOFF_DIR [file join $dir run] \
        SIGNOFF_HEADER [write_file [file join $dir header.spice] $header] \
        SIGNOFF_NETLIST [file join $cases tflash3_flat.spice] \
        SIGNOFF_PROCESS tt SIGNOFF_TEMP 27 SIGNOFF_VDD 1.8 SIGNOFF_SEED "" \
        SPICE_USERINIT_DIR [file dirname [write_file [file join $dir init .spiceinit] "set ngbehavior=hsa\n"]]]
    file mkdir [file join $dir run]
    set variables [dict merge [dict remove $variables {*}$unset] $settings]
    dict set variables PATH "$bin:$::env(PATH)"
    set touched [lsort -unique [concat [dict keys $variables] $unset FAKE_OFFSET FAKE_MODE \
        [lmap output {1 2 3 4 5 6 7} {string cat FAKE_TRANSITIONS_ $output}]]]
    set saved [array get ::env]
    foreach name $touched {
        unset -nocomplain ::env($name)
    }
    dict for {name value} $variables {
        set ::env($name) $value
    }
    set stdout [file join $dir stdout.txt]
    set stderr [file join $dir stderr.txt]
    set code [catch {exec [info nameofexecutable] [file join $helpers::root thimux thimux] calibrate \
        [file join $helpers::root specs tflash3_sky130.spec] -bank $bank \
        -curves [write_file [file join $dir curves.dict] [helpers::stage curves $curves]] -fits $fits >$stdout 2>$stderr}]
    foreach name $touched {
        unset -nocomplain ::env($name)
        if {[dict exists $saved $name]} {
            set ::env($name) [dict get $saved $name]
        }
    }
    list $code [string trim [helpers::read_text $stdout]] [string trim [helpers::read_text $stderr]]
}

proc within {value expected tolerance} {
    return [expr {[string is double -strict $value] && abs($value - $expected) <= $tolerance}]
}

# the row of one candidate in calibrate.txt: code, block, transition,
# block output, model and error
proc report_row {dir output code} {
    foreach line [split [helpers::read_text [file join $dir run calibrate.txt]] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 7 && [lindex $words 0] eq $output && [string trimright [lindex $words 1] *] eq $code} {
            return [lrange $words 1 end]
        }
    }
    return {}
}

# the largest miss of the model against every block output, 4 mV below its
# candidate in the fake
proc predict_miss {table} {
    global bank fits
    set parameters [thimux::model::parameters [dict get [helpers::read_text $fits] conditions tt_27] stack]
    set candidates [helpers::read_text $bank]
    set worst 0.0
    foreach output {1 2 3 4 5 6 7} row $table {
        foreach block [thimux::netlist::slice_blocks $candidates $output] mv $row {
            set model [thimux::model::switch_point $parameters 1.8 {*}$block]
            set worst [expr {max($worst, abs(1000 * $model - ($mv - 4)))}]
        }
    }
    return $worst
}

test calibrate-cli {every figure, codes and linearity as worked out, out 0.3 mV after its candidate} -body {
    set dir [helpers::run_dir calibrate_cli normal]
    lassign [run_command $dir [ramp_bin $dir] {} [dict merge [fake_settings $table] {FAKE_OFFSET 0.0003}]] \
        code out err
    array set figure [regsub -all { = } $out { }]
    set codes [lmap output {1 2 3 4 5 6 7} {set figure(out${output}_code)}]
    set shifted [lmap output {1 2 3 4 5 6 7} k $codes row $table {
        within $figure(out${output}_mv) [expr {[lindex $row $k] + 0.3}] 0.03
    }]
    list $code $err [expr {[lsort [array names figure]] eq [lsort $figures]}] $codes \
        [within $figure(lsb_mv) 66.667 0.01] [within $figure(dnl_max_lsb) 0.2 0.002] \
        [within $figure(inl_max_lsb) 0.175 0.002] $figure(dnl_pass) [within $figure(mux_err_mv) 0.3 0.03] $shifted \
        [within $figure(predict_err_mv) [predict_miss $table] 0.01] [expr {$figure(points) > 0}] \
        [lmap name {stage1_s search_s stage2_s session_s} {string is double -strict $figure($name)}] \
        [lindex [split [helpers::read_text [file join $dir run calibrate.txt]] \n] 0]
} -result {0 {} 1 {0 1 1 2 3 4 7} 1 1 1 1 1 {1 1 1 1 1 1 1} 1 1 {1 1 1 1} {calibration at tt_27}}

test calibrate-cli-nowhere {a candidate that crosses nowhere fails and names its slice} -body {
    set dir [helpers::run_dir calibrate_cli nowhere]
    lassign [run_command $dir [ramp_bin $dir] {} [fake_settings $table 3 5 2000]] code out err
    list $code $out [regexp {^thimux: calibrate: slice 3: candidate 5: v\(cand5\) does not cross 0\.9 V between [0-9.]+ and [0-9.]+ mV$} $err]
} -result {1 {} 1}

test calibrate-cli-extended {a candidate 260 mV below its prediction, under every window, is found by added ramps} -body {
    set dir [helpers::run_dir calibrate_cli extended]
    lassign [run_command $dir [ramp_bin $dir] {} [fake_settings $table 4 1 500]] code out err
    lassign [report_row $dir 4 1] k block transition switching
    list $code $err $block [within $transition 500 0.01] [within $switching 496 0.01]
} -result {0 {} tblk_a1b3 1 1}

test calibrate-cli-floor {outputs 1 and 7 squeezed into 750 to 850 mV leave no pair over the floor} -body {
    set dir [helpers::run_dir calibrate_cli floor]
    set outer [lmap value [lindex $table 0] {expr {750 + ($value - 600) / 4.0}}]
    set squeezed [lreplace [lreplace $table 0 0 $outer] end end $outer]
    lassign [run_command $dir [ramp_bin $dir] {} [fake_settings $squeezed]] code out err
    list $code $out $err
} -result {1 {} {thimux: codes: no pair of codes for outputs 1 and 7 gives an LSB of 21.00 mV or more (widest 16.67 mV)}}

test calibrate-cli-inverted {an output of slice 4 that falls as vin rises fails} -body {
    set dir [helpers::run_dir calibrate_cli inverted]
    lassign [run_command $dir [ramp_bin $dir] {} [dict merge [fake_settings $table] {FAKE_MODE invert4}]] code out err
    list $code $out [regexp {^thimux: calibrate: slice 4: at trim code \d: v\(out\) falls through 0\.9 V between [0-9.]+ and [0-9.]+ mV, where it must rise$} $err]
} -result {1 {} 1}

test calibrate-cli-wrong-code {muxes that take every code reversed follow other candidates in four slices} -body {
    set dir [helpers::run_dir calibrate_cli swapped]
    lassign [run_command $dir [ramp_bin $dir] {} [dict merge [fake_settings $table] {FAKE_MODE swap}]] code out err
    array set figure [regsub -all { = } $out { }]
    list $code $figure(mux_wrong) [expr {$figure(mux_err_mv) > 10}] $figure(dnl_pass)
} -result {0 4 1 0}

test calibrate-cli-garbled {a garbled data file fails} -body {
    set dir [helpers::run_dir calibrate_cli garbled]
    lassign [run_command $dir [ramp_bin $dir] {} [dict merge [fake_settings $table] {FAKE_MODE garble}]] code out err
    list $code $out [regexp {^thimux: calibrate: slice 1: .*/slice1/ramp0\.data line 2: '\S+x' is not a number$} $err]
} -result {1 {} 1}

test calibrate-cli-error-line {an error line from ngspice fails} -body {
    set dir [helpers::run_dir calibrate_cli error_line]
    run_command $dir [ramp_bin $dir] {} [dict merge [fake_settings $table] {FAKE_MODE error}]
} -match glob -result {1 {} {thimux: calibrate: slice 1: spice: run */slice1: Error: tran stopped, as FAKE_MODE error asks}}

test calibrate-cli-exits {ngspice exiting with an error fails} -body {
    set dir [helpers::run_dir calibrate_cli exits]
    run_command $dir [fake_bin [file join $dir bin] "echo 'simulation interrupted'; exit 3"] {} {}
} -match glob -result {1 {} {thimux: spice: run */slice1: ngspice exited with status 3: simulation interrupted}}

foreach name {DIR HEADER NETLIST PROCESS TEMP VDD} {
    test calibrate-cli-unset-$name "a missing SIGNOFF_$name fails" -body {
        set dir [helpers::run_dir calibrate_cli unset]
        run_command $dir [fake_bin [file join $dir bin] "exit 0"] SIGNOFF_$name {}
    } -result [list 1 {} "thimux: transitions: SIGNOFF_$name is not set"]
}

test calibrate-cli-no-tflash3 {a netlist without tflash3 fails} -body {
    set dir [helpers::run_dir calibrate_cli no_tflash3]
    run_command $dir [fake_bin [file join $dir bin] "exit 0"] {} \
        [dict create SIGNOFF_NETLIST [write_file [file join $dir other.spice] ".subckt tslice4 vin\n.ends\n"]]
} -result {1 {} {thimux: calibrate: the netlist holds no subcircuit tflash3}}

test calibrate-cli-seed {sample 3 gives slice N the seed 300 plus N, once in its deck} -body {
    set dir [helpers::run_dir calibrate_cli seed]
    lassign [run_command $dir [ramp_bin $dir] {} [dict merge [fake_settings $table] {SIGNOFF_SEED 3}]] code out err
    set seeds [lmap output {1 2 3 4 5 6 7} {
        regexp -all -inline -line {seed=\d+} [helpers::read_text [file join $dir run slice$output deck.sp]]
    }]
    list $code $seeds [llength [lsort -unique $seeds]]
} -result {0 {seed=301 seed=302 seed=303 seed=304 seed=305 seed=306 seed=307} 7}

test calibrate-cli-early {out 0.3 mV before its candidate reads a mux error of 0.3 mV, as sign-off mostly sees} -body {
    set dir [helpers::run_dir calibrate_cli early]
    lassign [run_command $dir [ramp_bin $dir] {} [dict merge [fake_settings $table] {FAKE_OFFSET -0.0003}]] \
        code out err
    array set figure [regsub -all { = } $out { }]
    set codes [lmap output {1 2 3 4 5 6 7} {set figure(out${output}_code)}]
    set shifted [lmap output {1 2 3 4 5 6 7} k $codes row $table {
        within $figure(out${output}_mv) [expr {[lindex $row $k] - 0.3}] 0.03
    }]
    list $code $err $codes [within $figure(mux_err_mv) 0.3 0.03] $figure(mux_wrong) $shifted
} -result {0 {} {0 1 1 2 3 4 7} 1 0 {1 1 1 1 1 1 1}}

cleanupTests
