# writes the committed check of the reduced view of the carved slices: the
# slice bench run twice on one slice of the extracted tflash3 of a trim run
# of the last sign-off, once on the reduced view and once on the full view,
# every candidate transition and out at every code compared
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root thimux]
package require thimux

if {[llength $argv] != 7} {
    puts stderr "usage: tclsh write_reduction.tcl KIT TRIM_RUN SLICE PROCESS TEMP WORK OUT"
    exit 2
}
lassign $argv kit run slice process temp work out
proc quit {message} {
    puts stderr "write_reduction: $message"
    exit 1
}
set limit_mv 0.2
foreach name {header.spice cells.spice} {
    if {![file readable [file join $run $name]]} {
        quit "no $name in $run"
    }
}
if {![regexp -line {^\.param vdd=(\S+)$} [thimux::transitions::read_text [file join $run header.spice]] -> vdd]} {
    quit "[file join $run header.spice] sets no vdd"
}

# one bench a view, each in its own folder
set printed {}
set seconds {}
foreach view {reduced full} {
    set dir [file join $work $view]
    file delete -force $dir
    file mkdir $dir
    set started [clock milliseconds]
    if {[catch {exec env SIGNOFF_DIR=$dir SIGNOFF_HEADER=[file join $run header.spice] \
            SIGNOFF_NETLIST=[file join $run cells.spice] SIGNOFF_PROCESS=$process SIGNOFF_TEMP=$temp \
            SIGNOFF_VDD=$vdd SIGNOFF_SEED= tclsh [file join $root thimux thimux] transitions \
            [file join $root specs tflash3_$kit.spec] -bank [file join $root build $kit bank bank.dict] \
            -curves [file join $root build $kit curves curves.dict] -slice $slice -view $view} text]} {
        quit "the $view view: $text"
    }
    dict set printed $view [thimux::transitions::read_figures $text]
    dict set seconds $view [expr {([clock milliseconds] - $started) / 1000.0}]
    dict set resistors $view [lindex [regexp -inline {(\d+) resistors} \
        [thimux::transitions::read_text [file join $dir slice.spice]]] 1]
}
lassign [thimux::transitions::view_difference [dict get $printed reduced] [dict get $printed full]] rows worst

set lines [list "# written by make reduction from [file normalize $run]" \
    "slice $slice of the extracted tflash3 at $process, $temp C, $vdd V: the slice bench on the reduced and the full view" ""]
foreach view {reduced full} {
    lappend lines [format "%-8s %6s resistors, bench %.1f s, point %.3f ms" $view [dict get $resistors $view] \
        [dict get $seconds $view] [dict get $printed $view point_ms]]
}
lappend lines "" [format "%-8s %12s %12s %10s" figure reduced_mV full_mV diff_mV]
foreach row $rows {
    lappend lines [format "%-8s %12.4f %12.4f %10.4f" [string map {_mv ""} [lindex $row 0]] {*}[lrange $row 1 3]]
}
lassign $worst largest name
lappend lines "" [format "largest difference %.4f mV (%s), limit %.1f mV" $largest [string map {_mv ""} $name] $limit_mv]
set channel [open $out w]
puts $channel [join $lines \n]
close $channel
puts [join $lines \n]
if {$largest > $limit_mv} {
    quit [format "the reduced view is %.4f mV from the full view, over %.1f mV" $largest $limit_mv]
}
