package require csv

namespace eval thimux::converter {
    namespace export mid_scale supply_count idd_deck cvin_deck

    # The count takes each block's weaker network with its output held at
    # the inverter threshold, where the whole block has nearly the supply
    # across that network, so it reads 0.80 of the simulated current at
    # every corner (doc/reports/idd_networks.sp). The band about that ratio
    # stops a count or a bench off by a factor of 2.
    variable count_ratio 0.80
    variable count_band 1.6

    # An inverter whose input lies this close to a rail has its other
    # device off, so its output sits at its own rail and probes it.
    variable probe_input 0.3
    variable probe_output 0.05

    # The whole resistance extraction is solved with KLU: its operating
    # point at ff 125 C took 1.3 s against 57 s with the default solver,
    # with every probe the same to 1e-11 V. The slices keep the default,
    # under which their sweeps converge in a sixth of the iterations.
    variable solver ".options klu"
}

# name of the bank condition that a corner run stands for
proc thimux::converter::condition_name {spec run} {
    set low [expr {abs([dict get $run vdd] - [dict get $spec vdd]) > 1e-6}]
    return [thimux::fit::condition_name [dict create corner [dict get $run process] \
        temp [format %g [dict get $run temp]] vdd [format %g [dict get $run vdd]] low $low]]
}

# Centre of code 4, between the transitions of outputs 4 and 5 with the
# codes that the search picks on the curves at that condition.
proc thimux::converter::mid_scale {bank name} {
    if {![dict exists $bank conditions $name]} {
        error "converter: the bank has no condition $name"
    }
    set condition [dict get $bank conditions $name]
    foreach key {codes transitions} {
        if {![dict exists $condition $key] || [llength [dict get $condition $key]] != 7} {
            error "converter: condition $name of the bank has no seven $key"
        }
    }
    lassign [lrange [dict get $condition transitions] 3 4] low high
    if {$high <= $low} {
        error "converter: at $name output 5 switches at $high V, not above output 4 at $low V"
    }
    return [dict create vin [expr {($low + $high) / 2.0}] codes [dict get $condition codes] \
        low $low high $high]
}

# Supply current of every candidate block at vin from the per-cell currents
# of the curves. A block off balance pulls its output towards a rail until
# the weaker of its two networks sets the current, so each block counts the
# smaller of its pull-up and pull-down sums, both taken with the output held
# at the inverter threshold. Inverters and muxes are left out.
proc thimux::converter::supply_count {curves bank vin} {
    foreach key {vin nand nor nand_supply nor_supply} {
        if {![dict exists $curves $key]} {
            error "converter: the curves hold no '$key' column (curves written before supply currents were kept)"
        }
    }
    set sweep [dict get $curves vin]
    foreach kind {nand nor} {
        set up($kind) [thimux::curves::at $sweep [dict get $curves ${kind}_supply] $vin]
        set down($kind) [expr {$up($kind) - [thimux::curves::at $sweep [dict get $curves $kind] $vin]}]
    }
    set total 0.0
    set blocks 0
    foreach output [thimux::netlist::bank_outputs $bank] {
        foreach block [thimux::netlist::slice_blocks $bank $output] {
            lassign $block nand nor
            set pull_up [expr {$nand * $up(nand) + $nor * $up(nor)}]
            set pull_down [expr {$nand * $down(nand) + $nor * $down(nor)}]
            set total [expr {$total + min($pull_up, $pull_down)}]
            incr blocks
        }
    }
    return [dict create current $total blocks $blocks \
        per_gate [dict create nand_up $up(nand) nand_down $down(nand) nor_up $up(nor) nor_down $down(nor)]]
}

# converter instance with bench nets: vin, t<N>_<bit>, therm<index>
proc thimux::converter::dut {count} {
    set nets {}
    foreach port [thimux::netlist::tflash3_ports $count] {
        if {[regexp {^trim(\d+)\[(\d)\]$} $port -> output bit]} {
            lappend nets t${output}_$bit
        } elseif {[regexp {^therm\[(\d+)\]$} $port -> index]} {
            lappend nets therm$index
        } else {
            lappend nets $port
        }
    }
    return "xdut [join $nets] tflash3"
}

# trim sources at the given codes, bit 2 first
proc thimux::converter::trim_sources {codes vdd} {
    set lines {}
    set output 0
    foreach code $codes {
        if {[catch {thimux::transitions::trim_levels $code $vdd} levels]} {
            error "converter: output [expr {$output + 1}]: $levels"
        }
        foreach {bit level} $levels {
            lappend lines "vt${output}_$bit t${output}_$bit 0 $level"
        }
        incr output
    }
    return $lines
}

proc thimux::converter::circuit {title run codes source} {
    set vdd [dict get $run vdd]
    set lines [list "* $title" ".include [dict get $run header]" ".include [dict get $run netlist]" "" \
        [dut [llength $codes]] "vdd vdd 0 $vdd" "vss vss 0 0" $source {*}[trim_sources $codes $vdd]]
    return $lines
}

