package require tcltest 2
namespace import tcltest::*
lappend auto_path [file join [file dirname [file normalize [info script]]] .. thimux]
package require thimux
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set spec [thimux::spec::read [file join $helpers::root specs tflash3_sky130.spec]]
set table [thimux::kit::table sky130]

# Equal slopes put a block of a and b at vnor + (vnand - vnor) a/(a+b).
proc condition {corner temp low vnor vnand {slope 1e-4} {vdd 1.8}} {
    dict merge [helpers::linear_curves $vnor $vnand $slope $slope 361 $vdd] \
        [dict create corner $corner temp $temp low $low]
}

set curves [dict create kit sky130 vdd 1.8 conditions [dict create \
    tt_27 [condition tt 27 0 0.6 1.2] \
    ss_-40 [condition ss -40 0 0.62 1.0 0.8e-4] \
    ss_-40_1.62V [condition ss -40 1 0.62 0.78 0.8e-4 1.62]]]

# a spread of sigma amperes on every gate at every input
proc mismatch {sigma} {
    set base [condition tt 27 0 0.6 1.2]
    set flat [lrepeat [llength [dict get $base vin]] $sigma]
    dict merge $base [dict create nand_sigma $flat nor_sigma $flat draws 240 seeds {1 2} checks {}]
}

proc compositions {bank output} {
    lmap candidate [dict get $bank outputs $output candidates] {
        list [dict get $candidate nand] [dict get $candidate nor]
    }
}

# pool

test bank-pool-three {compositions of up to three gates in lowest terms, by NAND4 share} -body {
    thimux::bank::pool 3
} -result {{0 1} {1 2} {1 1} {2 1} {1 0}}

test bank-pool-no-multiples {no multiple of a ratio is in the pool} -body {
    set pool [thimux::bank::pool 12]
    list [expr {{2 2} in $pool}] [expr {{6 4} in $pool}] [expr {{5 7} in $pool}] [llength $pool]
} -result {0 0 1 47}

test bank-pool-bad {a gate limit that is not a count fails} -body {
    thimux::bank::pool 0
} -returnCodes error -result {bank: gate limit '0' is not a count}

# ideal ratios

test bank-ideal-ratios {with equal slopes output i sits at a share of (i-1)/6} -body {
    thimux::bank::ideal_ratios $spec [dict get $curves conditions tt_27]
} -match near -result {0.2 0.5 1.0 2.0 5.0}

test bank-ideal-ratios-slopes {a steeper NAND4 current moves every ideal ratio down by the slope ratio} -body {
    set steep [dict merge [helpers::linear_curves 0.6 1.2 1e-4 2e-4 361 1.8] {corner tt temp 27 low 0}]
    thimux::bank::ideal_ratios $spec $steep
} -match near -result {0.1 0.25 0.5 1.0 2.5}

# pair figures

test bank-pair-floor {a pair under the LSB floor gives no choice, one over it a DNL of -2.5} -body {
    # LSB 20 mV and a last step of -30 mV: -30 / 20 - 1
    set table {{0.600} {0.630} {0.660} {0.690} {0.720} {0.750} {0.720}}
    list [thimux::codes::choose $table 0 0 0.021] \
        [format %.3f [dict get [thimux::codes::linearity [lindex [thimux::codes::choose $table 0 0 0.019] 1]] dnl_max]]
} -result {{} 2.500}

test bank-holds-bound {a design holds a DNL bound just above its DNL and misses one just below} -body {
    # steps of 30, 36, 24, 30, 30 and 30 mV: largest |DNL| 0.2 LSB
    set table {{0.600} {0.630} {0.666} {0.690} {0.720} {0.750} {0.780}}
    list [thimux::bank::holds [list $table] 0.021 {0.5 0.5} {0.201 0.5}] \
        [thimux::bank::holds [list $table] 0.021 {0.5 0.5} {0.199 0.5}]
} -result {1 0}

