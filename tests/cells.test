package require tcltest 2
namespace import tcltest::*
lappend auto_path [file join [file dirname [file normalize [info script]]] .. thimux]
package require thimux
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

proc candidate {nand nor} {
    dict create nand $nand nor $nor gates [expr {$nand + $nor}]
}

# exit status and output of the cells command
proc run_cells {bank config} {
    set code [catch {exec [info nameofexecutable] [file join $helpers::root thimux thimux] cells \
        [file join $helpers::root specs tflash3_sky130.spec] \
        -bank [file join $helpers::cases $bank] -config [file join $helpers::cases $config]} message options]
    set status 0
    if {$code} {
        set status -1
        if {[lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS"} {
            set status [lindex [dict get $options -errorcode] 2]
        }
    }
    list $status $message
}

# config_cells

test cells-config-one-line {a cells list on one line reads in order} -body {
    thimux::netlist::config_cells {[library]
cells = ["tblk_a1b1", "tblk_a2b1", "tmux8", "tslice"]
layout = "build/sky130/gds/{cell}.gds"
}
} -result {tblk_a1b1 tblk_a2b1 tmux8 tslice}

test cells-config-lines {a cells list over several lines with a trailing comma reads} -body {
    thimux::netlist::config_cells {[library]
cells = [
    "tblk_a1b1",
    "tblk_a2b1",
    "tmux8",
    "tslice",
]
layout = "build/sky130/gds/{cell}.gds"
}
} -result {tblk_a1b1 tblk_a2b1 tmux8 tslice}

test cells-config-no-key {a configuration without a cells key fails} -body {
    thimux::netlist::config_cells {[library]
layout = "build/sky130/gds/{cell}.gds"
}
} -returnCodes error -result {netlist: the configuration has no cells list}

test cells-config-empty {an empty cells list fails} -body {
    thimux::netlist::config_cells "cells = \[\]\n"
} -returnCodes error -result {netlist: the cells list is empty}

test cells-config-unquoted {an entry without quotes fails} -body {
    thimux::netlist::config_cells "cells = \[tblk_a1b1, \"tmux8\"\]\n"
} -returnCodes error -result {netlist: unreadable cell entry 'tblk_a1b1'}

test cells-config-space {a name with a space fails} -body {
    thimux::netlist::config_cells "cells = \[\"tblk a1b1\", \"tmux8\"\]\n"
} -returnCodes error -result {netlist: unreadable cell entry '"tblk a1b1"'}

# compare_cells

test cells-compare-missing {a built cell that is not listed is reported} -body {
    thimux::netlist::compare_cells {tblk_a1b1 tslice} {tblk_a1b1 tmux8 tslice}
} -result {{not listed: tmux8}}

test cells-compare-extra {a listed cell that is not built is reported} -body {
    thimux::netlist::compare_cells {tblk_a1b1 tmux8 tslice} {tblk_a1b1 tslice}
} -result {{listed but not built: tmux8}}

test cells-compare-both {a renamed block is reported on both sides} -body {
    thimux::netlist::compare_cells {tblk_a2b1 tmux8 tslice} {tblk_a1b1 tmux8 tslice}
} -result {{not listed: tblk_a1b1} {listed but not built: tblk_a2b1}}

test cells-compare-order {equal sets in another order give no difference} -body {
    list [thimux::netlist::compare_cells {tslice tmux8 tblk_a2b1 tblk_a1b1} {tblk_a1b1 tblk_a2b1 tmux8 tslice}] \
        [thimux::netlist::compare_cells {tblk_a1b1 tblk_a2b1 tmux8 tslice} {tslice tmux8 tblk_a2b1 tblk_a1b1}]
} -result {{} {}}

# slice_cells

test cells-slice-shared {a composition shared by two candidates gives one block} -body {
    thimux::netlist::slice_cells [dict create candidates \
        [list [candidate 4 7] [candidate 1 1] [candidate 4 7] [candidate 2 1]]]
} -result {tblk_a4b7 tblk_a1b1 tblk_a2b1 tmux8 tslice}

test cells-slice-no-candidates {a slice without candidates fails} -body {
    thimux::netlist::slice_cells {kit sky130 output 4}
} -returnCodes error -result {netlist: the slice has no candidates}

test cells-slice-no-nor {a candidate without nor fails} -body {
    thimux::netlist::slice_cells [dict create candidates [list [candidate 1 1] {nand 2 gates 2}]]
} -returnCodes error -result {netlist: a candidate has no 'nor'}

# command line

test cells-cli-match {a configuration that lists every cell of the bank passes} -body {
    run_cells cells_bank.dict cells_full.toml
} -match glob -result {0 {*lists the 10 cells of the bank}}

test cells-cli-short {a configuration one cell short exits non-zero and names the cell} -body {
    lassign [run_cells cells_bank.dict cells_short.toml] status message
    list $status [string match {*not listed: tblk_a2b1*} $message]
} -result {1 1}

cleanupTests
