package require tcltest 2
namespace import tcltest::*
lappend auto_path [file join [file dirname [file normalize [info script]]] .. thimux]
package require thimux
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# fits with stack thresholds apart from the single devices', in A/V^2 and V
proc fits {{kn 300e-6} {kp 100e-6}} {
    return [dict create devices [dict create \
        n  [dict create k $kn vt 0.40] \
        p  [dict create k $kp vt 0.45] \
        n4 [dict create k 60e-6 vt 0.46] \
        p4 [dict create k 20e-6 vt 0.52]]]
}

proc near_mv {expected actual} {
    return [expr {abs($expected - $actual) < 1e-9}]
}
customMatch near_mv near_mv

# equation (4) typed out: Vsw = (vdd - |VTP| + r VTN) / (1 + r)
test model-pure-nand-value {pure NAND4 at 1.8 V, by hand} -body {
    thimux::model::switch_point [thimux::model::parameters [fits] stack] 1.8 3 0
} -match near_mv -result [expr {(1.8 - 0.45 + sqrt(0.15) * 0.46) / (1 + sqrt(0.15))}]

test model-pure-nor-value {pure NOR4 at 1.8 V, by hand: r = sqrt(4 kN / kP4)} -body {
    thimux::model::switch_point [thimux::model::parameters [fits] stack] 1.8 0 5
} -match near_mv -result [expr {(1.8 - 0.52 + sqrt(60.0) * 0.40) / (1 + sqrt(60.0))}]

test model-paper-mixed {the paper's form of a mixed block is equation (4) with summed betas} -body {
    set parameters [thimux::model::parameters [fits] paper]
    set r [expr {sqrt((2 * 300e-6 / 4 + 4 * 3 * 300e-6) / (2 * 4 * 100e-6 + 3 * 100e-6 / 4))}]
    expr {abs([thimux::model::switch_point $parameters 1.8 2 3] - (1.8 - 0.45 + $r * 0.40) / (1 + $r))}
} -match near_mv -result 0

test model-paper-stack {the paper's form takes k/4 and the single threshold for a stack} -body {
    set parameters [thimux::model::parameters [fits] paper]
    dict with parameters {}
    list [expr {$kn4 / $kn}] [expr {$kp4 / $kp}] [expr {$vtn4 == $vtn}] [expr {$vtp4 == $vtp}]
} -result {0.25 0.25 1 1}

test model-mixed-balance {a mixed block in the stack form sits where the currents balance} -body {
    set parameters [thimux::model::parameters [fits] stack]
    set v [thimux::model::switch_point $parameters 1.8 4 7]
    dict with parameters {}
    set down [expr {4 * $kn4 * ($v - $vtn4) ** 2 + 4 * 7 * $kn * ($v - $vtn) ** 2}]
    set up [expr {4 * 4 * $kp * (1.8 - $v - $vtp) ** 2 + 7 * $kp4 * (1.8 - $v - $vtp4) ** 2}]
    expr {abs($down - $up) / $down < 1e-9}
} -result 1

test model-kn-larger {a stronger n device pulls the point down} -body {
    set strong [thimux::model::switch_point [thimux::model::parameters [fits 400e-6 100e-6] stack] 1.8 0 1]
    set weak [thimux::model::switch_point [thimux::model::parameters [fits 100e-6 400e-6] stack] 1.8 0 1]
    list [expr {$strong < $weak}] \
        [near_mv $strong [expr {(1.8 - 0.52 + sqrt(4 * 400e-6 / 20e-6) * 0.40) / (1 + sqrt(4 * 400e-6 / 20e-6))}]] \
        [near_mv $weak [expr {(1.8 - 0.52 + sqrt(4 * 100e-6 / 20e-6) * 0.40) / (1 + sqrt(4 * 100e-6 / 20e-6))}]]
} -result {1 1 1}