test bank-holds-inl {a design within the DNL bound but over the INL bound does not hold} -body {
    # DNL 0.3, 0.3, -0.3, -0.3 piles the INL up to 0.6
    set table {{0} {.030} {.069} {.108} {.129} {.150} {.180}}
    list [thimux::bank::holds [list $table] 0.021 {0.5 0.5} {0.35 0.65}] \
        [thimux::bank::holds [list $table] 0.021 {0.5 0.5} {0.35 0.55}]
} -result {1 0}

# Steps of +0.3, +0.3, -0.3 and -0.3 LSB off the ideal between outputs 2
# and 6, every output of eight equal candidates: DNL 0.3 and INL 0.6 LSB.
proc bent_design {offset} {
    set outer [list [lrepeat 8 {0 4}]]
    set inner [lmap composition {{1 4} {1 2} {1 1} {2 1} {4 1}} {lrepeat 8 $composition}]
    set design [concat $outer $inner [list [lrepeat 8 {4 0}]]]
    set points {}
    foreach composition {{0 1} {1 4} {1 2} {1 1} {2 1} {4 1} {1 0}} k {0 1 2 3 4 5 6} step {0 0 1 2 1 0 0} {
        dict set points $composition [list [expr {0.600 + 0.030 * ($k + $offset * $step)}]]
    }
    list $design $points
}

set bent_spec [dict replace $spec bank_dnl_lsb 0.35 bank_inl_lsb 0.5 dnl_limit_lsb 0.5 inl_limit_lsb 0.5]

test bank-inl-refused {a bank within the DNL bound whose INL reaches 0.6 LSB is refused on the spec's own limits} -body {
    lassign [bent_design 0.3] design points
    set tables [thimux::bank::tables $design $points 1]
    set limits [thimux::bank::search_limits $bent_spec]
    set bounds [thimux::bank::bounds $bent_spec]
    set search [thimux::codes::search [lindex $tables 0] 0.021 $limits]
    set pools [lmap candidates $design {lsort -unique $candidates}]
    set nominal [thimux::bank::optimise $bent_spec $pools $points 1 $design]
    list [format %.3f [dict get $search dnl_max]] [format %.3f [dict get $search inl_max]] [dict get $search within] \
        [thimux::bank::holds $tables 0.021 $limits $bounds] \
        [format %.3f [thimux::bank::shortfall $tables 0.021 $limits $bounds]] \
        [format %.3f [dict get $nominal shortfall]] [dict get $nominal moves]
} -result {0.300 0.600 0 0 0.100 0.100 0}

test bank-inl-kept {the same bank bent by 0.2 LSB, INL 0.4 LSB, holds on the same limits} -body {
    lassign [bent_design 0.2] design points
    set tables [thimux::bank::tables $design $points 1]
    set limits [thimux::bank::search_limits $bent_spec]
    set bounds [thimux::bank::bounds $bent_spec]
    list [thimux::bank::holds $tables 0.021 $limits $bounds] \
        [format %.3f [thimux::bank::shortfall $tables 0.021 $limits $bounds]]
} -result {1 0.000}

test bank-inl-rows {the code search's row of the bent bank is marked over the INL bound} -body {
    lassign [bent_design 0.3] design points
    set result [thimux::codes::search [lindex [thimux::bank::tables $design $points 1] 0] 0.021 \
        [thimux::bank::search_limits $bent_spec]]
    dict set result low 0
    lindex [thimux::bank::condition_rows $bent_spec [dict create conditions [dict create tt_27 $result]] 0] 1
} -result tt_27

test bank-holds-every {a design holds only where every condition meets the bounds, in both orders} -body {
    set straight {{0.600} {0.630} {0.660} {0.690} {0.720} {0.750} {0.780}}
    set bent {{0.600} {0.630} {0.666} {0.690} {0.720} {0.750} {0.780}}
    list [thimux::bank::holds [list $straight $bent] 0.021 {0.5 0.5} {0.15 0.15}] \
        [thimux::bank::holds [list $bent $straight] 0.021 {0.5 0.5} {0.15 0.15}] \
        [thimux::bank::holds [list $straight $straight] 0.021 {0.5 0.5} {0.15 0.15}]
} -result {0 0 1}

