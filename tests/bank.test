package require tcltest 2
namespace import tcltest::*
lappend auto_path [file join [file dirname [file normalize [info script]]] .. thimux]
package require thimux
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set spec [thimux::spec::read [file join $helpers::root specs tflash3_sky130.spec]]

# Equal slopes put a block of a and b at vnor + (vnand - vnor) a/(a+b), so
# with vnor 0.6 V and vnand 1.2 V the span is 600 mV and the LSB 75 mV.
set curves [helpers::linear_curves 0.6 1.2 1e-4 1e-4 121 1.8]

proc point {nand nor vsw} {
    dict create nand $nand nor $nor gates [expr {$nand + $nor}] vsw $vsw
}

proc picks {chosen} {
    lmap pick $chosen {list [dict get $pick nand] [dict get $pick nor]}
}

test bank-targets {targets are spaced step_lsb around the ideal point of the output} -body {
    set slice [thimux::bank::targets $spec 0.6 1.2]
    list [dict get $slice output] [dict get $slice span] [dict get $slice lsb] [dict get $slice ideal] \
        {*}[dict get $slice targets]
} -match near -result {4 0.6 0.075 0.9
    0.834375 0.853125 0.871875 0.890625 0.909375 0.928125 0.946875 0.965625}

test bank-targets-low-output {output 1 is one LSB above the pure NOR4 point} -body {
    dict get [thimux::bank::targets [dict replace $spec slice 1 candidates 2 step_lsb 1.0] 0.6 1.2] targets
} -match near -result {0.6375 0.7125}

test bank-targets-span {a span that is not positive fails} -body {
    thimux::bank::targets $spec 0.9 0.8
} -returnCodes error -match glob -result {*not above pure nor4*}

test bank-nearer-lower {the nearer point below the target is chosen} -body {
    picks [thimux::bank::assign {0.9} [list [point 1 1 0.89] [point 2 1 0.92]]]
} -result {{1 1}}

test bank-nearer-upper {the nearer point above the target is chosen} -body {
    picks [thimux::bank::assign {0.9} [list [point 1 1 0.87] [point 2 1 0.91]]]
} -result {{2 1}}

test bank-tie-gates-upper {a tie goes to fewer gates above the target} -body {
    picks [thimux::bank::assign {0.90625} [list [point 2 3 0.875] [point 1 1 0.9375]]]
} -result {{1 1}}

test bank-tie-gates-lower {a tie goes to fewer gates below the target} -body {
    picks [thimux::bank::assign {0.90625} [list [point 1 1 0.875] [point 2 3 0.9375]]]
} -result {{1 1}}

test bank-tie-lower {a tie in distance and gates goes to the lower point} -body {
    picks [thimux::bank::assign {0.90625} [list [point 3 2 0.9375] [point 2 3 0.875]]]
} -result {{2 3}}

test bank-same-point {compositions at one switching point count once} -body {
    picks [thimux::bank::assign {0.85 0.9} [list [point 4 4 0.9] [point 1 1 0.9] [point 3 3 0.9]]]
} -returnCodes error -result {bank: only 1 distinct switching point for 2 candidates}

test bank-same-point-most {of compositions at one point the most gates is chosen} -body {
    picks [thimux::bank::assign {0.9} [list [point 4 4 0.9] [point 1 1 0.9] [point 3 3 0.9]]]
} -result {{4 4}}

test bank-same-point-most-order {the most gates is chosen in either order of the list} -body {
    picks [thimux::bank::assign {0.9} [list [point 1 1 0.9] [point 3 3 0.9] [point 6 6 0.9] [point 2 2 0.9]]]
} -result {{6 6}}

test bank-order-kept {two targets nearest one point take it and its upper neighbour} -body {
    picks [thimux::bank::assign {0.49 0.52} [list [point 1 2 0.45] [point 1 1 0.5] [point 2 1 0.55]]]
} -result {{1 1} {2 1}}

test bank-order-kept-lower {two targets nearest one point take it and its lower neighbour} -body {
    picks [thimux::bank::assign {0.48 0.51} [list [point 1 2 0.45] [point 1 1 0.5] [point 2 1 0.55]]]
} -result {{1 2} {1 1}}

test bank-nearest-distinct {distinct nearest points are the choice} -body {
    set points [list [point 0 1 0.30] [point 1 3 0.41] [point 1 2 0.43] [point 2 3 0.47] \
        [point 1 1 0.50] [point 3 2 0.53] [point 2 1 0.56] [point 3 1 0.60]]
    picks [thimux::bank::assign {0.40 0.44 0.52 0.59} $points]
} -result {{1 3} {1 2} {3 2} {3 1}}

test bank-points-incomplete {a point without vsw fails} -body {
    thimux::bank::assign {0.9} [list {nand 1 nor 1 gates 2}]
} -returnCodes error -match glob -result {*has no 'vsw'}

test bank-compositions {every composition up to gates_max, multiples included} -body {
    set points [thimux::bank::compositions [dict replace $spec gates_max 4] $curves]
    list [llength $points] [lsort [picks $points]] \
        [lsort -real -unique [lmap point $points {format %.4f [dict get $point vsw]}]]
} -result {14 {{0 1} {0 2} {0 3} {0 4} {1 0} {1 1} {1 2} {1 3} {2 0} {2 1} {2 2} {3 0} {3 1} {4 0}} {0.6000 0.7500 0.8000 0.9000 1.0000 1.0500 1.2000}}

