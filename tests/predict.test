package require tcltest 2
namespace import tcltest::*
lappend auto_path [file join [file dirname [file normalize [info script]]] .. thimux]
package require thimux
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

test predict-compositions {blocks of up to 12 gates are 90 compositions} -body {
    set list [thimux::predict::compositions 12]
    list [llength $list] [lrange $list 0 2] [lindex $list end]
} -result {90 {{0 1} {1 0} {0 2}} {12 0}}

test predict-groups {decks keep the order and stay within the gate limit} -body {
    set groups [thimux::predict::groups [thimux::predict::compositions 12] 96]
    set sizes [lmap group $groups {tcl::mathop::+ {*}[lmap block $group {tcl::mathop::+ {*}$block}]}]
    list [llength $groups] [tcl::mathop::+ {*}$sizes] [expr {[tcl::mathfunc::max {*}$sizes] <= 96}] \
        [expr {[concat {*}$groups] eq [thimux::predict::compositions 12]}]
} -result {8 728 1 1}

test predict-groups-large {a block larger than the limit has a deck of its own} -body {
    thimux::predict::groups {{1 1} {6 6} {2 0}} 10
} -result {{{1 1}} {{6 6}} {{2 0}}}

test predict-groups-just-fits {a deck of exactly the limit is one deck} -body {
    thimux::predict::groups {{2 3} {1 4} {0 1}} 10
} -result {{{2 3} {1 4}} {{0 1}}}

# errors of two conditions, in volts
set errors [dict create \
    tt_27  [dict create a0b1 {stack_error 0.0150 paper_error 0.0240 curve 0.6 swept 0.6} \
                        a1b0 {stack_error -0.0040 paper_error -0.0181 curve 0.9 swept 0.9}] \
    ss_-40 [dict create a0b1 {stack_error 0.0110 paper_error 0.0150 curve 0.7 swept 0.7} \
                        a1b0 {stack_error -0.0160 paper_error -0.0212 curve 0.8 swept 0.8}]]
set fits [dict create conditions [dict create tt_27 {low 0} ss_-40 {low 0} ss_-40_1.62V {low 1}]]

test predict-worst-first {the larger error found first is kept} -body {
    thimux::predict::worst $errors stack_error
} -result {-0.0160 a1b0 ss_-40}

test predict-worst-later {a larger error found later wins} -body {
    thimux::predict::worst [dict create tt_27 [dict create a0b1 {e 0.001} a1b0 {e 0.002}]] e
} -result {0.002 a1b0 tt_27}

test predict-worst-earlier {a larger error found earlier stays} -body {
    thimux::predict::worst [dict create tt_27 [dict create a0b1 {e 0.002} a1b0 {e 0.001}]] e
} -result {0.002 a0b1 tt_27}

test predict-worst-negative {a negative error of larger magnitude wins} -body {
    thimux::predict::worst [dict create tt_27 [dict create a0b1 {e 0.010} a1b0 {e -0.011}]] e
} -result {-0.011 a1b0 tt_27}

test predict-worst-tie {equal magnitudes keep the first} -body {
    thimux::predict::worst [dict create tt_27 [dict create a0b1 {e -0.010} a1b0 {e 0.010}]] e
} -result {-0.010 a0b1 tt_27}

test predict-worst-none {a block with no balance is the worst} -body {
    thimux::predict::worst [dict create tt_27 [dict create a0b1 {e 0.5} a1b0 {e none}]] e
} -result {none a1b0 tt_27}

test predict-worst-names {conditions left out are not ranked} -body {
    thimux::predict::worst $errors paper_error tt_27
} -result {0.0240 a0b1 tt_27}

test predict-worst-garbled {an error that is not a number fails} -body {
    thimux::predict::worst [dict create tt_27 [dict create a0b1 {e 0.5x}]] e
} -returnCodes error -result {predict: error '0.5x' is not a voltage}

test predict-worst-empty {nothing to rank fails} -body {
    thimux::predict::worst {} e
} -returnCodes error -result {predict: no error to rank}

test predict-over {only errors past the limit are listed, each at its worst} -body {
    thimux::predict::over $errors paper_error 0.020
} -result {a0b1 {0.0240 tt_27} a1b0 {-0.0212 ss_-40}}

test predict-over-edge {an error just past the limit is listed, one at the limit is not} -body {
    thimux::predict::over [dict create tt_27 [dict create a0b1 {e 0.02001} a1b0 {e -0.0200}]] e 0.020
} -result {a0b1 {0.02001 tt_27}}

