package require tcltest 2
namespace import tcltest::*
lappend auto_path [file join [file dirname [file normalize [info script]]] .. thimux]
package require thimux
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

proc candidate {code nand nor} {
    dict create code $code nand $nand nor $nor gates [expr {$nand + $nor}]
}

proc bank {output args} {
    dict create kit sky130 outputs [dict create $output [dict create gates_max 12 candidates $args]]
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
cells = ["tblk_a1b1", "tblk_a2b1", "tmux8", "tslice4"]
layout = "build/sky130/gds/{cell}.gds"
}
} -result {tblk_a1b1 tblk_a2b1 tmux8 tslice4}

test cells-config-lines {a cells list over several lines with a trailing comma reads} -body {
    thimux::netlist::config_cells {[library]
cells = [
    "tblk_a1b1",
    "tblk_a2b1",
    "tmux8",
    "tslice4",
]
layout = "build/sky130/gds/{cell}.gds"
}
} -result {tblk_a1b1 tblk_a2b1 tmux8 tslice4}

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
    thimux::netlist::compare_cells {tblk_a1b1 tslice4} {tblk_a1b1 tmux8 tslice4}
} -result {{not listed: tmux8}}

test cells-compare-extra {a listed cell that is not built is reported} -body {
    thimux::netlist::compare_cells {tblk_a1b1 tmux8 tslice4} {tblk_a1b1 tslice4}
} -result {{listed but not built: tmux8}}

test cells-compare-both {a renamed block is reported on both sides} -body {
    thimux::netlist::compare_cells {tblk_a2b1 tmux8 tslice4} {tblk_a1b1 tmux8 tslice4}
} -result {{not listed: tblk_a1b1} {listed but not built: tblk_a2b1}}

test cells-compare-order {equal sets in another order give no difference} -body {
    list [thimux::netlist::compare_cells {tslice4 tmux8 tblk_a2b1 tblk_a1b1} {tblk_a1b1 tblk_a2b1 tmux8 tslice4}] \
        [thimux::netlist::compare_cells {tblk_a1b1 tblk_a2b1 tmux8 tslice4} {tslice4 tmux8 tblk_a2b1 tblk_a1b1}]
} -result {{} {}}

# slice_cells

test cells-slice-shared {a composition shared by two candidates gives one block} -body {
    thimux::netlist::slice_cells [bank 4 [candidate 0 4 7] [candidate 1 1 1] [candidate 2 4 7] [candidate 3 2 1]] 4
} -result {tblk_a4b7 tblk_a1b1 tblk_a2b1 tmux8 tslice4}

test cells-slice-no-candidates {a slice without candidates fails} -body {
    thimux::netlist::slice_cells {kit sky130 outputs {4 {gates_max 12}}} 4
} -returnCodes error -result {netlist: output 4 has no candidates}

test cells-slice-no-output {an output that the bank does not hold fails} -body {
    thimux::netlist::slice_cells [bank 4 [candidate 0 1 1]] 3
} -returnCodes error -result {netlist: the bank has no output 3}

test cells-slice-no-outputs {a bank without outputs fails} -body {
    thimux::netlist::slice_cells {kit sky130} 4
} -returnCodes error -result {netlist: the bank has no outputs}

test cells-slice-no-nor {a candidate without nor fails} -body {
    thimux::netlist::slice_cells [bank 4 [candidate 0 1 1] {code 1 nand 2 gates 2}] 4
} -returnCodes error -result {netlist: a candidate of output 4 has no 'nor'}

test cells-slice-code-order {a candidate out of code order fails} -body {
    thimux::netlist::slice_cells [bank 4 [candidate 1 1 1] [candidate 0 2 1]] 4
} -returnCodes error -result {netlist: output 4 lists code 1 where code 0 belongs}

# bank_cells

test cells-bank-shared {blocks shared by two slices are listed once, tflash3 only with every output} -body {
    set bank [dict create kit sky130 outputs [dict create \
        1 [dict create candidates [list [candidate 0 0 4] [candidate 1 1 4]]] \
        2 [dict create candidates [list [candidate 0 1 4] [candidate 1 1 2]]]]]
    list [thimux::netlist::bank_cells $bank 3] [thimux::netlist::bank_cells $bank 1]
} -result {{tblk_a0b4 tblk_a1b4 tblk_a1b2 tmux8 tslice1 tslice2} {tblk_a0b4 tblk_a1b4 tblk_a1b2 tmux8 tslice1 tslice2}}

test cells-bank-whole {a bank of outputs 1 to 3 of a 2-bit converter ends in tflash3} -body {
    set bank [dict create outputs [dict create \
        3 [dict create candidates [list [candidate 0 2 0]]] \
        1 [dict create candidates [list [candidate 0 0 2]]] \
        2 [dict create candidates [list [candidate 0 1 1]]]]]
    thimux::netlist::bank_cells $bank 2
} -result {tblk_a0b2 tblk_a1b1 tblk_a2b0 tmux8 tslice1 tslice2 tslice3 tflash3}

# command line

test cells-cli-match {a configuration that lists every cell of the bank passes} -body {
    run_cells cells_bank.dict cells_full.toml
} -match glob -result {0 {*lists the 10 cells of the bank}}

test cells-cli-bank {a configuration that lists every cell of a whole bank, tflash3 included, passes} -body {
    run_cells bank_full.dict cells_bank_full.toml
} -match glob -result {0 {*lists the 26 cells of the bank}}

test cells-cli-converter {a configuration of every slice without tflash3 fails and names it} -body {
    run_cells bank_full.dict cells_bank_no_tflash3.toml
} -match glob -result {1 {*not listed: tflash3}}

test cells-cli-slice {a configuration of output 4's slice alone fails against a whole bank} -body {
    lassign [run_cells bank_full.dict cells_full.toml] status message
    list $status [string match {*not listed: tblk_a0b5, *tslice7, tflash3*} $message]
} -result {1 1}

test cells-cli-short {a configuration one cell short exits non-zero and names the cell} -body {
    lassign [run_cells cells_bank.dict cells_short.toml] status message
    list $status [string match {*not listed: tblk_a2b1*} $message]
} -result {1 1}

cleanupTests
