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
        [dict get $spec candidates] [dict get $spec slice] [dict get $spec block_gates] [dict size $spec]
} -result {sky130 3 12 8 4 {16 16 16 16 16 16 16} 21}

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
    block_gates {12 12 x 12 12 12 12}
    block_gates {12 12 12.5 12 12 12 12}
    bank_yield 0.9x
    bank_yield_dnl_lsb 0.35x
    bank_yield_dnl_lsb {0.35 0.5}
    inl_limit_lsb half
    outer_gates 1.5
    outer_gates one
    draw_seed  seven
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
    lsb_floor_mv 0.999 1000.001
    dnl_limit_lsb 0.0099 2.001
    inl_limit_lsb 0.0099 2.001
    bank_dnl_lsb 0.0099 2.001
    bank_inl_lsb 0.0099 2.001
    bank_yield_dnl_lsb 0.0099 2.001
    bank_yield -0.001 1.001
    bank_draws 9 100001
    draw_seed  0 2147483648
    mismatch_samples 1 1001
    mismatch_gates 0 65
    outer_gates 0 65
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
    bits-low       {bits 2 slice 2 block_gates {{12 12 12}}}
    bits-high      {bits 6 block_gates {{12 12 12 12 12 12 12 12 12 12 12 12 12 12 12 12 12 12 12 12 12 12 12 12 12 12 12 12 12 12 12 12 12 12 12 12 12 12 12 12 12 12 12 12 12 12 12 12 12 12 12 12 12 12 12 12 12 12 12 12 12 12 12}}}
    vdd-low        {vdd 0.5}
    vdd-high       {vdd 5.0}
    gates-low      {gates_max 1}
    gates-high     {gates_max 64}
    floor-low      {lsb_floor_mv 1.0}
    yield-low      {bank_yield 0.0}
    yield-high     {bank_yield 1.0}
    draws-low      {bank_draws 10}
    samples-low    {mismatch_samples 2}
    gates-limits   {block_gates {{1 64 1 64 1 64 1}} outer_gates 1}
    slice-low      {slice 1}
    slice-high     {bits 6 slice 63 block_gates {{1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1}} outer_gates 1}
    sweep-low      {sweep_mv 0.05}
    sweep-high     {sweep_mv 10.0}
} {
    test spec-limit-$case "[join $overrides] is accepted" -body {
        set spec [thimux::spec::parse [variant {*}$overrides]]
        set wrong {}
        foreach {key value} $overrides {
            if {[join [dict get $spec $key]] ne [join $value]} {
                lappend wrong $key
            }
        }
        set wrong
    } -result {}
}

foreach {case value message} {
    zero  {{12 12 12 0 12 12 12}}  {*key 'block_gates'*0 is outside 1 to 64*}
    over  {{12 12 12 65 12 12 12}} {*key 'block_gates'*65 is outside 1 to 64*}
    six   {{12 12 12 12 12 12}}    {*key 'block_gates'*6 gate limits for the 7 outputs*}
    eight {{12 12 12 12 12 12 12 12}} {*key 'block_gates'*8 gate limits for the 7 outputs*}
} {
    test spec-block-gates-$case "block_gates $value fails" -body {
        thimux::spec::parse [variant block_gates $value]
    } -returnCodes error -match glob -result $message
}

test spec-bank-dnl-above {a bank DNL just above the DNL limit fails} -body {
    thimux::spec::parse [variant bank_dnl_lsb 0.51]
} -returnCodes error -match glob -result {*key 'bank_dnl_lsb'*above the DNL limit*}

test spec-bank-dnl-equal {a bank DNL equal to the DNL limit is accepted} -body {
    dict get [thimux::spec::parse [variant bank_dnl_lsb 0.5]] bank_dnl_lsb
} -result 0.5

test spec-bank-inl-above {a bank INL just above the INL limit fails} -body {
    thimux::spec::parse [variant bank_inl_lsb 0.51]
} -returnCodes error -match glob -result {*key 'bank_inl_lsb'*above the INL limit*}

test spec-bank-inl-limit {an INL limit just under the bank INL fails, one equal to it is accepted} -body {
    list [catch {thimux::spec::parse [variant inl_limit_lsb 0.149]} message] $message \
        [dict get [thimux::spec::parse [variant inl_limit_lsb 0.15]] inl_limit_lsb]
} -match glob -result {1 *key 'bank_inl_lsb'*above the INL limit of 0.149 LSB* 0.15}

test spec-yield-dnl-above {a mismatch target just above the DNL limit fails} -body {
    thimux::spec::parse [variant bank_yield_dnl_lsb 0.51]
} -returnCodes error -match glob -result {*key 'bank_yield_dnl_lsb'*above the DNL limit of 0.5 LSB*}

test spec-yield-dnl-equal {a mismatch target equal to the DNL limit is accepted} -body {
    dict get [thimux::spec::parse [variant bank_yield_dnl_lsb 0.5]] bank_yield_dnl_lsb
} -result 0.5

