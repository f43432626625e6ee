package require tcltest 2
namespace import tcltest::*
lappend auto_path [file join [file dirname [file normalize [info script]]] .. thimux]
package require thimux
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set specfile [file join $helpers::root specs tflash3_sky130.spec]
set dir [helpers::run_dir stage]
file mkdir $dir

proc write_case {name text} {
    set path [file join $::dir $name]
    set channel [open $path w]
    puts $channel $text
    close $channel
    return $path
}

proc run {command arguments {spec ""}} {
    if {$spec eq ""} {
        set spec $::specfile
    }
    set code [catch {exec [info nameofexecutable] [file join $helpers::root thimux thimux] $command \
        $spec {*}$arguments} message]
    list $code $message
}

# each kind as a file holds it and as an option takes it
set phrases {
    curves   {curves curves}
    mismatch {{a mismatch spread} {mismatch spread}}
    bank     {{a bank} bank}
    fits     {{device fits} {device fits}}
    predict  {{prediction errors} {prediction errors}}
}

# files that pass the reader, so that the option under test is reached
foreach kind [dict keys $phrases] {
    set file($kind) [write_case $kind.dict [list kind $kind kit sky130]]
}
set file(curves) [write_case curves.dict {kind curves kit sky130 conditions {}}]
set out [file join $dir out]
set config [file join $helpers::cases cells_full.toml]
set values [file join $helpers::cases converter values.csv]

# every command that reads a stage file, the option read and the others
set readers [list \
    bank curves [list -mismatch $file(mismatch) -out $out] \
    bank mismatch [list -curves $file(curves) -out $out] \
    compare curves [list -out $out] \
    heuristic fits {} \
    predict fits [list -out $out] \
    netlist bank [list -out $out] \
    cells bank [list -config $config] \
    layout bank [list -magic $out -gds $out] \
    montecarlo bank [list -out $out] \
    transitions curves [list -bank $file(bank) -slice 4] \
    transitions bank [list -curves $file(curves) -slice 4] \
    idd bank [list -curves $file(curves)] \
    idd curves [list -bank $file(bank)] \
    load bank [list -curves $file(curves)] \
    load curves [list -bank $file(bank)] \
    dccheck bank [list -values $values] \
    calibrate bank [list -curves $file(curves) -fits $file(fits)] \
    calibrate curves [list -bank $file(bank) -fits $file(fits)] \
    calibrate fits [list -bank $file(bank) -curves $file(curves)]]

# wrong kind, other kit, no kind and garbled, for every reader

foreach {command kind others} $readers {
    set wanted [lindex [dict get $phrases $kind] 1]
    foreach held [dict keys $phrases] {
        if {$held eq $kind} continue
        test stage-$command-$kind-holds-$held "thimux $command refuses $held given to -$kind" -body {
            run $command [list -$kind $file($held) {*}$others]
        } -result [list 1 "thimux: $file($held) holds [lindex [dict get $phrases $held] 0], not the $wanted that -$kind takes"]
    }

    test stage-$command-$kind-kit "thimux $command refuses $kind of sg13g2 for a sky130 spec" -body {
        set path [write_case sg13g2_$kind.dict [list kind $kind kit sg13g2]]
        run $command [list -$kind $path {*}$others]
    } -result [list 1 "thimux: [file join $dir sg13g2_$kind.dict] holds [lindex [dict get $phrases $kind] 0] of sg13g2, the spec is for sky130"]

    test stage-$command-$kind-no-kind "thimux $command refuses $kind written without a kind" -body {
        set path [write_case old_$kind.dict [list kit sky130 vdd 1.8 conditions {}]]
        run $command [list -$kind $path {*}$others]
    } -result [list 1 "thimux: [file join $dir old_$kind.dict] holds no kind (it was written before stage files kept one), rebuild it before giving it to -$kind"]

    test stage-$command-$kind-garbled "thimux $command refuses a garbled file given to -$kind" -body {
        set path [write_case garbled_$kind.dict "kind $kind kit sky130 conditions \{tt_27"]
        run $command [list -$kind $path {*}$others]
    } -result [list 1 "thimux: '[file join $dir garbled_$kind.dict]' is not a dict"]
}

# the kind and kit checks themselves

test stage-unknown-kind {a kind that no stage writes is named as held} -body {
    run netlist [list -bank [write_case odd.dict {kind spectrum kit sky130}] -out $out]
} -result [list 1 "thimux: [file join $dir odd.dict] holds a file of kind 'spectrum', not the bank that -bank takes"]

test stage-no-kit {a file of the right kind that names no kit fails} -body {
    run netlist [list -bank [write_case bare.dict {kind bank outputs {}}] -out $out]
} -result [list 1 "thimux: [file join $dir bare.dict] holds a bank of no kit, the spec is for sky130"]

test stage-kit-reversed {a sky130 file for an sg13g2 spec fails naming both kits} -body {
    run heuristic [list -fits $file(fits)] [file join $helpers::root specs tflash3_sg13g2.spec]
} -result [list 1 "thimux: $file(fits) holds device fits of sky130, the spec is for sg13g2"]

test stage-nokit {a file of a kit that Thimux does not know fails naming it} -body {
    run bank [list -curves [write_case nokit.dict {kind curves kit nokit}] -mismatch $file(mismatch) -out $out]
} -result [list 1 "thimux: [file join $dir nokit.dict] holds curves of nokit, the spec is for sky130"]

# curves without their conditions, for every reader of curves

set bare_curves [file join $helpers::cases curves_no_conditions.dict]
foreach {command kind others} $readers {
    if {$kind ne "curves"} continue
    test stage-$command-curves-no-conditions "thimux $command refuses curves that hold no conditions" -body {
        run $command [list -curves $bare_curves {*}$others]
    } -result [list 1 "thimux: $bare_curves holds curves of no condition"]
}

test stage-kind-first {the kind is checked before the keys that a command looks up} -body {
    run heuristic [list -fits [write_case curves_of_bank.dict [list kind bank kit sky130 outputs {}]]]
} -result [list 1 "thimux: [file join $dir curves_of_bank.dict] holds a bank, not the device fits that -fits takes"]

# writers

test stage-write-curves-fits {curves, fits and the heuristic are written with their kind and the spec's kit first} -body {
    set curves_out [file join $dir curves]
    set fits_out [file join $dir fits]
    set heuristic_out [file join $dir heuristic]
    lassign [run curves [list -out $curves_out -conditions typical]] curves_code
    lassign [run fit [list -out $fits_out -conditions typical]] fits_code
    lassign [run heuristic [list -fits [file join $fits_out fits.dict] -out $heuristic_out]] heuristic_code
    set heads {}
    foreach path [list [file join $curves_out curves.dict] [file join $fits_out fits.dict] \
            [file join $heuristic_out heuristic.dict]] {
        lappend heads [lrange [helpers::read_text $path] 0 3]
    }
    list $curves_code $fits_code $heuristic_code $heads
} -result {0 0 0 {{kind curves kit sky130} {kind fits kit sky130} {kind heuristic kit sky130}}}

cleanupTests
