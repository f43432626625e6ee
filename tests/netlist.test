package require tcltest 2
namespace import tcltest::*
lappend auto_path [file join [file dirname [file normalize [info script]]] .. thimux]
package require thimux
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# instance lines of one subcircuit by instance name, each as a dict of pin
# to net read back through the kit's pin order
proc instances {table text} {
    set cells [dict values [dict get $table cells]]
    set found {}
    foreach line [split $text \n] {
        if {![regexp {^x} $line]} continue
        set words [regexp -all -inline {\S+} $line]
        set cell [lindex $words end]
        set nets [lrange $words 1 end-1]
        if {$cell in $cells} {
            set pins [thimux::kit::pins $table $cell]
            if {[llength $pins] != [llength $nets]} {
                error "[lindex $words 0]: [llength $nets] nets for [llength $pins] pins"
            }
            set connections [dict create cell $cell]
            foreach pin $pins net $nets {
                dict set connections $pin $net
            }
        } else {
            set connections [dict create cell $cell nets $nets]
        }
        dict set found [lindex $words 0] $connections
    }
    return $found
}

proc count_cells {table text} {
    set counts {}
    foreach role {nand4 nor4 inv} {
        set cell [thimux::kit::cell $table $role]
        dict set counts $role [llength [lsearch -all -regexp [split $text \n] "^x\\S+ .* $cell\$"]]
    }
    return $counts
}

foreach kit {sky130 sg13g2} {
    foreach {nand nor} {3 9  0 5  7 0  1 1  12 0} {
        test netlist-counts-$kit-a${nand}b$nor "tblk_a${nand}b$nor on $kit has its gates and one inverter" -body {
            set table [thimux::kit::table $kit]
            set text [thimux::netlist::tblk $table $nand $nor]
            list [lindex [split $text \n] 0] [count_cells $table $text]
        } -result [list ".subckt tblk_a${nand}b$nor vin blk out vdd vss" [list nand4 $nand nor4 $nor inv 1]]
    }
}

test netlist-pins-sky130 {a sky130 nand4 line lists nets in the kit's pin order} -body {
    thimux::netlist::instance [thimux::kit::table sky130] x1 nand4 {A a B b C c D d Y y}
} -result {x1 a b c d vss vss vdd vdd y sky130_fd_sc_hd__nand4_1}

test netlist-pins-sg13g2 {an sg13g2 nand4 line lists nets in the kit's pin order} -body {
    thimux::netlist::instance [thimux::kit::table sg13g2] x1 nand4 {A a B b C c D d Y y}
} -result {x1 y a b c d vdd vss sg13g2_nand4_1}

foreach kit {sky130 sg13g2} {
    test netlist-block-pins-$kit "tblk gates on $kit are tied to vin and drive blk" -body {
        set table [thimux::kit::table $kit]
        set wrong {}
        dict for {name connections} [instances $table [thimux::netlist::tblk $table 2 2]] {
            if {[string match xinv $name]} {
                set expected {A blk Y out}
            } else {
                set expected {A vin B vin C vin D vin Y blk}
            }
            foreach {pin net} $expected {
                if {[dict get $connections $pin] ne $net} {
                    lappend wrong $name.$pin
                }
            }
        }
        set wrong
    } -result {}
}

test netlist-unconnected {a signal pin left open fails} -body {
    thimux::netlist::instance [thimux::kit::table sky130] x1 nand4 {A a B b C c Y y}
} -returnCodes error -match glob -result {*pin D*not connected*}

foreach kit {sky130 sg13g2} {
    test netlist-tmux8-$kit "tmux8 trim bits and data order on $kit" -body {
        set table [thimux::kit::table $kit]
        set text [thimux::netlist::tmux8 $table]
        set cells [instances $table $text]
        set low [dict get $cells xlow]
        set high [dict get $cells xhigh]
        set final [dict get $cells xfinal]
        list [lindex [split $text \n] 0] \
            [dict get $low S0] [dict get $high S0] [dict get $low S1] [dict get $high S1] [dict get $final S] \
            [lmap pin {A0 A1 A2 A3} {dict get $low $pin}] [lmap pin {A0 A1 A2 A3} {dict get $high $pin}] \
            [dict get $final A0] [dict get $final A1] [dict get $final X]
    } -result [list {.subckt tmux8 d0 d1 d2 d3 d4 d5 d6 d7 trim[2] trim[1] trim[0] y vdd vss} \
        {trim[0]} {trim[0]} {trim[1]} {trim[1]} {trim[2]} {d0 d1 d2 d3} {d4 d5 d6 d7} low high y]
}

