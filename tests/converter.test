package require tcltest 2
namespace import tcltest::*
lappend auto_path [file join [file dirname [file normalize [info script]]] .. thimux]
package require thimux
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set cases [file join $helpers::cases converter]
set build [file join $helpers::root build tests converter]
set spec [thimux::spec::read [file join $helpers::root specs tflash3_sky130.spec]]

proc write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# sign-off variables are put back after every test that sets them
proc save_env {} {
    set ::saved_env [array get ::env SIGNOFF_*]
    lappend ::saved_env {*}[array get ::env SPICE_USERINIT_DIR]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    unset -nocomplain ::env(SPICE_USERINIT_DIR)
}

proc restore_env {} {
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    unset -nocomplain ::env(SPICE_USERINIT_DIR)
    array set ::env $::saved_env
}

proc full_env {dir} {
    file mkdir [file join $dir out]
    return [dict create \
        SIGNOFF_HEADER [write_text [file join $dir header.spice] "* corner and models\n"] \
        SIGNOFF_NETLIST [file join $::cases flat.spice] \
        SIGNOFF_DIR [file join $dir out] \
        SPICE_USERINIT_DIR [file dirname [write_text [file join $dir init .spiceinit] "set ngbehavior=hsa\n"]] \
        SIGNOFF_PROCESS tt \
        SIGNOFF_TEMP 27 \
        SIGNOFF_VDD 1.8]
}

proc set_env {values} {
    dict for {name value} $values {
        set ::env($name) $value
    }
}

# condition names

test converter-condition-nominal {tt 27 C at the spec's supply} -body {
    list [thimux::converter::condition_name $spec {process tt temp 27 vdd 1.8}] \
        [thimux::converter::condition_name $spec {process tt temp 27.0 vdd 1.80}]
} -result {tt_27 tt_27}

test converter-condition-low {ss -40 C at the low supply} -body {
    thimux::converter::condition_name $spec {process ss temp -40 vdd 1.62}
} -result {ss_-40_1.62V}

# mid-scale

set transitions {0.59375 0.625 0.65625 0.6875 0.71875 0.75 0.78125}
set mid_bank [dict create conditions [dict create tt_27 [dict create codes {1 2 3 4 5 6 7} transitions $transitions]]]

test converter-mid-scale {the centre of code 4 lies between outputs 4 and 5} -body {
    thimux::converter::mid_scale $mid_bank tt_27
} -result {vin 0.703125 codes {1 2 3 4 5 6 7} low 0.6875 high 0.71875}

test converter-mid-scale-condition {a condition that the bank does not hold fails} -body {
    thimux::converter::mid_scale $mid_bank ss_-40
} -returnCodes error -result {converter: the bank has no condition ss_-40}

foreach {case fifth} {below 0.65625 equal 0.6875} {
    test converter-mid-scale-order-$case "output 5 $case output 4 fails" -body {
        set bank $mid_bank
        dict set bank conditions tt_27 transitions [lreplace $transitions 4 4 $fifth]
        thimux::converter::mid_scale $bank tt_27
    } -returnCodes error -result "converter: at tt_27 output 5 switches at $fifth V, not above output 4 at 0.6875 V"
}

test converter-mid-scale-codes {six codes fail} -body {
    set bank $mid_bank
    dict set bank conditions tt_27 codes {1 2 3 4 5 6}
    thimux::converter::mid_scale $bank tt_27
} -returnCodes error -result {converter: condition tt_27 of the bank has no seven codes}

# supply count

# At 0.25 V a NAND4 sources 2 uA from 5 uA of supply (3 uA to ground) and a
# NOR4 sinks 3 uA with 1 uA of supply (4 uA to ground).
set supply_curves {
    vin         {0.0 0.5 1.0}
    nand        {3e-6 1e-6 -2e-6}
    nor         {-1e-6 -5e-6 -8e-6}
    nand_supply {6e-6 4e-6 2e-6}
    nor_supply  {1.5e-6 0.5e-6 0.2e-6}
}
set supply_bank {
    outputs {
        3 {candidates {{code 0 nand 2 nor 1} {code 1 nand 1 nor 3}}}
        4 {candidates {{code 0 nand 1 nor 1}}}
    }
}

test converter-supply-per-gate {pull-up and pull-down currents of one gate of each kind} -body {
    set per_gate [dict get [thimux::converter::supply_count $supply_curves $supply_bank 0.25] per_gate]
    lmap key {nand_up nand_down nor_up nor_down} {expr {1e6 * [dict get $per_gate $key]}}
} -match near -result {5 3 1 4}

# a2b1 is held by its pull-down (11 against 10 uA), a1b3 by its pull-up
# (8 against 15 uA) and a1b1 by its pull-up (6 against 7 uA)
test converter-supply-count {each block counts the smaller of its two sums} -body {
    set count [thimux::converter::supply_count $supply_curves $supply_bank 0.25]
    list [expr {1e6 * [dict get $count current]}] [dict get $count blocks]
} -match near -result {24 3}