# yield

test bank-yield-none {no spread keeps a straight table at a yield of 1} -body {
    set table {{0.600} {0.630} {0.660} {0.690} {0.720} {0.750} {0.780}}
    thimux::bank::yield $table [lrepeat 7 {0.0}] [thimux::bank::normals 1 50 7] 0.021 0.35
} -result 1.0

test bank-yield-order {a wider spread never yields more, in either order of the outputs} -body {
    set table {{0.600} {0.630} {0.660} {0.690} {0.720} {0.750} {0.780}}
    set normals [thimux::bank::normals 1 200 7]
    set small [lrepeat 7 {0.004}]
    set large [lrepeat 7 {0.012}]
    set yields [list [thimux::bank::yield $table $small $normals 0.021 0.5] \
        [thimux::bank::yield $table $large $normals 0.021 0.5]]
    list [expr {[lindex $yields 0] > [lindex $yields 1]}] [expr {[lindex $yields 1] < 0.9}]
} -result {1 1}

test bank-yield-hand {one output moved half an LSB by a fixed draw fails, a smaller move passes} -body {
    set table {{0.600} {0.630} {0.660} {0.690} {0.720} {0.750} {0.780}}
    set sigmas {{0} {0} {0} {0.001} {0} {0} {0}}
    list [thimux::bank::yield $table $sigmas {{0 0 0 15.1 0 0 0}} 0.021 0.5] \
        [thimux::bank::yield $table $sigmas {{0 0 0 14.9 0 0 0}} 0.021 0.5]
} -result {0.0 1.0}

test bank-yield-target {the target, not the specification's limit, decides a draw, in both orders of the draws} -body {
    # 10.6 mV on a 30 mV LSB is a DNL of 0.353, 10.4 mV one of 0.347
    set table {{0.600} {0.630} {0.660} {0.690} {0.720} {0.750} {0.780}}
    set sigmas {{0} {0} {0} {0.001} {0} {0} {0}}
    list [thimux::bank::yield $table $sigmas {{0 0 0 10.6 0 0 0} {0 0 0 10.4 0 0 0}} 0.021 0.35] \
        [thimux::bank::yield $table $sigmas {{0 0 0 10.4 0 0 0} {0 0 0 10.6 0 0 0}} 0.021 0.35] \
        [thimux::bank::yield $table $sigmas {{0 0 0 10.6 0 0 0}} 0.021 0.5]
} -result {0.5 0.5 1.0}

test bank-yield-any-pair {a draw passes where any pair meets the target, not only the pair that the search takes} -body {
    # Output 7 at 780 mV keeps every step at 30 mV. At 798 mV, the pair that
    # the search takes, output 4 sits 6.6 mV off its ideal point of 699 mV
    # on the 33 mV LSB, DNL 0.2.
    set table {{0.600} {0.630 0.633} {0.660 0.666} {0.690 0.7056} {0.720 0.732} {0.750 0.765} {0.780 0.798}}
    set sigmas [lmap row $table {lrepeat [llength $row] 0.0}]
    set normals [list [lrepeat 13 0.0]]
    list [format %.3f [dict get [thimux::codes::search $table 0.021 {0.5 0.5}] dnl_max]] \
        [thimux::bank::yield $table $sigmas $normals 0.021 0.15]
} -result {0.200 1.0}

test bank-meets-limit {a table meets a limit just above its DNL and misses one just below} -body {
    # steps of 30, 36, 24, 30, 30 and 30 mV: largest |DNL| 0.2 LSB
    set table {{0.600} {0.630} {0.666} {0.690} {0.720} {0.750} {0.780}}
    list [thimux::bank::meets $table 0.021 0.201 {}] [thimux::bank::meets $table 0.021 0.199 {}]
} -result {{0 0} {}}

