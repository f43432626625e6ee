package require tcltest 2
namespace import tcltest::*
lappend auto_path [file join [file dirname [file normalize [info script]]] .. thimux]
package require thimux
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

proc write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc mv {volts} {
    return [format %.3f [expr {1000.0 * $volts}]]
}

# two decimals, with no negative zero
proc r2 {value} {
    return [format %.2f [expr {round($value * 100) / 100.0}]]
}

# seeds

test calibrate-seed {sample 3 gives slice 5 its own seed} -body {
    thimux::calibrate::slice_seed 3 5
} -result 305

test calibrate-seed-apart {the seven slices of two samples draw fourteen seeds} -body {
    set seeds {}
    foreach seed {1 2} {
        foreach output {1 2 3 4 5 6 7} {
            lappend seeds [thimux::calibrate::slice_seed $seed $output]
        }
    }
    llength [lsort -unique $seeds]
} -result 14

test calibrate-seed-nominal {a nominal run keeps the header's seed} -body {
    thimux::calibrate::slice_seed "" 4
} -result {}

test calibrate-seed-bad {a seed that is not a positive count fails} -body {
    thimux::calibrate::slice_seed 0 1
} -returnCodes error -result {calibrate: seed '0' is not a positive count}

test calibrate-seed-output {an output past the stride fails} -body {
    thimux::calibrate::slice_seed 1 100
} -returnCodes error -result {calibrate: output '100' is not 1 to 99}

# the code writer

test calibrate-writer-one-four {codes 1 and 4 set opposite ends of the word} -body {
    list [thimux::transitions::trim_levels 1 1.8] [thimux::transitions::trim_levels 4 1.8]
} -result {{2 0 1 0 0 1.8} {2 1.8 1 0 0 0}}

test calibrate-writer-six-three {codes 6 and 3, each the other reversed} -body {
    list [thimux::transitions::trim_levels 6 1.8] [thimux::transitions::trim_levels 3 1.8]
} -result {{2 1.8 1 1.8 0 0} {2 0 1 1.8 0 1.8}}

foreach code {8 -1 2.5 x} {
    test calibrate-writer-bad-$code "code $code fails" -body {
        thimux::transitions::trim_levels $code 1.8
    } -returnCodes error -result "trim code '$code' is not 0 to 7"
}

# carving the converter

set ports [join [thimux::netlist::tflash3_ports 3]]
proc flat {body} {
    global ports
    return ".subckt tflash3 $ports\n$body\n.ends tflash3\n"
}
set three {
X0 xslice1_blk0 vin vss vss nch w=1 l=0.15
X1 xslice1_cand0 xslice1_blk0 vss vss nch w=1 l=0.15
X2 therm[0] xslice1_cand0 trim0[2] vss nch w=1 l=0.15
X3 therm[0] trim0[1] trim0[0] vdd pch w=1 l=0.15
X4 xslice2_blk0 vin net_1 vss nch w=1 l=0.15
X5 net_1 vin vss vss nch w=1 l=0.15
X6 therm[1] xslice2_blk0 trim1[2] vss nch w=1 l=0.15
X7 therm[1] trim1[1] trim1[0] vdd pch w=1 l=0.15
X8 xslice3_blk0 vin vss vss nch w=1 l=0.15
X9 therm[2] xslice3_blk0 trim2[2] vss nch w=1 l=0.15
X10 therm[2] trim2[1] trim2[0] vdd pch w=1 l=0.15
C0 xslice1_blk0 vss 1f
C1 xslice1_cand0 xslice2_blk0 2f
C2 vin vdd 3f
C3 net_1 vin 4f
}

test calibrate-carve {three slices, renamed to the slice's ports and nets} -body {
    set slices [thimux::calibrate::carve [flat $three] 3 full]
    list [dict keys $slices] [lrange [split [string trim [dict get $slices 2]] \n] 1 end]
} -result {{1 2 3} {{.subckt tslice2 vin trim[2] trim[1] trim[0] out vdd vss} {X4 blk0 vin net_1 vss nch w=1 l=0.15} {X5 net_1 vin vss vss nch w=1 l=0.15} {X6 out blk0 trim[2] vss nch w=1 l=0.15} {X7 out trim[1] trim[0] vdd pch w=1 l=0.15} {C1 vss blk0 2f} {C3 net_1 vin 4f} {.ends tslice2}}}

