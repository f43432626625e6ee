# writes the committed slice report of one kit: the transitions of every
# slice in sign-off against the curves at 27 C
lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] thimux]
package require thimux

if {[llength $argv] != 5} {
    puts stderr "usage: tclsh write_slice.tcl KIT CURVES BANK VALUES_CSV OUT"
    exit 2
}
lassign $argv kit curvesfile bankfile valuesfile out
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

# figures of sign-off by row and corner, and the netlist they ran on
set values {}
set netlists {}
if {[catch {thimux::converter::values_table [slurp $valuesfile]} rows]} {
    quit "$valuesfile: $rows"
}
foreach fields $rows {
    lassign $fields row corner value unit netlist
    if {![string is double -strict $value]} {
        quit "$valuesfile: row $row at $corner holds '$value'"
    }
    dict set values $row $corner $value
    dict set netlists $row $corner $netlist
}

set corners {tt ss ff sf fs}
set report [list "Slices on $kit in sign-off, at 27 C" "" \
    "Written by 'make slice-report KIT=$kit' (doc/reports/write_slice.tcl) on\
        [clock format [clock seconds] -format %Y-%m-%d -gmt 1] from spec/values.csv of\
        'signoff run signoff/tflash_$kit.toml' and the curves and bank of the same build." "" \
    "t: transition of the candidate's inverter output (mV); out: transition of the slice output at that trim code (mV);" \
    "offset: t minus the block's switching point on the curves (mV);" \
    "position: t minus the output's ideal point on that condition's pure span, in its LSB;" \
    "nearest: the candidate whose t lies nearest to out;" \
    [format "close: pairs of candidates within the %g mV mux limit of each other, which out cannot tell apart" \
        [expr {1000 * $thimux::transitions::mux_limit}]]]
foreach output [thimux::netlist::bank_outputs $bank] {
    set blocks [thimux::netlist::slice_blocks $bank $output]
    if {![dict exists $netlists slice${output}_t0]} {
        quit "$valuesfile has no rows of output $output"
    }
    set used [lsort -unique [dict values [dict get $netlists slice${output}_t0]]]
    lappend report "" "Output $output, tslice$output ([join $used {, }])" ""
    lappend report [format "%-6s  %-6s  %9s  %9s  %9s  %9s  %7s" corner code "t mV" "out mV" "offset" "position" nearest]
    foreach corner $corners {
        set condition [thimux::curves::condition $curves ${corner}_27]
        set prepared [thimux::curves::prepare $condition]
        set vnor [lindex [thimux::curves::balance $prepared 0 1] 0]
        set vnand [lindex [thimux::curves::balance $prepared 1 0] 0]
        set lsb [expr {($vnand - $vnor) / 6.0}]
        set ideal [expr {$vnor + ($output - 1) * $lsb}]
        set transitions {}
        set outs {}
        for {set code 0} {$code < [llength $blocks]} {incr code} {
            foreach row [list slice${output}_t$code slice${output}_out$code] {
                if {![dict exists $values $row $corner]} {
                    quit "$valuesfile has no $row at $corner"
                }
            }
            lappend transitions [expr {[dict get $values slice${output}_t$code $corner] / 1000.0}]
            lappend outs [expr {[dict get $values slice${output}_out$code $corner] / 1000.0}]
        }
        if {[catch {thimux::transitions::nearest $output $transitions $outs} found]} {
            quit "$valuesfile at $corner: $found"
        }

        set code 0
        foreach block $blocks t $transitions through $outs pick [dict get $found nearest] {
            set vsw [lindex [thimux::curves::balance $prepared {*}$block] 0]
            lappend report [format "%-6s  %-6d  %9.2f  %9.2f  %+9.2f  %+9.2f  %7d" $corner $code [expr {$t * 1000}] \
                [expr {$through * 1000}] [expr {($t - $vsw) * 1000}] [expr {($t - $ideal) / $lsb}] [lindex $pick 0]]
            incr code
        }

        # slices of equal candidates close every pair
        set close [dict get $found close]
        set pairs [expr {[llength $blocks] * ([llength $blocks] - 1) / 2}]
        if {[llength $close] == $pairs} {
            set widest [tcl::mathfunc::max {*}[lmap pair $close {lindex $pair 2}]]
            lappend report [format "close at %s: all %d pairs, at most %.2f mV apart" $corner $pairs [expr {1000 * $widest}]]
        } elseif {[llength $close]} {
            lappend report "close at $corner: [join [lmap pair $close {
                format "%d and %d (%.2f mV)" {*}[lrange $pair 0 1] [expr {1000 * [lindex $pair 2]}]
            }] {, }]"
        }
    }
}
set channel [open $out w]
puts $channel [join $report \n]
close $channel
puts "written $out"