test converter-ratio-bounds {the supply band is 0.80 / 1.6 to 0.80 x 1.6} -body {
    lmap bound [thimux::converter::count_bounds] {format %.3f $bound}
} -result {0.500 1.280}

# the count at the true ratio, twice and half of it, and just past each bound
foreach {case count} {double 1.6e-3 half 0.4e-3 past-high 1.281e-3 past-low 0.499e-3} {
    test converter-ratio-$case "a count of $count A against 1 mA fails" -body {
        thimux::converter::check_ratio "the supply current" 1e-3 $count {*}[thimux::converter::count_bounds]
    } -returnCodes error -match glob -result {converter: the count of the supply current is * of the simulation, outside 0.5 to 1.28}
}

test converter-ratio-inside {0.80 of the simulation passes} -body {
    format %.4f [thimux::converter::check_ratio "the supply current" 1.6179e-3 1.2948e-3 {*}[thimux::converter::count_bounds]]
} -result 0.8003

test converter-ratio-load-past {a far load 10.1 % over its count fails} -body {
    thimux::converter::check_ratio "the load at far_low" 1.0e-12 1.101e-12 0.9 1.1
} -returnCodes error -result {converter: the count of the load at far_low is 1.101 of the simulation, outside 0.9 to 1.1}

test converter-ratio-garbled {a garbled simulation figure fails} -body {
    thimux::converter::check_ratio "the supply current" nan 1e-3 0.5 2
} -returnCodes error -result {converter: the simulation of the supply current is 'nan'}

test converter-ratio-zero-count {a zero count fails} -body {
    thimux::converter::check_ratio "the supply current" 1e-3 0 0.5 2
} -returnCodes error -result {converter: the count of the supply current is '0'}

test converter-supply-no-column {curves without nand_supply fail} -body {
    thimux::converter::supply_count [dict remove $supply_curves nand_supply] $supply_bank 0.25
} -returnCodes error -result {converter: the curves hold no 'nand_supply' column (curves written before supply currents were kept)}

# usage

set usage_log {Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

No. of Data Rows : 1
Total analysis time (seconds) = 0.125
Total DRAM available = 24101.316 MB.
Maximum ngspice program size =   85.3 MB.
Current ngspice program size =   80.1 MB.
}

test converter-usage {time and size of a log} -body {
    thimux::converter::usage $usage_log
} -result {op_s 0.125 memory_mb 85.3}

test converter-usage-two-times {a log with two time lines fails} -body {
    thimux::converter::usage [string map {"0.125\n" "0.125\nTotal analysis time (seconds) = 0.25\n"} $usage_log]
} -returnCodes error -result {converter: the log holds 2 analysis times, not 1}

test converter-usage-no-time {a log without a time line fails} -body {
    thimux::converter::usage [regsub {Total analysis time[^\n]*\n} $usage_log ""]
} -returnCodes error -result {converter: the log holds 0 analysis times, not 1}

test converter-usage-no-size {a log without the program size fails} -body {
    thimux::converter::usage [regsub {Maximum ngspice[^\n]*\n} $usage_log ""]
} -returnCodes error -result {converter: the log gives no program size}

test converter-usage-garbled {a garbled time fails} -body {
    thimux::converter::usage [string map {0.125 0.1x25} $usage_log]
} -returnCodes error -result {spice: unreadable time line: Total analysis time (seconds) = 0.1x25}

# rail drops at the candidate inverters

proc probe_data {values} {
    set data {}
    foreach output {1 2} {
        for {set k 0} {$k < 8} {incr k} {
            dict set data v(xdut.xslice${output}_blk$k) 0.9
            dict set data v(xdut.xslice${output}_cand$k) 0.9
        }
    }
    foreach {net value} $values {
        dict set data v(xdut.$net) $value
    }
    return $data
}

proc drops {values} {
    set worst [thimux::converter::rail_drops [probe_data $values] 1.8 {1 2}]
    lmap net {vdd vss} {
        lassign [dict get $worst $net] drop where count
        list [format %.4f [expr {1000 * $drop}]] $where $count
    }
}

set probe_pair {xslice1_blk0 0.01 xslice1_cand0 1.7998 xslice2_blk7 1.79 xslice2_cand7 0.0003}

test converter-drops-one-each {one inverter at each rail} -body {
    drops $probe_pair
} -result {{0.2000 {1 0} 1} {0.3000 {2 7} 1}}

foreach {case first second} {larger-first 1.7995 1.7997 larger-second 1.7997 1.7995} {
    test converter-drops-vdd-$case "the larger vdd drop of two is taken, $case" -body {
        drops [concat $probe_pair xslice1_blk3 0.2 xslice1_cand3 $first xslice2_blk1 0.0 xslice2_cand1 $second]
    } -result [list [list 0.5000 [expr {$first < $second ? {1 3} : {2 1}}] 3] {0.3000 {2 7} 1}]
}