test calibrate-carve-coupling {a capacitor between slices stays in both, its far end on vss} -body {
    set slices [thimux::calibrate::carve [flat $three] 3 full]
    list [regexp -line {^C1 cand0 vss 2f$} [dict get $slices 1]] [regexp -line {^C1 vss blk0 2f$} [dict get $slices 2]] \
        [regexp {C2} [join [dict values $slices]]]
} -result {1 1 0}

# the rails of slices 1 and 2 in pieces, vin and a block output split, a
# capacitor between two pieces of one net
set three_rc [string map {
    "X3 therm[0] trim0[1] trim0[0] vdd " "X3 therm[0] trim0[1] trim0[0] vdd__label9xt1 "
    "X7 therm[1] trim1[1] trim1[0] vdd " "X7 therm[1] trim1[1] trim1[0] vdd__label9xt2 "
    "X4 xslice2_blk0 vin " "X4 xslice2_blk0__a_5_7t0 vin__label1xt3 "
    "X6 therm[1] xslice2_blk0 " "X6 therm[1] xslice2_blk0__a_5_7t1 "
    "C1 xslice1_cand0 xslice2_blk0 " "C1 xslice1_cand0 xslice2_blk0__a_5_7t1 "
} $three]
append three_rc {Rw0 vdd vdd__label9xn0 0.05
Rw1 vdd__label9xn0 vdd__label9xt1 2.5
Rw2 vdd__label9xn0 vdd__label9xt2 3.5
Rw3 vin vin__label1xt3 40
Rw4 xslice2_blk0__a_5_7t0 xslice2_blk0__a_5_7t1 120
C9 xslice2_blk0__a_5_7t0 xslice2_blk0__a_5_7t1 1f
C10 xslice2_blk0__a_5_7t1 vss 5f
}

proc carved_lines {slices output} {
    lrange [split [string trim [dict get $slices $output]] \n] 2 end-1
}

test calibrate-carve-rc-full {the full view keeps each piece, and the rail wiring goes to both slices it feeds} -body {
    set slices [thimux::calibrate::carve [flat $three_rc] 3 full]
    list [lsearch -all -inline -regexp [carved_lines $slices 1] {^(Rw|X3)}] \
        [lsearch -all -inline -regexp [carved_lines $slices 2] {^(Rw|C9|C10|X4 )}] \
        [string equal [dict get [thimux::calibrate::carve [flat $three] 3 full] 3] \
            [string map {"full view, 0" "full view, 0"} [dict get $slices 3]]]
} -result {{{X3 out trim[1] trim[0] vdd__label9xt1 pch w=1 l=0.15} {Rw0 vdd vdd__label9xn0 0.05} {Rw1 vdd__label9xn0 vdd__label9xt1 2.5} {Rw2 vdd__label9xn0 vdd__label9xt2 3.5}} {{X4 blk0__a_5_7t0 vin__label1xt3 net_1 vss nch w=1 l=0.15} {Rw0 vdd vdd__label9xn0 0.05} {Rw1 vdd__label9xn0 vdd__label9xt1 2.5} {Rw2 vdd__label9xn0 vdd__label9xt2 3.5} {Rw3 vin vin__label1xt3 40} {Rw4 blk0__a_5_7t0 blk0__a_5_7t1 120} {C9 blk0__a_5_7t0 blk0__a_5_7t1 1f} {C10 blk0__a_5_7t1 vss 5f}} 1}

test calibrate-carve-rc-reduced {the reduced view merges the small rail resistor and drops capacitors} -body {
    set slices [thimux::calibrate::carve [flat $three_rc] 3]
    list [lsearch -all -inline -regexp [carved_lines $slices 1] {^(Rw|C)}] \
        [lsearch -all -inline -regexp [carved_lines $slices 2] {^(Rw|C)}] [lindex [split [dict get $slices 2] \n] 0]
} -result {{{Rw1 vdd vdd__label9xt1 2.5}} {{Rw2 vdd vdd__label9xt2 3.5} {Rw3 vin vin__label1xt3 40} {Rw4 blk0__a_5_7t0 blk0__a_5_7t1 120}} {* tslice2, carved from the extracted tflash3 (reduced view, 3 resistors, 0 between slices left out)}}