# Operating point at mid-scale, with every candidate inverter's input and
# output, which probe the rails inside the slices.
proc thimux::converter::idd_deck {run codes vin} {
    variable solver
    set therm [lmap index {0 1 2 3 4 5 6} {string cat therm $index}]
    set probes {}
    for {set output 1} {$output <= [llength $codes]} {incr output} {
        for {set k 0} {$k < 8} {incr k} {
            lappend probes xdut.xslice${output}_blk$k [cand_net $output $k]
        }
    }
    set lines [circuit "idd: supply current of tflash3 at the centre of code 4" $run $codes "vin vin 0 $vin"]
    lappend lines $solver "" .control "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        op "let idd = -i(vdd)" {*}[lmap net $therm {string cat "let $net = v($net)"}] \
        "wrdata idd.data idd [join $therm]" \
        "wrdata probes.data [join [lmap net $probes {string cat v( $net )}]]" \
        "rusage time" "rusage space" .endc .end
    return [join $lines \n]\n
}

# Drop of each rail at the eight candidate inverters of one slice (what
# names it), whose nodes are prefix blk<k> and prefix cand<k> in the probe
# data: a dict of
# net to a dict of candidate to drop. An inverter counts as a probe of vdd
# when its input lies within probe_input of vss, and of vss the other way
# round; its output must then lie within probe_output of that rail.
proc thimux::converter::probe_drops {data prefix vdd what} {
    variable probe_input
    variable probe_output
    set drops {vdd {} vss {}}
    for {set k 0} {$k < 8} {incr k} {
        set values {}
        foreach name [list ${prefix}blk$k ${prefix}cand$k] {
            if {![dict exists $data v($name)]} {
                error "converter: the probe data has no column v($name)"
            }
            set value [lindex [dict get $data v($name)] 0]
            if {![string is double -strict $value]} {
                error "converter: v($name) reads '$value'"
            }
            lappend values $value
        }
        lassign $values input value
        if {$input < $probe_input} {
            set net vdd
            set drop [expr {$vdd - $value}]
        } elseif {$input > $vdd - $probe_input} {
            set net vss
            set drop $value
        } else {
            continue
        }
        if {abs($drop) > $probe_output} {
            error [format "converter: the inverter of candidate %d of %s reads %.4f V with its input at %.4f V" \
                $k $what $value $input]
        }
        dict set drops $net $k $drop
    }
    return $drops
}

# Largest drop of each rail over the candidate inverters of every slice of
# the converter, as {drop {output candidate} inverters}.
proc thimux::converter::rail_drops {data vdd outputs} {
    set worst [dict create vdd {0.0 {} 0} vss {0.0 {} 0}]
    foreach output $outputs {
        dict for {net found} [probe_drops $data xdut.xslice${output}_ $vdd "output $output"] {
            dict for {k drop} $found {
                lassign [dict get $worst $net] largest where count
                if {$drop > $largest || $where eq ""} {
                    set largest $drop
                    set where [list $output $k]
                }
                dict set worst $net [list $largest $where [incr count]]
            }
        }
    }
    foreach net {vdd vss} {
        if {[lindex [dict get $worst $net] 2] == 0} {
            error "converter: no candidate inverter sits at $net, so its drop is not probed"
        }
    }
    return $worst
}

# largest vdd drop and vss rise together, in volts
proc thimux::converter::supply_drop {drops} {
    set sum 0.0
    foreach net {vdd vss} {
        if {![dict exists $drops $net]} {
            error "converter: the rail drops hold no $net"
        }
        set drop [lindex [dict get $drops $net] 0]
        if {![string is double -strict $drop] || $drop != $drop} {
            error "converter: the $net drop reads '$drop'"
        }
        set sum [expr {$sum + $drop}]
    }
    return $sum
}

# Analysis seconds of the operating point and the peak size of ngspice,
# from its log.
proc thimux::converter::usage {log} {
    set times [thimux::spice::analysis_times $log]
    set peak ""
    foreach line [split $log \n] {
        if {[regexp {^Maximum ngspice program size =\s*(\S+) MB\.?\s*$} $line -> value]} {
            if {![string is double -strict $value]} {
                error "converter: unreadable size line: $line"
            }
            set peak $value
        }
    }
    if {[llength $times] != 1} {
        error "converter: the log holds [llength $times] analysis times, not 1"
    }
    if {$peak eq ""} {
        error "converter: the log gives no program size"
    }
    return [dict create op_s [lindex $times 0] memory_mb $peak]
}

