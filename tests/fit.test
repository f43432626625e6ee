package require tcltest 2
namespace import tcltest::*
lappend auto_path [file join [file dirname [file normalize [info script]]] .. thimux]
package require thimux
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

proc square_law {k vt xs} {
    return [lmap x $xs {expr {$k * ($x - $vt) ** 2}}]
}

set xs {0.50 0.55 0.60 0.65 0.70 0.75 0.80}

test fit-line-exact {a square law is fitted exactly} -body {
    set fit [thimux::fit::fit_line $xs [square_law 2e-4 0.4 $xs] test]
    list [format %.6g [dict get $fit k]] [format %.6f [dict get $fit vt]] \
        [expr {[dict get $fit residual_pct] < 1e-6}] [dict get $fit points]
} -result {0.0002 0.400000 1 7}

test fit-line-residual {the residual is the rms error of sqrt(I) over its mean} -body {
    # sqrt(I) of 0.09 and 0.11 in turn, a line of slope 0.03/17.5 through the
    # mean, residuals of 5.71, 12.57 and 9.14 mV^0.5 each twice: 9.56%
    set currents [lmap root {0.09 0.11 0.09 0.11 0.09 0.11} {expr {$root ** 2}}]
    format %.2f [dict get [thimux::fit::fit_line {1 2 3 4 5 6} $currents test] residual_pct]
} -result 9.56

test fit-line-two {two points are too few} -body {
    thimux::fit::fit_line {0.5 0.6} {1e-5 2e-5} n
} -returnCodes error -result {fit: n: 2 points in the window, a fit needs 3}

test fit-line-zero {a zero current fails at its voltage} -body {
    thimux::fit::fit_line {0.5 0.6 0.7} {1e-5 0 2e-5} n
} -returnCodes error -result {fit: n: current '0' at 0.6000 V is not positive}

test fit-line-negative {a negative current fails} -body {
    thimux::fit::fit_line {0.5 0.6 0.7} {1e-5 2e-5 -3e-5} p4
} -returnCodes error -result {fit: p4: current '-3e-5' at 0.7000 V is not positive}

test fit-line-garbled {a current that is not a number fails} -body {
    thimux::fit::fit_line {0.5 0.6 0.7} {1e-5 2e-5x 3e-5} n4
} -returnCodes error -result {fit: n4: current '2e-5x' at 0.6000 V is not positive}

test fit-line-unequal {unequal lists fail} -body {
    thimux::fit::fit_line {0.5 0.6 0.7} {1e-5 2e-5} n
} -returnCodes error -result {fit: n: 3 voltages and 2 currents}

test fit-line-falling {a current that falls with overdrive fails} -body {
    thimux::fit::fit_line $xs [lreverse [square_law 2e-4 0.4 $xs]] n
} -returnCodes error -result {fit: n: sqrt(I) does not rise with the overdrive}

# networks taken from the kits' cells
proc network_summary {lines} {
    set summary {}
    foreach line [split $lines \n] {
        lassign $line name drain gate source bulk model
        lappend summary [list $drain $gate $source $bulk [regexp {nfet|nmos} $model]]
    }
    return $summary
}

proc chain {summary from to} {
    set node $from
    set left $summary
    while {$node ne $to} {
        set index [lsearch -index 0 $left $node]
        set other 2
        if {$index < 0} {
            set index [lsearch -index 2 $left $node]
            set other 0
        }
        if {$index < 0} {
            return 0
        }
        set node [lindex $left $index $other]
        set left [lreplace $left $index $index]
    }
    return [expr {[llength $left] == 0}]
}

