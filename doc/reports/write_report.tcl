# writes the committed prediction report of one kit from the build's files
lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] thimux]
package require thimux

lassign $argv kit specfile fitsfile predictfile out
if {[llength $argv] != 5} {
    puts stderr "usage: tclsh write_report.tcl KIT SPEC FITS PREDICT_REPORT OUT"
    exit 2
}
proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [string trimright $text]
}

set spec [thimux::spec::read $specfile]
set fits [slurp $fitsfile]
if {[dict get $fits kit] ne $kit || [dict get $spec kit] ne $kit} {
    puts stderr "write_report: $fitsfile or $specfile is not of kit $kit"
    exit 1
}
set heuristic [thimux::model::run_heuristic $spec [dict get $fits conditions tt_27]]

set lines [list "Threshold model on $kit against DC sweeps of every block of up to [dict get $spec gates_max] gates" \
    "" \
    "Written by 'make predict-report KIT=$kit' (doc/reports/write_report.tcl) on\
        [clock format [clock seconds] -format %Y-%m-%d -gmt 1], on a machine of [exec nproc] cores." \
    "" "Device fits, I = k (overdrive - vt)^2 over each condition's window" "" \
    [thimux::fit::format_table $fits] \
    "" "Heuristic at tt 27 C" "" [thimux::model::format_heuristic $heuristic] \
    "" "Prediction" "" [slurp $predictfile]]
set channel [open $out w]
puts $channel [join $lines \n]
close $channel
puts "written $out"
