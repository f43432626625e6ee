# Time per DC point of a slice run, from the ngspice log: the analysis time
# that `rusage time` reports over the points of every sweep.

proc point_time {log} {
    set points 0
    set sweeps 0
    set seconds {}
    foreach line [split $log \n] {
        if {[regexp {^sweep points (\S+)\s*$} $line -> count]} {
            if {![string is entier -strict $count] || $count <= 0} {
                error "unreadable sweep line: $line"
            }
            incr points $count
            incr sweeps
        } elseif {[regexp {^Total analysis time \(seconds\) = (\S+)\s*$} $line -> value]} {
            if {![string is double -strict $value] || $value < 0} {
                error "unreadable time line: $line"
            }
            set seconds $value
        }
    }
    if {$sweeps == 0} {
        error "no sweep points in the log"
    }
    if {$seconds eq ""} {
        error "no analysis time in the log"
    }
    return [expr {1000.0 * $seconds / $points}]
}

if {[info script] eq $::argv0} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        puts stderr "point_time: SIGNOFF_DIR is not set"
        exit 1
    }
    set path [file join $::env(SIGNOFF_DIR) run.log]
    if {[catch {
        set channel [open $path r]
        set log [read $channel]
        close $channel
        puts [format "point_ms = %.3f" [point_time $log]]
    } message]} {
        puts stderr "point_time: $path: $message"
        exit 1
    }
}