foreach {case first second} {larger-first 0.0006 0.0004 larger-second 0.0004 0.0006} {
    test converter-drops-vss-$case "the larger vss rise of two is taken, $case" -body {
        drops [concat $probe_pair xslice1_blk5 1.6 xslice1_cand5 $first xslice2_blk2 1.75 xslice2_cand2 $second]
    } -result [list {0.2000 {1 0} 1} [list 0.6000 [expr {$first > $second ? {1 5} : {2 2}}] 3]]
}

test converter-drops-mid-input {an inverter with its input 0.31 V from a rail is no probe} -body {
    drops [concat $probe_pair xslice1_blk4 0.31 xslice1_cand4 1.0]
} -result {{0.2000 {1 0} 1} {0.3000 {2 7} 1}}

test converter-drops-far-output {a probe 51 mV off its rail fails} -body {
    drops [concat $probe_pair xslice1_blk4 0.29 xslice1_cand4 1.749]
} -returnCodes error -result {converter: the inverter of candidate 4 of output 1 reads 1.7490 V with its input at 0.2900 V}

test converter-drops-no-vss {no inverter at vss fails} -body {
    drops {xslice1_blk0 0.01 xslice1_cand0 1.7998}
} -returnCodes error -result {converter: no candidate inverter sits at vss, so its drop is not probed}

test converter-drops-missing {a missing column fails} -body {
    thimux::converter::rail_drops [dict remove [probe_data $probe_pair] v(xdut.xslice2_cand3)] 1.8 {1 2}
} -returnCodes error -result {converter: the probe data has no column v(xdut.xslice2_cand3)}

test converter-drops-garbled {a garbled value fails} -body {
    drops [concat $probe_pair xslice1_cand6 1.7x]
} -returnCodes error -result {converter: v(xdut.xslice1_cand6) reads '1.7x'}

# supply drop, the two rails added

foreach {case extra sum} {
    vdd-larger {xslice1_blk3 0.2 xslice1_cand3 1.7995} 0.8000
    vss-larger {} 0.5000
} {
    test converter-supply-drop-$case "the vdd drop and the vss rise add, $case" -body {
        set worst [thimux::converter::rail_drops [probe_data [concat $probe_pair $extra]] 1.8 {1 2}]
        format %.4f [expr {1000 * [thimux::converter::supply_drop $worst]}]
    } -result $sum
}

test converter-supply-drop-missing {drops without vss fail} -body {
    thimux::converter::supply_drop {vdd {0.0002 {1 0} 1}}
} -returnCodes error -result {converter: the rail drops hold no vss}

test converter-supply-drop-garbled {a drop that is not a number fails} -body {
    thimux::converter::supply_drop {vdd {0.0002 {1 0} 1} vss {0.3x {2 7} 1}}
} -returnCodes error -result {converter: the vss drop reads '0.3x'}

# thermometer code at mid-scale

proc thermometer {bits} {
    set data {}
    set index 0
    foreach bit [split $bits ""] {
        dict set data therm$index [expr {$bit ? 1.79 : 0.01}]
        incr index
    }
    return $data
}

test converter-code-good {1111000 passes} -body {
    thimux::converter::check_code [thermometer 1111000] 1.8
} -result {}

foreach bits {1110000 1111100} {
    test converter-code-$bits "$bits fails" -body {
        thimux::converter::check_code [thermometer $bits] 1.8
    } -returnCodes error -result "converter: therm\[0:6\] reads $bits at mid-scale, not 1111000"
}

test converter-code-missing {a missing therm column fails} -body {
    thimux::converter::check_code [dict remove [thermometer 1111000] therm6] 1.8
} -returnCodes error -result {converter: no therm6 in the operating point}

# trim sources

test converter-trim-five {code 5 sets bits 2 and 0} -body {
    thimux::converter::trim_sources {5 2} 1.8
} -result {{vt0_2 t0_2 0 1.8} {vt0_1 t0_1 0 0} {vt0_0 t0_0 0 1.8} {vt1_2 t1_2 0 0} {vt1_1 t1_1 0 1.8} {vt1_0 t1_0 0 0}}

foreach {case codes message} {
    high     {8}    {output 1: trim code '8' is not 0 to 7}
    negative {3 -1} {output 2: trim code '-1' is not 0 to 7}
} {
    test converter-trim-$case "code [lindex $codes end] fails" -body {
        thimux::converter::trim_sources $codes 1.8
    } -returnCodes error -result "converter: $message"
}

# converter instance

test converter-dut {trim and therm nets follow the tflash3 port order} -body {
    set words [lrange [regexp -all -inline {\S+} [thimux::converter::dut 7]] 1 end-1]
    set ports [thimux::netlist::tflash3_ports 7]
    set wrong {}
    foreach port $ports net $words {
        if {[regexp {^trim(\d)\[(\d)\]$} $port -> output bit]} {
            set expected t${output}_$bit
        } elseif {[regexp {^therm\[(\d)\]$} $port -> index]} {
            set expected therm$index
        } else {
            set expected $port
        }
        if {$net ne $expected} {
            lappend wrong "$port on $net"
        }
    }
    list [llength $ports] [llength $words] $wrong
} -result {31 31 {}}