# Transistors inside the subcircuit of one cell, which holds them all once
# the cell is extracted flat and none where it only places other cells.
proc thimux::converter::device_count {netlist cell} {
    set text [thimux::transitions::read_text $netlist]
    set inside 0
    set found 0
    set mos 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} {
            set inside [expr {$name eq $cell}]
            incr found $inside
        } elseif {[regexp -nocase {^\s*\.ends} $line]} {
            set inside 0
        } elseif {$inside && [regexp -nocase {^\s*[mx]\S*\s.*(?:\m|_)(nfet|pfet|nmos|pmos)} $line]} {
            incr mos
        }
    }
    if {!$found} {
        error "converter: $netlist holds no subcircuit $cell"
    }
    return $mos
}

# code 4 on the thermometer: the four lowest outputs high, the rest low
proc thimux::converter::check_code {data vdd} {
    set code {}
    foreach index {0 1 2 3 4 5 6} {
        if {![dict exists $data therm$index]} {
            error "converter: no therm$index in the operating point"
        }
        lappend code [expr {[lindex [dict get $data therm$index] 0] > $vdd / 2.0}]
    }
    if {$code ne {1 1 1 1 0 0 0}} {
        error "converter: therm\[0:6\] reads [join $code {}] at mid-scale, not 1111000"
    }
}

# the band that the supply count must fall in, as a share of the simulation
proc thimux::converter::count_bounds {} {
    variable count_ratio
    variable count_band
    return [list [expr {$count_ratio / $count_band}] [expr {$count_ratio * $count_band}]]
}

# A count that misses the simulation by a factor of 2, or counts the wrong
# network or gate state, falls outside the bounds given.
proc thimux::converter::check_ratio {what measured count low high} {
    foreach {name value} [list simulation $measured count $count] {
        if {[catch {expr {double($value)}} number] || !($number > 0 && $number < Inf)} {
            error "converter: the $name of $what is '$value'"
        }
    }
    set ratio [expr {$count / $measured}]
    if {$ratio < $low || $ratio > $high} {
        error [format "converter: the count of %s is %.3f of the simulation, outside %g to %g" \
            $what $ratio $low $high]
    }
    return $ratio
}

namespace eval thimux::cli {}

# Options of a converter bench, each read, with the kit's table, the run that
# sign-off describes and the bank condition it stands for.
proc thimux::cli::converter_bench {spec arguments keys} {
    set options [options $arguments $keys]
    require $options $keys
    set inputs [dict create bank [read_stage $spec bank [dict get $options bank]] table [thimux::kit::table [dict get $spec kit]]]
    if {"curves" in $keys} {
        dict set inputs curves [read_stage $spec curves [dict get $options curves]]
    }
    if {"values" in $keys} {
        dict set inputs values [read_file [dict get $options values]]
    }
    set run [thimux::transitions::signoff_run]
    dict set inputs run $run
    dict set inputs name [thimux::converter::condition_name $spec $run]
    return $inputs
}

proc thimux::cli::cmd_idd {spec arguments} {
    set inputs [converter_bench $spec $arguments {bank curves}]
    dict with inputs {}
    set point [thimux::converter::mid_scale $bank $name]
    set count [thimux::converter::supply_count [thimux::curves::condition $curves $name] $bank [dict get $point vin]]
    set deck [thimux::converter::idd_deck $run [dict get $point codes] [dict get $point vin]]
    set log [thimux::spice::run $table [dict get $run dir] $deck]
    set data [thimux::spice::read_data [file join [dict get $run dir] idd.data]]
    set vdd [dict get $run vdd]
    thimux::converter::check_code $data $vdd
    set probes [thimux::spice::read_data [file join [dict get $run dir] probes.data]]
    set drops [thimux::converter::rail_drops $probes $vdd [thimux::netlist::bank_outputs $bank]]
    set usage [thimux::converter::usage $log]
    set transistors [thimux::converter::device_count [dict get $run netlist] tflash3]
    thimux::converter::check_ratio "the supply current" [lindex [dict get $data idd] 0] [dict get $count current] \
        {*}[thimux::converter::count_bounds]

    puts [format "mid-scale input %.2f mV, between outputs 4 and 5 at %.2f and %.2f mV, codes %s" \
        [expr {1000 * [dict get $point vin]}] [expr {1000 * [dict get $point low]}] \
        [expr {1000 * [dict get $point high]}] [join [dict get $point codes] {, }]]
    foreach net {vdd vss} {
        lassign [dict get $drops $net] drop where inverters
        puts [format "largest %s drop at candidate %d of output %d, over %d inverters at %s" \
            $net [lindex $where 1] [lindex $where 0] $inverters $net]
    }
    puts [format "idd_mid_ua = %.2f" [expr {1e6 * [lindex [dict get $data idd] 0]}]]
    puts [format "idd_count_ua = %.2f" [expr {1e6 * [dict get $count current]}]]
    puts [format "vdd_drop_mv = %.4f" [expr {1000 * [lindex [dict get $drops vdd] 0]}]]
    puts [format "vss_drop_mv = %.4f" [expr {1000 * [lindex [dict get $drops vss] 0]}]]
    puts [format "supply_drop_mv = %.4f" [expr {1000 * [thimux::converter::supply_drop $drops]}]]
    puts [format "op_s = %.3f" [dict get $usage op_s]]
    puts [format "memory_mb = %.1f" [dict get $usage memory_mb]]
    if {$transistors > 0} {
        puts "transistors = $transistors"
    } else {
        puts "no transistors in tflash3 itself, which places its slices"
    }
}

