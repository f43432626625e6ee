# stand-in for ngspice in pipe mode, for the calibrate tests
fconfigure stdout -buffering line
set vdd 1.8
set offset [expr {[info exists env(FAKE_OFFSET)] ? $env(FAKE_OFFSET) : 0.0}]
set mode [expr {[info exists env(FAKE_MODE)] ? $env(FAKE_MODE) : "normal"}]

# slice of the deck
set channel [open deck.sp r]
set deck [read $channel]
close $channel
if {![regexp -line {^xdut\s.*\stslice(\d+)\s*$} $deck -> slice]} {
    puts "Error: deck.sp has no xdut line of a slice"
    exit 1
}
set transitions $env(FAKE_TRANSITIONS_$slice)

proc level {v at width} {
    global vdd
    return [expr {$vdd / (1.0 + exp(max(-50.0, min(50.0, -($v - $at) / $width))))}]
}

proc interpolate {corners time} {
    set previous {}
    foreach {t v} $corners {
        if {$time <= $t} {
            if {![llength $previous]} {
                return $v
            }
            lassign $previous t0 v0
            if {$t == $t0} {
                return $v
            }
            return [expr {$v0 + ($v - $v0) * ($time - $t0) / ($t - $t0)}]
        }
        set previous [list $t $v]
    }
    return [lindex $corners end]
}

proc value {source v} {
    global transitions trim offset vdd
    switch -regexp -matchvar match -- $source {
        {^ramp$} {
            return $v
        }
        {^cand(\d)$} {
            return [level $v [lindex $transitions [lindex $match 1]] 0.0005]
        }
        {^blk(\d)$} {
            return [expr {$vdd - [level $v [expr {[lindex $transitions [lindex $match 1]] - 0.004}] 0.005]}]
        }
        {^out$} {
            global mode slice
            set code [expr {[lindex $trim 2] * 4 + [lindex $trim 1] * 2 + [lindex $trim 0]}]
            if {$mode eq "swap"} {
                set code [expr {[lindex $trim 0] * 4 + [lindex $trim 1] * 2 + [lindex $trim 2]}]
            }
            set out [level $v [expr {[lindex $transitions $code] + $offset}] 1e-6]
            if {$mode eq "invert4" && $slice == 4} {
                set out [expr {$vdd - $out}]
            }
            return $out
        }
    }
}

# commands
set corners {0 0 1 0}
set times {}
set lets {}
set trim {0 0 0}
set written 0
set analyses 0
puts "Circuit: fake"
while {[gets stdin line] >= 0} {
    set line [string trim $line]
    set words [regexp -all -inline {\S+} $line]
    switch -regexp -matchvar match -- $line {
        {^$} {}
        {^echo } {
            puts [string range $line 5 end]
        }
        {^alter @vin\[pwl\] = \[(.*)\]$} {
            set corners [regexp -all -inline {\S+} [lindex $match 1]]
        }
        {^alter vtrim(\d) dc = (\S+)$} {
            lset trim [lindex $match 1] [expr {[lindex $match 2] > $vdd / 2}]
        }
        {^tran } {
            incr analyses
            if {$mode eq "error" && $analyses == 1} {
                puts "Error: tran stopped, as FAKE_MODE error asks"
                continue
            }
            # steps of tmax and the corners of the source, as ngspice breaks there
            lassign [lrange $words 1 4] tstep tstop tstart tmax
            set points {}
            set count [expr {int(floor($tstop / $tmax * (1 + 1e-9)))}]
            for {set i 0} {$i <= $count} {incr i} {
                lappend points [expr {$i * $tmax}]
            }
            foreach {t v} $corners {
                if {$t <= $tstop} {
                    lappend points $t
                }
            }
            set times {}
            foreach t [lsort -real $points] {
                if {![llength $times] || $t - [lindex $times end] > 1e-6 * $tmax} {
                    lappend times $t
                }
            }
        }
        {^let (\S+) = v\(xdut\.((?:cand|blk)\d)\)$} -
        {^let (\S+) = v\((out)\)$} {
            dict set lets [lindex $match 1] [lindex $match 2]
        }
        {^let (\S+) = v\(vin\)$} {
            dict set lets [lindex $match 1] ramp
        }
        {^wrdata } {
            set names [lrange $words 2 end]
            foreach name $names {
                if {![dict exists $lets $name]} {
                    puts "Error: no such vector $name"
                }
            }
            set file [open [lindex $words 1] w]
            puts $file " time [join $names]"
            set first 1
            foreach t $times {
                set v [interpolate $corners $t]
                set row [format %.15e $t]
                foreach name $names {
                    if {[dict exists $lets $name]} {
                        append row " " [format %.15e [value [dict get $lets $name] $v]]
                    }
                }
                if {$mode eq "garble" && $first && !$written} {
                    append row x
                }
                set first 0
                puts $file $row
            }
            close $file
            incr written
        }
        {^destroy all$} {
            set lets {}
            set times {}
        }
        {^rusage time$} {
            puts "Total analysis time (seconds) = 0.42"
        }
        {^quit$} {
            exit 0
        }
        default {
            puts "Error: the fake does not know '$line'"
        }
    }
}
exit 0
