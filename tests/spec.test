package require tcltest 2
namespace import tcltest::*
lappend auto_path [file join [file dirname [file normalize [info script]]] .. thimux]
package require thimux
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set committed [file join $helpers::root specs tflash3_sky130.spec]
set channel [open $committed r]
set base [read $channel]
close $channel

# committed spec with some keys given other values
proc variant {args} {
    set text $::base
    foreach {key value} $args {
        if {![regsub -line "^$key\\s.*\$" $text "$key $value" text]} {
            error "no key $key in the committed spec"
        }
    }
    return $text
}

test spec-committed {the committed spec reads} -body {
    set spec [thimux::spec::read $committed]
    list [dict get $spec kit] [dict get $spec bits] [dict get $spec gates_max] \
        [dict get $spec candidates] [dict get $spec slice] [dict size $spec]
} -result {sky130 3 12 8 4 9}

test spec-sg13g2 {the sg13g2 case reads} -body {
    dict get [thimux::spec::read [file join $helpers::root specs tflash3_sg13g2.spec]] kit
} -result sg13g2

test spec-missing-file {a missing file fails} -body {
    thimux::spec::read [file join $helpers::cases no_such.spec]
} -returnCodes error -match glob -result {*cannot read*}

test spec-missing-key {a missing key fails naming it} -body {
    thimux::spec::read [file join $helpers::cases spec_missing_key.spec]
} -returnCodes error -match glob -result {*missing key 'sweep_mv'*}

test spec-unknown-key {an unknown key fails naming it} -body {
    thimux::spec::read [file join $helpers::cases spec_unknown_key.spec]
} -returnCodes error -match glob -result {*unknown key 'corner'*}

test spec-odd-length {a key without a value fails naming it} -body {
    thimux::spec::read [file join $helpers::cases spec_odd_length.spec]
} -returnCodes error -match glob -result {*key 'sweep_mv' has no value*}

test spec-twice {a key given twice fails naming it} -body {
    thimux::spec::read [file join $helpers::cases spec_twice.spec]
} -returnCodes error -match glob -result {*key 'vdd' given twice*}

test spec-not-a-list {an unbalanced brace fails} -body {
    thimux::spec::parse "[variant name tflash3]\nname \{tflash3\n"
} -returnCodes error -match glob -result {*not a Tcl list*}

test spec-no-command {a bracketed command is data, never run} -setup {
    set marker [file join [temporaryDirectory] thimux_spec_marker]
    file delete $marker
} -body {
    set code [catch {thimux::spec::parse [variant name "\[exec touch $marker\]"]} message]
    list $code [string match "*key 'name'*is not a name*" $message] [file exists $marker]
} -cleanup {
    file delete $marker
} -result {1 1 0}

test spec-no-variable {a dollar sign is data, never substituted} -body {
    thimux::spec::parse [variant name {$env(HOME)}]
} -returnCodes error -match glob -result {*key 'name'*is not a name*}

# garbled values
foreach {key value} {
    vdd        abc
    vdd        1.8V
    bits       2.5
    bits       three
    gates_max  12x
    candidates {}
    step_lsb   0..25
    slice      4.0
    sweep_mv   0x
    name       3tflash
    name       {tflash 3}
} {
    test spec-garbled-$key-[string map {{ } _} $value] "$key '$value' fails naming the key" -body {
        thimux::spec::parse [variant $key [list $value]]
    } -returnCodes error -match glob -result "*key '$key'*"
}

# values just past every limit of the key table, both sides
foreach {key low high} {
    bits       1      7
    vdd        0.499  5.001
    gates_max  0      65
    candidates 7      9
    step_lsb   0.0099 1.001
    slice      0      64
    sweep_mv   0.0499 10.001
} {
    foreach value [list $low $high] {
        test spec-limit-$key-$value "$key $value is outside the limits" -body {
            thimux::spec::parse [variant $key $value]
        } -returnCodes error -match glob -result "*key '$key'*outside*"
    }
}

# the limits themselves are in range
foreach {case overrides} {
    bits-low       {bits 2 slice 2}
    bits-high      {bits 6}
    vdd-low        {vdd 0.5}
    vdd-high       {vdd 5.0}
    gates-low      {gates_max 1}
    gates-high     {gates_max 64}
    candidates     {candidates 8}
    step-low       {step_lsb 0.01}
    step-high      {step_lsb 1.0}
    slice-low      {slice 1}
    slice-high     {bits 6 slice 63}
    sweep-low      {sweep_mv 0.05}
    sweep-high     {sweep_mv 10.0}
} {
    test spec-limit-$case "[join $overrides] is accepted" -body {
        set spec [thimux::spec::parse [variant {*}$overrides]]
        set wrong {}
        foreach {key value} $overrides {
            if {[dict get $spec $key] != $value} {
                lappend wrong $key
            }
        }
        set wrong
    } -result {}
}

test spec-candidates-mux {a bank other than the 8 inputs of tmux8 fails} -body {
    thimux::spec::parse [variant candidates 4]
} -returnCodes error -match glob -result {*key 'candidates'*outside 8 to 8*}

test spec-slice-missing-output {a slice past the last output fails} -body {
    thimux::spec::parse [variant slice 8]
} -returnCodes error -match glob -result {*key 'slice'*does not exist*}

foreach key {vdd step_lsb sweep_mv} {
    test spec-nan-$key "$key NaN fails naming the key" -body {
        thimux::spec::parse [variant $key NaN]
    } -returnCodes error -match glob -result "*key '$key'*"
}

test spec-infinite {vdd Inf fails naming the key} -body {
    thimux::spec::parse [variant vdd Inf]
} -returnCodes error -match glob -result {*key 'vdd'*}

test spec-unknown-kit {kit nokit fails naming the key} -body {
    thimux::spec::parse [variant kit nokit]
} -returnCodes error -match glob -result {*key 'kit'*unknown kit 'nokit'*}

cleanupTests
