namespace eval thimux::spec {
    namespace export read parse
    variable keys {
        name       identifier
        kit        kit
        bits       {integer 2 6}
        vdd        {number 0.5 5.0}
        gates_max  {integer 1 64}
        candidates {integer 8 8}
        block_gates {counts 1 64}
        outer_gates {integer 1 64}
        slice      {integer 1 63}
        sweep_mv   {number 0.05 10.0}
        lsb_floor_mv {number 1.0 1000.0}
        dnl_limit_lsb {number 0.01 2.0}
        inl_limit_lsb {number 0.01 2.0}
        bank_dnl_lsb {number 0.01 2.0}
        bank_inl_lsb {number 0.01 2.0}
        bank_yield {number 0.0 1.0}
        bank_yield_dnl_lsb {number 0.01 2.0}
        bank_draws {integer 10 100000}
        draw_seed  {integer 1 2147483647}
        mismatch_samples {integer 2 1000}
        mismatch_gates {integer 1 64}
    }
}

# The file is parsed as a list, so brackets and dollar signs are data and
# nothing in it is ever evaluated.
proc thimux::spec::read {path} {
    if {![file readable $path]} {
        error "spec: cannot read '$path'"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    return [parse $text $path]
}

proc thimux::spec::parse {text {source spec}} {
    variable keys
    set body {}
    foreach line [split $text \n] {
        if {[string match "#*" [string trimleft $line]]} continue
        append body $line \n
    }
    if {![string is list $body]} {
        error "spec $source: not a Tcl list of keys and values"
    }
    if {[llength $body] % 2} {
        error "spec $source: key '[lindex $body end]' has no value"
    }

    set spec {}
    foreach {key value} $body {
        if {![dict exists $keys $key]} {
            error "spec $source: unknown key '$key'"
        }
        if {[dict exists $spec $key]} {
            error "spec $source: key '$key' given twice"
        }
        dict set spec $key [check $source $key [dict get $keys $key] $value]
    }
    foreach key [dict keys $keys] {
        if {![dict exists $spec $key]} {
            error "spec $source: missing key '$key'"
        }
    }

    set outputs [expr {(1 << [dict get $spec bits]) - 1}]
    if {[llength [dict get $spec block_gates]] != $outputs} {
        error "spec $source: key 'block_gates': [llength [dict get $spec block_gates]] gate limits for the $outputs outputs of a [dict get $spec bits]-bit converter"
    }
    foreach {key limit name} {bank_dnl_lsb dnl_limit_lsb DNL bank_yield_dnl_lsb dnl_limit_lsb DNL bank_inl_lsb inl_limit_lsb INL} {
        if {[dict get $spec $key] > [dict get $spec $limit]} {
            error "spec $source: key '$key': [dict get $spec $key] LSB lies above the $name limit of [dict get $spec $limit] LSB"
        }
    }
    foreach output [list 1 $outputs] {
        if {[dict get $spec outer_gates] > [lindex [dict get $spec block_gates] $output-1]} {
            error "spec $source: key 'outer_gates': [dict get $spec outer_gates] gates lie above the gate limit of output $output"
        }
    }
    if {[dict get $spec slice] > $outputs} {
        error "spec $source: key 'slice': output [dict get $spec slice] does not exist in a [dict get $spec bits]-bit converter"
    }
    return $spec
}

proc thimux::spec::check {source key rule value} {
    lassign $rule kind low high
    switch -- $kind {
        identifier {
            if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $value]} {
                error "spec $source: key '$key': '$value' is not a name"
            }
        }
        kit {
            if {$value ni [thimux::kit::names]} {
                error "spec $source: key '$key': unknown kit '$value' (known: [join [thimux::kit::names] {, }])"
            }
        }
        integer {
            if {![string is entier -strict $value]} {
                error "spec $source: key '$key': '$value' is not an integer"
            }
            if {$value < $low || $value > $high} {
                error "spec $source: key '$key': $value is outside $low to $high"
            }
        }
        counts {
            if {![string is list $value] || [llength $value] == 0} {
                error "spec $source: key '$key': '$value' is not a list of counts"
            }
            foreach item $value {
                if {![string is entier -strict $item]} {
                    error "spec $source: key '$key': '$item' is not an integer"
                }
                if {$item < $low || $item > $high} {
                    error "spec $source: key '$key': $item is outside $low to $high"
                }
            }
        }
        number {
            if {![string is double -strict $value] || $value != $value} {
                error "spec $source: key '$key': '$value' is not a number"
            }
            if {$value < $low || $value > $high} {
                error "spec $source: key '$key': $value is outside $low to $high"
            }
        }
    }
    return $value
}