test converter-dut-line {the instance line for seven outputs} -body {
    thimux::converter::dut 7
} -result {xdut vin t0_2 t0_1 t0_0 t1_2 t1_1 t1_0 t2_2 t2_1 t2_0 t3_2 t3_1 t3_0 t4_2 t4_1 t4_0 t5_2 t5_1 t5_0 t6_2 t6_1 t6_0 therm6 therm5 therm4 therm3 therm2 therm1 therm0 vdd vss tflash3}

# load lines

set load_points {code4 0.703125 far_low 0.3}
set load_log {Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
load code4 vin 1.25e-12 1.2e-12
No. of Data Rows : 3
load far_low vin 9.5e-13 9.25e-13
}

test converter-loads {every point and source is read back} -body {
    thimux::converter::read_loads $load_log $load_points vin
} -result {code4 {vin {1.25e-12 1.2e-12}} far_low {vin {9.5e-13 9.25e-13}}}

test converter-loads-fields {a line with four fields fails} -body {
    thimux::converter::read_loads [string map {{ 9.5e-13 9.25e-13} { 9.5e-13}} $load_log] $load_points vin
} -returnCodes error -result {converter: unreadable load line: load far_low vin 9.5e-13}

foreach {case value} {zero 0 negative -1.2e-12} {
    test converter-loads-$case "a $case capacitance fails" -body {
        thimux::converter::read_loads [string map [list 1.2e-12 $value] $load_log] $load_points vin
    } -returnCodes error -result "converter: capacitance '$value' in: load code4 vin 1.25e-12 $value"
}

test converter-loads-missing {a point that the log lacks fails} -body {
    thimux::converter::read_loads $load_log [dict replace $load_points code7 0.8] vin
} -returnCodes error -result {converter: no capacitance of vin at code7}

# vin wiring

test converter-wiring {capacitors on vin are summed, others left out} -body {
    set wire [thimux::converter::wiring [file join $cases flat.spice] vin]
    list [expr {1e15 * [dict get $wire capacitance]}] [dict get $wire count]
} -match near -result {0.5 3}

test converter-wiring-unreadable {a value with a unit suffix fails} -body {
    set path [write_text [file join [helpers::run_dir converter wiring] suffix.spice] \
        ".subckt tflash3 vin vdd vss\nCw0 vin a 1.5f\n.ends tflash3\n"]
    thimux::converter::wiring $path vin
} -returnCodes error -result "converter: unreadable capacitor in [file join $build wiring suffix.spice]: Cw0 vin a 1.5f"

# count of the input load

# a1b1 switches at 0.567 V and a0b2 at 0.3 V on the straight-line curves
set load_bank {outputs {1 {candidates {{code 0 nand 1 nor 1} {code 1 nand 0 nor 2}}}}}
set gates {
    code4 {
        vin_nand_low {1e-15 0.8e-15} vin_nand_high {2e-15 1.8e-15}
        vin_nor_low {5e-15 4.5e-15} vin_nor_high {7e-15 6.5e-15}
    }
    far_high {
        vin_nand_low {2e-15 1.6e-15} vin_nand_high {4e-15 3.6e-15}
        vin_nor_low {10e-15 9e-15} vin_nor_high {14e-15 13e-15}
    }
}

test converter-load-count {gates sit high below their block's point and low above it} -body {
    set prepared [thimux::curves::prepare [helpers::linear_curves]]
    lmap {label v} {code4 0.1 code4 0.5 code4 0.9 far_high 0.9} {
        expr {1e15 * [thimux::converter::load_count $prepared $load_bank $gates $label 10e-15 $v]}
    }
} -match near -result {33 29 26 42}

# largest load

test converter-largest {the larger load wins in either order} -body {
    list [thimux::converter::largest {code4 {vin {1.1e-12 1.6e-12}} far_low {vin {1.4e-12 1.3e-12}}} vin] \
        [thimux::converter::largest {far_low {vin {1.4e-12 1.3e-12}} code4 {vin {1.1e-12 1.6e-12}}} vin]
} -result {{far_low 1.4e-12} {far_low 1.4e-12}}

test converter-largest-empty {no loads fail} -body {
    thimux::converter::largest {} vin
} -returnCodes error -result {converter: no loads}

# slice transitions from the values table

set values [helpers::read_text [file join $cases values.csv]]

test converter-slice-transitions {the rows at tt in volts} -body {
    set result [thimux::converter::slice_transitions $values tt 1]
    list [dict keys $result] {*}[lmap k {0 1 2 3 4 5 6 7} {dict get $result 1 $k}]
} -match near -result {1 0.4015 0.40625 0.411 0.41575 0.4205 0.42525 0.43 0.43475}

test converter-slice-header {a wrong header fails} -body {
    thimux::converter::slice_transitions [string map {row,where row,corner} $values] tt 1
} -returnCodes error -result {converter: the values table has the header 'row,corner,value,unit,netlist'}

