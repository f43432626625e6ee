# writes the committed Monte Carlo report of one kit's bank from the build's runs
if {[llength $argv] < 3} {
    puts stderr "usage: tclsh write_mc.tcl KIT OUT MONTECARLO_TXT ..."
    exit 2
}
set reports [lassign $argv kit out]
set lines [list "Bank of tflash3 on $kit under mismatch, pre-layout" "" \
    "Written by 'make bank-mc KIT=$kit' (doc/reports/write_mc.tcl) on\
        [clock format [clock seconds] -format %Y-%m-%d -gmt 1] from the runs of 'thimux montecarlo':\
        every candidate of the bank in one deck a seed (tt_mm, plain ngspice init, no trim mux)."]
foreach report $reports {
    set channel [open $report r]
    set text [string trimright [read $channel]]
    close $channel
    if {![regexp {(?n)^\d+ of \d+ samples at tt \S+ C} $text heading]} {
        puts stderr "write_mc: $report holds no sample count"
        exit 1
    }
    lappend lines "" [string range $heading [string first "tt " $heading] end] "" $text
}
set channel [open $out w]
puts $channel [join $lines \n]
close $channel
puts "written $out"