# Slice 1 of three in the kit's device names: vin and the trim inputs meet
# only gates, a rail resistor either side of the 2 Ohm merge, a dead branch
# on the candidate output, a loop of vdd wiring that no device reaches and
# a block output in two pieces that its drains feed.
set gates {
X0 xslice1_blk0__a_1t0 vin__label1xt1 vss__label2xt1 vss__label2xt1 sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 xslice1_cand0 xslice1_blk0__a_1t1 vss__label2xt2 vss__label2xt2 sky130_fd_pr__nfet_01v8 w=1 l=0.15
X2 therm[0] trim0[2]__label3xt1 vss__label2xt2 vss__label2xt2 sky130_fd_pr__nfet_01v8 w=1 l=0.15
X3 therm[0] xslice1_cand0 vdd__label4xt1 vdd__label4xt1 sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X7 therm[0] trim0[1] trim0[0] vss__label2xt2 sky130_fd_pr__nfet_01v8 w=1 l=0.15
X4 xslice2_blk0 vin__label1xt2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X5 therm[1] xslice2_blk0 trim1[2] vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X6 therm[1] trim1[1] trim1[0] vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X8 xslice3_blk0 vin vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X9 therm[2] xslice3_blk0 trim2[2] vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X10 therm[2] trim2[1] trim2[0] vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
R0 vin vin__label1xn1 30
R1 vin__label1xn1 vin__label1xt1 50
R2 vin__label1xn1 vin__label1xt2 50
R3 trim0[2] trim0[2]__label3xt1 200
R4 vss vss__label2xt1 1.99
R5 vss vss__label2xt2 2.01
R6 vdd vdd__label4xt1 7
R7 xslice1_blk0__a_1t0 xslice1_blk0__a_1t1 25
R8 xslice1_cand0 xslice1_cand0__a_1t2 60
R9 xslice1_cand0__a_1t2 xslice1_cand0__a_1t3 60
R10 vdd vdd__label4xt8 5
R11 vdd__label4xt8 vdd__label4xt9 5
R12 vdd__label4xt9 vdd 5
C0 xslice1_cand0__a_1t3 vss 1f
}

test calibrate-carve-reduced-slice {vin and trim joined, the rails either side of 2 Ohm, the dead branch and the loop gone} -body {
    carved_lines [thimux::calibrate::carve [flat $gates] 3] 1
} -result {{X0 blk0__a_1t0 vin vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15} {X1 cand0 blk0__a_1t1 vss__label2xt2 vss__label2xt2 sky130_fd_pr__nfet_01v8 w=1 l=0.15} {X2 out trim[2] vss__label2xt2 vss__label2xt2 sky130_fd_pr__nfet_01v8 w=1 l=0.15} {X3 out cand0 vdd__label4xt1 vdd__label4xt1 sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15} {X7 out trim[1] trim[0] vss__label2xt2 sky130_fd_pr__nfet_01v8 w=1 l=0.15} {R5 vss vss__label2xt2 2.01} {R6 vdd vdd__label4xt1 7} {R7 blk0__a_1t0 blk0__a_1t1 25}}

test calibrate-carve-full-slice {the full view keeps the wiring of vin and trim, the dead branch and its capacitor} -body {
    lsearch -all -inline -regexp [carved_lines [thimux::calibrate::carve [flat $gates] 3 full] 1] {^[RC]}
} -result {{R0 vin vin__label1xn1 30} {R1 vin__label1xn1 vin__label1xt1 50} {R2 vin__label1xn1 vin__label1xt2 50} {R3 trim[2] trim0[2]__label3xt1 200} {R4 vss vss__label2xt1 1.99} {R5 vss vss__label2xt2 2.01} {R6 vdd vdd__label4xt1 7} {R7 blk0__a_1t0 blk0__a_1t1 25} {R8 cand0 cand0__a_1t2 60} {R9 cand0__a_1t2 cand0__a_1t3 60} {C0 cand0__a_1t3 vss 1f}}

test calibrate-carve-merge-order {a 2.01 Ohm rail resistor is kept and a 1.99 Ohm one merged, in either place} -body {
    set swapped [string map {"vss__label2xt1 1.99" "vss__label2xt1 2.01" "vss__label2xt2 2.01" "vss__label2xt2 1.99"} [flat $gates]]
    lsearch -all -inline -regexp [carved_lines [thimux::calibrate::carve $swapped 3] 1] {^R[45] }
} -result {{R4 vss vss__label2xt1 2.01}}

# slice 1 reaches the vdd port only through a node nearer slice 2, and a
# wire joins the two slices' nodes directly
set paths [string map {
    "X3 therm[0] trim0[1] trim0[0] vdd " "X3 therm[0] trim0[1] trim0[0] vdd__label9xt1 "
    "X7 therm[1] trim1[1] trim1[0] vdd " "X7 therm[1] trim1[1] trim1[0] vdd__label9xt2 "
} $three]
append paths {R0 vdd__label9xt1 vdd__label9xn1 50
R1 vdd__label9xt2 vdd__label9xn1 10
R2 vdd__label9xn1 vdd 5
R3 vdd__label9xt1 vdd__label9xt2 1000
}

