package require tcltest 2
namespace import tcltest::*
lappend auto_path [file join [file dirname [file normalize [info script]]] .. thimux]
package require thimux
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set table [thimux::kit::table sky130]
set macros [thimux::layout::lef $table [concat [dict values [dict get $table cells]] \
    [dict values [dict get $table fills]]]]
set compositions {{4 7} {5 7} {5 6} {1 1} {5 4} {3 2} {2 1} {7 3}}

# every drawing is made once and shared by the tests that read it
proc block {nand nor} {
    global table macros drawn
    if {![info exists drawn(block,$nand,$nor)]} {
        set drawn(block,$nand,$nor) [thimux::layout::tblk $table $macros $nand $nor 12]
    }
    return $drawn(block,$nand,$nor)
}

proc mux {} {
    global table macros drawn
    if {![info exists drawn(mux)]} {
        set drawn(mux) [thimux::layout::tmux8 $table $macros]
    }
    return $drawn(mux)
}

proc slice {} {
    global table macros drawn compositions
    if {![info exists drawn(slice)]} {
        set blocks [lmap composition $compositions {block {*}$composition}]
        set drawn(slice) [thimux::layout::tslice $table $macros 4 $blocks [mux]]
    }
    return $drawn(slice)
}

proc labelled {drawing text} {
    foreach label [dict get $drawing labels] {
        lassign $label name layer rect port
        if {$name eq $text} {
            return [list $layer $rect $port]
        }
    }
    return {}
}

# ports that have no label carrying the port
proc unlabelled_ports {drawing} {
    set missing {}
    foreach port [dict get $drawing ports] {
        if {[lindex [labelled $drawing $port] 2] ne $port} {
            lappend missing $port
        }
    }
    return $missing
}

# gap

test layout-gap-overlap {overlapping rectangles are 0 apart} -body {
    list [thimux::layout::gap {0 0 1 1} {0.5 0.5 2 2}] [thimux::layout::gap {0 0 2 2} {0.5 0.5 1 1}]
} -match near -result {0 0}

test layout-gap-touch {rectangles that share an edge or a corner are 0 apart} -body {
    list [thimux::layout::gap {0 0 1 1} {1 0 2 1}] [thimux::layout::gap {0 0 1 1} {1 1 2 2}]
} -match near -result {0 0}

test layout-gap-side {side by side the gap is the distance between the edges} -body {
    list [thimux::layout::gap {0 0 1 1} {1.25 0.5 2 3}] [thimux::layout::gap {0 0 1 1} {-1 1.5 0.5 2}]
} -result {0.25 0.5}

test layout-gap-diagonal {a diagonal gap is Euclidean} -body {
    thimux::layout::gap {0 0 1 1} {1.3 1.4 2 2}
} -match near -result 0.5

foreach {case a b} {
    side     {0 0 1 1} {1.25 0.5 2 3}
    below    {0 0 1 1} {0.2 -2 0.8 -0.5}
    diagonal {0 0 1 1} {1.3 1.4 2 2}
    overlap  {0 0 1 1} {0.5 0.5 2 2}
} {
    test layout-gap-order-$case "the $case gap is the same in both orders" -body {
        expr {[thimux::layout::gap $a $b] == [thimux::layout::gap $b $a]}
    } -result 1
}

# inside

test layout-inside-union {a rectangle across two abutting rectangles is inside their union} -body {
    thimux::layout::inside {0.5 0.2 1.5 0.8} {{0 0 1 1} {1 0 2 1}}
} -result 1

test layout-inside-out {a rectangle one grid step past the union is not inside} -body {
    list [thimux::layout::inside {0.5 0.2 1.5 1.005} {{0 0 1 1} {1 0 2 1}}] \
        [thimux::layout::inside {1.5 0.2 2.005 0.8} {{0 0 1 1} {1 0 2 1}}] \
        [thimux::layout::inside {-0.005 0.2 1.5 0.8} {{0 0 1 1} {1 0 2 1}}]
} -result {0 0 0}

# pin access

test layout-pin-access-inputs {every nand4 and nor4 input takes an mcon at the vin height} -body {
    set three [thimux::layout::lef $table {sky130_fd_sc_hd__nand4_1 sky130_fd_sc_hd__nor4_1 sky130_fd_sc_hd__inv_1}]
    set half [expr {[dict get [thimux::layout::rule sky130 cut] mcon] / 2.0}]
    set wrong {}
    foreach cell {sky130_fd_sc_hd__nand4_1 sky130_fd_sc_hd__nor4_1} {
        set abstract [dict get $three $cell]
        foreach pin {A B C D} {
            set rects [thimux::layout::pin_rects $abstract $pin 0 0 N li1]
            set x [thimux::layout::pin_access sky130 $rects 1.20]
            set cut [list [expr {$x - $half}] [expr {1.20 - $half}] [expr {$x + $half}] [expr {1.20 + $half}]]
            if {![thimux::layout::inside $cut $rects]} {
                lappend wrong "$cell $pin at $x"
            }
        }
    }
    set wrong
} -result {}