test converter-slice-missing {a missing row fails} -body {
    thimux::converter::slice_transitions [regsub {slice1_t5,tt[^\n]*\n} $values ""] tt 1
} -returnCodes error -result {converter: the values table has no slice1_t5 at tt}

test converter-slice-unit {a row in volts fails} -body {
    thimux::converter::slice_transitions [string map {415.75,mV 0.41575,V} $values] tt 1
} -returnCodes error -result {converter: row slice1_t3 is in 'V', not mV}

test converter-slice-number {a value that is not a number fails} -body {
    thimux::converter::slice_transitions [string map {415.75 415.7x} $values] tt 1
} -returnCodes error -result {converter: row slice1_t3 at tt holds '415.7x'}

test converter-slice-corner {rows at ss are ignored, and ss alone lacks rows} -body {
    set garbled [string map {409.25,mV 409.x,V} $values]
    list [dict get [thimux::converter::slice_transitions $garbled tt 1] 1 0] \
        [catch {thimux::converter::slice_transitions $values ss 1} message] $message
} -result {0.4015 1 {converter: the values table has no slice1_t2 at ss}}

test converter-values-quoted {a quoted place with a comma is one field} -body {
    lindex [thimux::converter::values_table $values] end
} -result {mc_trim_yield {tt, mean of 40 samples} 1.0 {} layout}

test converter-values-fields {a line of the wrong number of fields fails} -body {
    thimux::converter::values_table "row,where,value,unit,netlist\nslice1_t0,tt,401.5,mV\n"
} -returnCodes error -result {converter: the values table has the line 'slice1_t0,tt,401.5,mV'}

# trim codes and trimmed outputs from the values table

test converter-trim-results {the code and output of the condition asked for, in volts} -body {
    set result [thimux::converter::trim_results $values "tt temp=27" 1]
    list [dict get $result 1 code] [format %.6f [dict get $result 1 volts]] \
        [dict get [thimux::converter::trim_results $values "tt temp=-40" 1] 1 code]
} -result {3 0.415600 5}

test converter-trim-results-missing {a condition without rows fails} -body {
    thimux::converter::trim_results $values "ss temp=27" 1
} -returnCodes error -result {converter: the values table has no trim_out1_code at ss temp=27}

test converter-trim-results-code {a code that is no count of 0 to 7 fails} -body {
    thimux::converter::trim_results [string map {",tt temp=27,3.0," ",tt temp=27,3.5,"} $values] "tt temp=27" 1
} -returnCodes error -result {converter: row trim_out1_code at tt temp=27 holds '3.5'}

test converter-trim-results-unit {an output in volts fails} -body {
    thimux::converter::trim_results [string map {415.6,mV 0.4156,V} $values] "tt temp=27" 1
} -returnCodes error -result {converter: row trim_out1 is in 'V', not mV}

test converter-trim-results-garbled {a garbled output fails} -body {
    thimux::converter::trim_results [string map {415.6 415.x} $values] "tt temp=27" 1
} -returnCodes error -result {converter: row trim_out1 at tt temp=27 holds '415.x'}

test converter-therm-windows {1 mV either side of the output on the 0.1 mV grid} -body {
    concat {*}[dict values [thimux::converter::therm_windows {1 {code 3 volts 0.41563} 2 {code 0 volts 0.5}}]]
} -match near -result {0.4146 0.4166 0.499 0.501}

test converter-therm-compare {the whole converter's output against the bench, either sign} -body {
    set dir [helpers::run_dir converter therm]
    write_text [file join $dir therm1.data] " v-sweep v(therm0)\n0.4155 0\n0.4156 0\n0.4157 1.8\n"
    write_text [file join $dir therm2.data] " v-sweep v(therm1)\n0.4995 0\n0.5 1.8\n"
    set rows [thimux::converter::therm_compare $dir {1 {code 3 volts 0.4156} 2 {code 1 volts 0.5}} \
        {1 {0.4155 0.4157} 2 {0.4995 0.5}} 1.8]
    list [lmap row $rows {format %.2f [expr {1e6 * [lindex $row 4]}]}] \
        [format %.1f [expr {1e6 * [thimux::converter::largest_difference $rows]}]]
} -result {{50.00 -250.00} 250.0}

test converter-therm-compare-column {a sweep without the output's column fails} -body {
    set dir [helpers::run_dir converter therm_column]
    write_text [file join $dir therm1.data] " v-sweep v(therm1)\n0.4155 0\n0.4157 1.8\n"
    thimux::converter::therm_compare $dir {1 {code 3 volts 0.4156}} {1 {0.4155 0.4157}} 1.8
} -returnCodes error -result {converter: the sweep of output 1 has no column v(therm0)}

# sweep windows, 1 mV either side on the 0.25 mV grid