# Input voltages of the load sweep: every 10 mV over the span and one LSB
# beyond it, the centres of codes 0, 4 and 7, and two points far from every
# window.
proc thimux::converter::load_points {bank name} {
    set condition [dict get $bank conditions $name]
    set transitions [dict get $condition transitions]
    set lsb [dict get $condition lsb]
    set first [lindex $transitions 0]
    set last [lindex $transitions end]
    set points [dict create code0 [expr {$first - $lsb / 2.0}] code7 [expr {$last + $lsb / 2.0}] \
        code4 [dict get [mid_scale $bank $name] vin] far_low 0.3 far_high 1.5]
    set start [expr {ceil(($first - $lsb) * 100.0) / 100.0}]
    for {set v $start} {$v <= $last + $lsb + 1e-9} {set v [expr {$v + 0.01}]} {
        dict set points [format span%.0f [expr {$v * 1000.0}]] [expr {round($v * 1000.0) / 1000.0}]
    }
    return $points
}

# Capacitance on every source named at each point, from the AC input
# current at 1 MHz and 20 MHz (the middle of the three points is not used).
proc thimux::converter::ac_control {sources points} {
    set lines [list .control "set num_threads=1"]
    dict for {label v} $points {
        foreach source $sources {
            lappend lines [format "alter %s dc = %.6f" $source $v]
        }
        lappend lines "ac lin 3 1e6 20e6"
        foreach source $sources {
            lappend lines "let c_$source = -imag(i($source)) / (2 * pi * frequency)" \
                "let slow_$source = c_$source\[0\]" "let fast_$source = c_$source\[2\]" \
                "echo load $label $source \$&slow_$source \$&fast_$source"
        }
    }
    lappend lines .endc .end
    return $lines
}

proc thimux::converter::cvin_deck {run codes points} {
    set lines [circuit "load: input capacitance of tflash3" $run $codes "vin vin 0 dc 0 ac 1"]
    return [join [concat $lines [ac_control vin $points]] \n]\n
}

# one tied NAND4 and NOR4 each with its output held at either rail, every
# input on its own source
proc thimux::converter::gate_deck {table run points} {
    set vdd [dict get $run vdd]
    set lines [list "* load: input capacitance of one tied cell, output held" ".include [dict get $run header]" \
        ".include [dict get $table spice]" "vdd vdd 0 $vdd" "vss vss 0 0" "vhigh high 0 $vdd" "vlow low 0 0"]
    set sources {}
    foreach {role kind} {nand4 nand nor4 nor} {
        foreach rail {low high} {
            set source vin_${kind}_$rail
            lappend lines "$source in_${kind}_$rail 0 dc 0 ac 1" \
                [thimux::netlist::instance $table x${kind}_$rail $role \
                    [list A in_${kind}_$rail B in_${kind}_$rail C in_${kind}_$rail D in_${kind}_$rail Y $rail]]
            lappend sources $source
        }
    }
    return [join [concat $lines [ac_control $sources $points]] \n]\n
}

# load lines of a log: label source c(1 MHz) c(20 MHz)
proc thimux::converter::read_loads {log points sources} {
    set loads {}
    foreach line [split $log \n] {
        if {![string match "load *" $line]} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 5} {
            error "converter: unreadable load line: $line"
        }
        lassign $fields - label source low high
        foreach value [list $low $high] {
            if {![string is double -strict $value] || $value <= 0} {
                error "converter: capacitance '$value' in: $line"
            }
        }
        dict set loads $label $source [list $low $high]
    }
    dict for {label v} $points {
        foreach source $sources {
            if {![dict exists $loads $label $source]} {
                error "converter: no capacitance of $source at $label"
            }
        }
    }
    return $loads
}

# capacitance between vin and every other net of a flat extracted netlist
proc thimux::converter::wiring {netlist net} {
    set text [thimux::transitions::read_text $netlist]
    set total 0.0
    set count 0
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {![string match -nocase c* [lindex $fields 0]] || [llength $fields] < 4} continue
        if {$net ni [lrange $fields 1 2]} continue
        set value [lindex $fields 3]
        if {![string is double -strict $value]} {
            error "converter: unreadable capacitor in $netlist: $line"
        }
        set total [expr {$total + $value}]
        incr count
    }
    return [dict create capacitance $total count $count]
}