# nand4 D is a single li1 rectangle from y 0.995 to 1.325
test layout-pin-access-top {an mcon at the top of a pin fits, one grid step higher it fails} -body {
    set abstract [dict get $macros sky130_fd_sc_hd__nand4_1]
    set rects [thimux::layout::pin_rects $abstract D 0 0 N li1]
    set top [tcl::mathfunc::max {*}[lmap rect $rects {lindex $rect 3}]]
    set highest [expr {$top - [dict get [thimux::layout::rule sky130 cut] mcon] / 2.0}]
    list [string is double -strict [thimux::layout::pin_access sky130 $rects $highest]] \
        [catch {thimux::layout::pin_access sky130 $rects [expr {$highest + 0.005}]} message] $message
} -match glob -result {1 1 {layout: no contact fits the pin at y = *}}

test layout-pin-access-off {a height that misses the pin fails} -body {
    set rects [thimux::layout::pin_rects [dict get $macros sky130_fd_sc_hd__nor4_1] A 0 0 N li1]
    thimux::layout::pin_access sky130 $rects 2.20
} -returnCodes error -match glob -result {layout: no contact fits the pin*}

# spacing check of add

test layout-add-close {met1 of two nets closer than 0.14 um fails and names both} -body {
    set drawing [thimux::layout::drawing sky130 check 10 10]
    thimux::layout::add drawing met1 alpha {0 0 1 1}
    thimux::layout::add drawing met1 beta {1.135 0 2 1}
} -returnCodes error -match glob -result {layout check: met1 of beta at * is too close to alpha at *}

test layout-add-close-reversed {the close pair fails when added the other way round} -body {
    set drawing [thimux::layout::drawing sky130 check 10 10]
    thimux::layout::add drawing met1 beta {1.135 0 2 1}
    thimux::layout::add drawing met1 alpha {0 0 1 1}
} -returnCodes error -match glob -result {layout check: met1 of alpha at * is too close to beta at *}

test layout-add-spacing {met1 of two nets exactly 0.14 um apart passes in both orders} -body {
    set first [thimux::layout::drawing sky130 check 10 10]
    thimux::layout::add first met1 alpha {0 0 1 1}
    thimux::layout::add first met1 beta {1.14 0 2 1}
    set second [thimux::layout::drawing sky130 check 10 10]
    thimux::layout::add second met1 beta {1.14 0 2 1}
    thimux::layout::add second met1 alpha {0 0 1 1}
    list [llength [dict get $first shapes]] [llength [dict get $second shapes]]
} -result {2 2}

test layout-add-same-net {met1 of one net may touch in both orders} -body {
    set first [thimux::layout::drawing sky130 check 10 10]
    thimux::layout::add first met1 alpha {0 0 1 1}
    thimux::layout::add first met1 alpha {1 0 2 1}
    set second [thimux::layout::drawing sky130 check 10 10]
    thimux::layout::add second met1 alpha {1 0 2 1}
    thimux::layout::add second met1 alpha {0 0 1 1}
    list [llength [dict get $first shapes]] [llength [dict get $second shapes]]
} -result {2 2}

# lef

test layout-lef-missing {a macro that the LEF does not hold fails} -body {
    thimux::layout::lef $table {sky130_fd_sc_hd__nand4_1 sky130_fd_sc_hd__nocell_1}
} -returnCodes error -match glob -result {layout: no macro 'sky130_fd_sc_hd__nocell_1' in *}

# tblk

test layout-tblk-width {blocks of any composition in 12 slots share a width} -body {
    lsort -unique [lmap composition {{1 1} {4 7} {12 0} {0 12}} {
        format %.3f [dict get [block {*}$composition] width]
    }]
} -result 30.820

foreach composition {{1 1} {4 7} {12 0} {0 12}} {
    lassign $composition nand nor
    test layout-tblk-cells-a${nand}b$nor "tblk_a${nand}b$nor holds its gates, one inverter and end taps" -body {
        set instances [dict get [block $nand $nor] instances]
        set cells [lmap instance $instances {lindex $instance 1}]
        set tap [thimux::kit::cell $table tap]
        list [llength [lsearch -all -exact $cells [thimux::kit::cell $table nand4]]] \
            [llength [lsearch -all -exact $cells [thimux::kit::cell $table nor4]]] \
            [llength [lsearch -all -exact $cells [thimux::kit::cell $table inv]]] \
            [expr {[lindex $cells 0] eq $tap && [lindex $cells end] eq $tap}]
    } -result [list $nand $nor 1 1]
}

