namespace eval thimux::netlist {
    namespace export tblk_name tblk tmux8 tslice instance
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
proc thimux::netlist::tslice {table candidates} {
    if {[llength $candidates] != 8} {
        error "netlist: a slice takes 8 candidates, got [llength $candidates]"
    }
    set lines [list ".subckt tslice vin trim\[2\] trim\[1\] trim\[0\] out vdd vss"]
    set k 0
    foreach composition $candidates {
        lassign $composition nand nor
        check_composition $nand $nor
        lappend lines "xblock$k vin blk$k cand$k vdd vss [tblk_name $nand $nor]"
        incr k
    }
    lappend lines "xmux cand0 cand1 cand2 cand3 cand4 cand5 cand6 cand7 trim\[2\] trim\[1\] trim\[0\] out vdd vss tmux8"
    lappend lines ".ends tslice"
    return [join $lines \n]\n
}

# candidate compositions of a slice, in code order
proc thimux::netlist::slice_blocks {slice} {
    if {![dict exists $slice candidates]} {
        error "netlist: the slice has no candidates"
    }
    set blocks {}
    foreach candidate [dict get $slice candidates] {
        foreach key {nand nor} {
            if {![dict exists $candidate $key]} {
                error "netlist: a candidate has no '$key'"
            }
        }
        lappend blocks [list [dict get $candidate nand] [dict get $candidate nor]]
    }
    return $blocks
}

# every cell that a slice needs, leaves first
proc thimux::netlist::slice_cells {slice} {
    set cells {}
    foreach block [slice_blocks $slice] {
        set name [tblk_name {*}$block]
        if {$name ni $cells} {
            lappend cells $name
        }
    }
    return [concat $cells tmux8 tslice]
}

namespace eval thimux::cli {}

proc thimux::cli::cmd_netlist {spec arguments} {
    set options [options $arguments {bank out}]
    require $options {bank out}
    set slice [read_dict [dict get $options bank]]
    set table [thimux::kit::table [dict get $spec kit]]
    set blocks [thimux::netlist::slice_blocks $slice]

    set texts [dict create tmux8 [thimux::netlist::tmux8 $table] \
        tslice [thimux::netlist::tslice $table $blocks]]
    foreach block $blocks {
        dict set texts [thimux::netlist::tblk_name {*}$block] [thimux::netlist::tblk $table {*}$block]
    }

    set directory [dict get $options out]
    file mkdir $directory
    foreach cell [thimux::netlist::slice_cells $slice] {
        set channel [open [file join $directory $cell.spice] w]
        puts -nonewline $channel "* $cell, written by thimux netlist\n[dict get $texts $cell]"
        close $channel
    }
    set channel [open [file join $directory cells.txt] w]
    puts $channel [join [thimux::netlist::slice_cells $slice] \n]
    close $channel
    puts "[llength [dict keys $texts]] cells in $directory"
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
    set built [thimux::netlist::slice_cells [read_dict [dict get $options bank]]]
    set listed [thimux::netlist::config_cells [read_file [dict get $options config]]]
    set problems [thimux::netlist::compare_cells $listed $built]
    if {[llength $problems]} {
        fail "[dict get $options config] does not list the cells of the bank: [join $problems {; }]"
    }
    puts "[dict get $options config] lists the [llength $built] cells of the bank"
}
