package require tcltest 2
namespace import tcltest::*
lappend auto_path [file join [file dirname [file normalize [info script]]] .. thimux]
package require thimux
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set linear [helpers::linear_curves]

test curves-pure-nand {a pure NAND4 block switches where its own current is zero} -body {
    thimux::curves::switch_point $linear 1 0
} -match near -result 0.7

test curves-pure-nor {a pure NOR4 block switches where its own current is zero} -body {
    thimux::curves::switch_point $linear 0 1
} -match near -result 0.3

test curves-multiple {a multiple of a block switches at the same point} -body {
    list [thimux::curves::switch_point $linear 0 4] [thimux::curves::switch_point $linear 6 3]
} -match near -result [list 0.3 [helpers::linear_point 2 1]]

test curves-more-nand {three NAND4 and one NOR4, between two samples} -body {
    thimux::curves::switch_point $linear 3 1
} -match near -result [helpers::linear_point 3 1]

test curves-more-nor {one NAND4 and three NOR4, between two samples} -body {
    thimux::curves::switch_point $linear 1 3
} -match near -result [helpers::linear_point 1 3]

test curves-rising {the point rises with every NAND4 added} -body {
    set points [lmap nand {0 1 2 3 4 5 6 7} {thimux::curves::switch_point $linear $nand 7}]
    list [expr {$points eq [lsort -real -unique $points]}] [llength [lsort -unique $points]]
} -result {1 8}

test curves-coarse {a coarse sweep of straight lines still gives the exact point} -body {
    thimux::curves::switch_point [helpers::linear_curves 0.3 0.7 1e-4 2e-4 7] 5 7
} -match near -result [helpers::linear_point 5 7]

foreach key {vin nand nor} {
    test curves-missing-$key "a missing $key curve fails" -body {
        thimux::curves::switch_point [dict remove $linear $key] 1 1
    } -returnCodes error -result "curves: no '$key' curve"
}

test curves-unequal {curves of unequal length fail} -body {
    set curves $linear
    thimux::curves::switch_point [dict set curves nor [lrange [dict get $linear nor] 0 end-1]] 1 1
} -returnCodes error -match glob -result {curves: unequal lengths: vin 101, nand 101, nor 100}

test curves-unequal-vin {a short vin fails} -body {
    set curves $linear
    thimux::curves::switch_point [dict set curves vin [lrange [dict get $linear vin] 1 end]] 1 1
} -returnCodes error -match glob -result {curves: unequal lengths*}

test curves-text {a non-numeric entry fails} -body {
    set curves $linear
    thimux::curves::switch_point [dict set curves nand [lreplace [dict get $linear nand] 40 40 1.2e-4x]] 1 1
} -returnCodes error -result {curves: 'nand' entry 40 is '1.2e-4x', not a number}

test curves-nan {a NaN entry fails} -body {
    set curves $linear
    thimux::curves::switch_point [dict set curves nor [lreplace [dict get $linear nor] 3 3 NaN]] 1 1
} -returnCodes error -match glob -result {curves: 'nor' entry 3*not a number}

test curves-vin-order {a vin that does not rise fails} -body {
    set curves $linear
    thimux::curves::switch_point [dict set curves vin [lreverse [dict get $linear vin]]] 1 1
} -returnCodes error -match glob -result {curves: vin does not rise*}

test curves-one-point {a single point fails} -body {
    thimux::curves::switch_point {vin 0.0 nand 1e-4 nor -1e-4} 1 1
} -returnCodes error -match glob -result {*fewer than two points}

test curves-no-crossing {a sum that never crosses zero fails} -body {
    thimux::curves::switch_point [helpers::linear_curves 1.3 1.7] 2 3
} -returnCodes error -match glob -result {curves: current sum of 2 nand4 and 3 nor4 does not fall through zero between 0.0 and 1.0 V}

foreach {case nand nor message} {
    negative  -1  2 {gate count '-1' is not a count}
    both-zero  0  0 {a block needs at least one gate}
    fraction 1.5  2 {gate count '1.5' is not a count}
    word     one  2 {gate count 'one' is not a count}
} {
    test curves-count-$case "counts $nand and $nor fail" -body {
        thimux::curves::switch_point $linear $nand $nor
    } -returnCodes error -result "composition: $message"
}

# Both simulations on sky130 at tt 27 C. A small block keeps the second run
# short because instance setup dominates it.
set spec [thimux::spec::read [file join $helpers::root specs tflash3_sky130.spec]]

