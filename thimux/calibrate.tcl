namespace eval thimux::calibrate {
    namespace export carve slice_seed ramp_commands figures predict_errors

    # The input rises at 0.1 mV a microsecond, slow enough that the lag of
    # a block output behind it stays under 0.01 mV (at 1 mV a microsecond
    # the extracted slices read up to 0.047 mV above a DC sweep at
    # ss -40 C), so the ramp reads DC transitions.
    variable rate 100.0

    # coarse and fine steps of stage 1 and the span of stage 2 (V)
    variable coarse 0.003
    variable fine 0.001
    variable trim_span 0.003

    # a crossing is resolved to this step wherever the samples about it lie
    # farther apart
    variable resolution 0.00005

    # A crossing outside the coarse windows is looked for in ramps of this
    # many coarse steps, at most this many times for one net.
    variable reach 8
    variable extensions 12

    # seeds of one sample's slices: sample seed times this, plus the output
    variable seed_stride 100

    variable nets {vin vdd vss}

    # Rail resistors under this are merged into the ports in the reduced
    # view: the metal of the converter's straps and the slice's columns,
    # which every slice shares.
    variable rail_merge 2.0
}

# A sample's seed and one output give that slice's own seed, so that no two
# slices of a sample and no two samples draw alike.
proc thimux::calibrate::slice_seed {seed output} {
    variable seed_stride
    if {$seed eq ""} {
        return ""
    }
    if {![string is entier -strict $seed] || $seed < 1} {
        error "calibrate: seed '$seed' is not a positive count"
    }
    if {![string is entier -strict $output] || $output < 1 || $output >= $seed_stride} {
        error "calibrate: output '$output' is not 1 to [expr {$seed_stride - 1}]"
    }
    return [expr {$seed * $seed_stride + $output}]
}

# Elements of a flat subcircuit body: name, nets and the rest of the line.
# A device line names its nets before its model, the first word without '='
# from the end; capacitors and resistors have two nets and a value.
proc thimux::calibrate::element {line} {
    set words [regexp -all -inline {\S+} $line]
    set name [lindex $words 0]
    switch -regexp -- [string index $name 0] {
        {[Xx]} {
            set last [expr {[llength $words] - 1}]
            while {$last > 0 && [string first = [lindex $words $last]] >= 0} {
                incr last -1
            }
            if {$last < 2} {
                error "calibrate: device line '$line' names no nets and model"
            }
            return [list $name [lrange $words 1 $last-1] [lrange $words $last end]]
        }
        {[CcRr]} {
            if {[llength $words] < 4} {
                error "calibrate: element line '$line' has no two nets and a value"
            }
            return [list $name [lrange $words 1 2] [lrange $words 3 end]]
        }
        default {
            error "calibrate: cannot place element '$name' of the extracted tflash3 in a slice"
        }
    }
}

proc thimux::calibrate::find {parentVar net} {
    upvar 1 $parentVar parent
    while {[dict get $parent $net] ne $net} {
        set up [dict get $parent [dict get $parent $net]]
        dict set parent $net $up
        set net $up
    }
    return $net
}