# Hand count of the input load at v from the per-gate figures: each block's
# gates with their output at the rail where the block sits, high below its
# transition and low above it.
proc thimux::converter::load_count {prepared bank gates label wire v} {
    set total $wire
    foreach output [thimux::netlist::bank_outputs $bank] {
        foreach block [thimux::netlist::slice_blocks $bank $output] {
            lassign $block nand nor
            set vsw [lindex [thimux::curves::balance $prepared $nand $nor] 0]
            set rail [expr {$v < $vsw ? "high" : "low"}]
            foreach kind {nand nor} count [list $nand $nor] {
                set per_gate [lindex [dict get $gates $label vin_${kind}_$rail] 0]
                set total [expr {$total + $count * $per_gate}]
            }
        }
    }
    return $total
}

# the largest load over the points and where it sits, by the first frequency
proc thimux::converter::largest {loads source} {
    set best ""
    dict for {label values} $loads {
        set c [lindex [dict get $values $source] 0]
        if {$best eq "" || $c > [lindex $best 1]} {
            set best [list $label $c]
        }
    }
    if {$best eq ""} {
        error "converter: no loads"
    }
    return $best
}

namespace eval thimux::converter {
    # time constant that leaves half an LSB after a full-scale step once the
    # gates and mux have had their nanosecond
    variable settle_tau 7.2e-9
}

proc thimux::cli::cmd_load {spec arguments} {
    set inputs [converter_bench $spec $arguments {bank curves}]
    dict with inputs {}
    set prepared [thimux::curves::prepare [thimux::curves::condition $curves $name]]
    set points [thimux::converter::load_points $bank $name]
    set codes [dict get [thimux::converter::mid_scale $bank $name] codes]
    set dir [dict get $run dir]
    set gate_sources {vin_nand_low vin_nand_high vin_nor_low vin_nor_high}

    set log [thimux::spice::run $table [file join $dir gates] [thimux::converter::gate_deck $table $run $points]]
    set gates [thimux::converter::read_loads $log $points $gate_sources]
    set log [thimux::spice::run $table [file join $dir converter] [thimux::converter::cvin_deck $run $codes $points]]
    set loads [thimux::converter::read_loads $log $points vin]
    set wire [thimux::converter::wiring [dict get $run netlist] vin]

    set lines [list "input load of tflash3 at $name, codes [join $codes {, }]" \
        "vin wiring [format %.1f [expr {1e15 * [dict get $wire capacitance]}]] fF in [dict get $wire count] capacitors" \
        "" [format "%-10s %9s %11s %11s %11s" point vin_mV "C_1MHz_pF" "C_20MHz_pF" "count_pF"]]
    set counts {}
    foreach {label v} [lsort -stride 2 -index 1 -real $points] {
        set count [thimux::converter::load_count $prepared $bank $gates $label [dict get $wire capacitance] $v]
        dict set counts $label $count
        lassign [dict get $loads $label vin] low high
        lappend lines [format "%-10s %9.2f %11.4f %11.4f %11.4f" $label [expr {1000 * $v}] \
            [expr {1e12 * $low}] [expr {1e12 * $high}] [expr {1e12 * $count}]]
    }
    lassign [thimux::converter::largest $loads vin] label c
    set resistance [expr {$thimux::converter::settle_tau / $c}]
    lappend lines "" [format "largest %.4f pF at %s (%.2f mV), so the path to vin may hold %.0f Ohm in all" \
        [expr {1e12 * $c}] $label [expr {1000 * [dict get $points $label]}] $resistance]
    set channel [open [file join [dict get $run dir] load.txt] w]
    puts $channel [join $lines \n]
    close $channel
    puts [join $lines \n]

    puts [format "cvin_max_pf = %.4f" [expr {1e12 * $c}]]
    foreach label {code0 code4 code7 far_low far_high} {
        puts [format "cvin_%s_pf = %.4f" $label [expr {1e12 * [lindex [dict get $loads $label vin] 0]}]]
        puts [format "count_%s_pf = %.4f" $label [expr {1e12 * [dict get $counts $label]}]]
    }
    puts [format "path_max_ohm = %.0f" $resistance]

    # away from every window no block is near its balance point
    foreach label {far_low far_high} {
        thimux::converter::check_ratio "the load at $label" [lindex [dict get $loads $label vin] 0] \
            [dict get $counts $label] 0.9 1.1
    }
}

namespace eval thimux::converter {
    # whole-converter DC check: window about each slice transition, step, and
    # the agreement asked of the two
    variable check_window 0.001
    variable check_step 0.00025
    variable check_limit 0.0005
    variable therm_window 0.001
    variable therm_step 0.0001

    # temperature of the corners, at which alone the slice benches run
    variable slice_temp 27
}