test converter-windows-apart {two transitions far apart keep their own windows} -body {
    concat {*}[thimux::converter::check_windows {2 {0 0.6001} 1 {0 0.5001}}]
} -match near -result {0.499 0.50125 0.599 0.60125}

test converter-windows-merge {two transitions 1.5 mV apart share one window} -body {
    concat {*}[thimux::converter::check_windows {1 {0 0.5001 1 0.5016}}]
} -match near -result {0.499 0.50275}

# whole-converter crossings against the slices

set window_transitions {1 {0 0.5001 1 0.6001}}
set window_spans {{0.499 0.50125} {0.599 0.60125}}

# candidate 1 also crosses in window 0, at 0.5 V, where it must not be read
proc write_windows {dir {drop {}} {falling 0}} {
    set names {v-sweep v(xdut.xslice1_cand0) v(xdut.xslice1_cand1)}
    set keep [lsearch -all -not -exact $names $drop]
    set files {
        window0.data {
            {0.4995 0.0 1.8} {0.5 0.6 0.9} {0.50025 1.2 0.0} {0.5005 1.8 0.0}
        }
        window1.data {
            {0.59975 1.8 0.0} {0.6 1.8 0.0} {0.60025 1.8 0.6} {0.6005 1.8 1.8}
        }
    }
    if {$falling} {
        dict set files window0.data {{0.4995 1.8 1.8} {0.5 1.2 0.9} {0.50025 0.6 0.0} {0.5005 0.0 0.0}}
    }
    dict for {name rows} $files {
        set lines [list [join [lmap index $keep {lindex $names $index}]]]
        foreach row $rows {
            lappend lines [join [lmap index $keep {lindex $row $index}]]
        }
        write_text [file join $dir $name] [join $lines \n]\n
    }
    return $dir
}

test converter-compare-falling {a candidate that falls through vdd/2 fails} -body {
    set dir [write_windows [helpers::run_dir converter compare_falling] {} 1]
    thimux::converter::check_compare $dir $window_transitions $window_spans 1.8
} -returnCodes error -result {candidate 0 of output 1 falls through 0.9 V between 500.000 and 500.250 mV, where it must rise}

test converter-therm-compare-falling {a trimmed output that falls through vdd/2 fails} -body {
    set dir [helpers::run_dir converter therm_falling]
    write_text [file join $dir therm1.data] " v-sweep v(therm0)\n0.4155 1.8\n0.4157 0\n"
    thimux::converter::therm_compare $dir {1 {code 3 volts 0.4156}} {1 {0.4155 0.4157}} 1.8
} -returnCodes error -result {v(therm0) falls through 0.9 V between 415.500 and 415.700 mV, where it must rise}

# cand0 crosses 0.9 V a half step above 0.5 V, cand1 a quarter step above 0.60025 V
test converter-compare {each candidate is read in the window of its own transition} -body {
    set dir [write_windows [helpers::run_dir converter compare]]
    concat {*}[thimux::converter::check_compare $dir $window_transitions $window_spans 1.8]
} -match near -result {1 0 0.5001 0.500125 0.000025 1 1 0.6001 0.6003125 0.0002125}

test converter-compare-column {a window without a candidate's column fails} -body {
    set dir [write_windows [helpers::run_dir converter compare_column] v(xdut.xslice1_cand1)]
    thimux::converter::check_compare $dir $window_transitions $window_spans 1.8
} -returnCodes error -result {converter: window 1 has no column v(xdut.xslice1_cand1)}

# the ramps of the check

test converter-check-deck {a slow ramp through each group of windows, not a DC sweep} -body {
    set deck [thimux::converter::check_deck {header h.spice netlist n.spice vdd 1.8} {0 0 0 0 0 0 0} \
        $window_transitions $window_spans {1 {0.4146 0.4166}}]
    list [regexp -all -line {^dc } $deck] [regexp -all -line {^tran 2\.5e-06 } $deck] \
        [regexp -all -line {^tran 1e-06 } $deck] [regexp -line {^vin vin 0 pwl\(0 0 1 0\)$} $deck] \
        [regexp -line {^wrdata candidates\.data ramp v\(xdut\.xslice1_cand0\) v\(xdut\.xslice1_cand1\)$} $deck] \
        [regexp -line {^wrdata therms\.data ramp v\(therm0\)$} $deck]
} -result {0 1 1 1 1 1}

test converter-decks-klu {the idd and check decks solve the whole extraction with KLU, ahead of the control block} -body {
    set run {header h.spice netlist n.spice vdd 1.8}
    set check [split [thimux::converter::check_deck $run {0 0 0 0 0 0 0} {} {} {1 {0.4146 0.4166}}] \n]
    set idd [split [thimux::converter::idd_deck $run {0 0 0 0 0 0 0} 0.8] \n]
    lmap deck [list $check $idd] {
        expr {[lsearch -exact $deck ".options klu"] >= 0 && [lsearch -exact $deck ".options klu"] < [lsearch -exact $deck .control]}
    }
} -result {1 1}