test calibrate-carve-path {a slice keeps its path to the port through a node nearer another slice} -body {
    set slices [thimux::calibrate::carve [flat $paths] 3]
    list [lsearch -all -inline -regexp [carved_lines $slices 1] {^R}] [lsearch -all -inline -regexp [carved_lines $slices 2] {^R}] \
        [lindex [split [dict get $slices 1] \n] 0]
} -result {{{R0 vdd__label9xt1 vdd__label9xn1 50} {R2 vdd__label9xn1 vdd 5}} {{R1 vdd__label9xt2 vdd__label9xn1 10} {R2 vdd__label9xn1 vdd 5}} {* tslice1, carved from the extracted tflash3 (reduced view, 2 resistors, 1 between slices left out)}}

test calibrate-carve-path-full {the full view keeps the whole rail wiring in both slices} -body {
    set slices [thimux::calibrate::carve [flat $paths] 3 full]
    list [llength [lsearch -all -regexp [carved_lines $slices 1] {^R}]] [llength [lsearch -all -regexp [carved_lines $slices 2] {^R}]]
} -result {4 4}

test calibrate-combine {parallel resistors become one of their parallel value, in either order of their ends} -body {
    thimux::calibrate::combine {{R1 {a b} 30} {X1 {a b c d} nch} {R2 {b a} 60} {R3 {a c} 5} {R4 {c a} 20}}
} -result {{R1 {a b} 20} {X1 {a b c d} nch} {R3 {a c} 4}}

test calibrate-combine-garbled {a resistor value that is no number fails} -body {
    thimux::calibrate::combine {{R1 {a b} 30} {R2 {b a} 6x}}
} -returnCodes error -result {calibrate: resistor R2 has the value '6x'}

test calibrate-deck-klu {the ramps run with KLU and the slice benches' sweeps with the default solver} -body {
    set ramps [split [thimux::calibrate::deck 5 "* tt\n" /tmp/slice.spice 1.8 ""] \n]
    set sweeps [split [thimux::transitions::deck tslice5 "* tt\n" /tmp/slice.spice 1.8] \n]
    list [expr {[lsearch $ramps .options*] < [lsearch $ramps .control]}] [lsearch -all -inline $ramps .options*] \
        [lsearch -all -inline $sweeps .options*]
} -result {1 {{.options klu}} {}}

test calibrate-carve-view {an unknown view fails} -body {
    thimux::calibrate::carve [flat $gates] 3 joined
} -returnCodes error -result {calibrate: view 'joined' is not reduced or full}

foreach {case value} {garbled 1.2.3 zero 0 negative -5 word ohm} {
    test calibrate-carve-ohms-$case "a resistor value that is no resistance fails ($case)" -body {
        thimux::calibrate::carve [string map [list "R6 vdd vdd__label4xt1 7" "R6 vdd vdd__label4xt1 $value"] [flat $gates]] 3
    } -returnCodes error -result "calibrate: resistor R6 has the value '$value'"
}

test calibrate-ohms-suffix {SPICE suffixes scale the value} -body {
    lmap value {2.5 1k 1.5meg 10m 3e2} {thimux::calibrate::ohms R0 $value}
} -result {2.5 1000.0 1500000.0 0.01 300.0}

test calibrate-carve-continued {a continued line is joined} -body {
    set text [string map {"X9 therm[2] xslice3_blk0 trim2[2] vss nch w=1 l=0.15" "X9 therm[2] xslice3_blk0\n+ trim2[2] vss nch w=1 l=0.15"} [flat $three]]
    regexp -line {^X9 out blk0 trim\[2\] vss nch w=1 l=0.15$} [dict get [thimux::calibrate::carve $text 3] 3]
} -result 1