# Rows of a sign-off values table (spec/values.csv), each a list of row,
# where, value, unit and netlist. A where that holds a comma comes quoted.
proc thimux::converter::values_table {text} {
    set lines [split [string trim $text] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "converter: the values table has the header '[lindex $lines 0]'"
    }
    set rows {}
    foreach line [lrange $lines 1 end] {
        set fields [csv::split $line]
        if {[llength $fields] != 5} {
            error "converter: the values table has the line '$line'"
        }
        lappend rows $fields
    }
    return $rows
}

# Per-slice transitions, output and candidate to volts, from the rows
# slice<N>_t<k> of a sign-off values table at one corner.
proc thimux::converter::slice_transitions {text corner outputs} {
    set result {}
    foreach fields [values_table $text] {
        lassign $fields row where value unit
        if {![regexp {^slice(\d+)_t(\d)$} $row -> output k] || $where ne $corner} continue
        if {![string is double -strict $value]} {
            error "converter: row $row at $corner holds '$value'"
        }
        if {$unit ne "mV"} {
            error "converter: row $row is in '$unit', not mV"
        }
        dict set result $output $k [expr {$value / 1000.0}]
    }
    foreach output $outputs {
        for {set k 0} {$k < 8} {incr k} {
            if {![dict exists $result $output $k]} {
                error "converter: the values table has no slice${output}_t$k at $corner"
            }
        }
    }
    return $result
}

# sweep windows on one grid, overlapping ones merged
proc thimux::converter::check_windows {transitions} {
    variable check_window
    variable check_step
    set spans {}
    dict for {output candidates} $transitions {
        dict for {k t} $candidates {
            set low [expr {floor(($t - $check_window) / $check_step) * $check_step}]
            set high [expr {ceil(($t + $check_window) / $check_step) * $check_step}]
            lappend spans [list $low $high]
        }
    }
    set merged {}
    foreach span [lsort -real -index 0 $spans] {
        lassign $span low high
        if {[llength $merged] && $low <= [lindex $merged end 1] + $check_step / 2.0} {
            lset merged end 1 [expr {max([lindex $merged end 1], $high)}]
        } else {
            lappend merged [list $low $high]
        }
    }
    return $merged
}

# The trim codes that the trim bench chose at one condition and the
# transition of each output through its mux, from the rows trim_out<N>_code
# and trim_out<N> of a sign-off values table, where names the condition as
# the table does ("tt temp=27").
proc thimux::converter::trim_results {text where outputs} {
    set result {}
    foreach fields [values_table $text] {
        lassign $fields row at value unit
        if {![regexp {^trim_out(\d+)(_code)?$} $row -> output code] || $at ne $where} continue
        set key [expr {$code eq "" ? "volts" : "code"}]
        if {$key eq "code"} {
            if {![string is double -strict $value] || $value != round($value) || $value < 0 || $value > 7} {
                error "converter: row trim_out${output}_code at $where holds '$value'"
            }
            set value [expr {int(round($value))}]
        } else {
            if {![string is double -strict $value]} {
                error "converter: row trim_out$output at $where holds '$value'"
            }
            if {$unit ne "mV"} {
                error "converter: row trim_out$output is in '$unit', not mV"
            }
            set value [expr {$value / 1000.0}]
        }
        dict set result $output $key $value
    }
    foreach output $outputs {
        foreach {key row} [list code trim_out${output}_code volts trim_out$output] {
            if {![dict exists $result $output $key]} {
                error "converter: the values table has no $row at $where"
            }
        }
    }
    return $result
}

proc thimux::converter::cand_net {output k} {
    return xdut.xslice${output}_cand$k
}

# One sweep about each trimmed output's transition, on a finer step than
# the candidates': the output through the mux switches within a fraction
# of a step, and a straight line between two points either side would
# place it anywhere between them.
proc thimux::converter::therm_windows {trimmed} {
    variable therm_window
    variable therm_step
    set windows {}
    dict for {output result} $trimmed {
        set centre [dict get $result volts]
        set low [expr {round(($centre - $therm_window) / $therm_step) * $therm_step}]
        lappend windows $output [list $low [expr {$low + 2 * $therm_window}]]
    }
    return $windows
}

# Vectors of the candidate windows and of each trimmed output's window.
proc thimux::converter::check_vectors {transitions therms} {
    set vectors {}
    dict for {output candidates} $transitions {
        dict for {k t} $candidates {
            lappend vectors "v([cand_net $output $k])"
        }
    }
    return [list $vectors [lmap output [dict keys $therms] {string cat "v(therm" [expr {$output - 1}] ")"}]]
}

