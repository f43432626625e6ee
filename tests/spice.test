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

# a divider needs no kit models, so these decks run in a fraction of a second
proc divider {commands} {
    return [join [list "* divider" "v1 a 0 1" "r1 a b 1k" "r2 b 0 1k" \
        .control "set num_threads=1" "set wr_singlescale" "set wr_vecnames" {*}$commands .endc .end] \n]\n
}

set data_dir [helpers::run_dir spice data]

test spice-read {columns by vector name} -body {
    thimux::spice::read_data [write_file [file join $data_dir good.data] \
        " v-sweep  out\n 0.0e+00  1.5e+00\n 5.0e-01 -2.0e-03\n"]
} -result {v-sweep {0.0e+00 5.0e-01} out {1.5e+00 -2.0e-03}}

test spice-read-missing {a missing file fails} -body {
    thimux::spice::read_data [file join $data_dir none.data]
} -returnCodes error -match glob -result {*no data file*none.data}

test spice-read-empty {an empty file fails} -body {
    thimux::spice::read_data [write_file [file join $data_dir empty.data] ""]
} -returnCodes error -match glob -result {*empty.data is empty}

test spice-read-header-only {a header without rows fails} -body {
    thimux::spice::read_data [write_file [file join $data_dir header.data] " v-sweep out\n"]
} -returnCodes error -match glob -result {*holds no data rows}

test spice-read-no-header {rows without a header fail} -body {
    thimux::spice::read_data [write_file [file join $data_dir bare.data] " 0.0 1.0\n 0.5 0.9\n"]
} -returnCodes error -match glob -result {*no header*}

test spice-read-text {a non-numeric field fails naming its line} -body {
    thimux::spice::read_data [write_file [file join $data_dir text.data] \
        " v-sweep out\n 0.0 1.0\n 0.5 abc\n"]
} -returnCodes error -match glob -result {*line 3: 'abc' is not a number}

test spice-read-nan {a NaN field fails} -body {
    thimux::spice::read_data [write_file [file join $data_dir nan.data] \
        " v-sweep out\n 0.0 1.0\n 0.5 nan\n"]
} -returnCodes error -match glob -result {*'nan' is not a number}

test spice-read-ragged {a short row fails} -body {
    thimux::spice::read_data [write_file [file join $data_dir ragged.data] \
        " v-sweep out other\n 0.0 1.0 2.0\n 0.5 1.0\n 1.0 1.0 2.0\n"]
} -returnCodes error -match glob -result {*line 3 has 2 fields, the header has 3}

test spice-run {a clean run returns its log and data} -body {
    set dir [helpers::run_dir spice clean]
    set log [thimux::spice::run [thimux::kit::table sky130] $dir \
        [divider {op "let out = v(b)" "wrdata divider.data out"}]]
    set data [thimux::spice::read_data [file join $dir divider.data]]
    list [string match "*Circuit: \\* divider*" $log] [format %.3f [dict get $data out]] \
        [file exists [file join $dir .spiceinit]]
} -result {1 0.500 0}

test spice-run-threads {a deck without num_threads=1 is refused} -body {
    thimux::spice::run [thimux::kit::table sky130] [helpers::run_dir spice threads] \
        [string map {"set num_threads=1\n" ""} [divider op]]
} -returnCodes error -match glob -result {*threads*num_threads=1 in .control}

test spice-run-environment {the child gets one thread and the caller's environment is kept} -setup {
    set saved [array get ::env OMP_NUM_THREADS]
    set ::env(OMP_NUM_THREADS) 4
} -body {
    set dir [helpers::run_dir spice environment]
    set log [thimux::spice::run [thimux::kit::table sky130] $dir [divider {op "echo threads=$OMP_NUM_THREADS"}]]
    list [regexp -line {^threads=1$} $log] $::env(OMP_NUM_THREADS)
} -cleanup {
    unset ::env(OMP_NUM_THREADS)
    array set ::env $saved
} -result {1 4}

test spice-run-sg13g2 {an sg13g2 run gets the kit's init file and PDK} -body {
    set dir [helpers::run_dir spice sg13g2]
    set log [thimux::spice::run [thimux::kit::table sg13g2] $dir [divider {op "echo pdk=$PDK"}]]
    set channel [open [file join $dir .spiceinit] r]
    set init [read $channel]
    close $channel
    list [regexp -line {^pdk=ihp-sg13g2$} $log] [regexp {osdi.*psp103\.osdi} $init]
} -result {1 1}

