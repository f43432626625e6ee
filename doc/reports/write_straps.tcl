# writes the committed strap report of one kit: the drop across the
# converter's supply straps at every condition of the idd bench of the last
# sign-off run. Each slice's own supply network is simulated alone, from
# its resistance extraction, at the same input, codes and condition, so
# that the drop at each candidate inverter in tflash3, less the drop at the
# same inverter in the slice alone, leaves the straps' share.
lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] thimux]
package require thimux

if {[llength $argv] != 5} {
    puts stderr "usage: tclsh write_straps.tcl KIT IDD_RUNS SLICE_NETLISTS WORK OUT"
    exit 2
}
lassign $argv kit runs netlists work out
proc quit {message} {
    puts stderr "write_straps: $message"
    exit 1
}
set table [thimux::kit::table $kit]
set outputs {1 2 3 4 5 6 7}

# input and trim levels of the idd deck of one run
proc idd_sources {deck} {
    set vin ""
    set trims {}
    foreach line [split [thimux::transitions::read_text $deck] \n] {
        if {[regexp {^vin vin 0 (\S+)$} $line -> value]} {
            set vin $value
        } elseif {[regexp {^vt(\d)_(\d) \S+ 0 (\S+)$} $line -> index bit level]} {
            dict set trims [expr {$index + 1}] $bit $level
        }
    }
    if {![string is double -strict $vin] || [dict size $trims] != 7} {
        quit "$deck holds no mid-scale input and seven trim codes"
    }
    return [list $vin $trims]
}

proc slice_deck {output header netlist vdd vin levels} {
    set cell [thimux::netlist::tslice_name $output]
    set probes {}
    for {set k 0} {$k < 8} {incr k} {
        lappend probes v(x1.blk$k) v(x1.cand$k)
    }
    set lines [list "* $cell alone at the idd input, resistance extraction" ".include $header" ".include $netlist" "" \
        "x1 vin t2 t1 t0 out vdd vss $cell" "vdd vdd 0 $vdd" "vss vss 0 0" "vin vin 0 $vin"]
    foreach bit {2 1 0} {
        lappend lines "vt$bit t$bit 0 [dict get $levels $bit]"
    }
    lappend lines .control "set num_threads=1" "set wr_singlescale" "set wr_vecnames" op \
        "let idd = -i(vdd)" "wrdata probes.data idd [join $probes]" .endc .end
    return [join $lines \n]\n
}

# a run at 27 C is named by its corner alone, one at another temperature
# corner_temp_T
set conditions [lsort [lmap dir [glob -nocomplain -type d -directory $runs *] {
    expr {[file exists [file join $dir deck.sp]] ? $dir : [continue]}
}]]
if {![llength $conditions]} {
    quit "$runs holds no idd runs"
}
set lines [list "# written by make straps from $runs and $netlists" \
    "drop across the supply straps of tflash3 at mid-scale: the drop at each candidate inverter in the" \
    "extracted tflash3 less the drop at the same inverter in the slice alone (resistance extraction of" \
    "both), the largest of each slice's inverters; a slice with no inverter at a rail shows -" ""]
set summary {}
foreach run $conditions {
    set where [file tail $run]
    set header [file join $run header.spice]
    lassign [idd_sources [file join $run deck.sp]] vin trims
    set whole [thimux::spice::read_data [file join $run probes.data]]
    set idd [thimux::spice::read_data [file join $run idd.data]]
    set vdd ""
    foreach line [split [thimux::transitions::read_text [file join $run deck.sp]] \n] {
        regexp {^vdd vdd 0 (\S+)$} $line -> vdd
    }
    if {![string is double -strict $vdd]} {
        quit "[file join $run deck.sp] sets no supply"
    }
    set decks {}
    foreach output $outputs {
        set netlist [file normalize [file join $netlists tslice$output.spice]]
        if {![file readable $netlist]} {
            quit "cannot read $netlist"
        }
        set dir [file join $work $where slice$output]
        file mkdir $dir
        lappend decks $dir [slice_deck $output $header $netlist $vdd $vin [dict get $trims $output]]
    }
    thimux::spice::run_all $table $decks 8
    lappend lines [format "%s: vin %.2f mV, idd %.1f uA" $where [expr {1000 * $vin}] \
        [expr {1e6 * [lindex [dict get $idd idd] 0]}]] \
        [format "%-6s %9s %12s %12s %12s %12s" slice alone_uA strap_vdd_mV strap_vss_mV whole_vdd_mV whole_vss_mV]
    set worst {vdd {0 -} vss {0 -}}
    foreach output $outputs {
        set alone [thimux::spice::read_data [file join $work $where slice$output probes.data]]
        if {[catch {thimux::converter::probe_drops $alone x1. $vdd "slice $output alone"} mine]} {
            quit "$where: $mine"
        }
        if {[catch {thimux::converter::probe_drops $whole xdut.xslice${output}_ $vdd "output $output"} there]} {
            quit "$where: $there"
        }
        set fields {}
        set totals {}
        foreach net {vdd vss} {
            set largest ""
            set total ""
            dict for {k drop} [dict get $there $net] {
                if {![dict exists $mine $net $k]} continue
                set strap [expr {$drop - [dict get $mine $net $k]}]
                if {$largest eq "" || $strap > $largest} {
                    set largest $strap
                }
                if {$total eq "" || $drop > $total} {
                    set total $drop
                }
            }
            foreach value [list $largest $total] listName {fields totals} {
                if {$value eq ""} {
                    lappend $listName -
                } else {
                    lappend $listName [format %.3f [expr {1000 * $value}]]
                }
            }
            if {$largest ne "" && $largest > [lindex [dict get $worst $net] 0]} {
                dict set worst $net [list $largest $output]
            }
        }
        lappend lines [format "%-6s %9.1f %12s %12s %12s %12s" $output [expr {1e6 * [lindex [dict get $alone idd] 0]}] \
            {*}$fields {*}$totals]
    }
    set sum [expr {[lindex [dict get $worst vdd] 0] + [lindex [dict get $worst vss] 0]}]
    lappend lines [format "largest: vdd %.3f mV (slice %s), vss %.3f mV (slice %s), together %.3f mV" \
        [expr {1000 * [lindex [dict get $worst vdd] 0]}] [lindex [dict get $worst vdd] 1] \
        [expr {1000 * [lindex [dict get $worst vss] 0]}] [lindex [dict get $worst vss] 1] [expr {1000 * $sum}]] ""
    lappend summary [list $where [expr {1e6 * [lindex [dict get $idd idd] 0]}] [expr {1000 * $sum}]]
}
set largest [lindex [lsort -real -index 2 $summary] end]
lappend lines [format "largest strap drop of all conditions: %.3f mV at %s (idd %.1f uA)" \
    [lindex $largest 2] [lindex $largest 0] [lindex $largest 1]]
set channel [open $out w]
puts $channel [join $lines \n]
close $channel
