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
} -returnCodes error -match glob -result {curves: current sum of 2 nand4 and 3 nor4 never crosses 0 between 0.0 and 1.0 V}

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
    set curves [thimux::curves::measure $spec $table tt 27 [helpers::run_dir curves sky130 run_tt_27]]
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
    set dir [helpers::run_dir curves sg13g2 run_tt_27]
    set curves [thimux::curves::measure $sg13g2_spec $table tt 27 $dir]
    set vnor [thimux::curves::switch_point $curves 0 1]
    set vnand [thimux::curves::switch_point $curves 1 0]
    list [file exists [file join $dir .spiceinit]] [llength [dict get $curves vin]] \
        [expr {0 < $vnor && $vnor < $vnand && $vnand < 1.2}]
} -result {1 2401 1}

test curves-cli-compare {thimux compare exits non-zero when the two differ by more than 2 mV} -body {
    set dir [helpers::run_dir curves cli]
    file mkdir $dir
    set channel [open [file join $dir curves.dict] w]
    puts $channel [helpers::linear_curves 0.3 0.7 1e-4 2e-4 181 1.8]
    close $channel
    set code [catch {exec [info nameofexecutable] [file join $helpers::root thimux thimux] compare \
        [file join $helpers::root specs tflash3_sky130.spec] -curves [file join $dir curves.dict] \
        -out $dir -nand 1 -nor 1} message]
    list $code [regexp {tblk_a1b1 at tt 27 C: curves 566\.667 mV} $message] \
        [regexp {thimux: curve prediction and block sweep differ by -?[0-9.]+ mV, more than 2\.0 mV} $message]
} -result {1 1 1}

test curves-compare-kit {curves of another kit are refused} -body {
    thimux::curves::compare $spec [thimux::kit::table sky130] [dict replace $linear kit sg13g2] 2 3 \
        [helpers::run_dir curves refused]
} -returnCodes error -match glob -result {*curves are for kit sg13g2*}

cleanupTests
