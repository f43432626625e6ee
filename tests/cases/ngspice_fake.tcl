# Stand-in for ngspice in pipe mode, for the transitions tests. Candidate k
# switches at FAKE_TRANSITIONS k, and out follows the candidate of the trim
# code FAKE_OFFSET later. FAKE_MODE garble writes a bad number into the
# first data file, FAKE_MODE silent leaves out the analysis time, and
# FAKE_MODE invert turns out over.
fconfigure stdout -buffering line
set vdd 1.8
set transitions $env(FAKE_TRANSITIONS)
set offset [expr {[info exists env(FAKE_OFFSET)] ? $env(FAKE_OFFSET) : 0.0}]
set mode [expr {[info exists env(FAKE_MODE)] ? $env(FAKE_MODE) : "normal"}]

proc level {v at width} {
    global vdd
    return [expr {$vdd / (1.0 + exp(max(-50.0, min(50.0, -($v - $at) / $width))))}]
}

set vin {}
set lets {}
set trim {0 0 0}
set written 0
puts "Circuit: fake"
while {[gets stdin line] >= 0} {
    set words [regexp -all -inline {\S+} $line]
    switch -glob -- $line {
        "echo *" {
            puts [string range $line 5 end]
        }
        "dc vin *" {
            lassign [lrange $words 2 4] low high step
            set vin {}
            set count [expr {int(round(($high - $low) / $step)) + 1}]
            for {set i 0} {$i < $count} {incr i} {
                lappend vin [expr {$low + $i * $step}]
            }
        }
        "let * = v(xdut.cand*)" {
            regexp {cand(\d)\)} $line -> k
            dict set lets [lindex $words 1] $k
        }
        "let * = v(out)" {
            dict set lets [lindex $words 1] out
        }
        "alter vtrim*" {
            regexp {vtrim(\d) dc = (\S+)} $line -> bit value
            lset trim $bit [expr {$value > $vdd / 2}]
        }
        "wrdata *" {
            set names [lrange $words 2 end]
            set channel [open [lindex $words 1] w]
            puts $channel " v-sweep [join $names]"
            set first 1
            foreach v $vin {
                set row [format %.10e $v]
                foreach name $names {
                    set source [dict get $lets $name]
                    if {$source eq "out"} {
                        set code [expr {[lindex $trim 2] * 4 + [lindex $trim 1] * 2 + [lindex $trim 0]}]
                        set value [level $v [expr {[lindex $transitions $code] + $offset}] 1e-6]
                        if {$mode eq "invert"} {
                            set value [expr {$vdd - $value}]
                        }
                    } else {
                        set value [level $v [lindex $transitions $source] 0.0005]
                    }
                    append row " " [format %.10e $value]
                }
                if {$mode eq "garble" && $first && !$written} {
                    append row x
                }
                set first 0
                puts $channel $row
            }
            close $channel
            incr written
        }
        "rusage time" {
            if {$mode ne "silent"} {
                puts "Total analysis time (seconds) = 0.42"
            }
        }
        quit {
            exit 0
        }
    }
}
exit 0