# Splits the flat extracted tflash3 into one subcircuit a slice, tsliceN
# with the ports of the slice cell. Devices that share a net other than vin
# and the rails belong to one slice, and each slice is known by its
# thermometer output. The pieces of a net of a resistance extraction stay
# apart with their resistors. The wiring of vin and the rails, which the
# slices share, goes into every slice whose devices it reaches, and a
# capacitor between two slices stays in each with its far end on vss.
#
# The full view keeps every element that reaches the slice. The reduced
# view is for DC sweeps and slow ramps: capacitors are dropped, the nets
# that carry no DC current are joined, rail resistors under rail_merge are
# merged into the ports, the rail mesh left is shared out among the slices
# (share_nearest) and branches that no current flows through are pruned.
# The merge and the sharing out change the solution a little, and on
# slice 5 at ff 125 C the two views agree within 0.2 mV (Calibration
# reference, Wiring).
#
# Nets keep their extracted names, less the slice's instance prefix, so
# candidate k is cand<k> and its block output blk<k>. Returns a dict of
# output to subcircuit text.
proc thimux::calibrate::carve {text count {view reduced}} {
    variable nets
    if {$view ni {reduced full}} {
        error "calibrate: view '$view' is not reduced or full"
    }
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\+} $line]} {
            if {![llength $lines]} {
                error "calibrate: the netlist starts with a continuation line"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set start [lsearch -regexp $lines {^\s*\.subckt\s+tflash3\s}]
    if {$start < 0} {
        error "calibrate: the netlist holds no subcircuit tflash3"
    }
    set ports [lrange [regexp -all -inline {\S+} [lindex $lines $start]] 2 end]
    set expected [thimux::netlist::tflash3_ports $count]
    if {$ports ne $expected} {
        error "calibrate: tflash3 has the ports '[join $ports]', not '[join $expected]'"
    }
    set elements {}
    set ended 0
    foreach line [lrange $lines $start+1 end] {
        set trimmed [string trim $line]
        if {$trimmed eq "" || [string index $trimmed 0] eq "*"} continue
        if {[regexp -nocase {^\.ends} $trimmed]} {
            set ended 1
            break
        }
        if {[string index $trimmed 0] eq "."} {
            error "calibrate: '$trimmed' inside tflash3"
        }
        lassign [element $trimmed] name connected rest
        if {[regexp {^[Rr]} $name]} {
            lassign [lmap net $connected {whole_net $net}] first second
            if {$first ne $second} {
                error "calibrate: resistor $name joins $first and $second, two nets"
            }
            ohms $name [lindex $rest 0]
        }
        lappend elements [list $name $connected $rest]
    }
    if {!$ended} {
        error "calibrate: tflash3 has no .ends"
    }

    # pieces joined into nodes
    set node [joins $elements $view]
    set kept {}
    foreach item $elements {
        lassign $item name connected rest
        set connected [lmap net $connected {dict get $node $net}]
        if {[regexp {^[CcRr]} $name]} {
            if {[lindex $connected 0] eq [lindex $connected 1]} continue
        }
        lappend kept [list $name $connected $rest]
    }
    set elements $kept

    # slices joined by the nets of their devices and wires
    set parent {}
    foreach item $elements {
        lassign $item name connected
        if {[regexp {^[Cc]} $name]} continue
        set first ""
        foreach net $connected {
            if {[shared $net]} continue
            if {![dict exists $parent $net]} {
                dict set parent $net $net
            }
            if {$first eq ""} {
                set first [find parent $net]
            } else {
                set other [find parent $net]
                if {$other ne $first} {
                    dict set parent $other $first
                }
            }
        }
        if {$first eq "" && [regexp {^[Xx]} $name]} {
            error "calibrate: device $name touches only vin and the rails, so it belongs to no slice"
        }
    }

    # each group is the slice of the thermometer output in it
    set owner {}
    for {set index 0} {$index < $count} {incr index} {
        set output [expr {$index + 1}]
        set therm "therm\[$index\]"
        if {![dict exists $parent $therm]} {
            error "calibrate: no device drives $therm"
        }
        set root [find parent $therm]
        if {[dict exists $owner $root]} {
            error "calibrate: outputs [dict get $owner $root] and $output share nets"
        }
        dict set owner $root $output
        foreach bit {2 1 0} {
            set trim "trim$index\[$bit\]"
            if {![dict exists $parent $trim] || [find parent $trim] ne $root} {
                error "calibrate: $trim does not reach the slice of output $output"
            }
        }
    }

    # slices of every node of the shared wiring, ports aside
    if {$view eq "full"} {
        set share [share_parts $elements parent $owner]
    } else {
        set share [share_nearest $elements parent $owner]
    }

    set bodies {}
    set between 0
    foreach item $elements {
        lassign $item name connected rest
        if {[regexp {^[Xx]} $name]} {
            set outputs [list [slice_of $name $connected parent $owner]]
        } else {
            set sets {}
            foreach net $connected {
                if {$net in $nets} continue
                if {[shared $net]} {
                    lappend sets [expr {[dict exists $share $net] ? [dict get $share $net] : {}}]
                } elseif {![dict exists $parent $net]} {
                    error "calibrate: capacitor $name joins $net, which no device reaches"
                } else {
                    set root [find parent $net]
                    if {![dict exists $owner $root]} {
                        error "calibrate: net $net reaches no thermometer output"
                    }
                    lappend sets [list [dict get $owner $root]]
                }
            }
            if {[regexp {^[Cc]} $name]} {
                if {$view eq "reduced"} continue
                set outputs [lsort -unique -integer [concat {*}$sets]]
            } else {
                # a wire between the parts of two slices goes to neither
                set outputs [lindex $sets 0]
                foreach found [lrange $sets 1 end] {
                    set outputs [lmap output $outputs {expr {$output in $found ? $output : [continue]}}]
                }
                if {![llength $outputs] && [llength [lsort -unique [concat {*}$sets]]] > 1} {
                    incr between
                }
            }
        }
        foreach output $outputs {
            set renamed {}
            foreach net $connected {
                if {$net in $nets || ([shared $net] && [dict exists $share $net] && $output in [dict get $share $net])
                        || (![shared $net] && [dict get $owner [find parent $net]] == $output)} {
                    lappend renamed [local_net $net $output]
                } else {
                    lappend renamed vss
                }
            }
            dict lappend bodies $output [list $name $renamed $rest]
        }
    }

    set slices {}
    for {set output 1} {$output <= $count} {incr output} {
        set cell [thimux::netlist::tslice_name $output]
        set body [dict get $bodies $output]
        if {$view eq "reduced"} {
            set body [combine [prune $body]]
        }
        set resistors [llength [lsearch -all -regexp -index 0 $body {^[Rr]}]]
        dict set slices $output [join [concat \
            [list "* $cell, carved from the extracted tflash3 ($view view, $resistors resistors, $between between slices left out)" \
            ".subckt $cell vin trim\[2\] trim\[1\] trim\[0\] out vdd vss"] \
            [lmap item $body {join [concat {*}$item]}] [list ".ends $cell"]] \n]\n
    }
    return $slices
}

# whether a node lies on vin or a rail, which every slice reaches
proc thimux::calibrate::shared {net} {
    variable nets
    return [expr {[whole_net $net] in $nets}]
}

# the slice of a device, by its first net of its own
proc thimux::calibrate::slice_of {name connected parentVar owner} {
    upvar 1 $parentVar parent
    foreach net $connected {
        if {![shared $net]} {
            return [dict get $owner [find parent $net]]
        }
    }
    error "calibrate: device $name belongs to no slice"
}

# Nodes of vin and the rails apart from the ports, each with the slices it
# goes to: the wiring falls into parts that meet only at the ports, and a
# part goes to every slice whose devices reach it. A part that no device of
# a slice reaches carries none of its current.
proc thimux::calibrate::share_parts {elements parentVar owner} {
    upvar 1 $parentVar parent
    variable nets
    set area {}
    foreach item $elements {
        lassign $item name connected
        set inner [lmap net $connected {expr {[shared $net] && $net ni $nets ? $net : [continue]}}]
        foreach net $inner {
            if {![dict exists $area $net]} {
                dict set area $net $net
            }
        }
        if {[regexp {^[Rr]} $name] && [llength $inner] == 2} {
            set first [find area [lindex $inner 0]]
            set second [find area [lindex $inner 1]]
            if {$first ne $second} {
                dict set area $second $first
            }
        }
    }
    set reached {}
    foreach item $elements {
        lassign $item name connected
        if {![regexp {^[Xx]} $name]} continue
        set output [slice_of $name $connected parent $owner]
        foreach net $connected {
            if {[dict exists $area $net]} {
                dict set reached [find area $net] $output 1
            }
        }
    }
    set share {}
    foreach net [dict keys $area] {
        set part [find area $net]
        if {[dict exists $reached $part]} {
            dict set share $net [lsort -integer [dict keys [dict get $reached $part]]]
        }
    }
    return $share
}

# The same for the reduced view, where the parts left after the merge still
# join the slices through the extraction's mesh of the whole rail: each node
# goes to the slices whose devices lie nearest to it through the wiring, and
# a node that devices of several slices touch goes to all of them.
proc thimux::calibrate::share_nearest {elements parentVar owner} {
    upvar 1 $parentVar parent
    variable nets
    set wires {}
    set distance {}
    set share {}
    foreach item $elements {
        lassign $item name connected rest
        set inner [lmap net $connected {expr {[shared $net] && $net ni $nets ? $net : [continue]}}]
        if {[regexp {^[Rr]} $name] && [llength $inner]} {
            set value [ohms $name [lindex $rest 0]]
            lassign $connected first second
            dict lappend wires $first [list $second $value]
            dict lappend wires $second [list $first $value]
        } elseif {[regexp {^[Xx]} $name]} {
            set output [slice_of $name $connected parent $owner]
            foreach net $inner {
                dict set distance $net 0.0
                if {![dict exists $share $net] || $output ni [dict get $share $net]} {
                    dict lappend share $net $output
                }
            }
        }
    }

    # nearest first, from every device's node at once
    set heap {}
    dict for {net value} $distance {
        heap_push heap [list 0.0 $net]
    }
    while {[llength $heap]} {
        lassign [heap_pop heap] reach net
        if {$reach > [dict get $distance $net]} continue
        if {![dict exists $wires $net]} continue
        foreach wire [dict get $wires $net] {
            lassign $wire other value
            if {$other in $nets} continue
            set next [expr {$reach + $value}]
            if {![dict exists $distance $other] || $next < [dict get $distance $other]} {
                dict set distance $other $next
                dict set share $other [dict get $share $net]
                heap_push heap [list $next $other]
            } elseif {$next == [dict get $distance $other]} {
                dict set share $other [lsort -unique -integer [concat [dict get $share $other] [dict get $share $net]]]
            }
        }
    }

    # Each device's path to its port, nearest first, goes to its slice as
    # well, so that no node of a slice is cut off from the port by a part
    # that lies nearer to another slice.
    set reach {}
    set up {}
    set heap {}
    foreach port $nets {
        dict set reach $port 0.0
        heap_push heap [list 0.0 $port]
    }
    while {[llength $heap]} {
        lassign [heap_pop heap] far net
        if {$far > [dict get $reach $net] || ![dict exists $wires $net]} continue
        foreach wire [dict get $wires $net] {
            lassign $wire other value
            set next [expr {$far + $value}]
            if {![dict exists $reach $other] || $next < [dict get $reach $other]} {
                dict set reach $other $next
                dict set up $other $net
                heap_push heap [list $next $other]
            }
        }
    }
    dict for {net value} $distance {
        foreach output [dict get $share $net] {
            set node $net
            while {[dict exists $up $node]} {
                set node [dict get $up $node]
                if {$node in $nets} break
                if {[dict exists $share $node] && $output in [dict get $share $node]} break
                dict lappend share $node $output
            }
        }
    }
    return [dict map {net outputs} $share {lsort -integer -unique $outputs}]
}

# binary heap of {key value} pairs, smallest key on top
proc thimux::calibrate::heap_push {heapVar entry} {
    upvar 1 $heapVar heap
    lappend heap $entry
    set index [expr {[llength $heap] - 1}]
    while {$index > 0} {
        set up [expr {($index - 1) / 2}]
        if {[lindex $heap $up 0] <= [lindex $entry 0]} break
        lset heap $index [lindex $heap $up]
        set index $up
    }
    lset heap $index $entry
}

proc thimux::calibrate::heap_pop {heapVar} {
    upvar 1 $heapVar heap
    set top [lindex $heap 0]
    set last [lindex $heap end]
    set heap [lreplace $heap end end]
    set count [llength $heap]
    if {$count} {
        set index 0
        while {1} {
            set child [expr {2 * $index + 1}]
            if {$child >= $count} break
            if {$child + 1 < $count && [lindex $heap $child+1 0] < [lindex $heap $child 0]} {
                incr child
            }
            if {[lindex $heap $child 0] >= [lindex $last 0]} break
            lset heap $index [lindex $heap $child]
            set index $child
        }
        lset heap $index $last
    }
    return $top
}

# A resistor's value in Ohm, with the suffixes of SPICE.
proc thimux::calibrate::ohms {name value} {
    if {![regexp -nocase {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?(?:ohms?)?$} $value -> number suffix]} {
        error "calibrate: resistor $name has the value '$value'"
    }
    set scale [dict get {"" 1 t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15} [string tolower $suffix]]
    set ohms [expr {$number * $scale}]
    if {!($ohms > 0)} {
        error "calibrate: resistor $name has the value '$value'"
    }
    return $ohms
}

# Node of every piece, as a dict of piece to node name. The full view keeps
# every piece. The reduced view joins the pieces of a rail tied by a
# resistor under rail_merge, which puts the converter's straps into the
# ports, and every piece of a net that meets no drain, source or bulk, which
# carries no DC current. A node takes the name of its net where it holds
# the named piece or the whole net, and of its first piece otherwise.
proc thimux::calibrate::joins {elements view} {
    variable rail_merge
    set parent {}
    set pieces {}
    set carrying {}
    foreach item $elements {
        lassign $item name connected
        foreach net $connected {
            if {![dict exists $parent $net]} {
                dict set parent $net $net
                dict lappend pieces [whole_net $net] $net
            }
        }
        if {[regexp {^[Xx]} $name]} {
            set terminals $connected
            if {[llength $connected] == 4 && [regexp {(?:\m|_)(nfet|pfet|nmos|pmos)} [lindex $item 2 0]]} {
                set terminals [lreplace $connected 1 1]
            }
            foreach net $terminals {
                dict set carrying [whole_net $net] 1
            }
        }
    }
    if {$view eq "reduced"} {
        foreach item $elements {
            lassign $item name connected rest
            if {![regexp {^[Rr]} $name] || [whole_net [lindex $connected 0]] ni {vdd vss}} continue
            if {[ohms $name [lindex $rest 0]] < $rail_merge} {
                set first [find parent [lindex $connected 0]]
                set second [find parent [lindex $connected 1]]
                if {$first ne $second} {
                    dict set parent $second $first
                }
            }
        }
        dict for {net members} $pieces {
            if {[dict exists $carrying $net]} continue
            set first [find parent [lindex $members 0]]
            foreach piece [lrange $members 1 end] {
                set other [find parent $piece]
                if {$other ne $first} {
                    dict set parent $other $first
                }
            }
        }
    }

    set members {}
    dict for {piece up} $parent {
        dict lappend members [find parent $piece] $piece
    }
    set node {}
    dict for {root group} $members {
        set plain {}
        foreach piece $group {
            if {[whole_net $piece] eq $piece} {
                lappend plain $piece
            }
        }
        set whole [whole_net [lindex $group 0]]
        if {[llength $plain]} {
            set label [lindex $plain 0]
        } elseif {[llength $group] == [llength [dict get $pieces $whole]]} {
            set label $whole
        } else {
            set label [lindex [lsort $group] 0]
        }
        foreach piece $group {
            dict set node $piece $label
        }
    }
    return $node
}

# resistors between the same two nodes, as one of their parallel value
proc thimux::calibrate::combine {body} {
    set combined {}
    set place {}
    set conductance {}
    set merged {}
    foreach item $body {
        lassign $item name connected rest
        if {![regexp {^[Rr]} $name]} {
            lappend combined $item
            continue
        }
        set pair [lsort $connected]
        set value [expr {1.0 / [ohms $name [lindex $rest 0]]}]
        if {[dict exists $place $pair]} {
            dict set conductance $pair [expr {[dict get $conductance $pair] + $value}]
            dict set merged $pair 1
            continue
        }
        dict set place $pair [llength $combined]
        dict set conductance $pair $value
        lappend combined $item
    }
    foreach pair [dict keys $merged] {
        set index [dict get $place $pair]
        lassign [lindex $combined $index] name connected rest
        set rest [lreplace $rest 0 0 [format %.6g [expr {1.0 / [dict get $conductance $pair]}]]]
        lset combined $index [list $name $connected $rest]
    }
    return $combined
}

# Resistors of a branch that ends in a node with nothing else on it carry
# no current, and are dropped until none is left. Named nodes and the
# ports stay, so that every probe of the benches finds its net.
proc thimux::calibrate::prune {body} {
    set degree {}
    set wires {}
    set index 0
    foreach item $body {
        foreach net [lindex $item 1] {
            dict incr degree $net
            if {[regexp {^[Rr]} [lindex $item 0]]} {
                dict lappend wires $net $index
            }
        }
        incr index
    }
    set dropped {}
    set queue [dict keys $wires]
    while {[llength $queue]} {
        set net [lindex $queue end]
        set queue [lrange $queue 0 end-1]
        if {[dict get $degree $net] != 1 || [string first __ $net] <= 0} continue
        foreach index [dict get $wires $net] {
            if {[dict exists $dropped $index]} continue
            dict set dropped $index 1
            foreach end [lindex $body $index 1] {
                dict incr degree $end -1
                if {$end ne $net} {
                    lappend queue $end
                }
            }
        }
    }
    set pruned {}
    set index 0
    foreach item $body {
        if {![dict exists $dropped $index]} {
            lappend pruned $item
        }
        incr index
    }
    return $pruned
}

# The net of one piece of a resistance extraction, which sign-off names
# NET__piece.
proc thimux::calibrate::whole_net {net} {
    set split [string first __ $net]
    return [expr {$split > 0 ? [string range $net 0 $split-1] : $net}]
}

# a net of the extracted tflash3 as the slice of output names it
proc thimux::calibrate::local_net {net output} {
    set index [expr {$output - 1}]
    if {$net eq "therm\[$index\]"} {
        return out
    }
    if {[regexp "^trim$index\\\[(\\d)\\\]\$" $net -> bit]} {
        return "trim\[$bit\]"
    }
    set prefix xslice${output}_
    if {[string match $prefix* $net]} {
        return [string range $net [string length $prefix] end]
    }
    return $net
}

# Circuit of one slice session. vin is a piecewise-linear source, which
# each ramp rewrites. The ramps give the same figures with KLU and run a
# few per cent faster; the DC sweeps of the slice benches need six times
# the iterations with it and keep the default.
proc thimux::calibrate::deck {output header netlist vdd seed} {
    set cell [thimux::netlist::tslice_name $output]
    return [thimux::transitions::deck $cell $header $netlist $vdd $seed \
        "calibration of output $output on $cell, carved from the extracted tflash3" "vin vin 0 pwl(0 0 1 0)" \
        {".options klu"}]
}

# Node of a net of the session: out is the slice output at the top, every
# other net lies inside the slice.
proc thimux::calibrate::node {net} {
    return [expr {$net eq "out" ? "v(out)" : "v(xdut.$net)"}]
}

# The input of one ramp through several ranges of vin, lowest first. Each
# range is preceded by a lead-in of two steps on the same slope, and the
# input moves from one range to the next in the time of two steps. The
# simulator shortens its step after every corner of the source, so the
# start of a range is no corner. Returns
# the corners of the source, in pairs of time and volts, and the times at
# which each range starts and ends.
proc thimux::calibrate::ramp_plan {ranges step} {
    variable rate
    if {![llength $ranges] || !($step > 0)} {
        error "calibrate: a ramp needs ranges and a positive step"
    }
    set lead [expr {2 * $step}]
    set move [expr {2 * $step / $rate}]
    set corners {}
    set windows {}
    set time 0.0
    set previous ""
    foreach range $ranges {
        lassign $range low high
        if {!($high > $low)} {
            error "calibrate: a ramp range from $low to $high V"
        }
        if {$previous ne "" && $low - $lead <= $previous} {
            error "calibrate: ramp ranges overlap or are out of order at $low V"
        }
        if {$previous ne ""} {
            set time [expr {$time + $move}]
        }
        lappend corners $time [expr {$low - $lead}]
        set time [expr {$time + $lead / $rate}]
        set begin $time
        set time [expr {$time + ($high - $low) / $rate}]
        lappend corners $time $high
        lappend windows [list $begin $time]
        set previous $high
    }
    return [list $corners $windows]
}

# The input source set to the corners and the transient through them, on
# one sample a step, with the input kept as the vector ramp.
proc thimux::calibrate::ramp_start {corners step} {
    variable rate
    set values [join [lmap value $corners {format %.9g $value}]]
    set tstep [format %.6g [expr {$step / $rate}]]
    return [list "alter @vin\[pwl\] = \[ $values \]" \
        "tran $tstep [format %.9g [lindex $corners end-1]] 0 $tstep" "let ramp = v(vin)"]
}

# Commands of one ramp along the corners, written to file with the given
# nets. The plot is dropped afterwards, so that a long session does not
# grow.
proc thimux::calibrate::ramp_commands {file corners step nets} {
    set commands [ramp_start $corners $step]
    foreach net $nets {
        if {![regexp {^[a-z][a-z0-9_]*$} $net] || $net in {ramp time}} {
            error "calibrate: '$net' is not a net of the slice"
        }
        lappend commands "let $net = [node $net]"
    }
    lappend commands "wrdata $file ramp [join $nets]" "destroy all"
    return $commands
}

# The samples of each range of a ramp: one dict a range of the ramp's input
# and one column a net, in time order, and the range's ends checked.
proc thimux::calibrate::ramp_data {path nets ranges windows step} {
    variable rate
    set data [thimux::spice::read_data $path]
    foreach name [concat time ramp $nets] {
        if {![dict exists $data $name]} {
            error "calibrate: no column '$name' in $path"
        }
    }
    # The last step of the lead-in is kept, so that the samples of a range
    # reach below its start, which is no corner.
    set slack [expr {1e-3 * $step / $rate}]
    set result {}
    foreach range $ranges window $windows {
        lassign $window begin end
        set begin [expr {$begin - $step / $rate}]
        set kept [dict create ramp {}]
        foreach net $nets {
            dict set kept $net {}
        }
        set index 0
        foreach time [dict get $data time] {
            if {$time >= $begin - $slack && $time <= $end + $slack} {
                dict lappend kept ramp [lindex [dict get $data ramp] $index]
                foreach net $nets {
                    dict lappend kept $net [lindex [dict get $data $net] $index]
                }
            }
            incr index
        }
        set vin [dict get $kept ramp]
        lassign $range low high
        if {[llength $vin] < 2 || [lindex $vin 0] > $low + $slack * $rate || abs([lindex $vin end] - $high) > $step / 2.0} {
            error [format "calibrate: %s covers %s, not %.4f to %.4f V" $path [expr {[llength $vin] \
                ? [format "%.4f to %.4f V" [lindex $vin 0] [lindex $vin end]] : "nothing"}] $low $high]
        }
        lappend result $kept
    }
    return $result
}

proc thimux::calibrate::open_session {output header netlist vdd seed dir} {
    file mkdir $dir
    foreach old [glob -nocomplain -directory $dir *.data run.log] {
        file delete $old
    }
    set channel [open [file join $dir deck.sp] w]
    puts -nonewline $channel [deck $output [thimux::transitions::read_text $header] $netlist $vdd $seed]
    close $channel
    set session [thimux::transitions::start $dir]
    dict set session ramps 0
    dict set session points 0
    thimux::transitions::send session {}
    return $session
}

# Runs one ramp through the ranges and adds each net's samples to the dict
# under samplesVar, net to a list of input and value pairs.
proc thimux::calibrate::ramp {sessionVar samplesVar ranges step nets} {
    upvar 1 $sessionVar session $samplesVar samples
    set file ramp[dict get $session ramps].data
    dict incr session ramps
    lassign [ramp_plan $ranges $step] corners windows
    thimux::transitions::send session [ramp_commands $file $corners $step $nets]
    set parts [ramp_data [file join [dict get $session dir] $file] $nets $ranges $windows $step]
    foreach part $parts {
        set vin [dict get $part ramp]
        dict incr session points [llength $vin]
        foreach net $nets {
            foreach v $vin y [dict get $part $net] {
                dict lappend samples $net [list $v $y]
            }
        }
    }
}

# Where a rising (sense 1) or falling (sense -1) net crosses level in its
# samples: {bracket low high}, {below} when it crosses under every sample,
# {above} over every sample, or {gap low high} between samples farther
# apart than wide. A net that crosses against its sense, or more than once,
# fails: an inverted output would otherwise read as a transition.
proc thimux::calibrate::locate {pairs level sense wide} {
    if {![llength $pairs]} {
        error "calibrate: no samples to locate a crossing in"
    }
    set pairs [lsort -real -index 0 $pairs]
    set found [thimux::transitions::once [lmap pair $pairs {lindex $pair 0}] \
        [lmap pair $pairs {lindex $pair 1}] $level $sense]
    if {[llength $found]} {
        lassign $found low high
        return [list [expr {$high - $low > $wide ? "gap" : "bracket"}] $low $high]
    }

    # every sample on one side: a rising net that is high everywhere
    # crosses below the samples
    set high [expr {[lindex $pairs 0 1] >= $level}]
    if {($sense > 0) == $high} {
        return [list below [lindex $pairs 0 0] [lindex $pairs 0 0]]
    }
    return [list above [lindex $pairs end 0] [lindex $pairs end 0]]
}

# Bracket of one net's crossing, coarse ramps added where the samples miss
# it, at most extensions of them. A net that does not cross within that
# reach, or before a rail, fails with the range it was looked for in.
proc thimux::calibrate::bracket {sessionVar samplesVar net sense vdd nets} {
    upvar 1 $sessionVar session $samplesVar samples
    variable coarse
    variable reach
    variable extensions
    set level [expr {$vdd / 2.0}]
    for {set tries 0} {$tries <= $extensions} {incr tries} {
        if {[catch {locate [dict get $samples $net] $level $sense [expr {1.5 * $coarse}]} found]} {
            error "v($net) $found"
        }
        lassign $found kind low high
        switch -- $kind {
            bracket {
                return [list $low $high]
            }
            gap {}
            below {
                set high $low
                set low [expr {max(0.0, $high - $reach * $coarse)}]
            }
            above {
                set low $high
                set high [expr {min($vdd, $low + $reach * $coarse)}]
            }
        }
        if {$tries == $extensions || $high - $low < $coarse / 2.0} break
        ramp session samples [list [list $low $high]] $coarse $nets
    }
    set all [lsort -real [lmap pair [dict get $samples $net] {lindex $pair 0}]]
    error [format "v(%s) does not cross %g V between %.3f and %.3f mV" $net $level \
        [expr {1000 * [lindex $all 0]}] [expr {1000 * [lindex $all end]}]]
}

# Stage 1 of one slice: coarse ramps over the windows predicted from the
# curves, the crossing of every candidate's inverter output and block output
# bracketed, then a fine ramp over each candidate's brackets. Returns the
# transitions (inverter output at vdd/2) and switching points (block output
# at vdd/2) in code order.
proc thimux::calibrate::stage1 {sessionVar predicted margin vdd} {
    upvar 1 $sessionVar session
    variable coarse
    variable fine
    set level [expr {$vdd / 2.0}]
    set nets {}
    for {set k 0} {$k < [llength $predicted]} {incr k} {
        lappend nets cand$k blk$k
    }
    set samples {}
    set ranges {}
    foreach interval [thimux::transitions::intervals [thimux::transitions::windows $predicted $margin $coarse $vdd]] {
        lassign $interval low high
        lappend ranges [list [expr {$low * $coarse}] [expr {$high * $coarse}]]
    }
    ramp session samples $ranges $coarse $nets
    # The block output has the gain of the block alone, so its crossing is
    # read between the coarse points about it. The inverter output is
    # resolved in a fine ramp.
    set ranges {}
    set switching {}
    for {set k 0} {$k < [llength $predicted]} {incr k} {
        foreach {net sense} [list cand$k 1 blk$k -1] {
            if {[catch {bracket session samples $net $sense $vdd $nets} found]} {
                error "candidate $k: $found"
            }
            set edges($net) $found
        }
        lappend switching [between [dict get $samples blk$k] {*}$edges(blk$k) $level]
        lassign $edges(cand$k) low high
        lappend ranges [list [expr {max(0.0, $low - $fine)}] [expr {min($vdd, $high + $fine)}]]
    }
    # Candidates whose ranges overlap or nearly meet share a range of the
    # one fine ramp.
    set ramped [lmap k [indices [llength $predicted]] {string cat cand $k}]
    ramp session samples [merge $ranges [expr {2 * $fine}]] $fine $ramped
    refine session samples $ramped $level
    set transitions {}
    foreach net $ramped {
        if {[catch {crossing [dict get $samples $net] $level $net} value]} {
            error "candidate [string range $net 4 end]: $value"
        }
        lappend transitions $value
    }
    return [list $transitions $switching]
}

proc thimux::calibrate::indices {count} {
    set values {}
    for {set k 0} {$k < $count} {incr k} {
        lappend values $k
    }
    return $values
}

# ranges sorted and joined where they overlap or lie within gap
proc thimux::calibrate::merge {ranges gap} {
    set merged {}
    foreach range [lsort -real -index 0 $ranges] {
        lassign $range low high
        if {[llength $merged] && $low - $gap <= [lindex $merged end 1] + 1e-12} {
            lset merged end 1 [expr {max($high, [lindex $merged end 1])}]
        } else {
            lappend merged [list $low $high]
        }
    }
    return $merged
}

# the crossing of level in a net's samples, taken in order of the input
proc thimux::calibrate::crossing {pairs level what} {
    set pairs [lsort -real -index 0 $pairs]
    return [thimux::curves::crossing [lmap pair $pairs {lindex $pair 0}] [lmap pair $pairs {lindex $pair 1}] \
        $level $what]
}

# A net that jumps from the outer tenth of its swing on one side to that
# on the other between two samples, farther apart than the resolution, is
# ramped again over that bracket in steps of the resolution. An output
# through the mux switches within a fraction of a step, and a straight line
# between two samples either side would place it anywhere in between. An
# inverter output has samples inside its swing, and a straight line between
# them errs by a few uV.
proc thimux::calibrate::refine {sessionVar samplesVar nets level} {
    upvar 1 $sessionVar session $samplesVar samples
    variable resolution
    set ranges {}
    foreach net $nets {
        if {[catch {locate [dict get $samples $net] $level 1 Inf} found]} {
            error "v($net) $found"
        }
        lassign $found kind low high
        if {$kind ne "bracket"} {
            error "v($net) does not cross $level V in its samples"
        }
        if {$high - $low > 1.5 * $resolution && [jumps [dict get $samples $net] $low $high $level]} {
            lappend ranges [list $low $high]
        }
    }
    if {[llength $ranges]} {
        ramp session samples [merge $ranges [expr {2 * $resolution}]] $resolution $nets
    }
}

# whether a net lies below a tenth and above nine tenths of twice level at
# the two ends of a bracket, one each
proc thimux::calibrate::jumps {pairs low high level} {
    set ends {}
    foreach pair $pairs {
        lassign $pair v y
        if {abs($v - $low) < 1e-12 || abs($v - $high) < 1e-12} {
            lappend ends $y
        }
    }
    if {[llength $ends] < 2} {
        error "no samples at both ends of the bracket $low to $high V"
    }
    set swing [expr {2.0 * $level}]
    return [expr {[tcl::mathfunc::min {*}$ends] < 0.1 * $swing && [tcl::mathfunc::max {*}$ends] > 0.9 * $swing}]
}

# the crossing of level between the samples at low and high, interpolated
proc thimux::calibrate::between {pairs low high level} {
    set ends {}
    foreach pair $pairs {
        lassign $pair v y
        if {abs($v - $low) < 1e-9 || abs($v - $high) < 1e-9} {
            dict set ends [expr {abs($v - $low) < 1e-9 ? "low" : "high"}] $y
        }
    }
    if {[dict size $ends] != 2} {
        error "calibrate: no samples at both ends of the bracket $low to $high V"
    }
    return [thimux::curves::crossing [list $low $high] [list [dict get $ends low] [dict get $ends high]] \
        $level bracket]
}

# Stage 2 of one slice: the code on the trim inputs and out ramped about
# the transition of its candidate. Where out does not cross there, the code
# reached another candidate, and out is looked for over every candidate's
# span. Every candidate is recorded with out. Returns the transition of out
# and the candidates that out follows.
proc thimux::calibrate::stage2 {sessionVar code transitions vdd} {
    upvar 1 $sessionVar session
    variable fine
    variable coarse
    variable trim_span
    set level [expr {$vdd / 2.0}]
    set commands {}
    foreach {bit volts} [thimux::transitions::trim_levels $code $vdd] {
        lappend commands [format "alter vtrim%d dc = %g" $bit $volts]
    }
    thimux::transitions::send session $commands
    set nets [concat out [lmap k [indices [llength $transitions]] {string cat cand $k}]]
    set centre [lindex $transitions $code]
    set samples {}
    ramp session samples [list [list [expr {$centre - $trim_span}] [expr {$centre + $trim_span}]]] $fine $nets
    if {[catch {
        if {[lindex [locate [dict get $samples out] $level 1 Inf] 0] ne "bracket"} {
            # the whole span of the candidates, coarse, then fine over the bracket
            set first [expr {max(0.0, [tcl::mathfunc::min {*}$transitions] - 2 * $trim_span)}]
            set last [expr {min($vdd, [tcl::mathfunc::max {*}$transitions] + 2 * $trim_span)}]
            ramp session samples [list [list $first $last]] $coarse $nets
            lassign [bracket session samples out 1 $vdd $nets] low high
            ramp session samples [list [list [expr {$low - $fine}] [expr {$high + $fine}]]] $fine $nets
        }
        refine session samples out $level
        set value [crossing [dict get $samples out] $level out]
    } message]} {
        error "at trim code $code: [expr {[string match v(* $message] ? "" : "v(out) "}]$message"
    }
    return [list $value [followed $samples [llength $transitions] $vdd]]
}

# Candidates that out follows: none of them lies at one rail while out lies
# at the other in any sample. A candidate nearer its neighbour than the
# width of their swings cannot be told from it this way.
proc thimux::calibrate::followed {samples count vdd} {
    set low [expr {0.1 * $vdd}]
    set high [expr {0.9 * $vdd}]
    set outs {}
    foreach pair [dict get $samples out] {
        dict set outs [lindex $pair 0] [lindex $pair 1]
    }
    set kept {}
    for {set k 0} {$k < $count} {incr k} {
        set agrees 1
        foreach pair [dict get $samples cand$k] {
            lassign $pair v y
            set out [dict get $outs $v]
            if {($out > $high && $y < $low) || ($out < $low && $y > $high)} {
                set agrees 0
                break
            }
        }
        if {$agrees} {
            lappend kept $k
        }
    }
    return $kept
}

# Linearity of the seven transitions of out, with the pass flag: 1 when
# every |DNL| is at most the limit.
proc thimux::calibrate::figures {outs dnl_limit} {
    if {[llength $outs] < 3} {
        error "calibrate: [llength $outs] output transitions, at least 3 are needed"
    }
    foreach value $outs {
        if {![string is double -strict $value] || $value != $value} {
            error "calibrate: output transition '$value' is not a voltage"
        }
    }
    set linearity [thimux::codes::linearity $outs]
    dict set linearity dnl_pass [expr {[dict get $linearity dnl_max] <= $dnl_limit ? 1 : 0}]
    return $linearity
}

# The model's switching point of every candidate against the measured block
# output, and the largest miss. compositions and measured are lists a
# slice, candidates in code order.
proc thimux::calibrate::predict_errors {condition compositions measured} {
    set parameters [thimux::model::parameters $condition stack]
    set vdd [dict get $condition vdd]
    set rows {}
    set worst 0.0
    foreach blocks $compositions points $measured {
        if {[llength $blocks] != [llength $points]} {
            error "calibrate: [llength $points] switching points for [llength $blocks] candidates"
        }
        set row {}
        foreach block $blocks point $points {
            lassign $block nand nor
            set model [thimux::model::switch_point $parameters $vdd $nand $nor]
            lappend row [list $model [expr {$model - $point}]]
            set worst [expr {max($worst, abs($model - $point))}]
        }
        lappend rows $row
    }
    if {![llength $rows]} {
        error "calibrate: no candidates to predict"
    }
    return [list $worst $rows]
}

proc thimux::calibrate::fits_condition {fits name} {
    if {![dict exists $fits conditions $name]} {
        error "calibrate: the fits hold no condition $name"
    }
    return [dict get $fits conditions $name]
}

# One calibration: stage 1 on every slice, the code search, stage 2 on
# every slice. Every slice keeps its session open from stage 1 to stage 2,
# so that both stages see one mismatch draw.
proc thimux::calibrate::run {spec bank curves fits run} {
    set started [clock milliseconds]
    set vdd [dict get $run vdd]
    set dir [file normalize [dict get $run dir]]
    set outputs [thimux::netlist::bank_outputs $bank]
    set count [llength $outputs]
    set name [thimux::converter::condition_name $spec $run]
    set condition [thimux::transitions::condition $curves [dict get $run process] [dict get $run temp] $vdd]
    set fitted [fits_condition $fits $name]
    set seed [expr {[dict exists $run seed] ? [dict get $run seed] : ""}]

    set slices [carve [thimux::transitions::read_text [dict get $run netlist]] $count]
    set sessions {}
    set table {}
    set switching {}
    set compositions {}
    set carved [clock milliseconds]
    try {
        foreach output $outputs {
            set folder [file join $dir slice$output]
            file mkdir $folder
            set netlist [file join $folder slice.spice]
            set channel [open $netlist w]
            puts -nonewline $channel [dict get $slices $output]
            close $channel
            set blocks [thimux::netlist::slice_blocks $bank $output]
            lappend compositions $blocks
            set session [open_session $output [dict get $run header] $netlist $vdd [slice_seed $seed $output] $folder]
            dict set session output $output
            dict set sessions $output $session
            if {[catch {stage1 session [thimux::transitions::predicted $condition $blocks] \
                    $thimux::transitions::margin $vdd} found]} {
                error "calibrate: slice $output: $found"
            }
            dict set sessions $output $session
            lassign $found transitions points
            lappend table $transitions
            lappend switching $points
        }
        set staged [clock milliseconds]

        set floor [expr {[dict get $spec lsb_floor_mv] / 1000.0}]
        set limits [thimux::bank::search_limits $spec]
        set chosen [thimux::codes::search $table $floor $limits]
        set searched [clock milliseconds]

        set outs {}
        set follows {}
        foreach output $outputs code [dict get $chosen codes] transitions $table {
            set session [dict get $sessions $output]
            if {[catch {stage2 session $code $transitions $vdd} value]} {
                error "calibrate: slice $output: $value"
            }
            dict set sessions $output $session
            lappend outs [lindex $value 0]
            lappend follows [lindex $value 1]
        }
        set points 0
        foreach output $outputs {
            set session [dict get $sessions $output]
            dict unset sessions $output
            incr points [dict get $session points]
            thimux::transitions::finish session
        }
    } finally {
        dict for {output session} $sessions {
            catch {thimux::transitions::finish session}
        }
    }
    set done [clock milliseconds]

    set linearity [figures $outs [dict get $spec dnl_limit_lsb]]
    lassign [predict_errors $fitted $compositions $switching] predict_err predicted
    set mux_err 0.0
    set mux_wrong 0
    foreach out $outs code [dict get $chosen codes] transitions $table followed $follows {
        set mux_err [expr {max($mux_err, abs($out - [lindex $transitions $code]))}]
        if {$code ni $followed} {
            incr mux_wrong
        }
    }
    return [dict create condition $name codes [dict get $chosen codes] within [dict get $chosen within] \
        table $table switching $switching predicted $predicted compositions $compositions outs $outs \
        linearity $linearity predict_err $predict_err mux_err $mux_err follows $follows mux_wrong $mux_wrong \
        points $points \
        times [dict create carve [expr {($carved - $started) / 1000.0}] \
            stage1 [expr {($staged - $carved) / 1000.0}] search [expr {($searched - $staged) / 1000.0}] \
            stage2 [expr {($done - $searched) / 1000.0}] total [expr {($done - $started) / 1000.0}]]]
}

# the figures that sign-off reads
proc thimux::calibrate::format_figures {result} {
    set linearity [dict get $result linearity]
    set lines [list [format "dnl_max_lsb = %.4f" [dict get $linearity dnl_max]] \
        [format "inl_max_lsb = %.4f" [dict get $linearity inl_max]] \
        [format "lsb_mv = %.4f" [expr {1000 * [dict get $linearity lsb]}]] \
        "dnl_pass = [dict get $linearity dnl_pass]" \
        [format "predict_err_mv = %.3f" [expr {1000 * [dict get $result predict_err]}]] \
        [format "mux_err_mv = %.4f" [expr {1000 * [dict get $result mux_err]}]] \
        "mux_wrong = [dict get $result mux_wrong]"]
    set output 1
    foreach code [dict get $result codes] out [dict get $result outs] {
        lappend lines "out${output}_code = $code" [format "out%d_mv = %.4f" $output [expr {1000 * $out}]]
        incr output
    }
    set times [dict get $result times]
    lappend lines "points = [dict get $result points]" \
        [format "stage1_s = %.2f" [dict get $times stage1]] \
        [format "search_s = %.3f" [dict get $times search]] \
        [format "stage2_s = %.2f" [dict get $times stage2]] \
        [format "session_s = %.2f" [dict get $times total]]
    return [join $lines \n]
}

# every candidate of the run, for the reports
proc thimux::calibrate::format_report {result} {
    set lines [list "calibration at [dict get $result condition]" "" \
        [format "%-7s %-5s %-12s %12s %12s %10s %9s" output code block transition_mV block_mV model_mV error_mV]]
    set output 1
    foreach transitions [dict get $result table] points [dict get $result switching] \
            rows [dict get $result predicted] blocks [dict get $result compositions] \
            code [dict get $result codes] {
        set k 0
        foreach t $transitions point $points row $rows block $blocks {
            lassign $row model error
            lappend lines [format "%-7d %-5s %-12s %12.3f %12.3f %10.3f %9.3f" $output \
                [expr {$k == $code ? "$k*" : $k}] [thimux::netlist::tblk_name {*}$block] \
                [expr {1000 * $t}] [expr {1000 * $point}] [expr {1000 * $model}] [expr {1000 * $error}]]
            incr k
        }
        incr output
    }
    lappend lines "" "* the chosen code; the search found a pair within the limits: [dict get $result within]" "" \
        "follows: candidates that no sample of stage 2 shows at one rail while out is at the other" "" \
        [format "%-7s %-5s %12s %10s  %s" output code out_mV diff_mV follows]
    set output 1
    foreach code [dict get $result codes] out [dict get $result outs] transitions [dict get $result table] \
            followed [dict get $result follows] {
        lappend lines [format "%-7d %-5d %12.3f %10.3f  %s" $output $code [expr {1000 * $out}] \
            [expr {1000 * ($out - [lindex $transitions $code])}] [expr {[llength $followed] ? [join $followed ,] : "none"}]]
        incr output
    }
    set linearity [dict get $result linearity]
    lappend lines "" "DNL [join [lmap value [dict get $linearity dnl] {format %.4f $value}]]" \
        "INL [join [lmap value [dict get $linearity inl] {format %.4f $value}]]"
    return [join $lines \n]
}

namespace eval thimux::cli {}

# a sign-off command bench: the whole calibration at the corner and sample
# that sign-off names
proc thimux::cli::cmd_calibrate {spec arguments} {
    set options [options $arguments {bank curves fits}]
    require $options {bank curves fits}
    set bank [read_stage $spec bank [dict get $options bank]]
    set curves [read_stage $spec curves [dict get $options curves]]
    set fits [read_stage $spec fits [dict get $options fits]]
    set run [thimux::transitions::signoff_run]
    set result [thimux::calibrate::run $spec $bank $curves $fits $run]
    set channel [open [file join [dict get $run dir] calibrate.txt] w]
    puts $channel [thimux::calibrate::format_report $result]
    close $channel
    puts [thimux::calibrate::format_figures $result]
}
