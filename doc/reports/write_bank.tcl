# writes the committed bank report of one kit from the build's report
lassign $argv kit report out
if {[llength $argv] != 3} {
    puts stderr "usage: tclsh write_bank.tcl KIT BANK_REPORT OUT"
    exit 2
}
set channel [open $report r]
set text [string trimright [read $channel]]
close $channel
if {![string match "Bank of $kit:*" $text]} {
    puts stderr "write_bank: $report is not a bank report of $kit"
    exit 1
}

set lines [list "Trim bank of tflash3 on $kit" "" \
    "Written by 'make bank-report KIT=$kit' (doc/reports/write_bank.tcl) on\
        [clock format [clock seconds] -format %Y-%m-%d -gmt 1] from the report of 'thimux bank'." "" $text]
set channel [open $out w]
puts $channel [join $lines \n]
close $channel
puts "written $out"
