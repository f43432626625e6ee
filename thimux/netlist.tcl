namespace eval thimux::netlist {
    namespace export tblk_name tblk tmux8 tslice tflash3 instance
}

proc thimux::netlist::tblk_name {nand nor} {
    return tblk_a${nand}b${nor}
}

# One kit cell, its pins in the kit's order. Signal pins come from the
# connections given, supply and body pins from the kit's supply table.
proc thimux::netlist::instance {table name role connections} {
    set cell [thimux::kit::cell $table $role]
    set nets {}
    foreach pin [thimux::kit::pins $table $cell] {
        if {[dict exists $connections $pin]} {
            lappend nets [dict get $connections $pin]
        } elseif {[dict exists $table supplies $pin]} {
            lappend nets [dict get $table supplies $pin]
        } else {
            error "netlist: pin $pin of $cell is not connected in $name"
        }
    }
    return "$name [join $nets] $cell"
}

proc thimux::netlist::check_composition {nand nor} {
    foreach count [list $nand $nor] {
        if {![string is entier -strict $count] || $count < 0} {
            error "composition: gate count '$count' is not a count"
        }
    }
    if {$nand + $nor == 0} {
        error "composition: a block needs at least one gate"
    }
}

proc thimux::netlist::tblk {table nand nor} {
    check_composition $nand $nor
    set name [tblk_name $nand $nor]
    set tied {A vin B vin C vin D vin Y blk}

    set lines [list ".subckt $name vin blk out vdd vss"]
    for {set i 0} {$i < $nand} {incr i} {
        lappend lines [instance $table xnand$i nand4 $tied]
    }
    for {set i 0} {$i < $nor} {incr i} {
        lappend lines [instance $table xnor$i nor4 $tied]
    }
    lappend lines [instance $table xinv inv {A blk Y out}]
    lappend lines ".ends $name"
    return [join $lines \n]\n
}

# trim[0] drives both mux4 selects S0, trim[1] both S1 and trim[2] the mux2,
# so code k reaches data input k.
proc thimux::netlist::tmux8 {table} {
    set lines [list ".subckt tmux8 d0 d1 d2 d3 d4 d5 d6 d7 trim\[2\] trim\[1\] trim\[0\] y vdd vss"]
    lappend lines [instance $table xlow mux4 {A0 d0 A1 d1 A2 d2 A3 d3 S0 trim[0] S1 trim[1] X low}]
    lappend lines [instance $table xhigh mux4 {A0 d4 A1 d5 A2 d6 A3 d7 S0 trim[0] S1 trim[1] X high}]
    lappend lines [instance $table xfinal mux2 {A0 low A1 high S trim[2] X y}]
    lappend lines ".ends tmux8"
    return [join $lines \n]\n
}

# Candidates are listed by switching point, lowest first, and candidate k
# drives data input k.
proc thimux::netlist::tslice {table output candidates} {
    if {[llength $candidates] != 8} {
        error "netlist: a slice takes 8 candidates, got [llength $candidates]"
    }
    set name [tslice_name $output]
    set lines [list ".subckt $name vin trim\[2\] trim\[1\] trim\[0\] out vdd vss"]
    set k 0
    foreach composition $candidates {
        lassign $composition nand nor
        check_composition $nand $nor
        lappend lines "xblock$k vin blk$k cand$k vdd vss [tblk_name $nand $nor]"
        incr k
    }
    lappend lines "xmux cand0 cand1 cand2 cand3 cand4 cand5 cand6 cand7 trim\[2\] trim\[1\] trim\[0\] out vdd vss tmux8"
    lappend lines ".ends $name"
    return [join $lines \n]\n
}

proc thimux::netlist::tslice_name {output} {
    if {![string is entier -strict $output] || $output < 1} {
        error "netlist: '$output' is not an output"
    }
    return tslice$output
}

# Output N drives therm[N-1] and takes trim(N-1)[2:0], so therm[0] switches
# first as vin rises.
proc thimux::netlist::tflash3_ports {count} {
    set ports vin
    for {set index 0} {$index < $count} {incr index} {
        lappend ports "trim${index}\[2\]" "trim${index}\[1\]" "trim${index}\[0\]"
    }
    for {set index [expr {$count - 1}]} {$index >= 0} {incr index -1} {
        lappend ports "therm\[$index\]"
    }
    return [concat $ports vdd vss]
}

proc thimux::netlist::tflash3 {outputs} {
    set count [llength $outputs]
    set lines [list ".subckt tflash3 [join [tflash3_ports $count]]"]
    set index 0
    foreach output $outputs {
        if {$output != $index + 1} {
            error "netlist: the converter needs outputs 1 to $count in order, got [join $outputs {, }]"
        }
        lappend lines "xslice$output vin trim${index}\[2\] trim${index}\[1\] trim${index}\[0\] therm\[$index\] vdd vss [tslice_name $output]"
        incr index
    }
    lappend lines ".ends tflash3"
    return [join $lines \n]\n
}

proc thimux::netlist::bank_outputs {bank} {
    if {![dict exists $bank outputs] || [dict size [dict get $bank outputs]] == 0} {
        error "netlist: the bank has no outputs"
    }
    return [lsort -integer [dict keys [dict get $bank outputs]]]
}