test spice-run-vector {a missing vector fails naming the folder and the line} -body {
    thimux::spice::run [thimux::kit::table sky130] [helpers::run_dir spice vector] \
        [divider {op "wrdata x.data v(nowhere)"}]
} -returnCodes error -match glob -result {spice: run */spice/vector: Error: no such vector nowhere}

test spice-run-measure {a failed measure fails} -body {
    thimux::spice::run [thimux::kit::table sky130] [helpers::run_dir spice measure] \
        [divider {"dc v1 0 1 0.1" "meas dc never when v(b)=5"}]
} -returnCodes error -match glob -result {spice: run */spice/measure: Error: measure*}

test spice-run-include {a missing include fails with the exit status} -body {
    thimux::spice::run [thimux::kit::table sky130] [helpers::run_dir spice include] \
        [string map {"* divider\n" "* divider\n.include nowhere.spice\n"} [divider op]]
} -returnCodes error -match glob -result {spice: run */spice/include: ngspice exited with status 1: Error: Could not find include file*}

test spice-run-subckt {an unknown subcircuit fails} -body {
    thimux::spice::run [thimux::kit::table sky130] [helpers::run_dir spice subckt] \
        [string map {"r2 b 0 1k" "x2 b 0 nocell"} [divider op]]
} -returnCodes error -match glob -result {*spice/subckt:*unknown subckt*}

test spice-run-ignored {a line that ngspice ignores fails} -body {
    thimux::spice::run [thimux::kit::table sky130] [helpers::run_dir spice ignored] \
        [string map {"r2 b 0 1k" "r2 b 0"} [divider op]]
} -returnCodes error -match glob -result {*spice/ignored:*not a valid resistor*}

test spice-run-status {a non-zero exit fails} -setup {
    set saved $thimux::spice::program
    set thimux::spice::program false
} -body {
    thimux::spice::run [thimux::kit::table sky130] [helpers::run_dir spice status] [divider op]
} -cleanup {
    set thimux::spice::program $saved
} -returnCodes error -match glob -result {spice: run */spice/status: false exited with status 1*}

test spice-run-start {a program that cannot start fails} -setup {
    set saved $thimux::spice::program
    set thimux::spice::program [write_file [file join $data_dir not_a_program] "text\n"]
} -body {
    thimux::spice::run [thimux::kit::table sky130] [helpers::run_dir spice start] [divider op]
} -cleanup {
    set thimux::spice::program $saved
} -returnCodes error -match glob -result {spice: run */spice/start: cannot start*}

test spice-run-stale {data of an earlier run is removed} -body {
    set dir [helpers::run_dir spice stale]
    write_file [file join $dir old.data] " v-sweep out\n 0 1\n"
    thimux::spice::run [thimux::kit::table sky130] $dir [divider op]
    file exists [file join $dir old.data]
} -result 0

test spice-run-all-order {parallel runs return their logs in the order given} -body {
    set runs {}
    foreach name {first second third} {
        lappend runs [helpers::run_dir spice all $name] [divider [list op "echo name=$name"]]
    }
    set logs [thimux::spice::run_all [thimux::kit::table sky130] $runs 2]
    list [lmap log $logs {regexp -inline -line {^name=\w+$} $log}] [expr {[thimux::spice::core_seconds] > 0}]
} -result {{name=first name=second name=third} 1}

test spice-run-all-failure {a failed run fails the set and the others still finish} -body {
    set good [helpers::run_dir spice failing good]
    set runs [list [helpers::run_dir spice failing bad] [divider {op "wrdata x.data v(nowhere)"}] \
        $good [divider {op "let out = v(b)" "wrdata divider.data out"}]]
    list [catch {thimux::spice::run_all [thimux::kit::table sky130] $runs 2} message] \
        [string match "*spice/failing/bad: Error: no such vector nowhere" $message] \
        [file exists [file join $good divider.data]]
} -result {1 1 1}

test spice-run-all-jobs {a job count that is not positive fails} -body {
    thimux::spice::run_all [thimux::kit::table sky130] [list [helpers::run_dir spice jobs] [divider op]] 0
} -returnCodes error -result {spice: jobs '0' is not a positive count}

test spice-run-all-pairs {an odd list of runs fails} -body {
    thimux::spice::run_all [thimux::kit::table sky130] [list [helpers::run_dir spice pairs]] 1
} -returnCodes error -result {spice: runs must be pairs of folder and deck}

cleanupTests
