# writes the committed slice report of one kit: the extracted transitions
# of sign-off against the curves at 27 C
lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] thimux]
package require thimux

if {[llength $argv] != 6} {
    puts stderr "usage: tclsh write_slice.tcl KIT OUTPUT CURVES BANK VALUES_CSV OUT"
    exit 2
}
lassign $argv kit output curvesfile bankfile valuesfile out
proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [string trimright $text]
}
proc quit {message} {
    puts stderr "write_slice: $message"
    exit 1
}

set curves [slurp $curvesfile]
set bank [slurp $bankfile]
if {[dict get $curves kit] ne $kit || [dict get $bank kit] ne $kit} {
    quit "$curvesfile or $bankfile is not of kit $kit"
}
set candidates [dict get $bank outputs $output candidates]
set count [llength $candidates]

# figures of sign-off by row and corner
set values {}
set lines [split [slurp $valuesfile] \n]
if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
    quit "$valuesfile does not start with the header of spec/values.csv"
}
foreach line [lrange $lines 1 end] {
    set fields [split $line ,]
    if {[llength $fields] != 5 || ![string is double -strict [lindex $fields 2]]} {
        quit "$valuesfile: unreadable line '$line'"
    }
    dict set values [lindex $fields 0] [lindex $fields 1] [lindex $fields 2]
}

set corners {tt ss ff sf fs}
set report [list "Slice of output $output on $kit after extraction, at 27 C" "" \
    "Written by 'make slice-report KIT=$kit' (doc/reports/write_slice.tcl) on\
        [clock format [clock seconds] -format %Y-%m-%d -gmt 1] from spec/values.csv of\
        'signoff run signoff/tflash_$kit.toml' and the curves and bank of the same build." "" \
    "t: transition of the candidate's inverter output (mV); offset: t minus the block's switching point on the curves (mV);" \
    "position: t minus the output's ideal point on that condition's pure span, in its LSB" ""]
lappend report [format "%-6s  %-6s  %9s  %9s  %9s  %9s" corner code "t mV" "out mV" "offset" "position"]
foreach corner $corners {
    set condition [thimux::curves::condition $curves ${corner}_27]
    set prepared [thimux::curves::prepare $condition]
    set vnor [lindex [thimux::curves::balance $prepared 0 1] 0]
    set vnand [lindex [thimux::curves::balance $prepared 1 0] 0]
    set lsb [expr {($vnand - $vnor) / 6.0}]
    set ideal [expr {$vnor + ($output - 1) * $lsb}]
    foreach candidate $candidates {
        set code [dict get $candidate code]
        foreach row [list slice_t$code slice_out$code] {
            if {![dict exists $values $row $corner]} {
                quit "$valuesfile has no $row at $corner"
            }
        }
        set t [expr {[dict get $values slice_t$code $corner] / 1000.0}]
        set vsw [lindex [thimux::curves::balance $prepared [dict get $candidate nand] [dict get $candidate nor]] 0]
        lappend report [format "%-6s  %-6d  %9.2f  %9.2f  %+9.2f  %+9.2f" $corner $code [expr {$t * 1000}] \
            [dict get $values slice_out$code $corner] [expr {($t - $vsw) * 1000}] [expr {($t - $ideal) / $lsb}]]
    }
}
set channel [open $out w]
puts $channel [join $report \n]
close $channel
puts "written $out"