test curves-sky130-agree {curve prediction and block sweep agree on sky130} -body {
    set table [thimux::kit::table sky130]
    set curves [dict get [thimux::curves::measure_all $spec $table {{corner tt temp 27 vdd 1.8 low 0}} \
        [helpers::run_dir curves sky130 run] 1] conditions tt_27]
    set result [thimux::curves::compare $spec $table $curves 2 3 [helpers::run_dir curves sky130 run_block]]
    set vnor [thimux::curves::switch_point $curves 0 1]
    set vnand [thimux::curves::switch_point $curves 1 0]
    set mixed [dict get $result curve]
    list [dict get $curves kit] [llength [dict get $curves vin]] \
        [expr {abs([dict get $result difference]) <= 0.002}] \
        [expr {$vnor < $mixed && $mixed < $vnand}] \
        [expr {[dict get $curves vdd] - [lindex [dict get $curves vin] end] < 1e-6}] \
        [expr {[lindex [dict get $curves nand] 0] > 0 && [lindex [dict get $curves nor] end] < 0}]
} -result {sky130 3601 1 1 1 1}

test curves-sg13g2-measure {sg13g2 curves run with the kit's init file} -body {
    set sg13g2_spec [thimux::spec::read [file join $helpers::root specs tflash3_sg13g2.spec]]
    set table [thimux::kit::table sg13g2]
    set dir [helpers::run_dir curves sg13g2]
    set curves [dict get [thimux::curves::measure_all $sg13g2_spec $table {{corner tt temp 27 vdd 1.2 low 0}} $dir 1] \
        conditions tt_27]
    set dir [file join $dir run_tt_27]
    set vnor [thimux::curves::switch_point $curves 0 1]
    set vnand [thimux::curves::switch_point $curves 1 0]
    list [file exists [file join $dir .spiceinit]] [llength [dict get $curves vin]] \
        [expr {0 < $vnor && $vnor < $vnand && $vnand < 1.2}]
} -result {1 2401 1}

test curves-cli-compare {thimux compare exits non-zero when the two differ by more than 2 mV} -body {
    set dir [helpers::run_dir curves cli]
    file mkdir $dir
    set channel [open [file join $dir curves.dict] w]
    puts $channel [dict create kind curves kit sky130 conditions [dict create tt_27 [helpers::linear_curves 0.3 0.7 1e-4 2e-4 181 1.8]]]
    close $channel
    set code [catch {exec [info nameofexecutable] [file join $helpers::root thimux thimux] compare \
        [file join $helpers::root specs tflash3_sky130.spec] -curves [file join $dir curves.dict] \
        -out $dir -nand 1 -nor 1} message]
    list $code [regexp {tblk_a1b1 at tt 27 C: curves 566\.667 mV} $message] \
        [regexp {thimux: curve prediction and block sweep differ by -?[0-9.]+ mV, more than 2\.0 mV} $message] \
        [lrange [helpers::read_text [file join $dir compare.dict]] 0 3]
} -result {1 1 1 {kind compare kit sky130}}

test curves-compare-kit {curves of another kit are refused} -body {
    thimux::curves::compare $spec [thimux::kit::table sky130] [dict replace $linear kit sg13g2] 2 3 \
        [helpers::run_dir curves refused]
} -returnCodes error -match glob -result {*curves are for kit sg13g2*}

test curves-cli-compare-condition {thimux compare names a condition that the curves do not hold} -body {
    set dir [helpers::run_dir curves cli_condition]
    file mkdir $dir
    set channel [open [file join $dir curves.dict] w]
    puts $channel [dict create kind curves kit sky130 conditions [dict create tt_27 $linear]]
    close $channel
    set code [catch {exec [info nameofexecutable] [file join $helpers::root thimux thimux] compare \
        [file join $helpers::root specs tflash3_sky130.spec] -curves [file join $dir curves.dict] \
        -out $dir -condition ss_-40} message]
    list $code $message
} -result {1 {thimux: curves: no condition 'ss_-40' in the curves (held: tt_27)}}

# balance points and their slope

test curves-balance-slope {the slope of the current sum is a gnand + b gnor, falling} -body {
    lindex [thimux::curves::balance [thimux::curves::prepare $linear] 3 2] 1
} -match near -result -8e-4

test curves-balance-none {a sum that never falls through zero fails} -body {
    set flat [dict replace $linear nand [lrepeat 101 1e-5] nor [lrepeat 101 1e-5]]
    thimux::curves::balance [thimux::curves::prepare $flat] 1 1
} -returnCodes error -match glob -result {curves: current sum of 1 nand4 and 1 nor4 does not fall through zero*}

# sigma of a composition: sqrt(a + b) s over a gnand + b gnor
test curves-sigma-hand {a spread of 1 uA a gate gives the hand-computed sigma} -body {
    set flat [lrepeat 101 1e-6]
    set mismatch [dict merge $linear [dict create nand_sigma $flat nor_sigma $flat]]
    set prepared [thimux::curves::prepare $mismatch]
    list [thimux::curves::sigma $mismatch $prepared 2 3] [thimux::curves::sigma $mismatch $prepared 8 12]
} -match near -result [list [expr {sqrt(5) * 1e-6 / 7e-4}] [expr {sqrt(20) * 1e-6 / 28e-4}]]