test predict-verdict-pass {errors within the limit pass} -body {
    thimux::predict::verdict $fits $errors 0.020
} -result {}

test predict-verdict-past {an error just past the limit fails, naming the block} -body {
    thimux::predict::verdict $fits $errors 0.0159
} -result {tblk_a1b0 at ss_-40 misses the 15.9 mV of the predict row: model - sweep is -16.0 mV}

test predict-verdict-none {a block with no balance fails} -body {
    set broken $errors
    dict set broken tt_27 a0b1 stack_error none
    thimux::predict::verdict $fits $broken 0.020
} -result {tblk_a0b1 at tt_27 misses the 20 mV of the predict row: the model finds no switching point between the rails}

test predict-verdict-low {a condition at low supply gates nothing} -body {
    set more $errors
    dict set more ss_-40_1.62V [dict create a0b1 {stack_error 0.050}]
    thimux::predict::verdict $fits $more 0.020
} -result {}

test predict-verdict-only-low {with no condition at nominal supply the verdict fails} -body {
    thimux::predict::verdict $fits [dict create ss_-40_1.62V [dict create a0b1 {stack_error 0.001}]] 0.020
} -returnCodes error -result {predict: no condition at nominal supply to judge}

test predict-check-fits-kit {fits of another kit fail} -body {
    thimux::predict::check_fits [dict create kit sky130 gates_max 12] \
        [dict create kit nokit vdd 1.8 gates_max 12 conditions {tt_27 {}}]
} -returnCodes error -result {predict: the fits are for kit nokit, the spec is for sky130}

test predict-check-fits-gates {fits of smaller blocks fail} -body {
    thimux::predict::check_fits [dict create kit sky130 gates_max 12] \
        [dict create kit sky130 vdd 1.8 gates_max 8 conditions {tt_27 {}}]
} -returnCodes error -result {predict: the fits hold blocks of up to 8 gates, the spec asks for 12}

test predict-check-fits-missing {fits without conditions fail} -body {
    thimux::predict::check_fits [dict create kit sky130 gates_max 12] [dict create kit sky130 vdd 1.8 gates_max 12]
} -returnCodes error -result {predict: the fits have no 'conditions'}

test predict-deck {every block has its own input offset by the common sweep} -body {
    set table [thimux::kit::table sky130]
    set spec [thimux::spec::read [file join $helpers::root specs tflash3_sky130.spec]]
    set deck [thimux::predict::deck $spec $table {corner ff temp 125 vdd 1.8 low 0} {{0 1} {2 3}} \
        {a0b1 0.61 a2b3 0.7125}]
    list [regexp -line {^vofs_a2b3 vin_a2b3 x_a2b3 0\.712500$} $deck] [regexp -line {^e_a0b1 x_a0b1 0 t 0 1$} $deck] \
        [regexp -line {^x_a2b3 vin_a2b3 blk_a2b3 out_a2b3 vdd vss tblk_a2b3$} $deck] \
        [regexp -line {^dc vt -0\.01 0\.01 0\.0005$} $deck] [regexp -all -line {^\.subckt tblk_} $deck]
} -result {1 1 1 1 2}

# Pure blocks at tt 27 C and ss -40 C on sky130, where the paper's form of a
# stack misses most, against DC sweeps of the blocks.
test predict-pure-sky130 {the stack form holds pure blocks within 20 mV at tt 27 C and ss -40 C} -body {
    set spec [dict replace [thimux::spec::read [file join $helpers::root specs tflash3_sky130.spec]] gates_max 1]
    set table [thimux::kit::table sky130]
    set conditions [lrange [thimux::fit::conditions $spec $table short] 0 1]
    set fits [thimux::fit::measure $spec $table $conditions [helpers::run_dir predict pure fit] 2]
    set result [thimux::predict::sweep $spec $table $fits [helpers::run_dir predict pure sweep] 2]
    set errors [thimux::predict::compare $fits [dict get $result swept]]
    set within {}
    dict for {name blocks} $errors {
        dict for {block entry} $blocks {
            lappend within $name $block [expr {abs([dict get $entry stack_error]) <= 0.020}] \
                [expr {abs([dict get $entry curve] - [dict get $entry swept]) < 1e-5}]
        }
    }
    set within
} -result {tt_27 a0b1 1 1 tt_27 a1b0 1 1 ss_-40 a0b1 1 1 ss_-40 a1b0 1 1}

cleanupTests