test layout-tblk-too-many {13 gates do not fit 12 slots} -body {
    thimux::layout::tblk $table $macros 6 7 12
} -returnCodes error -result {layout: block of 13 gates does not fit 12 slots}

test layout-tblk-ports {the block ports are each labelled} -body {
    set drawing [block 4 7]
    list [dict get $drawing ports] [unlabelled_ports $drawing]
} -result {{vin blk out vdd vss} {}}

# tmux8

test layout-tmux8-columns {every data input has a labelled met2 column up to the top edge} -body {
    set drawing [mux]
    set height [dict get $drawing height]
    set wrong {}
    for {set k 0} {$k < 8} {incr k} {
        if {[lindex [labelled $drawing d$k] 0] ne "met2"} {
            lappend wrong "d$k has no met2 label"
        }
        set top 0.0
        foreach shape [dict get $drawing shapes] {
            lassign $shape layer net rect
            if {$layer eq "met2" && $net eq "d$k"} {
                set top [expr {max($top, [lindex $rect 3])}]
            }
        }
        if {$top < $height - 0.3 - 1e-6 || $top > $height + 1e-6} {
            lappend wrong "d$k ends at $top"
        }
    }
    list $height $wrong
} -result {2.72 {}}

test layout-tmux8-trim {the trim labels lie at the left edge} -body {
    set drawing [mux]
    lmap net {trim[2] trim[1] trim[0]} {
        lassign [labelled $drawing $net] layer rect
        list $layer [expr {[lindex $rect 0] == 0}]
    }
} -result {{met3 1} {met3 1} {met3 1}}

test layout-tmux8-anchors {the column anchors are distinct and at least one site apart} -body {
    set columns [dict get [mux] anchors columns]
    set names [lsort [dict keys $columns]]
    set xs [lsort -real [dict values $columns]]
    set close {}
    foreach left [lrange $xs 0 end-1] right [lrange $xs 1 end] {
        if {$right - $left < 0.46 - 1e-6} {
            lappend close "$left $right"
        }
    }
    list $names $close
} -result {{d0 d1 d2 d3 d4 d5 d6 d7} {}}

# tslice

test layout-tslice-seven {a slice of 7 blocks fails} -body {
    set blocks [lmap composition [lrange $compositions 0 6] {block {*}$composition}]
    thimux::layout::tslice $table $macros 4 $blocks [mux]
} -returnCodes error -result {layout: a slice takes 8 blocks, got 7}

test layout-tslice-widths {blocks of unequal width fail} -body {
    set blocks [lmap composition [lrange $compositions 0 6] {block {*}$composition}]
    lappend blocks [thimux::layout::tblk $table $macros 2 1 3]
    thimux::layout::tslice $table $macros 4 $blocks [mux]
} -returnCodes error -result {layout: blocks of one slice must share a width}

test layout-tslice-rows {the slice is 8 block rows over the mux row} -body {
    set drawing [slice]
    list [format %.3f [dict get $drawing height]] [format %.3f [expr {9 * [dict get $table row_height]}]] \
        [llength [lsearch -all -glob [lmap instance [dict get $drawing instances] {lindex $instance 0}] xblock*]]
} -result {24.480 24.480 8}

test layout-tslice-labels {every candidate and block output is labelled} -body {
    set drawing [slice]
    set missing {}
    for {set k 0} {$k < 8} {incr k} {
        foreach net [list cand$k blk$k] {
            if {[labelled $drawing $net] eq ""} {
                lappend missing $net
            }
        }
    }
    set missing
} -result {}

test layout-tslice-ports {the slice ports are each labelled} -body {
    set drawing [slice]
    list [dict get $drawing ports] [unlabelled_ports $drawing]
} -result {{vin trim[2] trim[1] trim[0] out vdd vss} {}}

# magic script

test layout-magic-label-quoting {a label with brackets is one quoted word of its line} -body {
    set drawing [slice]
    set lines [split [thimux::layout::magic_script $drawing /tmp/gds] \n]
    set layers [thimux::layout::rule sky130 layers]
    set missing {}
    foreach label [dict get $drawing labels] {
        lassign $label text layer
        set line [list label $text c [dict get $layers $layer]]
        if {$line ni $lines} {
            lappend missing $line
        }
    }
    list [expr {"label {trim\[0\]} c metal3" in $lines}] $missing
} -result {1 {}}

test layout-magic-gds {the script ends by writing the cell's GDS} -body {
    set script [thimux::layout::magic_script [mux] /tmp/gds]
    lindex [split [string trimright $script \n] \n] end
} -result {gds write /tmp/gds/tmux8.gds}

cleanupTests