foreach kit {sky130 sg13g2} {
    set table [thimux::kit::table $kit]

    test fit-network-n4-$kit "the NAND4 n-stack of $kit is four nfets in a chain from y to vss" -body {
        set summary [network_summary [thimux::fit::network $table nand4 n stack y n4]]
        list [llength $summary] [lsort -unique [lmap device $summary {lindex $device 1}]] \
            [lsort -unique [lmap device $summary {lindex $device 3}]] \
            [lsort -unique [lmap device $summary {lindex $device 4}]] [chain $summary y vss]
    } -result {4 vin vss 1 1}

    test fit-network-p4-$kit "the NOR4 p-stack of $kit is four pfets in a chain from vdd to y" -body {
        set summary [network_summary [thimux::fit::network $table nor4 p stack y p4]]
        list [llength $summary] [lsort -unique [lmap device $summary {lindex $device 1}]] \
            [lsort -unique [lmap device $summary {lindex $device 3}]] \
            [lsort -unique [lmap device $summary {lindex $device 4}]] [chain $summary vdd y]
    } -result {4 vin vdd 0 1}

    test fit-network-p-$kit "the single p device of the $kit NAND4 joins vdd and y" -body {
        set summary [network_summary [thimux::fit::network $table nand4 p single y p]]
        list [llength $summary] [lsort [list [lindex $summary 0 0] [lindex $summary 0 2]]] \
            [lindex $summary 0 1] [lindex $summary 0 4]
    } -result {1 {vdd y} vin 0}

    test fit-network-n-$kit "the single n device of the $kit NOR4 joins y and vss" -body {
        set summary [network_summary [thimux::fit::network $table nor4 n single y n]]
        list [llength $summary] [lsort [list [lindex $summary 0 0] [lindex $summary 0 2]]] \
            [lindex $summary 0 1] [lindex $summary 0 4]
    } -result {1 {vss y} vin 1}

    test fit-network-parallel-$kit "the parallel p devices of the $kit NAND4 are not a stack" -body {
        thimux::fit::network $table nand4 p stack y p4
    } -returnCodes error -match glob -result {fit: *nand4_1 p-channel * joins Y to a supply, not a stack}
}

test fit-network-sizes {the fitted devices keep the cell's sizes} -body {
    set line [thimux::fit::network [thimux::kit::table sky130] nand4 p single y p]
    list [regexp {\mw=1\M} $line] [regexp {\ml=0\.15\M} $line] [regexp {pfet_01v8_hvt} $line]
} -result {1 1 1}

# conditions
set spec [thimux::spec::read [file join $helpers::root specs tflash3_sky130.spec]]
set table [thimux::kit::table sky130]

test fit-conditions-all {fifteen conditions at nominal supply and two at low supply} -body {
    set names [lmap condition [thimux::fit::conditions $spec $table all] {thimux::fit::condition_name $condition}]
    list [llength $names] [lrange $names 0 2] [lrange $names end-1 end]
} -result {17 {tt_-40 tt_27 tt_125} {ss_-40_1.62V ff_125_1.62V}}

test fit-conditions-short {the short set is typical and the two ends of the span} -body {
    lmap condition [thimux::fit::conditions $spec $table short] {thimux::fit::condition_name $condition}
} -result {tt_27 ss_-40 ff_125}

test fit-conditions-sg13g2 {sg13g2 low supply is 1.08 V} -body {
    set sg13g2 [thimux::spec::read [file join $helpers::root specs tflash3_sg13g2.spec]]
    dict get [lindex [thimux::fit::conditions $sg13g2 [thimux::kit::table sg13g2] all] end] vdd
} -result 1.08

test fit-conditions-unknown {an unknown set fails} -body {
    thimux::fit::conditions $spec $table corners
} -returnCodes error -result {fit: unknown condition set 'corners' (known: all, short, typical)}

test fit-deck {the deck holds every output at vdd/2 and one thread} -body {
    set deck [thimux::fit::deck $spec $table [dict create corner ss temp -40 vdd 1.62 low 1]]
    list [regexp -all -line {^v(y_\w+|nand|nor) \S+ 0 0\.81$} $deck] [regexp {set num_threads=1} $deck] \
        [regexp -line {^\.temp -40$} $deck] [regexp {dc vin 0 1.62 0.0005} $deck]
} -result {6 1 1 1}

# runs read back
proc write_fit_data {dir names rows} {
    file mkdir $dir
    set channel [open [file join $dir fit.data] w]
    puts $channel " [join $names]"
    foreach row $rows {
        puts $channel " [join $row]"
    }
    close $channel
}