foreach {case text message} [list \
    none ".subckt tslice1 vin\n.ends\n" {calibrate: the netlist holds no subcircuit tflash3} \
    ports ".subckt tflash3 vin vdd vss\n.ends\n" "calibrate: tflash3 has the ports 'vin vdd vss', not '$ports'" \
    ends ".subckt tflash3 $ports\nX0 therm\[0\] vin vss vss nch\n" {calibrate: tflash3 has no .ends} \
    shorted [flat "$three\nX11 xslice1_blk0 xslice2_blk0 vss vss nch w=1 l=0.15"] {calibrate: outputs 1 and 2 share nets} \
    rails [flat "$three\nX11 vdd vin vss vss nch w=1 l=0.15"] {calibrate: device X11 touches only vin and the rails, so it belongs to no slice} \
    trim [regsub -line {^(X10 \S+) trim2\[1\]} [flat $three] {\1 vss}] {calibrate: trim2[1] does not reach the slice of output 3} \
    inductor [flat "$three\nL1 xslice1_blk0 vss 1n"] {calibrate: cannot place element 'L1' of the extracted tflash3 in a slice} \
    stray [flat "$three\nC9 xslice1_nowhere vss 1f"] {calibrate: capacitor C9 joins xslice1_nowhere, which no device reaches} \
    resistor [flat "$three\nR0 xslice1_blk0 xslice1_cand0 10"] {calibrate: resistor R0 joins xslice1_blk0 and xslice1_cand0, two nets} \
    undriven [regsub -all -line {^(X\d+) therm\[2\]} [flat $three] {\1 xslice3_out}] {calibrate: no device drives therm[2]} \
] {
    test calibrate-carve-$case "a netlist that cannot be carved fails ($case)" -body {
        thimux::calibrate::carve $text 3
    } -returnCodes error -result $message
}

# ramps

test calibrate-ramp-plan {two ranges at 0.1 mV a microsecond, lead-in and move of two steps} -body {
    lassign [thimux::calibrate::ramp_plan {{0.1 0.2} {0.3 0.31}} 0.01] corners windows
    list [lmap value $corners {format %.6g $value}] [lmap window $windows {lmap value $window {format %.6g $value}}]
} -result {{0 0.08 0.0012 0.2 0.0014 0.28 0.0017 0.31} {{0.0002 0.0012} {0.0016 0.0017}}}

foreach {case ranges message} {
    empty    {}                      {calibrate: a ramp needs ranges and a positive step}
    flat     {{0.2 0.2}}             {calibrate: a ramp range from 0.2 to 0.2 V}
    overlap  {{0.1 0.2} {0.21 0.3}}  {calibrate: ramp ranges overlap or are out of order at 0.21 V}
    order    {{0.3 0.4} {0.1 0.2}}   {calibrate: ramp ranges overlap or are out of order at 0.1 V}
} {
    test calibrate-ramp-plan-$case "a bad ramp fails ($case)" -body {
        thimux::calibrate::ramp_plan $ranges 0.01
    } -returnCodes error -result $message
}

test calibrate-ramp-commands {the source rewritten, one tran, the nets written and the plot dropped} -body {
    thimux::calibrate::ramp_commands ramp0.data {0 0.08 0.0012 0.2} 0.01 {cand0 out}
} -result {{alter @vin[pwl] = [ 0 0.08 0.0012 0.2 ]} {tran 0.0001 0.0012 0 0.0001} {let ramp = v(vin)} {let cand0 = v(xdut.cand0)} {let out = v(out)} {wrdata ramp0.data ramp cand0 out} {destroy all}}

test calibrate-ramp-commands-net {a net that is no plain name fails} -body {
    thimux::calibrate::ramp_commands ramp0.data {0 0.08 0.0012 0.2} 0.01 {cand0 x.y}
} -returnCodes error -result {calibrate: 'x.y' is not a net of the slice}

# data of a ramp through {0.1 0.2} and {0.3 0.31} at 10 mV a step, with the
# samples of the move between them
proc ramp_file {path {rows {}}} {
    if {$rows eq ""} {
        set rows {
            {0 0.08 0} {0.0001 0.09 0} {0.0002 0.1 0} {0.0007 0.15 1} {0.0012 0.2 1}
            {0.0013 0.24 1} {0.0014 0.28 1} {0.0015 0.29 1} {0.0016 0.3 1} {0.0017 0.31 1}
        }
    }
    set lines [list " time ramp cand0"]
    foreach row $rows {
        lappend lines [join [lmap value $row {format %.10e $value}]]
    }
    write_file $path [join $lines \n]\n
}

test calibrate-ramp-data {each range keeps its samples from the last lead-in step} -body {
    set path [ramp_file [file join [helpers::run_dir calibrate data] ramp0.data]]
    lassign [thimux::calibrate::ramp_plan {{0.1 0.2} {0.3 0.31}} 0.01] corners windows
    set parts [thimux::calibrate::ramp_data $path cand0 {{0.1 0.2} {0.3 0.31}} $windows 0.01]
    lmap part $parts {lmap value [dict get $part ramp] {format %.3f $value}}
} -result {{0.090 0.100 0.150 0.200} {0.290 0.300 0.310}}

