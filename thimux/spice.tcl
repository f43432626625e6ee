namespace eval thimux::spice {
    namespace export deck run run_all read_data
    variable program ngspice
    variable pending {}
    variable running 0
    variable finished {}
    variable output {}
    variable started {}
    variable seconds 0.0

    # kits whose models need their own init file in the run folder
    variable spiceinit {
        ihp-sg13g2 libs.tech/ngspice/.spiceinit
    }

    # log lines that mean the run is not to be trusted, matched without case
    variable faults {
        {\merror\M}
        {could not find}
        {can't find}
        {cannot open}
        {no such vector}
        {not available}
        {is not a valid}
        {unknown (subckt|model|device|parameter)}
        {^\s*meas\S*\s.*\mfailed}
        {timestep too small}
        {singular matrix}
        {aborted}
        {fatal}
    }
}

# Whole deck around a body of circuit lines and a list of control commands.
# Every wrdata file carries a header of vector names and one shared scale.
proc thimux::spice::deck {title table corner temp body commands} {
    set lines [list "* $title" \
        [thimux::kit::corner_lib $table $corner] \
        ".include [dict get $table spice]" \
        ".temp $temp" \
        "" \
        [string trimright $body] \
        "" \
        .control \
        "set num_threads=1" \
        "set wr_singlescale" \
        "set wr_vecnames"]
    lappend lines {*}$commands .endc .end
    return [join $lines \n]\n
}

# Runs ngspice in batch mode on the deck in its own folder and returns the
# log. Old data files are removed first so that a reader never picks up the
# results of an earlier run.
proc thimux::spice::run {table dir deck} {
    return [lindex [run_all $table [list $dir $deck] 1] 0]
}

# Runs several decks, at most jobs at a time, and returns their logs in the
# order given. Once a run fails no new one starts, and the first failure is
# raised after the runs already started have ended.
proc thimux::spice::run_all {table runs jobs} {
    variable program
    variable pending
    variable running
    variable finished
    variable seconds

    if {![string is entier -strict $jobs] || $jobs < 1} {
        error "spice: jobs '$jobs' is not a positive count"
    }
    if {[llength $runs] % 2} {
        error "spice: runs must be pairs of folder and deck"
    }
    if {[auto_execok $program] eq ""} {
        set dir [lindex $runs 0]
        error "spice: run $dir: cannot start $program, no such program"
    }
    set prepared {}
    foreach {dir deck} $runs {
        lappend prepared [prepare $table $dir $deck]
    }

    set pending $prepared
    set seconds 0.0
    set running 0
    set finished {}
    set failure ""
    set logs {}
    while {[llength $pending] || $running} {
        while {$failure eq "" && [llength $pending] && $running < $jobs} {
            set pending [lassign $pending next]
            if {[catch {start $next} message]} {
                set failure $message
                break
            }
            incr running
        }
        if {$running == 0} break
        vwait [namespace current]::running
        dict for {dir outcome} $finished {
            if {[catch {finish $dir {*}$outcome} log]} {
                if {$failure eq ""} {
                    set failure $log
                }
            } else {
                dict set logs $dir $log
            }
        }
        set finished {}
    }
    if {$failure ne ""} {
        error $failure
    }
    return [lmap run $prepared {dict get $logs [dict get $run dir]}]
}

# deck file and init file in a clean folder
proc thimux::spice::prepare {table dir deck} {
    variable spiceinit

    set control ""
    regexp -nocase {\n\.control[ \t]*\n(.*)\n\.endc} $deck -> control
    if {![regexp -nocase -line {^\s*set\s+num_threads\s*=\s*1\s*$} $control]} {
        error "spice: run $dir: the deck does not set num_threads=1 in .control"
    }

    file mkdir $dir
    set dir [file normalize $dir]
    foreach old [glob -nocomplain -directory $dir *.data run.log .spiceinit] {
        file delete $old
    }
    set channel [open [file join $dir deck.sp] w]
    puts -nonewline $channel $deck
    close $channel

    set environment [dict create OMP_NUM_THREADS 1]
    set pdk [dict get $table pdk]
    if {[dict exists $spiceinit $pdk]} {
        set init [file join [thimux::kit::root] $pdk [dict get $spiceinit $pdk]]
        if {![file readable $init]} {
            error "spice: run $dir: cannot read $init"
        }
        file copy $init [file join $dir .spiceinit]
        dict set environment PDK $pdk
    }
    return [dict create dir $dir environment $environment]
}

# ngspice reads .spiceinit and writes wrdata files in its working folder,
# and the child takes the folder and environment at the moment it starts
proc thimux::spice::start {run} {
    variable program
    set dir [dict get $run dir]
    set environment [dict get $run environment]

    set saved {}
    dict for {name value} $environment {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
        }
        set ::env($name) $value
    }
    set here [pwd]
    cd $dir
    try {
        set status [catch {open |[list $program -b deck.sp < /dev/null 2>@1] r} channel]
    } finally {
        cd $here
        dict for {name value} $environment {
            if {[dict exists $saved $name]} {
                set ::env($name) [dict get $saved $name]
            } else {
                unset ::env($name)
            }
        }
    }
    if {$status} {
        error "spice: run $dir: cannot start $program: $channel"
    }
    variable started
    variable output
    dict set started $dir [clock milliseconds]
    dict set output $dir ""
    chan configure $channel -blocking 0 -translation binary
    chan event $channel readable [list [namespace current]::collect $channel $dir]
}

