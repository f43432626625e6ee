namespace eval thimux::cli {}

proc thimux::cli::cmd_layout {spec arguments} {
    set options [options $arguments {bank magic gds}]
    require $options {bank magic gds}
    set bank [read_stage $spec bank [dict get $options bank]]
    set table [thimux::kit::table [dict get $spec kit]]
    if {[dict get $table magicrc] eq "" || ![file readable [dict get $table magicrc]]} {
        fail "kit [dict get $spec kit] has no Magic set-up"
    }
    set drawings [thimux::layout::converter $table $bank [dict get $spec bits]]

    # fresh folders, since Magic would load a stale cell of the same name
    set magic [file normalize [dict get $options magic]]
    set gds [file normalize [dict get $options gds]]
    foreach directory [list $magic $gds] {
        file delete -force $directory
        file mkdir $directory
    }
    set script [file join $magic layout.tcl]
    set channel [open $script w]
    dict for {name drawing} $drawings {
        puts $channel [thimux::layout::magic_script $drawing $gds]
    }
    puts $channel "quit -noprompt"
    close $channel

    set log [file join $magic magic.out]
    set here [pwd]
    cd $magic
    set status [catch {exec magic -dnull -noconsole -rcfile [dict get $table magicrc] $script \
        < /dev/null >& $log} message]
    cd $here
    if {$status} {
        fail "magic failed ($message), see $log"
    }
    if {[regexp -line {^(Error|.*error while).*$} [read_file $log] line]} {
        fail "magic: $line, see $log"
    }
    foreach name [dict keys $drawings] {
        if {![file exists [file join $gds $name.gds]]} {
            fail "magic wrote no [file join $gds $name.gds], see $log"
        }
    }
    puts "[dict size $drawings] cells in $gds"
    if {[dict exists $drawings tflash3]} {
        puts [thimux::layout::outline_report $table $drawings tflash3]
    }
}