test model-kp-larger {a stronger p device pulls the point up} -body {
    set weak [thimux::model::switch_point [thimux::model::parameters [fits 300e-6 50e-6] stack] 1.8 1 0]
    set strong [thimux::model::switch_point [thimux::model::parameters [fits 300e-6 200e-6] stack] 1.8 1 0]
    list [expr {$strong > $weak}] \
        [near_mv $strong [expr {(1.8 - 0.45 + sqrt(60e-6 / 800e-6) * 0.46) / (1 + sqrt(60e-6 / 800e-6))}]] \
        [near_mv $weak [expr {(1.8 - 0.45 + sqrt(60e-6 / 200e-6) * 0.46) / (1 + sqrt(60e-6 / 200e-6))}]]
} -result {1 1 1}

test model-vtp-sense {a larger |VTP| lowers the point} -body {
    set fits [fits]
    set low [thimux::model::switch_point [thimux::model::parameters $fits stack] 1.8 1 1]
    dict set fits devices p vt 0.55
    dict set fits devices p4 vt 0.62
    set lower [thimux::model::switch_point [thimux::model::parameters $fits stack] 1.8 1 1]
    expr {$lower < $low - 0.03}
} -result 1

test model-no-balance {a block that never balances between the rails fails} -body {
    set fits [fits]
    dict set fits devices n vt 2.0
    dict set fits devices n4 vt 2.0
    thimux::model::switch_point [thimux::model::parameters $fits stack] 1.8 1 1
} -returnCodes error -result {model: a1b1 has no balance between 0 and 1.8 V}

test model-missing-term {a fit without a stack term fails} -body {
    thimux::model::parameters [dict create devices [dict remove [dict get [fits] devices] p4]] stack
} -returnCodes error -result {model: no k of term p4}

test model-garbled-k {a k that is not a number fails} -body {
    set fits [fits]
    dict set fits devices n k 3e-4x
    thimux::model::parameters $fits stack
} -returnCodes error -result {model: k of term n is '3e-4x', not a number}

test model-negative-k {a negative k fails} -body {
    set fits [fits]
    dict set fits devices n4 k -6e-5
    thimux::model::parameters $fits paper
} -returnCodes error -result {model: k of term n4 is -6e-5, not positive}

test model-no-devices {a condition without fits fails} -body {
    thimux::model::parameters {corner tt} stack
} -returnCodes error -result {model: the condition has no device fits}

test model-form {an unknown form fails} -body {
    thimux::model::parameters [fits] series
} -returnCodes error -result {model: unknown form 'series' (known: stack, paper)}

# heuristic
test heuristic-nearer-first {the nearer threshold at the lower count is picked} -body {
    thimux::model::heuristic {0.21} {0.20 0.25 0.30}
} -result 0

test heuristic-nearer-second {the nearer threshold at the higher count is picked} -body {
    thimux::model::heuristic {0.24} {0.20 0.25 0.30}
} -result 1

test heuristic-tie {equal errors go to the lower count} -body {
    thimux::model::heuristic {0.375 0.625} {0.25 0.5 0.75}
} -result {0 1}

test heuristic-outputs {each output picks on its own} -body {
    thimux::model::heuristic {0.1 0.29 0.31 0.9} {0.0 0.2 0.3 0.4 1.0}
} -result {0 2 2 4}

test heuristic-garbled {a threshold that is not a number fails} -body {
    thimux::model::heuristic {0.3} {0.2 abc}
} -returnCodes error -result {heuristic: 'abc' is not a voltage}

test heuristic-one {a single threshold fails} -body {
    thimux::model::heuristic {0.3} {0.2}
} -returnCodes error -result {heuristic: 1 thresholds, at least 2 are needed}