test calibrate-ramp-data-short {a ramp that stops early fails} -body {
    set path [ramp_file [file join [helpers::run_dir calibrate data_short] ramp0.data] \
        {{0 0.08 0} {0.0001 0.09 0} {0.0002 0.1 0} {0.0007 0.15 1} {0.0012 0.2 1} {0.0015 0.29 1}}]
    lassign [thimux::calibrate::ramp_plan {{0.1 0.2} {0.3 0.31}} 0.01] corners windows
    thimux::calibrate::ramp_data $path cand0 {{0.1 0.2} {0.3 0.31}} $windows 0.01
} -returnCodes error -match glob -result {calibrate: */ramp0.data covers 0.2900 to 0.2900 V, not 0.3000 to 0.3100 V}

test calibrate-ramp-data-column {a missing column fails} -body {
    set path [ramp_file [file join [helpers::run_dir calibrate data_column] ramp0.data]]
    thimux::calibrate::ramp_data $path {cand0 blk0} {{0.1 0.2}} {{0.0002 0.0012}} 0.01
} -returnCodes error -match glob -result {calibrate: no column 'blk0' in */ramp0.data}

test calibrate-ramp-data-garbled {a garbled number fails} -body {
    set path [file join [helpers::run_dir calibrate data_garbled] ramp0.data]
    write_file $path " time ramp cand0\n0 0.1 0\n1e-4 0.11x 1\n"
    thimux::calibrate::ramp_data $path cand0 {{0.1 0.11}} {{0 1e-4}} 0.01
} -returnCodes error -match glob -result {*ramp0.data line 3*}

# finding a crossing

test calibrate-locate-bracket {a rising net between two samples} -body {
    thimux::calibrate::locate {{0.3 1.8} {0.1 0} {0.2 0.5}} 0.9 1 0.15
} -result {bracket 0.2 0.3}

test calibrate-locate-gap {a crossing between samples too far apart} -body {
    thimux::calibrate::locate {{0.1 0} {0.5 1.8}} 0.9 1 0.15
} -result {gap 0.1 0.5}

foreach {case pairs sense result} {
    rising-low   {{0.1 0} {0.2 0.1}}     1 {above 0.2 0.2}
    rising-high  {{0.1 1.7} {0.2 1.8}}   1 {below 0.1 0.1}
    falling-low  {{0.1 0.1} {0.2 0}}    -1 {below 0.1 0.1}
    falling-high {{0.1 1.8} {0.2 1.7}}  -1 {above 0.2 0.2}
} {
    test calibrate-locate-$case "a net on one side of the level ($case)" -body {
        thimux::calibrate::locate $pairs 0.9 $sense 0.15
    } -result $result
}

test calibrate-locate-empty {no samples fail} -body {
    thimux::calibrate::locate {} 0.9 1 0.15
} -returnCodes error -result {calibrate: no samples to locate a crossing in}

test calibrate-crossing {the samples are taken in order of the input} -body {
    thimux::calibrate::crossing {{0.3 1.8} {0.1 0} {0.2 0.6}} 0.9 cand0
} -match near -result 0.225

test calibrate-between {the crossing between the samples at the ends of a bracket} -body {
    thimux::calibrate::between {{0.1 1.6} {0.2 0.8} {0.3 0.0}} 0.1 0.2 0.9
} -match near -result 0.1875

test calibrate-jumps {a step from rail to rail jumps, a slope does not} -body {
    list [thimux::calibrate::jumps {{0.1 0.05} {0.2 1.75}} 0.1 0.2 0.9] \
        [thimux::calibrate::jumps {{0.1 0.05} {0.2 1.5}} 0.1 0.2 0.9] \
        [thimux::calibrate::jumps {{0.1 1.75} {0.2 0.05}} 0.1 0.2 0.9]
} -result {1 0 1}

test calibrate-merge {overlapping and near ranges are joined, others kept} -body {
    thimux::calibrate::merge {{0.5 0.6} {0.1 0.2} {0.21 0.3} {0.55 0.7}} 0.02
} -result {{0.1 0.3} {0.5 0.7}}

# figures

test calibrate-figures-hand {DNL and INL of seven transitions worked by hand} -body {
    # endpoints 0.1 and 0.4 V: LSB 50 mV; output 3 is 10 mV late and
    # output 6 5 mV early
    set figures [thimux::calibrate::figures {0.10 0.15 0.21 0.25 0.30 0.345 0.40} 0.5]
    list [mv [dict get $figures lsb]] [lmap value [dict get $figures dnl] {r2 $value}] \
        [lmap value [dict get $figures inl] {r2 $value}] [r2 [dict get $figures dnl_max]] \
        [r2 [dict get $figures inl_max]] [dict get $figures dnl_pass]
} -result {50.000 {0.00 0.20 -0.20 0.00 -0.10 0.10} {0.00 0.00 0.20 0.00 0.00 -0.10 0.00} 0.20 0.20 1}