test netlist-tslice-order {candidate k drives mux input k} -body {
    set compositions {{4 7} {5 7} {5 6} {1 1} {5 4} {3 2} {2 1} {7 3}}
    set text [thimux::netlist::tslice [thimux::kit::table sky130] 4 $compositions]
    set lines [split $text \n]
    set mux [regexp -all -inline {\S+} [lsearch -inline -regexp $lines {^xmux }]]
    set ports [lrange [regexp -all -inline {\S+} [thimux::netlist::tmux8 [thimux::kit::table sky130]]] 2 end]
    set wrong {}
    set k 0
    foreach composition $compositions {
        lassign $composition nand nor
        set block [regexp -all -inline {\S+} [lsearch -inline -regexp $lines "^xblock$k "]]
        if {[lindex $block end] ne [thimux::netlist::tblk_name $nand $nor]} {
            lappend wrong "block $k is [lindex $block end]"
        }
        set out [lindex $block 3]
        if {[lindex $mux [expr {$k + 1}]] ne $out || [lindex $ports $k] ne "d$k"} {
            lappend wrong "candidate $k on [lindex $mux [expr {$k + 1}]]"
        }
        incr k
    }
    list [lindex $lines 0] [lindex $mux end] $wrong
} -result {{.subckt tslice4 vin trim[2] trim[1] trim[0] out vdd vss} tmux8 {}}

test netlist-tflash3-ports {output N drives therm[N-1] from trim(N-1)} -body {
    set text [thimux::netlist::tflash3 {1 2 3 4 5 6 7}]
    set lines [split $text \n]
    set ports [lrange [regexp -all -inline {\S+} [lindex $lines 0]] 2 end]
    set slice3 [regexp -all -inline {\S+} [lsearch -inline -regexp $lines {^xslice3 }]]
    list [llength $ports] [join [lrange $ports 0 3]] [join [lrange $ports 22 end]] [join [lrange $slice3 1 end]]
} -result {31 {vin trim0[2] trim0[1] trim0[0]} {therm[6] therm[5] therm[4] therm[3] therm[2] therm[1] therm[0] vdd vss} {vin trim2[2] trim2[1] trim2[0] therm[2] vdd vss tslice3}}

test netlist-tflash3-gap {a converter with an output missing fails} -body {
    thimux::netlist::tflash3 {1 2 4}
} -returnCodes error -result {netlist: the converter needs outputs 1 to 3 in order, got 1, 2, 4}

foreach {case nand nor message} {
    both-zero  0  0 {a block needs at least one gate}
    negative  -1  3 {gate count '-1' is not a count}
    fraction 2.5  3 {gate count '2.5' is not a count}
    word       x  2 {gate count 'x' is not a count}
} {
    test netlist-bad-count-$case "tblk with $nand and $nor fails" -body {
        thimux::netlist::tblk [thimux::kit::table sky130] $nand $nor
    } -returnCodes error -result "composition: $message"
}

test netlist-tslice-seven {a slice of 7 candidates fails} -body {
    thimux::netlist::tslice [thimux::kit::table sky130] 4 {{1 1} {1 2} {2 1} {1 3} {3 1} {2 3} {3 2}}
} -returnCodes error -match glob -result {*8 candidates, got 7*}

test netlist-tslice-bad-count {a slice with an empty block fails} -body {
    thimux::netlist::tslice [thimux::kit::table sky130] 4 {{1 1} {1 2} {2 1} {1 3} {3 1} {2 3} {3 2} {0 0}}
} -returnCodes error -match glob -result {*at least one gate*}

