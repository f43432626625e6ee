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

# known gaps, each pair in both orders
foreach {case a b gap} {
    right     {0 0 1 1} {1.25 0.5 2 3}      0.25
    left      {0 0 1 1} {-1.2 0.2 -0.4 0.8} 0.4
    above     {0 0 1 1} {0.2 1.7 0.8 2}     0.7
    below     {0 0 1 1} {0.2 -2 0.8 -0.5}   0.5
    upper     {0 0 1 1} {1.3 1.4 2 2}       0.5
    lower     {0 0 1 1} {-2 -3 -0.6 -0.8}   1.0
    overlap   {0 0 1 1} {0.5 0.5 2 2}       0
} {
    test layout-gap-known-$case "the $case gap is $gap in both orders" -body {
        list [thimux::layout::gap $a $b] [thimux::layout::gap $b $a]
    } -match near -result [list $gap $gap]
}

test layout-apart-limit {rectangles exactly the spacing apart are apart, one grid step closer they are not} -body {
    list [thimux::layout::apart {0 0 1 1} {1.14 0 2 1} 0.14] [thimux::layout::apart {1.14 0 2 1} {0 0 1 1} 0.14] \
        [thimux::layout::apart {0 0 1 1} {1.135 0 2 1} 0.14] [thimux::layout::apart {1.135 0 2 1} {0 0 1 1} 0.14] \
        [thimux::layout::apart {0 0 1 1} {0.5 1.14 2 2} 0.14] [thimux::layout::apart {0.5 1.135 2 2} {0 0 1 1} 0.14]
} -result {1 1 0 0 1 0}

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

# gate kinds along a drawn block row, taps and fill left out
proc gate_kinds {drawing} {
    global table
    set kinds {}
    foreach instance [dict get $drawing instances] {
        set cell [lindex $instance 1]
        if {$cell eq [thimux::kit::cell $table nand4]} {
            lappend kinds nand
        } elseif {$cell eq [thimux::kit::cell $table nor4]} {
            lappend kinds nor
        }
    }
    return $kinds
}

proc longest_run {kinds} {
    set longest 0
    set run 0
    set previous {}
    foreach kind $kinds {
        set run [expr {$kind eq $previous ? $run + 1 : 1}]
        set longest [expr {max($longest, $run)}]
        set previous $kind
    }
    return $longest
}

test layout-tblk-interleave-a7b5 {tblk_a7b5 holds 7 nand4 and 5 nor4 with no run longer than two} -body {
    set kinds [gate_kinds [thimux::layout::tblk $table $macros 7 5 12]]
    list [llength [lsearch -all -exact $kinds nand]] [llength [lsearch -all -exact $kinds nor]] [longest_run $kinds]
} -result {7 5 2}

test layout-tblk-interleave-fill {the fill of tblk_a1b1 lies on both sides of each gate and between them} -body {
    set kinds [thimux::layout::slot_kinds 1 1 12]
    set nand [lsearch -exact $kinds nand]
    set nor [lsearch -exact $kinds nor]
    list [llength $kinds] [llength [lsearch -all -exact $kinds fill]] [expr {min($nand, $nor) >= 3}] \
        [expr {abs($nor - $nand) >= 3}] [expr {max($nand, $nor) <= 8}]
} -result {12 10 1 1 1}

test layout-tblk-interleave-mirror {a composition and its mirror give mirrored rows} -body {
    set wrong {}
    foreach {nand nor slots} {4 7 12 7 4 12 1 3 12 3 2 12 5 9 24 14 10 24} {
        set mirror [string map {nand nor nor nand} [thimux::layout::slot_kinds $nor $nand $slots]]
        if {[thimux::layout::slot_kinds $nand $nor $slots] ne $mirror} {
            lappend wrong a${nand}b$nor
        }
    }
    list [thimux::layout::slot_kinds 4 7 12] $wrong
} -result {{nor nand nor nor nand nor fill nor nand nor nand nor} {}}