test calibrate-figures-past {a step just past 0.5 LSB fails the pass flag} -body {
    # LSB 60 mV; outputs 3 to 6 lie 30.06 mV late, so step 2 is 1.501 LSB
    set figures [thimux::calibrate::figures {0.1 0.16 0.25006 0.31006 0.37006 0.43006 0.46} 0.5]
    list [format %.3f [dict get $figures dnl_max]] [dict get $figures dnl_pass]
} -result {0.501 0}

test calibrate-figures-inside {a step just inside 0.5 LSB passes} -body {
    set figures [thimux::calibrate::figures {0.1 0.16 0.24994 0.30994 0.36994 0.42994 0.46} 0.5]
    list [format %.3f [dict get $figures dnl_max]] [dict get $figures dnl_pass]
} -result {0.499 1}

test calibrate-figures-order {the largest step is found first or last} -body {
    set first [thimux::calibrate::figures {0.1 0.18 0.22 0.28 0.34 0.40 0.46} 0.5]
    set last [thimux::calibrate::figures {0.1 0.16 0.22 0.28 0.34 0.38 0.46} 0.5]
    list [format %.3f [dict get $first dnl_max]] [format %.3f [dict get $last dnl_max]]
} -result {0.333 0.333}

test calibrate-figures-missing {a missing transition fails} -body {
    thimux::calibrate::figures {0.1 0.15 {} 0.25 0.3 0.35 0.4} 0.5
} -returnCodes error -result {calibrate: output transition '' is not a voltage}

test calibrate-figures-garbled {a garbled transition fails} -body {
    thimux::calibrate::figures {0.1 0.15 0.2x 0.25 0.3 0.35 0.4} 0.5
} -returnCodes error -result {calibrate: output transition '0.2x' is not a voltage}

test calibrate-figures-short {two transitions are too few} -body {
    thimux::calibrate::figures {0.1 0.4} 0.5
} -returnCodes error -result {calibrate: 2 output transitions, at least 3 are needed}

# prediction

# Square-law terms with one threshold: a pure NOR4 block balances at
# 0.4 + 1/9 V and a pure NAND4 block at 0.4 + 2/3 V.
set fitted [dict create vdd 1.8 devices [dict create n {k 4e-4 vt 0.4} p {k 1e-4 vt 0.4} \
    n4 {k 1e-4 vt 0.4} p4 {k 2.5e-5 vt 0.4}]]

test calibrate-predict-hand {the model against measured block outputs, worked by hand} -body {
    lassign [thimux::calibrate::predict_errors $fitted {{{0 1} {1 0}}} {{0.51 1.07}}] worst rows
    list [mv $worst] [lmap row [lindex $rows 0] {lmap value $row {mv $value}}]
} -result {3.333 {{511.111 1.111} {1066.667 -3.333}}}

test calibrate-predict-order {the largest miss is found in either order} -body {
    lassign [thimux::calibrate::predict_errors $fitted {{{1 0}} {{0 1}}} {{1.07} {0.51}}] worst
    mv $worst
} -result 3.333

test calibrate-predict-count {switching points that do not match the candidates fail} -body {
    thimux::calibrate::predict_errors $fitted {{{0 1} {1 0}}} {{0.51}}
} -returnCodes error -result {calibrate: 1 switching points for 2 candidates}

test calibrate-fits-missing {a condition that the fits lack fails} -body {
    thimux::calibrate::fits_condition [dict create conditions [dict create tt_27 $fitted]] ss_-40
} -returnCodes error -result {calibrate: the fits hold no condition ss_-40}

# candidates that out follows: cand0 switches 1 mV early, cand1 with out,
# cand2 equal to cand1
proc stage2_samples {order} {
    set samples {}
    foreach v {0.100 0.1005 0.101 0.1015 0.102} {
        dict lappend samples out [list $v [expr {$v >= 0.1015 ? 1.8 : 0.0}]]
        dict lappend samples cand0 [list $v [expr {$v >= 0.1005 ? 1.8 : 0.0}]]
        dict lappend samples cand1 [list $v [expr {$v >= 0.1015 ? 1.8 : 0.0}]]
        dict lappend samples cand2 [list $v [expr {$v >= 0.1015 ? 1.75 : 0.05}]]
    }
    if {$order eq "reversed"} {
        set swapped [dict create out [dict get $samples out] cand0 [dict get $samples cand1] \
            cand1 [dict get $samples cand0] cand2 [dict get $samples cand2]]
        set samples $swapped
    }
    return $samples
}