# candidate compositions of one output's slice, in code order
proc thimux::netlist::slice_blocks {bank output} {
    if {$output ni [bank_outputs $bank]} {
        error "netlist: the bank has no output $output"
    }
    set slice [dict get $bank outputs $output]
    if {![dict exists $slice candidates]} {
        error "netlist: output $output has no candidates"
    }
    set blocks {}
    set code 0
    foreach candidate [dict get $slice candidates] {
        foreach key {code nand nor} {
            if {![dict exists $candidate $key]} {
                error "netlist: a candidate of output $output has no '$key'"
            }
        }
        if {[dict get $candidate code] != $code} {
            error "netlist: output $output lists code [dict get $candidate code] where code $code belongs"
        }
        lappend blocks [list [dict get $candidate nand] [dict get $candidate nor]]
        incr code
    }
    return $blocks
}

# every cell that one output's slice needs, leaves first
proc thimux::netlist::slice_cells {bank output} {
    set cells {}
    foreach block [slice_blocks $bank $output] {
        set name [tblk_name {*}$block]
        if {$name ni $cells} {
            lappend cells $name
        }
    }
    return [concat $cells tmux8 [tslice_name $output]]
}

# every cell of the converter, leaves first; tflash3 only once all outputs
# of the code are in the bank
proc thimux::netlist::bank_cells {bank bits} {
    set blocks {}
    set slices {}
    foreach output [bank_outputs $bank] {
        foreach cell [slice_cells $bank $output] {
            if {[string match tblk_* $cell] && $cell ni $blocks} {
                lappend blocks $cell
            }
        }
        lappend slices [tslice_name $output]
    }
    set cells [concat $blocks tmux8 $slices]
    set all {}
    for {set output 1} {$output < (1 << $bits)} {incr output} {
        lappend all $output
    }
    if {[bank_outputs $bank] eq $all} {
        lappend cells tflash3
    }
    return $cells
}

namespace eval thimux::cli {}

proc thimux::cli::cmd_netlist {spec arguments} {
    set options [options $arguments {bank out}]
    require $options {bank out}
    set bank [read_stage $spec bank [dict get $options bank]]
    set table [thimux::kit::table [dict get $spec kit]]
    set outputs [thimux::netlist::bank_outputs $bank]

    set texts [dict create tmux8 [thimux::netlist::tmux8 $table]]
    foreach output $outputs {
        set blocks [thimux::netlist::slice_blocks $bank $output]
        dict set texts [thimux::netlist::tslice_name $output] [thimux::netlist::tslice $table $output $blocks]
        foreach block $blocks {
            dict set texts [thimux::netlist::tblk_name {*}$block] [thimux::netlist::tblk $table {*}$block]
        }
    }
    set cells [thimux::netlist::bank_cells $bank [dict get $spec bits]]
    if {"tflash3" in $cells} {
        dict set texts tflash3 [thimux::netlist::tflash3 $outputs]
    }

    set directory [dict get $options out]
    file mkdir $directory
    foreach cell $cells {
        set channel [open [file join $directory $cell.spice] w]
        puts -nonewline $channel "* $cell, written by thimux netlist\n[dict get $texts $cell]"
        close $channel
    }
    set channel [open [file join $directory cells.txt] w]
    puts $channel [join $cells \n]
    close $channel
    puts "[llength $cells] cells in $directory"
}

# cell list of a sign-off configuration
proc thimux::netlist::config_cells {text} {
    if {![regexp {(?w)^\s*cells\s*=\s*\[([^\]]*)\]} $text -> body]} {
        error "netlist: the configuration has no cells list"
    }
    set cells {}
    foreach item [split $body ,] {
        set item [string trim $item]
        if {$item eq ""} continue
        if {![regexp {^"([A-Za-z0-9_]+)"$} $item -> name]} {
            error "netlist: unreadable cell entry '$item'"
        }
        lappend cells $name
    }
    if {[llength $cells] == 0} {
        error "netlist: the cells list is empty"
    }
    return $cells
}

# differences between the listed cells and the built ones, empty when equal
proc thimux::netlist::compare_cells {listed built} {
    set problems {}
    set missing [lmap cell $built {expr {$cell in $listed ? [continue] : $cell}}]
    set extra [lmap cell $listed {expr {$cell in $built ? [continue] : $cell}}]
    if {[llength $missing]} {
        lappend problems "not listed: [join $missing {, }]"
    }
    if {[llength $extra]} {
        lappend problems "listed but not built: [join $extra {, }]"
    }
    return $problems
}

# A bank that moves changes the block names, and a cell left off the list
# would then never be checked.
proc thimux::cli::cmd_cells {spec arguments} {
    set options [options $arguments {bank config}]
    require $options {bank config}
    set built [thimux::netlist::bank_cells [read_stage $spec bank [dict get $options bank]] [dict get $spec bits]]
    set listed [thimux::netlist::config_cells [read_file [dict get $options config]]]
    set problems [thimux::netlist::compare_cells $listed $built]
    if {[llength $problems]} {
        fail "[dict get $options config] does not list the cells of the bank: [join $problems {; }]"
    }
    puts "[dict get $options config] lists the [llength $built] cells of the bank"
}