test layout-tblk-interleave-prefix {every prefix of every composition of up to 24 slots is within one cell of its share} -body {
    set wrong {}
    foreach slots {12 24} {
        for {set nand 0} {$nand <= $slots} {incr nand} {
            for {set nor 0} {$nand + $nor <= $slots} {incr nor} {
                set shares [dict create nand $nand nor $nor fill [expr {$slots - $nand - $nor}]]
                set placed [dict create nand 0 nor 0 fill 0]
                set slot 0
                foreach kind [thimux::layout::slot_kinds $nand $nor $slots] {
                    incr slot
                    dict incr placed $kind
                    dict for {name share} $shares {
                        if {abs([dict get $placed $name] - double($slot) * $share / $slots) >= 1.0} {
                            lappend wrong "a${nand}b$nor slot $slot $name"
                        }
                    }
                }
                if {$placed ne $shares} {
                    lappend wrong "a${nand}b$nor counts $placed"
                }
            }
        }
    }
    lrange $wrong 0 4
} -result {}

test layout-tblk-24 {a block of 24 slots holds its gates between six taps within the tap distance} -body {
    set drawing [thimux::layout::tblk $table $macros 14 10 24]
    set cells [lmap instance [dict get $drawing instances] {lindex $instance 1}]
    set tap [thimux::kit::cell $table tap]
    set stretch 0.0
    set widest 0.0
    foreach instance [dict get $drawing instances] {
        lassign $instance id cell x
        if {$cell eq $tap} {
            set widest [expr {max($widest, $stretch)}]
            set stretch 0.0
        } else {
            set stretch [expr {$stretch + [lindex [dict get $macros $cell size] 0]}]
        }
    }
    set kinds [gate_kinds $drawing]
    list [format %.3f [dict get $drawing width]] [llength [lsearch -all -exact $cells $tap]] \
        [llength [lsearch -all -exact $kinds nand]] [llength [lsearch -all -exact $kinds nor]] \
        [format %.2f $widest] [longest_run $kinds] [unlabelled_ports $drawing]
} -result {59.340 6 14 10 11.50 2 {}}