# Every case (code k and one polarity) is one point of a DC sweep of a case
# number, and table sources set the data and trim levels of each point.
test netlist-tmux8-sim {tmux8 on sky130 at tt passes d_k for every code k} -body {
    set table [thimux::kit::table sky130]
    set vdd 1.8
    set levels {}
    for {set case 0} {$case < 16} {incr case} {
        set code [expr {$case % 8}]
        set polarity [expr {$case / 8}]
        for {set i 0} {$i < 8} {incr i} {
            dict lappend levels d$i [expr {($i == $code) == $polarity ? $vdd : 0.0}]
        }
        foreach bit {0 1 2} {
            dict lappend levels t$bit [expr {($code >> $bit) & 1 ? $vdd : 0.0}]
        }
        dict lappend levels expected [expr {$polarity ? $vdd : 0.0}]
    }
    set body [list [string trimright [thimux::netlist::tmux8 $table]] \
        "vdd vdd 0 $vdd" "vss vss 0 0" "vcase case 0 0"]
    foreach net {d0 d1 d2 d3 d4 d5 d6 d7 t0 t1 t2} {
        set pairs {}
        set case 0
        foreach level [dict get $levels $net] {
            lappend pairs "([expr {$case - 0.4}], $level)" "([expr {$case + 0.4}], $level)"
            incr case
        }
        lappend body "e$net $net 0 table {v(case)} = [join $pairs]"
    }
    lappend body "xmux d0 d1 d2 d3 d4 d5 d6 d7 t2 t1 t0 y vdd vss tmux8"
    set deck [thimux::spice::deck "tmux8 function" $table tt 27 [join $body \n] \
        {"dc vcase 0 15 1" "let out = v(y)" "wrdata mux.data out"}]
    set dir [helpers::run_dir netlist tmux8]
    thimux::spice::run $table $dir $deck
    set data [thimux::spice::read_data [file join $dir mux.data]]

    set wrong {}
    foreach case [dict get $data v-sweep] out [dict get $data out] expected [dict get $levels expected] {
        if {abs($out - $expected) > 0.1 * $vdd} {
            lappend wrong [format "case %g: %.3f V, not %.1f V" $case $out $expected]
        }
    }
    list [llength [dict get $data out]] $wrong
} -result {16 {}}

# command line

proc run_netlist {bank out} {
    set code [catch {exec [info nameofexecutable] [file join $helpers::root thimux thimux] netlist \
        [file join $helpers::root specs tflash3_sky130.spec] -bank $bank -out $out} message]
    list $code $message
}

proc write_case {dir name text} {
    file mkdir $dir
    set path [file join $dir $name]
    set channel [open $path w]
    puts $channel $text
    close $channel
    return $path
}

test netlist-cli-bank {the command writes every cell of a one-output bank and lists them} -body {
    set dir [helpers::run_dir netlist cli]
    lassign [run_netlist [file join $helpers::cases cells_bank.dict] $dir] code message
    list $code $message [string trim [helpers::read_text [file join $dir cells.txt]]]
} -result [list 0 "10 cells in [file join $helpers::root build tests netlist cli]" \
    "tblk_a4b7\ntblk_a5b7\ntblk_a5b6\ntblk_a1b1\ntblk_a5b4\ntblk_a3b2\ntblk_a2b1\ntblk_a7b3\ntmux8\ntslice4"]

test netlist-cli-missing {a bank file that does not exist fails} -body {
    set dir [helpers::run_dir netlist missing]
    run_netlist [file join $dir no_bank.dict] $dir
} -match glob -result {1 {thimux: cannot read '*no_bank.dict'}}

test netlist-cli-garbled {a bank file that is not a dict fails} -body {
    set dir [helpers::run_dir netlist garbled]
    run_netlist [write_case $dir bank.dict "kit sky130 outputs"] $dir
} -match glob -result {1 {thimux: '*bank.dict' is not a dict}}

test netlist-cli-no-outputs {a bank without outputs fails} -body {
    set dir [helpers::run_dir netlist empty]
    run_netlist [write_case $dir bank.dict "kind bank kit sky130"] $dir
} -result {1 {thimux: netlist: the bank has no outputs}}

test netlist-cli-bad-block {a candidate with an empty block fails and writes no cell} -body {
    set dir [helpers::run_dir netlist bad]
    set candidates [list {code 0 nand 0 nor 0}]
    for {set code 1} {$code < 8} {incr code} {
        lappend candidates [list code $code nand $code nor 1]
    }
    set bank [write_case $dir bank.dict [list kind bank kit sky130 outputs [list 4 [list gates_max 12 candidates $candidates]]]]
    list {*}[run_netlist $bank [file join $dir out]] [file exists [file join $dir out]]
} -result {1 {thimux: composition: a block needs at least one gate} 0}

test netlist-cli-out-is-file {an output folder that is a file fails} -body {
    set dir [helpers::run_dir netlist file]
    set out [write_case $dir taken ""]
    lindex [run_netlist [file join $helpers::cases cells_bank.dict] $out] 0
} -result 1

cleanupTests