test fit-read-missing-column {a run without a term's column fails} -body {
    set dir [helpers::run_dir fit missing]
    write_fit_data $dir {v-sweep n p n4 nand nor} {{0 1e-6 1e-6 1e-6 1e-6 -1e-6}}
    thimux::fit::read_run $spec $table [dict create corner tt temp 27 vdd 1.8 low 0] $dir
} -returnCodes error -match glob -result {fit: run */fit/missing: no column 'p4' in fit.data}

test fit-read-short {a sweep that stops short of vdd fails} -body {
    set dir [helpers::run_dir fit short]
    write_fit_data $dir {v-sweep n p n4 p4 nand nor} {{0 1 1 1 1 1 -1} {0.9 1 1 1 1 -1 1}}
    thimux::fit::read_run $spec $table [dict create corner tt temp 27 vdd 1.8 low 0] $dir
} -returnCodes error -match glob -result {*sweep covers 0 to 0.9 V, not 0 to 1.8 V}

test fit-read-no-file {a run that wrote no data fails} -body {
    thimux::fit::read_run $spec $table [dict create corner tt temp 27 vdd 1.8 low 0] [helpers::run_dir fit none]
} -returnCodes error -match glob -result {spice: no data file *fit.data}

test fit-cli-conditions {an unknown condition set fails at the command} -body {
    list [catch {exec [info nameofexecutable] [file join $helpers::root thimux thimux] fit \
        [file join $helpers::root specs tflash3_sky130.spec] -out [helpers::run_dir fit cli] \
        -conditions every} message] $message
} -result {1 {thimux: fit: unknown condition set 'every' (known: all, short, typical)}}

test fit-cli-jobs {a job count of zero fails} -body {
    list [catch {exec [info nameofexecutable] [file join $helpers::root thimux thimux] fit \
        [file join $helpers::root specs tflash3_sky130.spec] -out [helpers::run_dir fit jobs] \
        -conditions typical -jobs 0} message] $message
} -result {1 {thimux: spice: jobs '0' is not a positive count}}

# The fitted single nfet against two operating points of a hand-written
# device at tt 27 C: k and VT from the two currents, and the fitted current
# at the lower point against the simulated one.
test fit-hand-sky130 {the nfet fit agrees with a two-point hand calculation from op currents} -body {
    set fits [thimux::fit::measure $spec $table [thimux::fit::conditions $spec $table typical] \
        [helpers::run_dir fit hand] 1]
    set condition [dict get $fits conditions tt_27]
    lassign [dict get $condition window] low high
    set v1 [expr {$low + 0.25 * ($high - $low)}]
    set v2 [expr {$low + 0.75 * ($high - $low)}]
    set body [join [list \
        "vd1 d1 0 0.9" \
        "vd2 d2 0 0.9" \
        "vg1 g1 0 $v1" \
        "vg2 g2 0 $v2" \
        "x1 d1 g1 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15" \
        "x2 d2 g2 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15"] \n]
    set dir [helpers::run_dir fit hand_op]
    thimux::spice::run $table $dir [thimux::spice::deck "two operating points" $table tt 27 $body \
        [list op "let i1 = -i(vd1)" "let i2 = -i(vd2)" "wrdata op.data i1 i2"]]
    set data [thimux::spice::read_data [file join $dir op.data]]
    set i1 [lindex [dict get $data i1] 0]
    set i2 [lindex [dict get $data i2] 0]

    set slope [expr {(sqrt($i2) - sqrt($i1)) / ($v2 - $v1)}]
    set k [expr {$slope ** 2}]
    set vt [expr {$v1 - sqrt($i1) / $slope}]
    set fit [dict get $condition devices n]
    set fitted [expr {[dict get $fit k] * ($v1 - [dict get $fit vt]) ** 2}]
    list [expr {abs([dict get $fit k] / $k - 1) < 0.15}] [expr {abs([dict get $fit vt] - $vt) < 0.015}] \
        [expr {abs($fitted / $i1 - 1) < 0.10}]
} -result {1 1 1}

cleanupTests