test bank-normals {fixed-seed draws repeat and have about zero mean and unit spread} -body {
    set rows [thimux::bank::normals 7 500 8]
    set values [concat {*}$rows]
    set mean [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
    list [expr {$rows eq [thimux::bank::normals 7 500 8]}] [expr {$rows ne [thimux::bank::normals 8 500 8]}] \
        [expr {abs($mean) < 0.05}] [expr {abs([thimux::curves::spread $values] - 1.0) < 0.05}]
} -result {1 1 1 1}

test bank-interval-hand {the Wilson interval of 50 of 100 and of 195 of 200} -body {
    lmap value [concat [thimux::bank::interval 0.5 100] [thimux::bank::interval 0.975 200]] {format %.4f $value}
} -result {0.4038 0.5962 0.9428 0.9893}

test bank-yield-short-limit {a low end of the interval at bank_yield meets it, one just under falls short} -body {
    set low [lindex [thimux::bank::interval 0.99 2000] 0]
    list [thimux::bank::yield_short [dict replace $spec bank_yield $low] 0.99 2000] \
        [thimux::bank::yield_short [dict replace $spec bank_yield [expr {$low + 1e-12}]] 0.99 2000] \
        [thimux::bank::yield_short [dict replace $spec bank_yield $low] [expr {0.99 - 1e-9}] 2000]
} -result {0 1 1}

test bank-yield-short-draws {the same yield on fewer draws has a lower low end and falls short} -body {
    set low [lindex [thimux::bank::interval 0.99 2000] 0]
    list [thimux::bank::yield_short [dict replace $spec bank_yield $low] 0.99 20000] \
        [thimux::bank::yield_short [dict replace $spec bank_yield $low] 0.99 200]
} -result {0 1}

test bank-yield-short-garbled {a yield that is not a number fails} -body {
    thimux::bank::yield_short $spec 0.99x 2000
} -returnCodes error -result {bank: yield '0.99x' is not a share}

test bank-yield-short-no-draws {a yield of no draws fails} -body {
    thimux::bank::yield_short $spec 0.99 0
} -returnCodes error -result {bank: '0' is not a count of draws}

test bank-key {a multiple keeps its point under the composition in lowest terms} -body {
    list [thimux::bank::key {6 4}] [thimux::bank::key {0 7}] [thimux::bank::key {5 0}] [thimux::bank::key {3 5}]
} -result {{3 2} {0 1} {1 0} {3 5}}

test bank-used {without spread the search takes the nominal codes only} -body {
    set table {{0.600 0.640} {0.630 0.700} {0.660} {0.690 0.650} {0.720} {0.750} {0.700 0.780}}
    thimux::bank::used $table [lmap row $table {lrepeat [llength $row] 0.0}] [thimux::bank::normals 1 20 11] 0.021 {0.5 0.5}
} -result {{0 0} {1 0} {2 0} {3 0} {4 0} {5 0} {6 1}}

test bank-taken-outer {of two equal outer candidates under spread the search takes each in some draws} -body {
    set table {{0.600 0.600} {0.630} {0.660} {0.690} {0.720} {0.750} {0.780 0.780}}
    set sigmas {{0.005 0.005} {0} {0} {0} {0} {0} {0.005 0.005}}
    set counts [thimux::bank::taken $table $sigmas [thimux::bank::normals 1 200 9] 0.021 {0.5 0.5}]
    lmap place {{0 0} {0 1} {6 0} {6 1}} {expr {[dict get $counts $place] > 40}}
} -result {1 1 1 1}

# build

test bank-build {every output holds eight candidates in switching order within its gate limit and the limits} -body {
    set bank [thimux::bank::build $spec $curves [mismatch 0.0]]
    set wrong {}
    dict for {output slice} [dict get $bank outputs] {
        set previous -1
        foreach candidate [dict get $slice candidates] {
            if {$output in {2 3 4 5 6} && [dict get $candidate vsw] <= $previous} {
                lappend wrong "output $output code [dict get $candidate code] out of order"
            }
            if {[dict get $candidate gates] > 16} {
                lappend wrong "output $output code [dict get $candidate code] over the gate limit"
            }
            set previous [dict get $candidate vsw]
        }
        if {[llength [dict get $slice candidates]] != 8} {
            lappend wrong "output $output has [llength [dict get $slice candidates]] candidates"
        }
    }
    dict for {name result} [dict get $bank conditions] {
        if {![dict get $result low] && ([dict get $result dnl_max] > 0.15 || [dict get $result inl_max] > 0.15)} {
            lappend wrong "$name over the limits"
        }
    }
    list [dict keys [dict get $bank outputs]] [lsort -unique [compositions $bank 1]] [lsort -unique [compositions $bank 7]] \
        [dict get $bank yield] $wrong
} -result [list {1 2 3 4 5 6 7} [list [list 0 [dict get $spec outer_gates]]] [list [list [dict get $spec outer_gates] 0]] 1.0 {}]

test bank-initial-outer {the outer outputs start as eight pure gates and are never exchanged} -body {
    set limits [thimux::bank::limits $spec]
    set first [thimux::bank::initial [dict replace $spec outer_gates 1] $limits {{0.2 0.2} {0.5 0.5} {1 1} {2 2} {5 5}}]
    list [lindex $first 0] [lindex $first end] \
        [thimux::bank::alternatives [thimux::bank::pool 16] [lindex $first 0] 1 7] \
        [thimux::bank::alternatives [thimux::bank::pool 16] [lindex $first end] 7 7] \
        [expr {[llength [thimux::bank::alternatives [thimux::bank::pool 16] [lindex $first 1] 2 7]] > 0}]
} -result {{{0 1} {0 1} {0 1} {0 1} {0 1} {0 1} {0 1} {0 1}} {{1 0} {1 0} {1 0} {1 0} {1 0} {1 0} {1 0} {1 0}} {} {} 1}

test bank-build-smaller {the search ends with fewer gates than the first design} -body {
    set bank [thimux::bank::build $spec $curves [mismatch 0.0]]
    set limits [thimux::bank::limits $spec]
    set first [thimux::bank::initial $spec $limits {{0.2 0.2} {0.5 0.5} {1 1} {2 2} {5 5}}]
    expr {[thimux::bank::total_gates $bank] < [thimux::bank::design_gates $first]}
} -result 1

test bank-build-limit {with blocks of up to 5 gates output 2 cannot hold a DNL of 0.01 LSB} -body {
    thimux::bank::build [dict replace $spec block_gates {16 5 16 16 16 16 16} bank_dnl_lsb 0.01] $curves [mismatch 0.0]
} -returnCodes error -match glob -result {bank: no design within the gate limits 16/5/16/16/16/16/16 keeps*}

test bank-build-scaled {a gate spread that the nominal design cannot absorb takes moves of the mismatch phase up to the target} -body {
    set bank [thimux::bank::build $spec $curves [mismatch 2e-6]]
    set low [lindex [thimux::bank::interval [dict get $bank yield] [dict get $bank draws]] 0]
    list [expr {[dict get $bank scale_steps] > 0}] [expr {$low >= [dict get $spec bank_yield]}]
} -result {1 1}

test bank-build-low-reported {a low-supply condition over the limits is kept and marked} -body {
    set bank [thimux::bank::build $spec $curves [mismatch 0.0]]
    lassign [thimux::bank::condition_rows $spec $bank 1] rows missed
    list [llength $rows] [dict get $bank conditions ss_-40_1.62V low] $missed
} -match glob -result {1 1 *}

test bank-build-no-typical {curves without tt_27 fail} -body {
    thimux::bank::build $spec [dict create kit sky130 conditions [dict create ss_-40 [dict get $curves conditions ss_-40]]] [mismatch 0.0]
} -returnCodes error -result {bank: the curves hold no tt_27 condition}

test bank-build-other-kit {a spread of another kit fails} -body {
    thimux::bank::build $spec $curves [dict replace [mismatch 0.0] kit nokit]
} -returnCodes error -result {bank: the mismatch spread is not of sky130 at tt 27 C}

test bank-limits-count {a gate limit list of the wrong length fails} -body {
    thimux::bank::limits [dict replace $spec block_gates {12 12 12}]
} -returnCodes error -result {bank: block_gates gives 3 gate limits for 7 outputs}

test bank-too-few {a gate limit with fewer than eight compositions on an inner output fails} -body {
    thimux::bank::initial $spec {16 3 16 16 16 16 16} {{0.2 0.2} {0.5 0.5} {1 1} {2 2} {5 5}}
} -returnCodes error -result {bank: output 2 has 5 distinct compositions of at most 3 gates, fewer than 8 candidates}

test bank-outer-gates {the outer outputs take pure blocks of outer_gates gates, and need no more} -body {
    set first [thimux::bank::initial [dict replace $spec outer_gates 3] {3 16 16 16 16 16 3} {{0.2 0.2} {0.5 0.5} {1 1} {2 2} {5 5}}]
    list [lsort -unique [lindex $first 0]] [lsort -unique [lindex $first end]]
} -result {{{0 3}} {{3 0}}}

# report rows

test bank-rows-over {a condition over either limit is marked, in both orders} -body {
    set bank [dict create conditions [dict create \
        a_1 {low 0 lsb 0.03 dnl_max 0.16 inl_max 0.10 codes {0 0 0 0 0 0 0}} \
        b_1 {low 0 lsb 0.03 dnl_max 0.10 inl_max 0.16 codes {0 0 0 0 0 0 0}} \
        c_1 {low 0 lsb 0.03 dnl_max 0.15 inl_max 0.15 codes {0 0 0 0 0 0 0}}]]
    lindex [thimux::bank::condition_rows $spec $bank 0] 1
} -result {a_1 b_1}

test bank-rows-failed {a condition without a pair is listed with its message} -body {
    set bank [dict create conditions [dict create a_1 {low 1 failed {codes: no pair}}]]
    thimux::bank::condition_rows $spec $bank 1
} -result {{{a_1             codes: no pair}} a_1}

# command line

proc run_bank {dir curves mismatch} {
    file mkdir $dir
    foreach {name value} [list curves.dict [helpers::stage curves $curves] mismatch.dict [helpers::stage mismatch $mismatch]] {
        set channel [open [file join $dir $name] w]
        puts $channel $value
        close $channel
    }
    set code [catch {exec [info nameofexecutable] [file join $helpers::root thimux thimux] bank \
        [file join $helpers::root specs tflash3_sky130.spec] -curves [file join $dir curves.dict] \
        -mismatch [file join $dir mismatch.dict] -out $dir} output]
    list $code $output
}

test bank-cli {thimux bank writes bank.dict under its kind and the report} -body {
    set dir [helpers::run_dir bank cli]
    lassign [run_bank $dir $curves [mismatch 0.0]] code output
    set channel [open [file join $dir bank.dict] r]
    set bank [read $channel]
    close $channel
    list $code [lindex [split $output \n] 0] [lrange $bank 0 3] [dict keys [dict get $bank outputs]] [file exists [file join $dir report.txt]]
} -match glob -result {0 {Bank of sky130: * gates, * transistors in blocks and muxes, gate limits 16/16/16/16/16/16/16 (output 1 first)} {kind bank kit sky130} {1 2 3 4 5 6 7} 1}

test bank-cli-no-checks {a spread without its check on sampled blocks fails} -body {
    lassign [run_bank [helpers::run_dir bank checks] $curves [dict remove [mismatch 0.0] checks]] code output
    list $code $output
} -match glob -result {1 *holds no check of the spread*}

test bank-cli-garbled {a curves file that is not a dict fails} -body {
    lassign [run_bank [helpers::run_dir bank garbled] "kit sky130 conditions" [mismatch 0.0]] code output
    list $code $output
} -match glob -result {1 *is not a dict*}

# transistor-level check of the yield

proc two_output_bank {} {
    dict create kit sky130 outputs [dict create \
        1 [dict create candidates [list {code 0 nand 0 nor 1 vsw 0.66} {code 1 nand 1 nor 3 vsw 0.75}]] \
        2 [dict create candidates [list {code 0 nand 1 nor 3 vsw 0.75} {code 1 nand 1 nor 0 vsw 0.95}]]]
}

test bank-sample-deck {one instance a candidate, shared blocks written once, mismatch section and seed, range with 100 mV to spare} -body {
    set deck [thimux::bank::sample_deck $spec [thimux::kit::table sky130] [two_output_bank] 7 -40]
    set lines [split $deck \n]
    list [llength [lsearch -all -regexp $lines {^xc[12]_[01] }]] [llength [lsearch -all $lines {.subckt tblk_a1b3 *}]] \
        [expr {[lsearch $lines {.option seed=7}] >= 0}] [expr {[lsearch -regexp $lines {tt_mm$}] >= 0}] \
        [expr {[lsearch $lines {.temp -40}] >= 0}] [lsearch -inline -regexp $lines {^dc vin}] \
        [lsearch -inline -regexp $lines {^xc2_1 }]
} -result {4 1 1 1 1 {dc vin 0.5600 1.0500 0.0005} {xc2_1 vin bc2_1 c2_1 vdd vss tblk_a1b0}}

test bank-sample-table {transitions read from the inverter outputs, output by output} -body {
    set vin {0.6 0.7 0.8 0.9 1.0}
    set data [dict create v-sweep $vin c1_0 {0 0 1.8 1.8 1.8} c1_1 {0 0 0 1.8 1.8} c2_0 {0 0 0 0.9 1.8} c2_1 {0 0 0 0 1.8}]
    concat {*}[thimux::bank::sample_table [two_output_bank] $data 1.8 run]
} -match near -result {0.75 0.85 0.9 0.95}

test bank-sample-table-missing {a candidate missing from the data fails} -body {
    set data [dict create v-sweep {0.6 0.7} c1_0 {0 1.8} c1_1 {0 1.8} c2_0 {0 1.8}]
    thimux::bank::sample_table [two_output_bank] $data 1.8 run_seed3
} -returnCodes error -result {bank: run run_seed3: no column 'c2_1' in sample.data}

test bank-sample-table-no-crossing {a candidate that never switches fails} -body {
    set data [dict create v-sweep {0.6 0.7} c1_0 {0 1.8} c1_1 {0 1.8} c2_0 {0 1.8} c2_1 {0 0}]
    thimux::bank::sample_table [two_output_bank] $data 1.8 run_seed3
} -returnCodes error -match glob -result {curves: c2_1 in run_seed3 never crosses*}

proc sample {lsb dnl {target 0}} {
    set transitions [lmap k {0 1 2 3 4 5 6} {expr {0.6 + $k * $lsb}}]
    dict create lsb $lsb dnl_max $dnl inl_max 0.2 codes {0 0 0 0 0 0 0} transitions $transitions target $target
}

test bank-montecarlo-count {samples just over and just under the limit, in both orders, one with no pair, and the count against the target} -body {
    set over [sample 0.03 0.501]
    set under [sample 0.03 0.499 1]
    set target [sample 0.03 0.349 1]
    set none {failed {codes: no pair}}
    lmap results [list [list $over $under $target $none] [list $none $target $under $over]] {
        lrange [split [thimux::bank::format_montecarlo $spec $results 27 1] \n] end-2 end-1
    }
} -result [lrepeat 2 {{2 of 4 samples at tt 27 C with |DNL| at most 0.50 LSB after the code search (1 s of ngspice)} {2 of 4 in which some pair of codes gives |DNL| at most 0.35 LSB, as the predicted yield counts}}]

test bank-montecarlo-span {the span of each sample is T7 - T1 of its codes, and the range over samples is given in both orders} -body {
    set narrow [sample 0.032 0.4]
    set wide [sample 0.048 0.4]
    set texts [lmap results [list [list $narrow $wide] [list $wide $narrow]] {
        thimux::bank::format_montecarlo $spec $results 27 1
    }]
    list [lindex [split [lindex $texts 0] \n] 1] [lindex [split [lindex $texts 0] \n] end] [lindex [split [lindex $texts 1] \n] end]
} -result {{1       192.00    32.00     0.400     0.200  0 0 0 0 0 0 0   pass} {span 192.00 to 288.00 mV} {span 192.00 to 288.00 mV}}

# one candidate an output, 30 mV apart from 600 mV
proc single_bank {} {
    set bank [dict create kit sky130 outputs {}]
    foreach output {1 2 3 4 5 6 7} composition {{0 1} {1 4} {1 2} {1 1} {2 1} {4 1} {1 0}} {
        lassign $composition nand nor
        dict set bank outputs $output candidates \
            [list [dict create code 0 nand $nand nor $nor vsw [expr {0.57 + 0.03 * $output}]]]
    }
    return $bank
}

# Stand-in for ngspice: every candidate of a deck crosses vdd/2 at its vsw,
# output 7 one mV later for each step of the deck's seed, and the data of
# the seed in ::stub_short lacks output 7.
proc stub_run_all {table runs jobs} {
    foreach {dir deck} $runs {
        regexp -line {^\.option seed=(\d+)$} $deck -> seed
        regexp -line {^wrdata sample\.data (.*)$} $deck -> names
        lappend ::stub_seeds $seed
        if {$seed == $::stub_short} {
            set names [lsearch -all -inline -not $names c7_*]
        }
        set lines [list "v-sweep [join $names]"]
        foreach v {0.0 1.8} {
            set row $v
            foreach name $names {
                regexp {^c(\d)_} $name -> output
                set at [expr {0.57 + 0.03 * $output + ($output == 7 ? 0.001 * $seed : 0.0)}]
                append row " " [expr {0.9 + $v - $at}]
            }
            lappend lines $row
        }
        file mkdir $dir
        set channel [open [file join $dir sample.data] w]
        puts $channel [join $lines \n]
        close $channel
    }
}

set stub_setup {
    set ::stub_seeds {}
    set ::stub_short 0
    rename ::thimux::spice::run_all ::thimux::spice::saved_run_all
    proc ::thimux::spice::run_all {table runs jobs} {stub_run_all $table $runs $jobs}
}
set stub_cleanup {
    rename ::thimux::spice::run_all {}
    rename ::thimux::spice::saved_run_all ::thimux::spice::run_all
}

test bank-montecarlo-seeds {every seed 1 to N gets its deck and its sample, the last one included} -setup $stub_setup -body {
    set results [thimux::bank::montecarlo $spec [thimux::kit::table sky130] [single_bank] 3 27 [helpers::run_dir bank montecarlo seeds] 1]
    list $::stub_seeds [llength $results] [lmap result $results {
        format %.1f [expr {1000 * ([lindex [dict get $result transitions] end] - 0.78)}]
    }]
} -cleanup $stub_cleanup -result {{1 2 3} 3 {1.0 2.0 3.0}}

test bank-montecarlo-short-data {the data of the last seed without output 7 fails naming its run} -setup $stub_setup -body {
    set ::stub_short 3
    thimux::bank::montecarlo $spec [thimux::kit::table sky130] [single_bank] 3 27 [helpers::run_dir bank montecarlo short] 1
} -cleanup $stub_cleanup -returnCodes error -match glob -result {bank: run */run_seed3: no column 'c7_0' in sample.data}

cleanupTests