# The check ramps vin through its windows in a slow transient, as the trim
# bench does, rather than sweeping it in DC: under sign-off's init every DC
# point of the extracted tflash3 is a full operating point of some 34
# Newton iterations, against 4 or 5 for a step of the ramp. One ramp goes
# through the candidate windows on the candidates' step and one through the
# trimmed outputs' windows on theirs.
proc thimux::converter::check_deck {run codes transitions windows {therms {}}} {
    variable solver
    variable check_step
    variable therm_step
    set lines [circuit "dc check: candidate transitions of the whole tflash3" $run $codes "vin vin 0 pwl(0 0 1 0)"]
    lappend lines $solver
    lassign [check_vectors $transitions $therms] vectors outputs
    lappend lines .control "set num_threads=1" "set wr_singlescale" "set wr_vecnames"
    foreach {file ranges step names} [list candidates.data $windows $check_step $vectors \
            therms.data [dict values $therms] $therm_step $outputs] {
        if {![llength $ranges]} continue
        lassign [thimux::calibrate::ramp_plan $ranges $step] corners
        lappend lines {*}[thimux::calibrate::ramp_start $corners $step] \
            "wrdata $file ramp [join $names]" "destroy all"
    }
    lappend lines "rusage time" "rusage space" .endc .end
    return [join $lines \n]\n
}

# Cuts the two ramps into one sweep file a window, window<N>.data and
# therm<output>.data, with the ramp's input as v-sweep, so that each window
# reads as a DC sweep of its own.
proc thimux::converter::split_ramps {dir transitions windows therms} {
    variable check_step
    variable therm_step
    lassign [check_vectors $transitions $therms] vectors outputs
    set names {}
    set index 0
    foreach window $windows {
        lappend names window$index.data
        incr index
    }
    foreach {file ranges step columns files} [list candidates.data $windows $check_step $vectors $names \
            therms.data [dict values $therms] $therm_step $outputs [lmap output [dict keys $therms] {string cat therm $output .data}]] {
        if {![llength $ranges]} continue
        lassign [thimux::calibrate::ramp_plan $ranges $step] corners spans
        set pieces [thimux::calibrate::ramp_data [file join $dir $file] $columns $ranges $spans $step]
        foreach piece $pieces name $files {
            set lines [list [join [concat v-sweep $columns]]]
            set index 0
            foreach vin [dict get $piece ramp] {
                lappend lines [join [concat $vin [lmap column $columns {lindex [dict get $piece $column] $index}]]]
                incr index
            }
            set channel [open [file join $dir $name] w]
            puts $channel [join $lines \n]
            close $channel
        }
    }
}

# each trimmed output's crossing in its own sweep, against the trim bench
proc thimux::converter::therm_compare {dir trimmed therms vdd} {
    set rows {}
    dict for {output window} $therms {
        set columns [thimux::spice::read_data [file join $dir therm$output.data]]
        set vector "v(therm[expr {$output - 1}])"
        if {![dict exists $columns $vector]} {
            error "converter: the sweep of output $output has no column $vector"
        }
        set bench [dict get $trimmed $output volts]
        set whole [window_crossing $columns $vector $vdd $vector]
        lappend rows [list $output [dict get $trimmed $output code] $bench $whole \
            [expr {$whole eq "" ? "" : $whole - $bench}]]
    }
    return $rows
}

# each candidate's crossing in the window that holds its slice transition
proc thimux::converter::check_compare {dir transitions windows vdd} {
    set data {}
    set index 0
    foreach window $windows {
        dict set data $index [thimux::spice::read_data [file join $dir window$index.data]]
        incr index
    }
    set rows {}
    dict for {output candidates} $transitions {
        dict for {k t} $candidates {
            set index 0
            foreach window $windows {
                if {$t >= [lindex $window 0] && $t <= [lindex $window 1]} break
                incr index
            }
            set columns [dict get $data $index]
            set vector "v([cand_net $output $k])"
            if {![dict exists $columns $vector]} {
                error "converter: window $index has no column $vector"
            }
            set whole [window_crossing $columns $vector $vdd "candidate $k of output $output"]
            lappend rows [list $output $k $t $whole [expr {$whole eq "" ? "" : $whole - $t}]]
        }
    }
    return $rows
}

# Crossing of vdd/2 in a window, rising and once, or empty where the net
# does not cross inside the window at all.
proc thimux::converter::window_crossing {columns vector vdd what} {
    set vin [dict get $columns v-sweep]
    set values [dict get $columns $vector]
    set level [expr {$vdd / 2.0}]
    thimux::transitions::rising $vin $values $level $what
    if {![llength [thimux::transitions::once $vin $values $level 1]]} {
        return ""
    }
    return [thimux::curves::crossing $vin $values $level $what]
}

# largest |whole - slice| of the compared rows that crossed in their window
proc thimux::converter::largest_difference {rows} {
    if {[llength $rows] == 0} {
        error "converter: no transitions were compared"
    }
    set worst 0.0
    foreach row $rows {
        if {[lindex $row 4] ne ""} {
            set worst [expr {max($worst, abs([lindex $row 4]))}]
        }
    }
    return $worst
}

