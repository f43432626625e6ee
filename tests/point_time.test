package require tcltest 2
namespace import tcltest::*
lappend auto_path [file join [file dirname [file normalize [info script]]] .. thimux]
package require thimux
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $helpers::root benches point_time.tcl]

set script [file join $helpers::root benches point_time.tcl]

proc ngspice_log {args} {
    return [join $args \n]\n
}

# exit status and output of the bench script, SIGNOFF_DIR set to dir or unset
proc run_script {dir} {
    global script
    set saved [array get ::env SIGNOFF_DIR]
    if {$dir eq ""} {
        unset -nocomplain ::env(SIGNOFF_DIR)
    } else {
        set ::env(SIGNOFF_DIR) $dir
    }
    set code [catch {exec [info nameofexecutable] $script} message options]
    unset -nocomplain ::env(SIGNOFF_DIR)
    array set ::env $saved
    set status 0
    if {$code} {
        set status -1
        if {[lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS"} {
            set status [lindex [dict get $options -errorcode] 2]
        }
    }
    list $status $message
}

# 3.42 s over 181 + 161 = 342 points
set sample [ngspice_log "Circuit: tslice" "sweep points 181" "sweep points 161" \
    "Total analysis time (seconds) = 3.42"]

test point-time-hand {two sweeps and the analysis time give 10 ms a point} -body {
    point_time $sample
} -result 10.0

test point-time-last {the last analysis time counts} -body {
    point_time [ngspice_log "sweep points 181" "Total analysis time (seconds) = 1.25" \
        "sweep points 161" "Total analysis time (seconds) = 3.42"]
} -result 10.0

# 44.6 s over 181 + 161 + 8 * 13 = 446 points
test point-time-trim-sweeps {the short sweep of every trim code counts with the two long ones} -body {
    set lines [list "sweep points 181" "sweep points 161"]
    for {set code 0} {$code < 8} {incr code} {
        lappend lines "sweep points 13"
    }
    point_time [ngspice_log {*}$lines "Total analysis time (seconds) = 44.6"]
} -result 100.0

test point-time-no-sweep {a log without sweep lines fails} -body {
    point_time [ngspice_log "Total analysis time (seconds) = 3.42"]
} -returnCodes error -result {no sweep points in the log}

test point-time-no-time {a log without the time line fails} -body {
    point_time [ngspice_log "sweep points 181" "sweep points 161"]
} -returnCodes error -result {no analysis time in the log}

test point-time-bad-count {a garbled point count fails} -body {
    point_time [ngspice_log "sweep points x12" "Total analysis time (seconds) = 3.42"]
} -returnCodes error -result {unreadable sweep line: sweep points x12}

test point-time-bad-time {a garbled time fails} -body {
    point_time [ngspice_log "sweep points 181" "Total analysis time (seconds) = abc"]
} -returnCodes error -result {unreadable time line: Total analysis time (seconds) = abc}

test point-time-zero {a sweep of no points fails} -body {
    point_time [ngspice_log "sweep points 0" "Total analysis time (seconds) = 3.42"]
} -returnCodes error -result {unreadable sweep line: sweep points 0}

# command line

test point-time-cli {the script prints point_ms from run.log} -body {
    set dir [helpers::run_dir point_time cli]
    file mkdir $dir
    set channel [open [file join $dir run.log] w]
    puts -nonewline $channel $sample
    close $channel
    run_script $dir
} -result {0 {point_ms = 10.000}}

test point-time-cli-no-log {the script exits non-zero without run.log} -body {
    set dir [helpers::run_dir point_time no_log]
    file mkdir $dir
    lassign [run_script $dir] status message
    list $status [string match "point_time: [file join $dir run.log]: *" $message]
} -result {1 1}

test point-time-cli-unset {the script exits non-zero without SIGNOFF_DIR} -body {
    run_script {}
} -result {1 {point_time: SIGNOFF_DIR is not set}}

cleanupTests