test converter-check-deck-no-candidates {without candidate windows only the outputs are ramped} -body {
    set deck [thimux::converter::check_deck {header h.spice netlist n.spice vdd 1.8} {0 0 0 0 0 0 0} {} {} {1 {0.4146 0.4166}}]
    list [regexp -all -line {^tran } $deck] [regexp {candidates\.data} $deck]
} -result {1 0}

# a ramp through the two windows, cand0 rising at 0.5 V and cand1 at 0.6 V
proc write_ramp {dir {rows {}}} {
    global window_spans
    lassign [thimux::calibrate::ramp_plan $window_spans 0.00025] corners
    set lines [list "time ramp v(xdut.xslice1_cand0) v(xdut.xslice1_cand1)"]
    set last [expr {[lindex $corners end-1] + 1e-9}]
    for {set time 0.0} {$time <= $last} {set time [expr {$time + 2.5e-6}]} {
        set vin [lindex $corners end]
        for {set index 2} {$index < [llength $corners]} {incr index 2} {
            lassign [lrange $corners $index-2 $index+1] t0 v0 t1 v1
            if {$time <= $t1 + 1e-12} {
                set vin [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
                break
            }
        }
        lappend lines [format "%.9g %.9g %g %g" $time $vin [expr {$vin > 0.5 ? 1.8 : 0}] [expr {$vin > 0.6 ? 1.8 : 0}]]
    }
    if {[llength $rows]} {
        set lines [lrange $lines 0 $rows]
    }
    write_text [file join $dir candidates.data] [join $lines \n]\n
}

test converter-split-ramps {each window of the ramp reads as a sweep of its own} -body {
    set dir [helpers::run_dir converter split]
    write_ramp $dir
    thimux::converter::split_ramps $dir $window_transitions $window_spans {}
    set first [thimux::spice::read_data [file join $dir window0.data]]
    set second [thimux::spice::read_data [file join $dir window1.data]]
    list [dict keys $first] [format %.5f [lindex [dict get $first v-sweep] 0]] \
        [format %.5f [lindex [dict get $second v-sweep] end]] \
        [lmap row [thimux::converter::check_compare $dir $window_transitions $window_spans 1.8] {format %.4f [lindex $row 3]}]
} -result {{v-sweep v(xdut.xslice1_cand0) v(xdut.xslice1_cand1)} 0.49875 0.60125 {0.5001 0.6001}}

test converter-split-ramps-short {a ramp cut short of its last window fails} -body {
    set dir [helpers::run_dir converter split_short]
    write_ramp $dir 12
    thimux::converter::split_ramps $dir $window_transitions $window_spans {}
} -returnCodes error -match glob -result {calibrate: */candidates.data covers *, not 0.5990 to 0.601? V}

# the largest difference against the 0.5 mV of the check

test converter-worst-either-order {the larger difference wins in either order} -body {
    list [thimux::converter::largest_difference {{1 0 0.5 0.5002 0.0002} {1 1 0.6 0.5996 -0.0004}}] \
        [thimux::converter::largest_difference {{1 1 0.6 0.5996 -0.0004} {1 0 0.5 0.5002 0.0002}}]
} -match near -result {0.0004 0.0004}

test converter-worst-below {a difference below the slice counts by its size} -body {
    thimux::converter::largest_difference {{4 4 0.81 0.81 0.0} {4 3 0.8 0.799499 -0.000501}}
} -match near -result 0.000501

test converter-worst-none {no compared rows fail} -body {
    thimux::converter::largest_difference {}
} -returnCodes error -result {converter: no transitions were compared}

test converter-therm-compare-outside {an output that does not cross in its window is kept as outside} -body {
    set dir [helpers::run_dir converter therm_outside]
    write_text [file join $dir therm1.data] " v-sweep v(therm0)\n0.4155 0\n0.4156 0.01\n0.4157 0.02\n"
    set rows [thimux::converter::therm_compare $dir {1 {code 3 volts 0.4156}} {1 {0.4155 0.4157}} 1.8]
    list $rows [llength [thimux::converter::outside $rows]] [thimux::converter::largest_difference $rows]
} -result {{{1 3 0.4156 {} {}}} 1 0.0}

test converter-compare-table {a row outside its window is marked, the largest counts the rest} -body {
    thimux::converter::compare_table {code bench_mV} {{4 5 0.8755 {} {}} {5 6 0.9618 0.9613 -0.0005}} 0.001
} -result {{output  code        bench_mV   whole_mV   diff_mV} {4       5            875.500    outside         -} {5       6            961.800    961.300    -0.500} {} {largest difference 0.500 mV (limit 0.5 mV), 1 outside the window of 1.0 mV either side}}

test converter-worst-outside {a transition outside its window fails the check} -body {
    thimux::converter::check_worst 0.0001 1
} -returnCodes error -result {converter: 1 transitions of the whole converter lie more than 1.0 mV from the slices'}

test converter-worst-at-limit {0.5 mV passes} -body {
    thimux::converter::check_worst 0.0005
} -result {}

test converter-worst-past-limit {0.501 mV fails} -body {
    thimux::converter::check_worst 0.000501
} -returnCodes error -result {converter: the whole converter moves a transition by 0.501 mV, over 0.5 mV}

# transistors of one cell

# extraction writes the kit's model names (sky130_fd_pr__nfet_01v8)
test converter-devices-flat {a flat extracted netlist counts its transistors} -body {
    thimux::converter::device_count [file join $cases flat.spice] tflash3
} -result 4

test converter-devices-words {model names that stand as words are counted} -body {
    set path [write_text [file join [helpers::run_dir converter devices] words.spice] \
        ".subckt tflash3 vin vdd vss\nM0 a vin vss vss nfet w=1 l=0.15\nx1 a vin vdd vdd pfet w=1 l=0.15\nC0 vin a 1e-16\n.ends tflash3\n"]
    thimux::converter::device_count $path tflash3
} -result 2

test converter-devices-other-cell {transistors of other subcircuits are not counted} -body {
    set path [write_text [file join [helpers::run_dir converter devices] two.spice] \
        ".subckt inner a b\nM0 a b 0 0 nfet w=1 l=0.15\n.ends inner\n.subckt tflash3 vin vdd vss\nx1 vin vdd inner\nM1 vin vdd vss vss pfet w=1 l=0.15\n.ends tflash3\n"]
    thimux::converter::device_count $path tflash3
} -result 1

test converter-devices-hierarchical {a cell that only places others has none} -body {
    thimux::converter::device_count [file join $cases hierarchical.spice] tblk_a1b1
} -result 0

test converter-devices-missing {a netlist without the cell fails} -body {
    thimux::converter::device_count [file join $cases flat.spice] tslice4
} -returnCodes error -result "converter: [file join $cases flat.spice] holds no subcircuit tslice4"

# command line, with a stand-in ngspice first on the path

proc fake_ngspice {dir script} {
    file mkdir $dir
    set path [file join $dir ngspice]
    write_text $path "#!/bin/sh\n$script\n"
    file attributes $path -permissions 0755
    return $dir
}

proc run_bench {command bin arguments} {
    set saved $::env(PATH)
    set ::env(PATH) "$bin:$saved"
    set code [catch {exec [info nameofexecutable] [file join $helpers::root thimux thimux] $command \
        [file join $helpers::root specs tflash3_sky130.spec] {*}$arguments} message]
    set ::env(PATH) $saved
    list $code $message
}

proc write_curves {dir} {
    set curves [helpers::linear_curves 0.3 0.7 1e-4 2e-4 181 1.8]
    dict set curves nand_supply [lmap value [dict get $curves nand] {expr {abs($value) + 1e-6}}]
    dict set curves nor_supply [lmap value [dict get $curves nor] {expr {abs($value) + 1e-6}}]
    return [write_text [file join $dir curves.dict] [list kind curves kit sky130 conditions [list tt_27 $curves]]\n]
}

proc bench_arguments {command dir} {
    set arguments [list -bank [file join $::cases bank.dict]]
    if {$command eq "dccheck"} {
        lappend arguments -values [file join $::cases values.csv]
    } else {
        lappend arguments -curves [write_curves $dir]
    }
    return $arguments
}

test converter-cli-idd-kit {thimux idd refuses curves of another kit} -setup save_env -body {
    set dir [helpers::run_dir converter cli_idd_kit]
    set_env [full_env $dir]
    set curves [write_text [file join $dir nokit.dict] [list kind curves kit nokit conditions {}]\n]
    set bin [fake_ngspice [file join $dir bin] "exit 3"]
    run_bench idd $bin [list -bank [file join $::cases bank.dict] -curves $curves]
} -cleanup restore_env -match glob -result {1 {thimux: */nokit.dict holds curves of nokit, the spec is for sky130}}

foreach {command run} {idd {} load gates dccheck {}} {
    test converter-cli-$command-ngspice "thimux $command fails when ngspice exits with an error" -setup save_env -body {
        set dir [helpers::run_dir converter cli_$command]
        set_env [full_env $dir]
        set bin [fake_ngspice [file join $dir bin] "echo 'simulation interrupted'; exit 3"]
        lassign [run_bench $command $bin [bench_arguments $command $dir]] code message
        list $code $message [file exists [file join $dir out {*}$run deck.sp]]
    } -cleanup restore_env -match glob \
        -result [list 1 "thimux: spice: run */out[expr {$run eq "" ? "" : "/$run"}]: ngspice exited with status 3: simulation interrupted" 1]

    test converter-cli-$command-unset "thimux $command outside sign-off names SIGNOFF_DIR" -setup save_env -body {
        set dir [helpers::run_dir converter cli_${command}_unset]
        set bin [fake_ngspice [file join $dir bin] "exit 3"]
        run_bench $command $bin [bench_arguments $command $dir]
    } -cleanup restore_env -result {1 {thimux: transitions: SIGNOFF_DIR is not set}}
}

cleanupTests