test bank-choose {every candidate is distinct, ascending and near its target} -body {
    set slice [thimux::bank::choose $spec $curves]
    set candidates [dict get $slice candidates]
    set vsw [lmap candidate $candidates {dict get $candidate vsw}]
    list [lmap candidate $candidates {dict get $candidate code}] \
        [expr {$vsw eq [lsort -real -unique $vsw]}] \
        [llength [lsort -unique [picks $candidates]]] \
        [lmap candidate $candidates {expr {abs([dict get $candidate error_mv]) < 0.5 * 75.0}}] \
        [lmap candidate $candidates {expr {[dict get $candidate gates] <= 12}}]
} -result {{0 1 2 3 4 5 6 7} 1 8 {1 1 1 1 1 1 1 1} {1 1 1 1 1 1 1 1}}

test bank-choose-values {candidate fields agree with the curves and targets} -body {
    set slice [thimux::bank::choose $spec $curves]
    set wrong {}
    foreach candidate [dict get $slice candidates] target [dict get $slice targets] {
        dict with candidate {}
        if {abs($vsw - [thimux::curves::switch_point $curves $nand $nor]) > 1e-12
                || $gates != $nand + $nor
                || abs($error_mv - 1000.0 * ($vsw - $target)) > 1e-9} {
            lappend wrong $code
        }
    }
    list [format %.6f [dict get $slice vnor]] [format %.6f [dict get $slice vnand]] $wrong
} -result {0.600000 1.200000 {}}

# With at most 4 gates the 5-gate blocks 2/5 (840 mV) and 3/5 (960 mV)
# would be nearest to the two inner targets (862.5 and 937.5 mV).
test bank-gates-max {a block of gates_max+1 gates is never chosen} -body {
    set narrow [dict replace $spec gates_max 4 candidates 4 step_lsb 1.0]
    set wide [dict replace $narrow gates_max 5]
    list [lmap candidate [dict get [thimux::bank::choose $narrow $curves] candidates] {dict get $candidate gates}] \
        [picks [dict get [thimux::bank::choose $wide $curves] candidates]]
} -result {{4 3 4 3} {{1 2} {2 3} {3 2} {2 1}}}

test bank-too-few {fewer distinct points than candidates fails} -body {
    thimux::bank::choose [dict replace $spec gates_max 2] $curves
} -returnCodes error -result {bank: only 3 distinct switching points for 8 candidates}

test bank-missing-curve {a missing curve fails} -body {
    thimux::bank::choose $spec [dict remove $curves nor]
} -returnCodes error -result {curves: no 'nor' curve}

test bank-table {the table has a header with span and LSB and one row a candidate} -body {
    set lines [split [thimux::bank::format_table [thimux::bank::choose $spec $curves]] \n]
    list [llength $lines] [lindex $lines 0] [regexp -all -inline {\S+} [lindex $lines 1]] \
        [llength [regexp -all -inline {\S+} [lindex $lines 2]]]
} -result {11 {output 4: span 600.00 mV, LSB 75.00 mV, ideal point 900.00 mV} {code NAND4 NOR4 gates switching mV target mV error mV step mV} 7}

test bank-step {the largest step is found wherever it lies, in both orders} -body {
    set low [dict create lsb 0.075 candidates [list [point 1 1 0.80] [point 2 1 0.83] [point 3 1 0.84]]]
    set high [dict create lsb 0.075 candidates [list [point 1 1 0.80] [point 2 1 0.81] [point 3 1 0.84]]]
    list [format %.4f [thimux::bank::largest_step $low]] [format %.4f [thimux::bank::largest_step $high]]
} -result {0.0300 0.0300}

test bank-step-one {a step of a single candidate fails} -body {
    thimux::bank::largest_step [dict create candidates [list [point 1 1 0.8]]]
} -returnCodes error -result {bank: a step needs two candidates}

test bank-table-step {the closing line gives the largest step in mV and LSB} -body {
    lindex [split [thimux::bank::format_table [thimux::bank::choose $spec $curves]] \n] end
} -match glob -result {largest step * mV (* LSB)}

test bank-cli-slice {thimux slice writes bank.dict with the slice's output and prints the table} -body {
    set dir [helpers::run_dir bank cli]
    file mkdir $dir
    set channel [open [file join $dir curves.dict] w]
    puts $channel $curves
    close $channel
    set output [exec [info nameofexecutable] [file join $helpers::root thimux thimux] slice \
        [file join $helpers::root specs tflash3_sky130.spec] -curves [file join $dir curves.dict] -out $dir]
    set channel [open [file join $dir bank.dict] r]
    set slice [dict get [string trim [read $channel]] outputs 4]
    close $channel
    dict unset slice gates_max
    list [lindex [split $output \n] 0] [llength [dict get $slice candidates]] \
        [expr {$slice eq [thimux::bank::choose $spec $curves]}]
} -result {{output 4: span 600.00 mV, LSB 75.00 mV, ideal point 900.00 mV} 8 1}

test bank-cli-corner {thimux slice refuses curves of another corner} -body {
    set dir [helpers::run_dir bank corner]
    file mkdir $dir
    set channel [open [file join $dir curves.dict] w]
    puts $channel [dict replace $curves corner ss]
    close $channel
    exec [info nameofexecutable] [file join $helpers::root thimux thimux] slice \
        [file join $helpers::root specs tflash3_sky130.spec] -curves [file join $dir curves.dict] -out $dir
} -returnCodes error -match glob -result {*curves of sky130 at ss 27 C, the slice needs sky130 at tt 27 C*}

cleanupTests