foreach key {bank_yield_dnl_lsb inl_limit_lsb outer_gates} {
    test spec-missing-$key "a spec without $key fails naming it" -body {
        thimux::spec::parse [regsub -line "^$key\\s.*\$" $base ""]
    } -returnCodes error -match glob -result "*missing key '$key'*"
}

foreach {case limits} {
    first {{2 16 16 16 16 16 16}}
    last  {{16 16 16 16 16 16 2}}
} {
    test spec-outer-gates-$case "outer blocks above the gate limit of the $case output fail" -body {
        thimux::spec::parse [variant outer_gates 3 block_gates $limits]
    } -returnCodes error -match glob -result "*key 'outer_gates': 3 gates lie above the gate limit of output*"

    test spec-outer-gates-$case-equal "outer blocks at the gate limit of the $case output are accepted" -body {
        dict get [thimux::spec::parse [variant outer_gates 2 block_gates $limits]] outer_gates
    } -result 2
}

test spec-candidates-mux {a bank other than the 8 inputs of tmux8 fails} -body {
    thimux::spec::parse [variant candidates 4]
} -returnCodes error -match glob -result {*key 'candidates'*outside 8 to 8*}

test spec-slice-missing-output {a slice past the last output fails} -body {
    thimux::spec::parse [variant slice 8]
} -returnCodes error -match glob -result {*key 'slice'*does not exist*}

foreach key {vdd sweep_mv bank_dnl_lsb bank_yield bank_yield_dnl_lsb inl_limit_lsb} {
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

# key table of the reference manual

set manual [helpers::read_text [file join $helpers::root doc spec.rst]]

# Rows of the first list-table as a dict of key and cells, header left out.
# A cell may run on over lines indented past its dash.
proc manual_rows {text} {
    set rows {}
    set row {}
    set inside 0
    foreach line [split $text \n] {
        if {!$inside} {
            set inside [string match ".. list-table::*" $line]
            continue
        }
        if {[regexp {^   \* - (.*)$} $line -> cell]} {
            if {[llength $row]} {
                lappend rows $row
            }
            set row [list $cell]
        } elseif {[regexp {^     - (.*)$} $line -> cell]} {
            lappend row $cell
        } elseif {[regexp {^       +(\S.*)$} $line -> more] && [llength $row]} {
            lset row end "[lindex $row end] $more"
        } elseif {[llength $row] && [regexp {^\S} $line]} {
            break
        }
    }
    if {[llength $row]} {
        lappend rows $row
    }
    set table {}
    foreach row [lrange $rows 1 end] {
        dict set table [lindex $row 0] [lrange $row 1 end]
    }
    return $table
}

proc key_differences {text keys} {
    set listed [dict keys [manual_rows $text]]
    set read [dict keys $keys]
    list [lmap key $listed {expr {$key in $read ? [continue] : $key}}] \
        [lmap key $read {expr {$key in $listed ? [continue] : $key}}]
}

# a bound such as 2^31 - 1 as a number, or the text where it names a key
proc manual_bound {text} {
    if {[regexp {^[0-9.^ -]+$} $text] && ![catch {expr [string map {^ **} $text]} value]} {
        return $value
    }
    return $text
}

test spec-manual-keys {the manual lists exactly the keys that the reader takes} -body {
    key_differences $manual $thimux::spec::keys
} -result {{} {}}

test spec-manual-keys-extra {a key that the reader refuses is caught in the manual} -body {
    set extra [string map [list "   * - sweep_mv\n" "   * - step_lsb\n     - number\n     - 0.01 to 1.0\n     - step\n   * - sweep_mv\n"] $manual]
    key_differences $extra $thimux::spec::keys
} -result {step_lsb {}}

test spec-manual-keys-missing {a key that the manual leaves out is caught} -body {
    regsub {   \* - block_gates\n(     [^\n]*\n)*} $manual {} shorter
    key_differences $shorter $thimux::spec::keys
} -result {{} block_gates}

test spec-manual-rules {every key of the manual has the reader's kind and numeric range, and a meaning} -body {
    set names {identifier name kit kit integer integer number number counts {list of integers}}
    set rows [manual_rows $manual]
    set wrong {}
    dict for {key rule} $thimux::spec::keys {
        lassign [dict get $rows $key] kind range meaning
        lassign $rule reader low high
        if {$kind ne [dict get $names $reader]} {
            lappend wrong "$key kind $kind"
        }
        if {[string trim $meaning] eq ""} {
            lappend wrong "$key without a meaning"
        }
        switch -- $reader {
            kit {
                set listed [regexp -all -inline {``([a-z0-9]+)``} $range]
                if {[lsort [lmap {match name} $listed {set name}]] ne [lsort [thimux::kit::names]]} {
                    lappend wrong "$key range $range"
                }
            }
            integer - number - counts {
                if {![regexp {(\S+) to (.+?)(?: for each output.*)?$} $range -> first last]} {
                    set first $range
                    set last $range
                }
                set last [manual_bound $last]
                if {![string is double -strict $first] || $first != $low} {
                    lappend wrong "$key low $first"
                }
                if {[string is double -strict $last] && $last != $high} {
                    lappend wrong "$key high $last"
                }
            }
        }
    }
    set wrong
} -result {}

cleanupTests