test curves-sigma-kinds {the two spreads are weighted by their own counts, in both orders} -body {
    set mismatch [dict merge $linear [dict create nand_sigma [lrepeat 101 2e-6] nor_sigma [lrepeat 101 1e-6]]]
    set prepared [thimux::curves::prepare $mismatch]
    list [thimux::curves::sigma $mismatch $prepared 1 3] [thimux::curves::sigma $mismatch $prepared 3 1]
} -match near -result [list [expr {sqrt(4e-12 + 3e-12) / 5e-4}] [expr {sqrt(12e-12 + 1e-12) / 7e-4}]]

test curves-spread-hand {the sample spread of 1, 2, 3 and 4 is sqrt(5/3)} -body {
    thimux::curves::spread {1 2 3 4}
} -match near -result [expr {sqrt(5.0 / 3)}]

test curves-spread-one {a spread of one value fails} -body {
    thimux::curves::spread {1}
} -returnCodes error -result {curves: a spread needs two values or more, got 1}

test curves-at {a column read between samples and outside the sweep} -body {
    list [thimux::curves::at {0 1 2} {0 10 30} 1.5] [catch {thimux::curves::at {0 1 2} {0 10 30} 2.5}]
} -result {20.0 1}

test curves-mismatch-live {two seeds of two cells each give a spread, and seeds draw differently} -body {
    set table [thimux::kit::table sky130]
    set dir [helpers::run_dir curves mismatch]
    set coarse [dict replace $spec sweep_mv 10]
    set mismatch [thimux::curves::mismatch $coarse $table 2 2 $dir 2]
    set one [thimux::spice::read_data [file join $dir run_seed1 curves.data]]
    set two [thimux::spice::read_data [file join $dir run_seed2 curves.data]]
    set index 80
    list [dict get $mismatch draws] [expr {[lindex [dict get $mismatch nand_sigma] $index] > 0}] \
        [expr {[lindex [dict get $one nand0] $index] != [lindex [dict get $two nand0] $index]}] \
        [expr {[lindex [dict get $one nand0] $index] != [lindex [dict get $one nand1] $index]}] \
        [regexp -line {^\.option seed=2$} [helpers::read_text [file join $dir run_seed2 deck.sp]]] \
        [regexp -line {tt_mm$} [helpers::read_text [file join $dir run_seed2 deck.sp]]]
} -result {4 1 1 1 1 1}

# failures of the command, with a stand-in ngspice first on the path
proc fake_ngspice {dir script} {
    file mkdir $dir
    set path [file join $dir ngspice]
    set channel [open $path w]
    puts $channel "#!/bin/sh\n$script"
    close $channel
    file attributes $path -permissions 0755
    return $dir
}

proc run_curves {bin out} {
    set saved $::env(PATH)
    set ::env(PATH) "$bin:$saved"
    set code [catch {exec [info nameofexecutable] [file join $helpers::root thimux thimux] curves \
        [file join $helpers::root specs tflash3_sky130.spec] -out $out -conditions typical} message]
    set ::env(PATH) $saved
    list $code $message
}

test curves-cli-ngspice-exits {ngspice exiting with an error fails the command} -body {
    set dir [helpers::run_dir curves fake_exit]
    run_curves [fake_ngspice [file join $dir bin] "echo 'simulation interrupted'; exit 3"] [file join $dir out]
} -match glob -result {1 {thimux: spice: run */run_tt_27: ngspice exited with status 3: simulation interrupted}}

test curves-cli-error-line {an error line in a log of a run that exits 0 fails the command} -body {
    set dir [helpers::run_dir curves fake_error]
    run_curves [fake_ngspice [file join $dir bin] "echo 'Error: unknown subckt: xnand'; exit 0"] [file join $dir out]
} -match glob -result {1 {thimux: spice: run */run_tt_27: Error: unknown subckt: xnand}}

test curves-cli-garbled-data {a data file with a garbled number fails the command} -body {
    set dir [helpers::run_dir curves fake_data]
    run_curves [fake_ngspice [file join $dir bin] "printf 'v-sweep nand nor\\n0 1e-5 2x\\n' > curves.data; exit 0"] [file join $dir out]
} -match glob -result {1 {thimux: spice: data file */curves.data line 2: '2x' is not a number}}

test curves-cli-no-data {a run that writes no data file fails the command} -body {
    set dir [helpers::run_dir curves fake_none]
    run_curves [fake_ngspice [file join $dir bin] "exit 0"] [file join $dir out]
} -match glob -result {1 {thimux: spice: no data file */curves.data}}

cleanupTests