proc thimux::spice::collect {channel dir} {
    variable running
    variable finished
    variable output
    variable started
    variable seconds
    dict append output $dir [read $channel]
    if {![eof $channel]} return

    chan configure $channel -blocking 1
    set status [catch {close $channel} message options]
    set seconds [expr {$seconds + ([clock milliseconds] - [dict get $started $dir]) / 1000.0}]
    dict set finished $dir [list $status $message $options [dict get $output $dir]]
    dict unset output $dir
    incr running -1
}

# summed run time of the decks of the last run_all
proc thimux::spice::core_seconds {} {
    variable seconds
    return $seconds
}

proc thimux::spice::finish {dir status message options text} {
    variable program
    set channel [open [file join $dir run.log] w]
    puts -nonewline $channel $text
    close $channel
    set log [encoding convertfrom utf-8 $text]
    judge $dir $program $status $message $options $log
    return $log
}

# Fails a run whose program exited badly, with the first fault of its log or
# else its last line, or whose log holds a fault.
proc thimux::spice::judge {dir program status message options log} {
    set offending [first_fault $log]
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set reason "$program exited with status [lindex $code 2]"
        } elseif {[lindex $code 0] eq "CHILDKILLED"} {
            set reason "$program was killed by [lindex $code 2]"
        } else {
            error "spice: run $dir: cannot start $program: $message"
        }
        if {$offending eq ""} {
            set offending [lindex [split [string trim $log] \n] end]
        }
        error "spice: run $dir: $reason: $offending"
    }
    if {$offending ne ""} {
        error "spice: run $dir: $offending"
    }
}

# every 'Total analysis time' of a log, in seconds
proc thimux::spice::analysis_times {log} {
    set times {}
    foreach line [split $log \n] {
        if {[regexp {Total analysis time \(seconds\) = (.*)$} $line -> value]} {
            set value [string trim $value]
            if {![string is double -strict $value] || $value < 0} {
                error "spice: unreadable time line: [string trim $line]"
            }
            lappend times $value
        }
    }
    return $times
}

proc thimux::spice::first_fault {log} {
    variable faults
    foreach line [split $log \n] {
        foreach pattern $faults {
            if {[regexp -nocase $pattern $line]} {
                return [string trim $line]
            }
        }
    }
    return ""
}

# Columns of a wrdata file by vector name, scale first.
proc thimux::spice::read_data {path} {
    if {![file exists $path]} {
        error "spice: no data file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] ne ""} {
            lappend rows $number [regexp -all -inline {\S+} $line]
        }
    }
    if {[llength $rows] == 0} {
        error "spice: data file $path is empty"
    }

    set names [lindex $rows 1]
    foreach name $names {
        if {[string is double -strict $name]} {
            error "spice: data file $path has no header of vector names"
        }
    }
    if {[llength [lsort -unique $names]] != [llength $names]} {
        error "spice: data file $path names a vector twice: $names"
    }
    if {[llength $rows] == 2} {
        error "spice: data file $path holds no data rows"
    }

    set columns [lrepeat [llength $names] {}]
    foreach {number fields} [lrange $rows 2 end] {
        if {[llength $fields] != [llength $names]} {
            error "spice: data file $path line $number has [llength $fields] fields, the header has [llength $names]"
        }
        set index 0
        foreach field $fields {
            if {![string is double -strict $field] || [string match -nocase *nan* $field]
                    || [string match -nocase *inf* $field]} {
                error "spice: data file $path line $number: '$field' is not a number"
            }
            lset columns $index end+1 $field
            incr index
        }
    }

    set result {}
    foreach name $names column $columns {
        dict set result $name $column
    }
    return $result
}