# Table of compared rows (output, second column, reference, whole,
# difference), with the largest difference under it.
proc thimux::converter::compare_table {columns rows window} {
    variable check_limit
    lassign $columns second reference
    set lines [list [format "%-7s %-9s %10s %10s %9s" output $second $reference whole_mV diff_mV]]
    foreach row $rows {
        lassign $row output key value whole diff
        if {$diff eq ""} {
            lappend lines [format "%-7d %-9d %10.3f %10s %9s" $output $key [expr {1000 * $value}] outside -]
        } else {
            lappend lines [format "%-7d %-9d %10.3f %10.3f %9.3f" $output $key [expr {1000 * $value}] \
                [expr {1000 * $whole}] [expr {1000 * $diff}]]
        }
    }
    lappend lines "" [format "largest difference %.3f mV (limit %.1f mV), %d outside the window of %.1f mV either side" \
        [expr {1000 * [largest_difference $rows]}] [expr {1000 * $check_limit}] [llength [outside $rows]] \
        [expr {1000 * $window}]]
    return $lines
}

# rows whose net did not cross inside its window
proc thimux::converter::outside {rows} {
    return [lmap row $rows {expr {[lindex $row 4] eq "" ? $row : [continue]}}]
}

proc thimux::converter::check_worst {worst {outside 0}} {
    variable check_limit
    variable check_window
    if {$outside > 0} {
        error [format "converter: %d transitions of the whole converter lie more than %.1f mV from the slices'" \
            $outside [expr {1000 * $check_window}]]
    }
    if {$worst > $check_limit} {
        error [format "converter: the whole converter moves a transition by %.3f mV, over %.1f mV" \
            [expr {1000 * $worst}] [expr {1000 * $check_limit}]]
    }
}

proc thimux::cli::cmd_dccheck {spec arguments} {
    set inputs [converter_bench $spec $arguments {bank values}]
    dict with inputs {}
    set outputs [thimux::netlist::bank_outputs $bank]
    set vdd [dict get $run vdd]
    set dir [dict get $run dir]

    # the slice benches run at the corners alone, all at 27 C
    set transitions {}
    if {[dict get $run temp] == $thimux::converter::slice_temp} {
        set transitions [thimux::converter::slice_transitions $values [dict get $run process] $outputs]
    }
    set windows [thimux::converter::check_windows $transitions]
    set where "[dict get $run process] temp=[format %g [dict get $run temp]]"
    set trimmed [thimux::converter::trim_results $values $where $outputs]
    set codes [lmap output $outputs {dict get $trimmed $output code}]
    set therms [thimux::converter::therm_windows $trimmed]
    set deck [thimux::converter::check_deck $run $codes $transitions $windows $therms]
    set log [thimux::spice::run $table $dir $deck]
    thimux::converter::split_ramps $dir $transitions $windows $therms
    set trim_rows [thimux::converter::therm_compare $dir $trimmed $therms $vdd]
    set trim_worst [thimux::converter::largest_difference $trim_rows]

    set lines {}
    if {[llength $windows]} {
        set rows [thimux::converter::check_compare $dir $transitions $windows $vdd]
        set worst [thimux::converter::largest_difference $rows]
        set points 0
        foreach window $windows {
            incr points [expr {round(([lindex $window 1] - [lindex $window 0]) / $thimux::converter::check_step) + 1}]
        }
        lappend lines "candidate transitions of the whole extracted tflash3 against the slices alone at $name" \
            [format "%d windows, %d points of a ramp at %.2f mV" [llength $windows] $points \
                [expr {1000 * $thimux::converter::check_step}]] "" \
            {*}[thimux::converter::compare_table {candidate slice_mV} $rows $thimux::converter::check_window] ""
    } else {
        lappend lines [format "no candidate transitions compared at %s: the slice benches run at %g C only" \
            $where $thimux::converter::slice_temp] ""
    }
    set therm_points [expr {round(2 * $thimux::converter::therm_window / $thimux::converter::therm_step) + 1}]
    lappend lines "trimmed outputs of the whole extracted tflash3 at the trim bench's codes ($where) against the bench" \
        [format "%d windows of %d points of a ramp at %.2f mV" [dict size $therms] $therm_points \
            [expr {1000 * $thimux::converter::therm_step}]] "" \
        {*}[thimux::converter::compare_table {code bench_mV} $trim_rows $thimux::converter::therm_window] \
        [format "ngspice analysis %.1f s" [lindex [thimux::spice::analysis_times $log] end]]
    set channel [open [file join $dir dccheck.txt] w]
    puts $channel [join $lines \n]
    close $channel
    puts [join $lines \n]
    if {[llength $windows]} {
        puts [format "dc_diff_mv = %.3f" [expr {1000 * $worst}]]
    }
    puts [format "trim_diff_mv = %.3f" [expr {1000 * $trim_worst}]]
    if {[llength $windows]} {
        thimux::converter::check_worst $worst [llength [thimux::converter::outside $rows]]
    }
    thimux::converter::check_worst $trim_worst [llength [thimux::converter::outside $trim_rows]]
}