test heuristic-table {squared errors before and after on a bent line, by hand} -body {
    # 5 outputs over q = 4: ideal 0, 0.25, 0.5, 0.75, 1; the even counts are
    # 0 to 4 and the heuristic moves output 2 to count 2
    set table [thimux::model::heuristic_table {0.0 0.15 0.30 0.80 1.0} 5]
    list [dict get $table even] [dict get $table picks] \
        [format %.6f [dict get $table before]] [format %.6f [dict get $table after]]
} -result {{0 1 2 3 4} {0 2 2 3 4} 0.052500 0.045000}

test heuristic-table-even {12 gates over 7 outputs step 2 NAND4 a block} -body {
    dict get [thimux::model::heuristic_table [lrepeat 13 0.5] 7] even
} -result {0 2 4 6 8 10 12}

test heuristic-table-uneven {10 gates cannot be spaced evenly over 7 outputs} -body {
    thimux::model::heuristic_table [lrepeat 11 0.5] 7
} -returnCodes error -result {heuristic: 10 gates cannot be spaced evenly over 7 outputs}

test heuristic-ratio-zero {a zero error before cannot give a ratio} -body {
    thimux::model::percent 0.0 0.0
} -returnCodes error -match glob -result {*zero, so no ratio*}

# heuristic table as printed

# the bent line of heuristic-table in both forms, simulated on the model
proc heuristic_result {} {
    set thresholds {0.0 0.15 0.30 0.80 1.0}
    set table [thimux::model::heuristic_table $thresholds 5]
    dict set table predicted $thresholds
    dict set table simulated_before [dict get $table before]
    dict set table simulated_after [dict get $table after]
    dict create q 4 outputs 5 simulated $thresholds stack $table paper $table
}

proc heuristic_rows {text} {
    set rows {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 7 && [string is entier -strict [lindex $words 0]]} {
            lappend rows $words
        }
    }
    return $rows
}

test heuristic-format-outputs {the output column counts from 1 in both forms, each row beside its own ideal point} -body {
    set rows [heuristic_rows [thimux::model::format_heuristic [heuristic_result]]]
    list [lmap row $rows {lindex $row 0}] [lindex $rows 1] [lindex $rows end]
} -result {{1 2 3 4 5 1 2 3 4 5} {2 250.00 1 150.00 2 300.00 300.00} {5 1000.00 4 1000.00 4 1000.00 1000.00}}

test heuristic-format-no-form {a result without the paper form fails} -body {
    thimux::model::format_heuristic [dict remove [heuristic_result] paper]
} -returnCodes error -result {key "paper" not known in dictionary}

# command line
set specfile [file join $helpers::root specs tflash3_sky130.spec]

test heuristic-cli-missing {a missing fit file fails} -body {
    list [catch {exec [info nameofexecutable] [file join $helpers::root thimux thimux] heuristic $specfile \
        -fits [file join $helpers::cases no_fits.dict]} message] $message
} -result [list 1 "thimux: cannot read '[file join $helpers::cases no_fits.dict]'"]

test heuristic-cli-garbled {a fit file that is not a dict fails} -body {
    list [catch {exec [info nameofexecutable] [file join $helpers::root thimux thimux] heuristic $specfile \
        -fits [file join $helpers::cases fits_garbled.dict]} message] $message
} -result [list 1 "thimux: '[file join $helpers::cases fits_garbled.dict]' is not a dict"]

test heuristic-cli-kit {fits of another kit fail} -body {
    list [catch {exec [info nameofexecutable] [file join $helpers::root thimux thimux] heuristic $specfile \
        -fits [file join $helpers::cases fits_nokit.dict]} message] $message
} -result [list 1 "thimux: [file join $helpers::cases fits_nokit.dict] holds device fits of nokit, the spec is for sky130"]

test heuristic-cli-term {fits with a term missing fail} -body {
    list [catch {exec [info nameofexecutable] [file join $helpers::root thimux thimux] heuristic $specfile \
        -fits [file join $helpers::cases fits_no_stack.dict]} message] $message
} -result {1 {thimux: model: no k of term n4}}

cleanupTests