test layout-tblk-tap-distance {a group of gates wider than the tap distance fails} -body {
    thimux::layout::tblk [dict replace $table tap_distance 11.45] $macros 4 7 12
} -returnCodes error -result {layout: 11.50 um of cells between taps exceed the kit's tap distance of 11.45 um}

test layout-tblk-tap-distance-limit {a group exactly as wide as the tap distance passes} -body {
    dict get [thimux::layout::tblk [dict replace $table tap_distance 11.5] $macros 4 7 12] name
} -result tblk_a4b7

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

test layout-tmux8-tracks-short {two met3 tracks cannot carry the mux nets and fail} -setup {
    set saved $thimux::kit::cache
    dict set thimux::kit::cache sky130 layout tracks {0.40 1.03}
} -body {
    thimux::layout::tmux8 $table $macros
} -cleanup {
    set thimux::kit::cache $saved
} -returnCodes error -result {layout tmux8: no assignment of met3 tracks clears every net}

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

test layout-tslice-columns {the supply columns are met3 of 2.90 um at the two edges, labelled as ports} -body {
    set drawing [slice]
    set columns [dict get $drawing anchors columns]
    lassign [dict get $columns vdd] x0 y0 x1 y1
    lassign [dict get $columns vss] u0 v0 u1 v1
    list [format %.2f [expr {$x1 - $x0}]] [format %.2f [expr {$u1 - $u0}]] [format %.2f $x0] \
        [format %.2f [expr {[dict get $drawing width] - $u1}]] [lrange [labelled $drawing vdd] 0 0] \
        [lrange [labelled $drawing vss] 0 0]
} -result {2.90 2.90 0.15 0.15 met3 met3}

test layout-tslice-straps {every rail but the bottom one has a strap of its net, 1.79 um wide between block rows} -body {
    set drawing [slice]
    lmap k {1 2 3 4 5 6 7 8 9} {
        lassign [dict get $drawing anchors straps $k] net from low to high
        list $k $net [format %.3f [expr {$high - $low}]]
    }
} -result {{1 vdd 0.860} {2 vss 1.790} {3 vdd 1.790} {4 vss 1.790} {5 vdd 1.790} {6 vss 1.790} {7 vdd 1.790} {8 vss 1.790} {9 vdd 1.135}}

# the layout section of the slice reference uses these stitch gaps
test layout-tslice-stitches {every rail has via stacks no more than 2.04 um apart along its strap} -body {
    set drawing [slice]
    set wrong {}
    dict for {k xs} [dict get $drawing anchors stitches] {
        if {[llength $xs] < 2} {
            lappend wrong "rail $k has [llength $xs] stacks"
            continue
        }
        foreach left [lrange $xs 0 end-1] right [lrange $xs 1 end] {
            if {$right - $left > 2.04 + 1e-6} {
                lappend wrong "rail $k from $left to $right"
            }
        }
    }
    set wrong
} -result {}

test layout-slice-24 {a bank with a gate limit of 24 gives blocks of 24 slots and a slice stitched on every rail} -body {
    set channel [open [file join $helpers::cases bank_gates24.dict] r]
    set bank [read $channel]
    close $channel
    set drawings [thimux::layout::slice $table $bank 4]
    set slice [dict get $drawings tslice4]
    set widths {}
    foreach name [dict keys $drawings] {
        if {[string match tblk_* $name]} {
            lappend widths [format %.3f [dict get $drawings $name width]]
        }
    }
    set widths [lsort -unique $widths]
    set wide {}
    dict for {k xs} [dict get $slice anchors stitches] {
        foreach left [lrange $xs 0 end-1] right [lrange $xs 1 end] {
            if {$right - $left > 2.04 + 1e-6} {
                lappend wide "rail $k from $left to $right"
            }
        }
    }
    list [dict size $drawings] $widths [format %.2f [dict get $slice width]] $wide [unlabelled_ports $slice]
} -result {10 59.340 61.40 {} {}}

# tflash3

proc converter {} {
    global table drawn
    if {![info exists drawn(converter)]} {
        set drawn(converter) [thimux::layout::converter $table [helpers::read_dict bank_full.dict] 3]
    }
    return $drawn(converter)
}

proc flash {} {
    dict get [converter] tflash3
}

# painted shapes of one net and layer in a drawing's own cell
proc painted {drawing layer net} {
    set rects {}
    foreach shape [dict get $drawing shapes] {
        lassign $shape shape_layer shape_net rect
        if {$shape_layer eq $layer && $shape_net eq $net} {
            lappend rects $rect
        }
    }
    set own [lmap item [dict get $drawing paint] {lindex $item 1}]
    return [lmap rect $rects {expr {$rect in $own ? $rect : [continue]}}]
}

# net of the met1 rail on a slice edge, y at 0 or at the slice height
proc rail_net {slice y} {
    foreach shape [dict get $slice shapes] {
        lassign $shape layer net rect
        lassign $rect x0 y0 x1 y1
        if {$layer eq "met1" && $y0 < $y && $y1 > $y && $x1 - $x0 > [dict get $slice width] / 2.0} {
            return $net
        }
    }
    return {}
}

test layout-converter-cells {the converter holds every cell of the bank, tflash3 last} -body {
    set cells [thimux::netlist::bank_cells [helpers::read_dict bank_full.dict] 3]
    list [expr {[dict keys [converter]] eq $cells}] [llength $cells] [lindex $cells end]
} -result {1 26 tflash3}

test layout-tflash3-instances {the slices are placed as xslice1 to xslice7} -body {
    lmap instance [dict get [flash] instances] {lrange $instance 0 1}
} -result {{xslice1 tslice1} {xslice2 tslice2} {xslice3 tslice3} {xslice4 tslice4} {xslice5 tslice5} {xslice6 tslice6} {xslice7 tslice7}}

test layout-tflash3-positions {every slice position is distinct and inside the outline} -body {
    set drawing [flash]
    set width [dict get [converter] tslice1 width]
    set height [dict get [converter] tslice1 height]
    set wrong {}
    set corners {}
    foreach instance [dict get $drawing instances] {
        lassign $instance id cell x y
        lappend corners [format "%.3f %.3f" $x $y]
        if {$x < 0 || $y < 0 || $x + $width > [dict get $drawing width] + 1e-6 || $y + $height > [dict get $drawing height] + 1e-6} {
            lappend wrong $id
        }
    }
    foreach a [dict get $drawing instances] {
        foreach b [dict get $drawing instances] {
            if {[lindex $a 0] eq [lindex $b 0]} continue
            lassign $a - - ax ay
            lassign $b - - bx by
            if {$ax < $bx + $width - 1e-6 && $bx < $ax + $width - 1e-6 && $ay < $by + $height - 1e-6 && $by < $ay + $height - 1e-6} {
                lappend wrong "[lindex $a 0] overlaps [lindex $b 0]"
            }
        }
    }
    list [llength [lsort -unique $corners]] $wrong
} -result {7 {}}

test layout-tflash3-rails {slices that abut in a column share the net of their rail} -body {
    set drawing [flash]
    set height [dict get [converter] tslice1 height]
    set edges {}
    foreach instance [dict get $drawing instances] {
        lassign $instance id cell x y orient
        set slice [dict get [converter] $cell]
        set bottom [rail_net $slice 0]
        set top [rail_net $slice $height]
        if {$orient eq "v"} {
            lassign [list $top $bottom] bottom top
        }
        dict set edges [format %.3f $x] [format %.3f $y] [list $bottom $top]
    }
    set pairs {}
    dict for {x column} $edges {
        set ys [lsort -real [dict keys $column]]
        foreach low [lrange $ys 0 end-1] high [lrange $ys 1 end] {
            lappend pairs [list [lindex [dict get $column $low] 1] [lindex [dict get $column $high] 0] \
                [expr {abs($high - $low - $height) < 1e-6}]]
        }
    }
    set pairs
} -result {{vdd vdd 1} {vss vss 1} {vdd vdd 1} {vdd vdd 1} {vss vss 1}}

test layout-tflash3-ports {the ports are those of the netlist, each labelled} -body {
    set drawing [flash]
    list [expr {[dict get $drawing ports] eq [thimux::netlist::tflash3_ports 7]}] [unlabelled_ports $drawing]
} -result {1 {}}

test layout-tflash3-labels {every trim and therm label lies on metal of its net painted in the top cell} -body {
    set drawing [flash]
    set wrong {}
    foreach port [dict get $drawing ports] {
        if {![string match trim* $port] && ![string match therm* $port]} continue
        lassign [labelled $drawing $port] layer rect
        if {![thimux::layout::inside $rect [painted $drawing $layer $port]]} {
            lappend wrong $port
        }
    }
    set wrong
} -result {}

test layout-tflash3-trim-edge {every trim label lies on the left edge} -body {
    set drawing [flash]
    set edges {}
    foreach port [dict get $drawing ports] {
        if {[string match trim* $port]} {
            lappend edges [expr {[lindex [labelled $drawing $port] 1 0] == 0}]
        }
    }
    list [llength $edges] [lsort -unique $edges]
} -result {21 1}

test layout-tflash3-vin {vin reaches every block row of every slice through a via1 on a trunk} -body {
    set drawing [flash]
    set count 0
    foreach item [dict get $drawing paint] {
        lassign $item layer rect
        if {$layer eq "via1"} {
            incr count
        }
    }
    list $count [lindex [labelled $drawing vin] 0]
} -result {56 met2}

test layout-tflash3-supply {every supply column of every slice has a via3 array of its own net on a met4 plate that a via4 array joins to met5} -body {
    set drawing [flash]
    set height [dict get [converter] tslice1 height]
    set missing {}
    foreach instance [dict get $drawing instances] {
        lassign $instance id cell x y orient
        foreach net {vdd vss} {
            set column [thimux::layout::transform [dict get [converter] $cell anchors columns $net] $x $y $orient $height]
            set column [lmap value $column {thimux::layout::snap sky130 $value}]
            set found 0
            foreach via [painted $drawing via3 $net] {
                if {![thimux::layout::inside $via [list $column]]} continue
                foreach plate [painted $drawing met4 $net] {
                    if {![thimux::layout::inside $via [list $plate]]} continue
                    foreach upper [painted $drawing via4 $net] {
                        if {[thimux::layout::inside $upper [list $plate]] && [thimux::layout::inside $upper [painted $drawing met5 $net]]} {
                            set found 1
                        }
                    }
                }
            }
            if {!$found} {
                lappend missing "$id $net"
            }
        }
    }
    list $missing [lindex [labelled $drawing vdd] 0] [lindex [labelled $drawing vss] 0]
} -result {{} met5 met5}

test layout-tflash3-junctions {every via3 array of the supply lies where a strap of its net meets a supply column} -body {
    set drawing [flash]
    set height [dict get [converter] tslice1 height]
    set stray {}
    foreach net {vdd vss} {
        set junctions {}
        foreach instance [dict get $drawing instances] {
            lassign $instance id cell x y orient
            lassign [thimux::layout::transform [dict get [converter] $cell anchors columns $net] $x $y $orient $height] x0 - x1
            dict for {k strap} [dict get [converter] $cell anchors straps] {
                lassign $strap strap_net from low to high
                if {$strap_net ne $net} continue
                lassign [thimux::layout::transform [list $from $low $to $high] $x $y $orient $height] - y0 - y1
                lappend junctions [lmap value [list $x0 $y0 $x1 $y1] {thimux::layout::snap sky130 $value}]
            }
        }
        foreach via [painted $drawing via3 $net] {
            if {![thimux::layout::inside $via $junctions]} {
                lappend stray "$net [thimux::layout::format_rect $via]"
            }
        }
    }
    list [llength [painted $drawing via3 vdd]] [llength [painted $drawing via3 vss]] $stray
} -result {24 28 {}}

test layout-tflash3-trunks {the two trunks of a column fill it but the met5 spacing} -body {
    set drawing [flash]
    set trunks [dict get $drawing anchors trunks]
    lmap column {0 1} {
        lassign [dict get $trunks $column vdd] a0 a1
        lassign [dict get $trunks $column vss] b0 b1
        list [format %.2f [expr {$a1 - $a0}]] [format %.2f [expr {$b1 - $b0}]] [format %.2f [expr {$b0 - $a1}]]
    }
} -result {{15.49 15.49 1.60} {15.49 15.49 1.60}}

test layout-tflash3-plate-spacing {the wide met4 plates keep 0.40 um from every trim line} -body {
    set drawing [flash]
    set plates [concat [painted $drawing met4 vdd] [painted $drawing met4 vss]]
    set closest 99.0
    foreach shape [dict get $drawing shapes] {
        lassign $shape layer net rect
        if {$layer ne "met4" || ![string match trim* $net]} continue
        foreach plate $plates {
            set closest [expr {min($closest, [thimux::layout::gap $plate $rect])}]
        }
    }
    list [llength $plates] [format %.3f $closest]
} -result {6 0.400}

test layout-tflash3-report {the outline report gives the size, the area and the fill share} -body {
    thimux::layout::outline_report $table [converter] tflash3
} -match regexp -result {^tflash3: [0-9.]+ um by [0-9.]+ um, [0-9.]+ um2, fill [0-9.]+%$}

test layout-tflash3-missing {slices without output 5 fail and name it} -body {
    set slices [dict create 1 {} 2 {} 3 {} 4 {} 6 {} 7 {}]
    thimux::layout::tflash3 $table $slices
} -returnCodes error -result {layout: tflash3 needs the slices of outputs 1 to 7, output 5 is missing}

test layout-tflash3-extra {a slice of an eighth output fails} -body {
    set slices [dict create 1 {} 2 {} 3 {} 4 {} 5 {} 6 {} 7 {} 8 {}]
    thimux::layout::tflash3 $table $slices
} -returnCodes error -result {layout: tflash3 takes the slices of outputs 1 to 7, got 1, 2, 3, 4, 5, 6, 7, 8}

test layout-converter-garbled {a bank whose candidate has no nor fails before anything is drawn} -body {
    thimux::layout::converter $table [helpers::read_dict bank_garbled.dict] 3
} -returnCodes error -result {netlist: a candidate of output 3 has no 'nor'}

proc slot_bank {first second} {
    set outputs {}
    set output 1
    foreach largest [list $first $second] {
        set candidates [lmap {code nand nor} [list 0 0 1 1 1 3 2 1 2 3 1 1 4 2 1 5 3 1 6 1 [expr {$largest - 1}] 7 1 0] {
            dict create code $code nand $nand nor $nor
        }]
        dict set outputs $output [dict create candidates $candidates]
        incr output
    }
    dict create kit sky130 outputs $outputs
}

test layout-converter-slots {every block takes the slots of the largest block of the bank, in either output, and no fewer than 12} -body {
    lmap pair {{14 5} {5 14} {13 5} {12 5} {5 11}} {
        thimux::layout::slots $table [slot_bank {*}$pair]
    }
} -result {14 14 13 12 12}

test layout-converter-shared-slots {a block that the bank shares between outputs is drawn once at the bank's slot count} -body {
    set drawings [dict create]
    set macros [thimux::layout::kit_macros $table]
    set mux [thimux::layout::tmux8 $table $macros]
    set bank [slot_bank 14 5]
    foreach output {1 2} {
        thimux::layout::add_slice $table $macros $bank $output $mux drawings
    }
    list [dict get $drawings tblk_a1b3 slots] [dict get $drawings tblk_a1b13 slots] [dict get $drawings tblk_a1b4 slots]
} -result {14 14 14}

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

# thimux layout against a fake magic first on PATH

proc fake_magic {name body} {
    set dir [helpers::run_dir layout $name]
    file mkdir [file join $dir bin]
    set path [file join $dir bin magic]
    set channel [open $path w]
    puts $channel "#!/bin/sh\n$body"
    close $channel
    file attributes $path -permissions 0755
    return $dir
}

proc run_layout {dir} {
    set saved $::env(PATH)
    set ::env(PATH) [file join $dir bin]:$saved
    set code [catch {exec [info nameofexecutable] [file join $helpers::root thimux thimux] layout \
        [file join $helpers::root specs tflash3_sky130.spec] -bank [file join $helpers::cases cells_bank.dict] \
        -magic [file join $dir magic] -gds [file join $dir gds]} message options]
    set ::env(PATH) $saved
    set status 0
    if {$code} {
        set status -1
        if {[lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS"} {
            set status [lindex [dict get $options -errorcode] 2]
        }
    }
    list $status $message
}

test layout-cli-magic-status {magic exiting non-zero fails the command} -body {
    run_layout [fake_magic status {echo "loading"; exit 3}]
} -match glob -result {1 {thimux: magic failed (*), see */layout/status/magic/magic.out}}

test layout-cli-magic-error {an error line in the magic log fails the command} -body {
    run_layout [fake_magic error {echo "Error: cell tslice4 could not be read"; exit 0}]
} -match glob -result {1 {thimux: magic: Error: cell tslice4 could not be read, see */layout/error/magic/magic.out}}

test layout-cli-magic-no-gds {magic that writes no GDS fails the command} -body {
    run_layout [fake_magic silent {exit 0}]
} -match glob -result {1 {thimux: magic wrote no */layout/silent/gds/*.gds, see *}}

cleanupTests