test calibrate-followed {out follows the candidate it switches with, not one a step away} -body {
    list [thimux::calibrate::followed [stage2_samples plain] 3 1.8] \
        [thimux::calibrate::followed [stage2_samples reversed] 3 1.8]
} -result {{1 2} {0 2}}

test calibrate-locate-against {a net that falls where it must rise fails} -body {
    thimux::calibrate::locate {{0.1 1.8} {0.2 0}} 0.9 1 0.15
} -returnCodes error -result {falls through 0.9 V between 100.000 and 200.000 mV, where it must rise}

test calibrate-locate-twice {a net that crosses twice fails} -body {
    thimux::calibrate::locate {{0.1 0} {0.2 1.8} {0.3 0} {0.4 1.8}} 0.9 1 0.15
} -returnCodes error -result {crosses 0.9 V 3 times, between 100.000 and 200.000, 200.000 and 300.000, 300.000 and 400.000 mV}

# one slice of kit devices under mismatch in a live session

set table [thimux::kit::table sky130]
set header "[thimux::kit::corner_lib $table tt_mm]\n.option seed=1\n.temp 27\n"
set liveslice [file join $helpers::cases calibrate slice_live.spice]

proc live_stage1 {name seed} {
    global header liveslice
    set dir [helpers::run_dir calibrate live $name]
    set init [file dirname [write_file [file join $dir init .spiceinit] \
        "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"]]
    set saved [array get ::env SPICE_USERINIT_DIR]
    set ::env(SPICE_USERINIT_DIR) $init
    try {
        set session [thimux::calibrate::open_session 1 [write_file [file join $dir header.spice] $header] \
            $liveslice 1.8 $seed [file join $dir run]]
        lassign [thimux::calibrate::stage1 session {0.75 0.8 0.84 0.87 0.89 0.91 0.93 0.94} 0.02 1.8] transitions
        thimux::transitions::finish session
    } finally {
        unset -nocomplain ::env(SPICE_USERINIT_DIR)
        array set ::env $saved
    }
    return $transitions
}

test calibrate-live-same-seed {one slice deck rerun with the same seed draws the same transitions} -body {
    set first [live_stage1 first 101]
    set again [live_stage1 again 101]
    set largest 0.0
    foreach a $first b $again {
        set largest [expr {max($largest, abs($a - $b))}]
    }
    list [llength $first] [expr {$largest <= 0.00001}]
} -result {8 1}

test calibrate-live-two-slices {the seeds of two slices of one sample draw apart} -body {
    set one [live_stage1 one [thimux::calibrate::slice_seed 1 1]]
    set two [live_stage1 two [thimux::calibrate::slice_seed 1 2]]
    set largest 0.0
    foreach a $one b $two {
        set largest [expr {max($largest, abs($a - $b))}]
    }
    expr {$largest > 0.001}
} -result 1

# rails of followed at 10 % and 90 % of vdd, one sample of out and of
# each candidate
proc levels {out candidates} {
    set samples [dict create out [list [list 0.9 $out]]]
    set k 0
    foreach level $candidates {
        dict set samples cand$k [list [list 0.9 $level]]
        incr k
    }
    return $samples
}

test calibrate-followed-low-rail {with out high, candidates under 0.18 V of 1.8 V are not followed, those over it are} -body {
    list [thimux::calibrate::followed [levels 1.8 {0.10 0.17 0.19 0.90}] 4 1.8] \
        [thimux::calibrate::followed [levels 1.2 {0.10 0.13}] 2 1.2]
} -result {{2 3} 1}

test calibrate-followed-high-rail {with out low, candidates over 1.62 V of 1.8 V are not followed, those under it are} -body {
    thimux::calibrate::followed [levels 0.0 {1.70 1.63 1.61 1.00}] 4 1.8
} -result {2 3}

test calibrate-followed-out-rails {out just inside either rail's 10 % band is at that rail, just outside it is not} -body {
    lmap {out candidate} {0.17 1.8 0.19 1.8 1.63 0.0 1.61 0.0} {
        thimux::calibrate::followed [levels $out [list $candidate]] 1 1.8
    }
} -result {{} 0 {} 0}

test calibrate-followed-missing {a candidate without samples fails} -body {
    thimux::calibrate::followed [levels 1.8 {0.9}] 2 1.8
} -returnCodes error -result {key "cand1" not known in dictionary}

cleanupTests
