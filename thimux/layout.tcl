namespace eval thimux::layout {
    namespace export lef tblk tmux8 tslice magic_script

    # drawn sizes and spacings in um, one table per kit
    variable rules {
        sky130 {
            layers  {li1 locali mcon viali met1 metal1 via1 m2contact met2 metal2 via2 m3contact met3 metal3}
            space   {li1 0.17 met1 0.14 met2 0.14 met3 0.30}
            cut     {mcon 0.17 via1 0.26 via2 0.28}
            pad     {mcon {met1 {0.29 0.29}} via1 {met1 {0.32 0.32} met2 {0.32 0.32}}
                     via2 {met2 {0.37 0.37} met3 {0.33 0.33}}}
            strap   {met1 0.29 met2 0.20 met3 0.33}
            rail    {met1 0.48}
            grid    0.005
            units   100
            gate_group  5
            y_vin   1.20
            y_blk   1.90
            y_out   0.60
            tracks  {0.40 1.03 1.66 2.29}
            y_track 1.36
            jog     0.50
            power   {column 2.90 stitch 0.69}
            wide    {met3 3.00}
        }
    }
}

proc thimux::layout::rule {kit args} {
    variable rules
    if {![dict exists $rules $kit {*}$args]} {
        error "layout: kit $kit has no layout rule '[join $args]'"
    }
    return [dict get $rules $kit {*}$args]
}

proc thimux::layout::snap {kit value} {
    set grid [rule $kit grid]
    return [expr {round($value / $grid) * $grid}]
}

# LEF macros

proc thimux::layout::lef {table cells} {
    set path [dict get $table lef]
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set macros {}
    set macro {}
    set section {}
    set layer {}
    foreach line [split $text \n] {
        set words [regsub -all {;} [string trim $line] { ;}]
        if {![string is list $words] || [llength $words] == 0} continue
        switch -- [lindex $words 0] {
            MACRO {
                set macro [lindex $words 1]
                if {$macro ni $cells} {
                    set macro {}
                } else {
                    dict set macros $macro [dict create size {} pins {} obs {}]
                }
                set section {}
            }
            SIZE {
                if {$macro ne ""} {
                    dict set macros $macro size [list [lindex $words 1] [lindex $words 3]]
                }
            }
            PIN {
                if {$macro ne ""} {
                    set section [list pins [lindex $words 1]]
                    dict set macros $macro pins [lindex $words 1] {}
                }
            }
            OBS {
                if {$macro ne ""} {
                    set section obs
                }
            }
            LAYER {
                set layer [lindex $words 1]
            }
            RECT {
                if {$macro ne "" && $section ne ""} {
                    set rect [list $layer {*}[lrange $words 1 4]]
                    dict with macros $macro {
                        if {$section eq "obs"} {
                            lappend obs $rect
                        } else {
                            dict lappend pins [lindex $section 1] $rect
                        }
                    }
                }
            }
            END {
                if {[lindex $words 1] eq $macro && $macro ne ""} {
                    set macro {}
                    set section {}
                }
            }
        }
    }
    foreach cell $cells {
        if {![dict exists $macros $cell] || [dict get $macros $cell size] eq ""} {
            error "layout: no macro '$cell' in $path"
        }
    }
    return $macros
}

# geometry

proc thimux::layout::transform {rect x y orient height} {
    lassign $rect x0 y0 x1 y1
    if {$orient eq "v"} {
        return [list [expr {$x + $x0}] [expr {$y + $height - $y1}] \
                     [expr {$x + $x1}] [expr {$y + $height - $y0}]]
    }
    return [list [expr {$x + $x0}] [expr {$y + $y0}] [expr {$x + $x1}] [expr {$y + $y1}]]
}

proc thimux::layout::centred {x y width height} {
    return [list [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
                 [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]]
}

# Euclidean gap between two rectangles, zero when they touch or overlap
proc thimux::layout::gap {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    set dx [expr {max(0.0, max($bx0 - $ax1, $ax0 - $bx1))}]
    set dy [expr {max(0.0, max($by0 - $ay1, $ay0 - $by1))}]
    return [expr {hypot($dx, $dy)}]
}

# cheap test that two rectangles are at least space apart along one axis
proc thimux::layout::apart {a b space} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    set space [expr {$space - 1e-6}]
    expr {$bx0 - $ax1 >= $space || $ax0 - $bx1 >= $space || $by0 - $ay1 >= $space || $ay0 - $by1 >= $space}
}

# A rectangle lies in a union of rectangles when the middle of every cell of
# the grid cut by all their edges does, since cover is constant on each cell.
proc thimux::layout::inside {inner rects} {
    lassign $inner x0 y0 x1 y1
    set xs [list $x0 $x1]
    set ys [list $y0 $y1]
    foreach rect $rects {
        lassign $rect rx0 ry0 rx1 ry1
        foreach x [list $rx0 $rx1] {
            if {$x > $x0 && $x < $x1} {
                lappend xs $x
            }
        }
        foreach y [list $ry0 $ry1] {
            if {$y > $y0 && $y < $y1} {
                lappend ys $y
            }
        }
    }
    set xs [lsort -real -unique $xs]
    set ys [lsort -real -unique $ys]
    foreach xa [lrange $xs 0 end-1] xb [lrange $xs 1 end] {
        set x [expr {($xa + $xb) / 2.0}]
        foreach ya [lrange $ys 0 end-1] yb [lrange $ys 1 end] {
            set y [expr {($ya + $yb) / 2.0}]
            set found 0
            foreach rect $rects {
                lassign $rect rx0 ry0 rx1 ry1
                if {$x >= $rx0 && $x <= $rx1 && $y >= $ry0 && $y <= $ry1} {
                    set found 1
                    break
                }
            }
            if {!$found} {
                return 0
            }
        }
    }
    return 1
}

# drawing: a dict of instances, shapes (with their nets), labels and obstacles

proc thimux::layout::drawing {kit name width height} {
    return [dict create kit $kit name $name width $width height $height \
        instances {} shapes {} layers {} labels {} ports {}]
}

# Every shape carries its net, so a new shape that comes too close to another
# net on its layer stops the generator before Magic ever sees it.
proc thimux::layout::add {drawingVar layer net rect {checked 1}} {
    upvar 1 $drawingVar drawing
    set kit [dict get $drawing kit]
    set rect [lmap value $rect {snap $kit $value}]
    if {$checked && [dict exists [rule $kit space] $layer]} {
        set space [dict get [rule $kit space] $layer]
        foreach shape [layer_shapes $drawing $layer] {
            lassign $shape other_net other_rect
            if {$other_net eq $net || [apart $rect $other_rect $space]} continue
            if {[gap $rect $other_rect] < $space - 1e-6} {
                error "layout [dict get $drawing name]: $layer of $net at [format_rect $rect] is too close to $other_net at [format_rect $other_rect]"
            }
        }
    }
    dict lappend drawing shapes [list $layer $net $rect]
    dict update drawing layers layers {
        dict lappend layers $layer [list $net $rect]
    }
    return $rect
}

proc thimux::layout::layer_shapes {drawing layer} {
    if {[dict exists $drawing layers $layer]} {
        return [dict get $drawing layers $layer]
    }
    return {}
}

proc thimux::layout::fits {drawing layer net rect} {
    set kit [dict get $drawing kit]
    if {![dict exists [rule $kit space] $layer]} {
        return 1
    }
    set rect [lmap value $rect {snap $kit $value}]
    set space [dict get [rule $kit space] $layer]
    foreach shape [layer_shapes $drawing $layer] {
        lassign $shape other_net other_rect
        if {$other_net ne $net && ![apart $rect $other_rect $space] && [gap $rect $other_rect] < $space - 1e-6} {
            return 0
        }
    }
    return 1
}

proc thimux::layout::format_rect {rect} {
    return "([join [lmap value $rect {format %.3f $value}] {, }])"
}

proc thimux::layout::paint {drawingVar layer net rect} {
    upvar 1 $drawingVar drawing
    set rect [add drawing $layer $net $rect]
    dict lappend drawing paint [list $layer $rect]
    return $rect
}

# A kit cell or a generated cell placed in the drawing. Its pin and blockage
# shapes join the obstacle list under the nets they are wired to.
proc thimux::layout::place {drawingVar instance cell x y orient abstract nets} {
    upvar 1 $drawingVar drawing
    set height [lindex [dict get $abstract size] 1]
    dict lappend drawing instances [list $instance $cell $x $y $orient]
    dict for {pin rects} [dict get $abstract pins] {
        if {[dict exists $nets $pin]} {
            set net [dict get $nets $pin]
        } else {
            set net $instance/$pin
        }
        foreach item $rects {
            set rect [transform [lrange $item 1 4] $x $y $orient $height]
            add drawing [lindex $item 0] $net $rect 0
        }
    }
    foreach item [dict get $abstract obs] {
        set rect [transform [lrange $item 1 4] $x $y $orient $height]
        set layer [lindex $item 0]
        if {[llength $item] > 5} {
            set net [lindex $item 5]
            if {[dict exists $nets $net]} {
                set net [dict get $nets $net]
            } else {
                set net $instance/$net
            }
        } else {
            set net $instance/obs
        }
        add drawing $layer $net $rect 0
    }
}

# pin shapes of a placed instance, in the drawing's coordinates
proc thimux::layout::pin_rects {abstract pin x y orient layer} {
    set height [lindex [dict get $abstract size] 1]
    set rects {}
    foreach item [dict get $abstract pins $pin] {
        if {[lindex $item 0] eq $layer} {
            lappend rects [transform [lrange $item 1 4] $x $y $orient $height]
        }
    }
    return $rects
}

# Centre of an mcon on a pin at height y, the x nearest the wanted one.
proc thimux::layout::pin_access {kit rects y {want {}}} {
    set half [expr {[dict get [rule $kit cut] mcon] / 2.0}]
    set grid [rule $kit grid]
    set xs {}
    foreach rect $rects {
        lassign $rect x0 y0 x1 y1
        lappend xs $x0 $x1
    }
    set low [tcl::mathfunc::min {*}$xs]
    set high [tcl::mathfunc::max {*}$xs]
    if {$want eq ""} {
        set want [expr {($low + $high) / 2.0}]
    }
    set best {}
    set first [expr {int(ceil(($low + $half) / $grid - 1e-6))}]
    set last [expr {int(floor(($high - $half) / $grid + 1e-6))}]
    for {set step $first} {$step <= $last} {incr step} {
        set x [expr {$step * $grid}]
        set cut [centred $x $y [expr {2 * $half}] [expr {2 * $half}]]
        if {![inside $cut $rects]} continue
        if {$best eq "" || abs($x - $want) < abs($best - $want)} {
            set best $x
        }
    }
    if {$best eq ""} {
        error "layout: no contact fits the pin at y = $y"
    }
    return [snap $kit $best]
}

# contact stacks

proc thimux::layout::contact {drawingVar cut net x y} {
    upvar 1 $drawingVar drawing
    set kit [dict get $drawing kit]
    set size [dict get [rule $kit cut] $cut]
    dict for {layer pad} [dict get [rule $kit pad] $cut] {
        paint drawing $layer $net [centred $x $y {*}$pad]
    }
    paint drawing $cut $net [centred $x $y $size $size]
}

# li1 pin up to a met1 pad, or on to met2 with a via1 over the mcon
proc thimux::layout::stack {drawingVar net x y top} {
    upvar 1 $drawingVar drawing
    contact drawing mcon $net $x $y
    if {$top in {met2 met3}} {
        contact drawing via1 $net $x $y
    }
    if {$top eq "met3"} {
        contact drawing via2 $net $x $y
    }
}

proc thimux::layout::wire {drawingVar layer net x0 y0 x1 y1} {
    upvar 1 $drawingVar drawing
    set kit [dict get $drawing kit]
    set half [expr {[dict get [rule $kit strap] $layer] / 2.0}]
    if {abs($y1 - $y0) < 1e-9} {
        set rect [list [expr {min($x0, $x1) - $half}] [expr {$y0 - $half}] \
                       [expr {max($x0, $x1) + $half}] [expr {$y0 + $half}]]
    } elseif {abs($x1 - $x0) < 1e-9} {
        set rect [list [expr {$x0 - $half}] [expr {min($y0, $y1) - $half}] \
                       [expr {$x0 + $half}] [expr {max($y0, $y1) + $half}]]
    } else {
        error "layout: wire of $net from ($x0, $y0) to ($x1, $y1) is not straight"
    }
    return [paint drawing $layer $net $rect]
}

proc thimux::layout::label {drawingVar text layer rect {port {}}} {
    upvar 1 $drawingVar drawing
    dict lappend drawing labels [list $text $layer $rect $port]
}

# the abstract that a parent sees: size, pins by port, and every other shape as blockage
proc thimux::layout::abstract {drawing} {
    set ports [dict get $drawing ports]
    set pins {}
    set obs {}
    foreach shape [dict get $drawing shapes] {
        lassign $shape layer net rect
        if {$layer ni {li1 met1 met2 met3}} continue
        if {$net in $ports} {
            dict lappend pins $net [list $layer {*}$rect]
        } else {
            lappend obs [list $layer {*}$rect $net]
        }
    }
    return [dict create size [list [dict get $drawing width] [dict get $drawing height]] pins $pins obs $obs]
}

# row building

proc thimux::layout::fill_cells {table sites} {
    set cells {}
    foreach {size cell} [dict get $table fills] {
        while {$sites >= $size} {
            lappend cells $cell
            set sites [expr {$sites - $size}]
        }
    }
    return $cells
}

# Kinds of the gate slots in row order. Each slot goes to the kind furthest
# behind its share of the slots placed so far, so NAND4, NOR4 and fill all
# spread evenly and every prefix of the row holds close to the block's ratio.
# A tie goes to the kind with more cells, so that a composition and its mirror
# (a4b7 and a7b4) give mirrored rows.
proc thimux::layout::slot_kinds {nand nor slots} {
    set counts [dict create nand $nand nor $nor fill [expr {$slots - $nand - $nor}]]
    set placed [dict create nand 0 nor 0 fill 0]
    set kinds {}
    for {set slot 1} {$slot <= $slots} {incr slot} {
        set best {}
        dict for {kind count} $counts {
            if {[dict get $placed $kind] >= $count} continue
            set behind [expr {$slot * $count - [dict get $placed $kind] * $slots}]
            if {$best eq "" || $behind > $most || ($behind == $most && $count > [dict get $counts $best])} {
                set best $kind
                set most $behind
            }
        }
        dict incr placed $best
        lappend kinds $best
    }
    return $kinds
}

# Row of one block: a tap, the gate slots in groups with a tap after each,
# the inverter and a closing tap. Unused slots take fill, so every block of a
# slice has the same width.
proc thimux::layout::tblk {table macros nand nor slots} {
    set kit [kit_of $table]
    set site [dict get $table site]
    set height [dict get $table row_height]
    set group [rule $kit gate_group]
    set nand_cell [thimux::kit::cell $table nand4]
    set nor_cell [thimux::kit::cell $table nor4]
    set inv_cell [thimux::kit::cell $table inv]
    set tap_cell [thimux::kit::cell $table tap]
    set gate_width [lindex [dict get $macros $nand_cell size] 0]
    if {$nand + $nor > $slots} {
        error "layout: block of [expr {$nand + $nor}] gates does not fit $slots slots"
    }

    set fill [fill_cells $table [expr {round($gate_width / $site)}]]
    set sequence [list $tap_cell]
    set slot 0
    foreach kind [slot_kinds $nand $nor $slots] {
        if {$slot > 0 && $slot % $group == 0} {
            lappend sequence $tap_cell
        }
        switch -- $kind {
            nand {lappend sequence $nand_cell}
            nor {lappend sequence $nor_cell}
            fill {lappend sequence {*}$fill}
        }
        incr slot
    }
    lappend sequence $inv_cell $tap_cell

    # widest stretch between two taps
    set widest 0.0
    set stretch 0.0
    foreach cell $sequence {
        if {$cell eq $tap_cell} {
            set stretch 0.0
            continue
        }
        set stretch [expr {$stretch + [lindex [dict get $macros $cell size] 0]}]
        set widest [expr {max($widest, $stretch)}]
    }
    if {$widest > [dict get $table tap_distance] + 1e-6} {
        error "layout: [format %.2f $widest] um of cells between taps exceed the kit's tap distance of [dict get $table tap_distance] um"
    }

    set width 0.0
    foreach cell $sequence {
        set width [expr {$width + [lindex [dict get $macros $cell size] 0]}]
    }
    set name [thimux::netlist::tblk_name $nand $nor]
    set drawing [drawing $kit $name $width $height]
    dict set drawing ports {vin blk out vdd vss}

    set y_vin [rule $kit y_vin]
    set y_blk [rule $kit y_blk]
    set y_out [rule $kit y_out]
    set inputs {}
    set outputs {}
    set x 0.0
    set index 0
    foreach cell $sequence {
        set abstract [dict get $macros $cell]
        set nets [supply_nets $table]
        if {$cell in [list $nand_cell $nor_cell]} {
            dict set nets A vin B vin C vin D vin Y blk
            foreach pin {A B C D} {
                lappend inputs [pin_access $kit [pin_rects $abstract $pin $x 0 N li1] $y_vin]
            }
            lappend outputs [pin_access $kit [pin_rects $abstract Y $x 0 N li1] $y_blk]
        } elseif {$cell eq $inv_cell} {
            dict set nets A blk Y out
            set inverter $x
        }
        place drawing x$index $cell $x 0 N $abstract $nets
        set x [expr {$x + [lindex [dict get $abstract size] 0]}]
        incr index
    }

    # supply rails, drawn again in the top cell to carry the labels
    set rail [rule $kit rail met1]
    set vss [paint drawing met1 vss [list 0 [expr {-$rail / 2}] $width [expr {$rail / 2}]]]
    set vdd [paint drawing met1 vdd [list 0 [expr {$height - $rail / 2}] $width [expr {$height + $rail / 2}]]]
    label drawing vss met1 $vss vss
    label drawing vdd met1 $vdd vdd

    # tied inputs on the vin strap, which starts over the first tap so that a
    # parent can drop its via anywhere along it
    set strap [expr {[dict get [rule $kit strap] met1] / 2.0}]
    set pad [expr {[lindex [dict get [rule $kit pad] mcon met1] 0] / 2.0}]
    foreach xin $inputs {
        stack drawing vin $xin $y_vin met1
    }
    set start [expr {[lindex [dict get $macros $tap_cell size] 0] / 2.0}]
    set vin [paint drawing met1 vin [list $start [expr {$y_vin - $strap}] \
        [expr {[tcl::mathfunc::max {*}$inputs] + $pad}] [expr {$y_vin + $strap}]]]
    label drawing vin met1 $vin vin

    # joined outputs run to the inverter input
    set inv_abstract [dict get $macros $inv_cell]
    set a_rects [pin_rects $inv_abstract A $inverter 0 N li1]
    set y_a [expr {([lindex $a_rects 0 1] + [lindex $a_rects 0 3]) / 2.0}]
    set y_a [snap $kit $y_a]
    set x_a [pin_access $kit $a_rects $y_a]
    foreach xout $outputs {
        stack drawing blk $xout $y_blk met1
    }
    stack drawing blk $x_a $y_a met1
    set blk [paint drawing met1 blk [list [expr {[tcl::mathfunc::min {*}$outputs] - $pad}] [expr {$y_blk - $strap}] \
        [expr {$x_a + $pad}] [expr {$y_blk + $strap}]]]
    paint drawing met1 blk [list [expr {$x_a - $pad}] [expr {$y_a - $pad}] [expr {$x_a + $pad}] [expr {$y_blk + $strap}]]
    label drawing blk met1 $blk blk

    # inverter output up to a met2 pad
    set x_y [pin_access $kit [pin_rects $inv_abstract Y $inverter 0 N li1] $y_out]
    stack drawing out $x_y $y_out met2
    set out [centred $x_y $y_out {*}[dict get [rule $kit pad] via1 met2]]
    label drawing out met2 $out out
    dict set drawing anchors [dict create out [list $x_y $y_out]]
    return $drawing
}

proc thimux::layout::kit_of {table} {
    return [dict get $table kit]
}

proc thimux::layout::supply_nets {table} {
    return [dict get $table supplies]
}

# Magic script of one drawing

proc thimux::layout::magic_script {drawing gds_dir} {
    set kit [dict get $drawing kit]
    set layers [rule $kit layers]
    set units [rule $kit units]
    set name [dict get $drawing name]
    set lines [list "drc off" "load $name -silent" "select top cell" "delete"]

    foreach instance [dict get $drawing instances] {
        lassign $instance id cell x y orient
        lappend lines "box [um $x] [um $y] [um $x] [um $y]"
        if {$orient eq "v"} {
            lappend lines "getcell $cell v"
        } else {
            lappend lines "getcell $cell"
        }
        lappend lines "identify $id"
    }

    foreach item [dict get $drawing paint] {
        lassign $item layer rect
        lappend lines "box [join [lmap value $rect {um $value}]]" "paint [dict get $layers $layer]"
    }

    foreach item [dict get $drawing labels] {
        lassign $item text layer rect port
        lappend lines "box [join [lmap value $rect {um $value}]]" \
            [list label $text c [dict get $layers $layer]]
        if {$port ne ""} {
            set index [expr {[lsearch -exact [dict get $drawing ports] $text] + 1}]
            lappend lines "port make $index"
        }
    }

    set bbox [list 0 0 [expr {round([dict get $drawing width] * $units)}] [expr {round([dict get $drawing height] * $units)}]]
    lappend lines "property FIXED_BBOX {$bbox}" \
        "save $name" \
        "gds write [file join $gds_dir $name.gds]"
    return [join $lines \n]\n
}

proc thimux::layout::um {value} {
    return [format %.3fum $value]
}

# pads that a contact stack up to the given layer paints
proc thimux::layout::stack_pads {kit x y top} {
    set pads [list met1 [centred $x $y {*}[dict get [rule $kit pad] mcon met1]]]
    if {$top in {met2 met3}} {
        lappend pads met1 [centred $x $y {*}[dict get [rule $kit pad] via1 met1]] \
                     met2 [centred $x $y {*}[dict get [rule $kit pad] via1 met2]]
    }
    return $pads
}

# First place on a pin, scanning upwards in y, where a contact stack to the
# given layer clears every other net.
proc thimux::layout::free_access {drawingVar rects net top} {
    upvar 1 $drawingVar drawing
    set kit [dict get $drawing kit]
    set half [expr {[dict get [rule $kit cut] mcon] / 2.0}]
    set ys {}
    foreach rect $rects {
        lassign $rect x0 y0 x1 y1
        lappend ys $y0 $y1
    }
    set low [expr {[tcl::mathfunc::min {*}$ys] + $half}]
    set high [expr {[tcl::mathfunc::max {*}$ys] - $half}]
    set steps [expr {int(floor(($high - $low) / 0.05 + 1e-6))}]
    for {set step 0} {$step <= $steps} {incr step} {
        set y [snap $kit [expr {$low + $step * 0.05}]]
        if {[catch {pin_access $kit $rects $y} x]} continue
        set clear 1
        foreach {layer rect} [stack_pads $kit $x $y $top] {
            if {![fits $drawing $layer $net $rect]} {
                set clear 0
                break
            }
        }
        if {$clear} {
            return [list $x $y]
        }
    }
    error "layout [dict get $drawing name]: no free place for a contact to $net"
}

# Row of the trim mux: two mux4 cells for codes 0 to 3 and 4 to 7 and a mux2
# that picks between them. Data inputs leave on met2 through the top edge,
# trim lines enter on met3 from the left edge.
proc thimux::layout::tmux8 {table macros} {
    set kit [kit_of $table]
    set height [dict get $table row_height]
    set mux4 [thimux::kit::cell $table mux4]
    set mux2 [thimux::kit::cell $table mux2]
    set tap [thimux::kit::cell $table tap]
    set ports {d0 d1 d2 d3 d4 d5 d6 d7 trim[2] trim[1] trim[0] y vdd vss}
    set placed [list \
        {} $tap {} \
        low $mux4 {A0 d0 A1 d1 A2 d2 A3 d3 S0 trim[0] S1 trim[1] X low} \
        {} $tap {} \
        high $mux4 {A0 d4 A1 d5 A2 d6 A3 d7 S0 trim[0] S1 trim[1] X high} \
        final $mux2 {A0 low A1 high S trim[2] X y} \
        {} $tap {}]

    set width 0.0
    foreach {id cell nets} $placed {
        set width [expr {$width + [lindex [dict get $macros $cell size] 0]}]
    }
    set drawing [drawing $kit tmux8 $width $height]
    dict set drawing ports $ports

    set x 0.0
    set index 0
    set origins {}
    foreach {id cell nets} $placed {
        if {$id eq ""} {
            set id x$index
        }
        place drawing $id $cell $x 0 N [dict get $macros $cell] [dict merge [supply_nets $table] $nets]
        dict set origins $id [list $cell $x $nets]
        set x [expr {$x + [lindex [dict get $macros $cell size] 0]}]
        incr index
    }

    set rail [rule $kit rail met1]
    label drawing vss met1 [paint drawing met1 vss [list 0 [expr {-$rail / 2}] $width [expr {$rail / 2}]]] vss
    label drawing vdd met1 [paint drawing met1 vdd [list 0 [expr {$height - $rail / 2}] $width [expr {$height + $rail / 2}]]] vdd

    # data columns first, since they must run clear to the top edge
    set pad [dict get [rule $kit pad] via1 met2]
    set columns {}
    set others {}
    dict for {id origin} $origins {
        lassign $origin cell x nets
        dict for {pin net} $nets {
            set rects [pin_rects [dict get $macros $cell] $pin $x 0 N li1]
            if {[regexp {^d[0-7]$} $net]} {
                lassign [free_access drawing $rects $net met2] xp yp
                stack drawing $net $xp $yp met2
                set column [wire drawing met2 $net $xp $yp $xp [expr {$height - [lindex $pad 1] / 2}]]
                label drawing $net met2 [list [lindex $column 0] [expr {[lindex $column 3] - 0.3}] {*}[lrange $column 2 3]] $net
                dict set columns $net $xp
            } else {
                lappend others $net $rects
            }
        }
    }

    # every other pin gets its stack, then a met3 track per net
    set pins {}
    foreach {net rects} $others {
        lassign [free_access drawing $rects $net met2] xp yp
        stack drawing $net $xp $yp met2
        dict lappend pins $net [list $xp $yp]
    }
    set out [lindex [dict get $pins y] 0]
    label drawing y met2 [centred {*}$out {*}$pad] y
    dict unset pins y

    set nets [lsort -command [list thimux::layout::by_extent $pins] [dict keys $pins]]
    set routed [assign_tracks $drawing $pins $nets [rule $kit tracks]]
    if {$routed eq ""} {
        error "layout tmux8: no assignment of met3 tracks clears every net"
    }
    set drawing $routed
    dict set drawing anchors columns $columns
    dict set drawing anchors out $out
    return $drawing
}

proc thimux::layout::by_extent {pins a b} {
    set span {{points} {
        set xs [lmap point $points {lindex $point 0}]
        expr {[tcl::mathfunc::max {*}$xs] - [tcl::mathfunc::min {*}$xs]}
    }}
    set trim_a [string match trim* $a]
    set trim_b [string match trim* $b]
    if {$trim_a != $trim_b} {
        return [expr {$trim_b - $trim_a}]
    }
    return [expr {[apply $span [dict get $pins $b]] > [apply $span [dict get $pins $a]] ? 1 : -1}]
}

# the shapes of one net on one track: met2 stubs from each pin to the track,
# a via2 at each, and the met3 run
proc thimux::layout::track_shapes {kit points from to track} {
    set shapes {}
    set m3 [expr {[dict get [rule $kit strap] met3] / 2.0}]
    set space [dict get [rule $kit space] met2]
    set wide [expr {[lindex [dict get [rule $kit pad] via2 met2] 0] / 2.0}]
    set reach [expr {([lindex [dict get [rule $kit pad] via1 met2] 1] + [lindex [dict get [rule $kit pad] via2 met2] 1]) / 2.0}]
    foreach point $points {
        lassign $point x y

        # where the two pads nearly meet, the stub takes their full width so
        # that no notch narrower than the spacing opens between them
        set half [expr {[dict get [rule $kit strap] met2] / 2.0}]
        if {abs($track - $y) - $reach < $space} {
            set half $wide
        }
        lappend shapes met2 [list [expr {$x - $half}] [expr {min($y, $track)}] [expr {$x + $half}] [expr {max($y, $track)}]]
        lappend shapes met2 [centred $x $track {*}[dict get [rule $kit pad] via2 met2]]
        lappend shapes met3 [centred $x $track {*}[dict get [rule $kit pad] via2 met3]]
    }
    set pad3 [expr {[lindex [dict get [rule $kit pad] via2 met3] 0] / 2.0}]
    lappend shapes met3 [list [expr {$from - ($from == 0.0 ? 0 : $pad3)}] [expr {$track - $m3}] [expr {$to + $pad3}] [expr {$track + $m3}]]
    return $shapes
}

proc thimux::layout::route_fits {drawing net points from to track} {
    set kit [dict get $drawing kit]
    foreach {layer rect} [track_shapes $kit $points $from $to $track] {
        if {![fits $drawing $layer $net $rect]} {
            return 0
        }
    }
    return 1
}

proc thimux::layout::route_track {drawingVar net points from to track} {
    upvar 1 $drawingVar drawing
    set kit [dict get $drawing kit]
    foreach {layer rect} [track_shapes $kit $points $from $to $track] {
        paint drawing $layer $net $rect
    }
    set size [dict get [rule $kit cut] via2]
    foreach point $points {
        paint drawing via2 $net [centred [lindex $point 0] $track $size $size]
    }
}

# Tracks by backtracking: the drawing is a value, so a failed branch is
# simply dropped.
proc thimux::layout::assign_tracks {drawing pins nets tracks} {
    if {[llength $nets] == 0} {
        return $drawing
    }
    set net [lindex $nets 0]
    set points [dict get $pins $net]
    set xs [lmap point $points {lindex $point 0}]
    set from [expr {[string match trim* $net] ? 0.0 : [tcl::mathfunc::min {*}$xs]}]
    set to [tcl::mathfunc::max {*}$xs]
    foreach track $tracks {
        if {![route_fits $drawing $net $points $from $to $track]} continue
        set trial $drawing
        route_track trial $net $points $from $to $track
        dict set trial anchors tracks $net $track
        if {[string match trim* $net]} {
            label trial $net met3 [list 0 [expr {$track - 0.15}] 0.3 [expr {$track + 0.15}]] $net
        }
        set result [assign_tracks $trial $pins [lrange $nets 1 end] $tracks]
        if {$result ne ""} {
            return $result
        }
    }
    return {}
}

# Slice: the mux row at the bottom and one block row above it per candidate,
# rows flipped in turn so that they share rails. vdd comes in on a met3 column
# at the left edge and vss on one past the end of the blocks, and each column
# feeds met3 straps over the rails of its net. vin runs up the left edge on
# met2, and each candidate output reaches its mux column on a met3 track in
# the middle of its own row, clear of the straps.
proc thimux::layout::tslice {table macros output blocks mux} {
    set kit [kit_of $table]
    set height [dict get $table row_height]
    set site [dict get $table site]
    if {[llength $blocks] != 8} {
        error "layout: a slice takes 8 blocks, got [llength $blocks]"
    }
    set block_width [dict get [lindex $blocks 0] width]
    foreach block $blocks {
        if {abs([dict get $block width] - $block_width) > 1e-6} {
            error "layout: blocks of one slice must share a width"
        }
    }

    set space3 [dict get [rule $kit space] met3]
    set via2 [dict get [rule $kit cut] via2]
    set pad2 [dict get [rule $kit pad] via2 met2]
    set pad3 [dict get [rule $kit pad] via2 met3]
    set m3 [expr {[dict get [rule $kit strap] met3] / 2.0}]
    set m2 [expr {[dict get [rule $kit strap] met2] / 2.0}]
    set rail [rule $kit rail met1]
    set jog [rule $kit jog]
    set column [dict get [rule $kit power] column]
    if {$column > [dict get [rule $kit wide] met3] + 1e-6} {
        error "layout: a supply column of $column um falls under the wide met3 spacing"
    }

    # vdd column and vin at the left edge, the mux clear of them, and the vss
    # column past the last via of every candidate track
    set x_vdd [expr {$space3 / 2.0}]
    set x_vin [snap $kit [expr {$x_vdd + $column / 2.0}]]
    set columns [dict get $mux anchors columns]
    set first_column [tcl::mathfunc::min {*}[dict values $columns]]
    set x_mux [expr {ceil(($x_vdd + $column + $space3 + [lindex $pad3 0] / 2.0 - $first_column) / $site - 1e-6) * $site}]
    set x_out [tcl::mathfunc::max {*}[lmap block $blocks {lindex [dict get $block anchors out] 0}]]
    set x_vss [snap $kit [expr {$x_out - $jog + [lindex $pad3 0] / 2.0 + $space3}]]

    set rows [expr {[llength $blocks] + 1}]
    set top [expr {$rows * $height}]
    set width [snap $kit [expr {max($x_vss + $column + $space3 / 2.0, $x_mux + [dict get $mux width])}]]
    set drawing [drawing $kit [thimux::netlist::tslice_name $output] $width $top]
    dict set drawing ports {vin trim[2] trim[1] trim[0] out vdd vss}

    set mux_nets {y out vdd vdd vss vss trim[0] trim[0] trim[1] trim[1] trim[2] trim[2]}
    for {set k 0} {$k < 8} {incr k} {
        dict set mux_nets d$k cand$k
    }
    place drawing xmux tmux8 $x_mux 0 N [abstract $mux] $mux_nets

    set k 0
    foreach block $blocks {
        set row [expr {$k + 1}]
        set orient [expr {$row % 2 ? "v" : "N"}]
        set y [expr {$row * $height}]
        place drawing xblock$k [dict get $block name] 0 $y $orient [abstract $block] \
            [list vin vin blk blk$k out cand$k vdd vdd vss vss]
        dict set rowinfo $k [list $y $orient]
        incr k
    }

    # vin column
    set first {}
    set last {}
    dict for {k info} $rowinfo {
        lassign $info y orient
        set y_vin [row_y [rule $kit y_vin] $y $orient $height]
        contact drawing via1 vin $x_vin $y_vin
        if {$first eq ""} {
            set first $y_vin
        }
        set last $y_vin
    }
    set strap [expr {[lindex [dict get [rule $kit pad] via1 met2] 0] / 2.0}]
    set vin [paint drawing met2 vin [list [expr {$x_vin - $strap}] [expr {$first - $strap}] [expr {$x_vin + $strap}] [expr {$last + $strap}]]]
    label drawing vin met2 $vin vin

    # candidate outputs: from the block's met2 pad up to a via2 onto a met3
    # track, then down a met2 column into the mux
    dict for {k info} $rowinfo {
        lassign $info y orient
        set block [lindex $blocks $k]
        lassign [dict get $block anchors out] x_pin y_local
        set y_pin [row_y $y_local $y $orient $height]
        set y_track [row_y [rule $kit y_track] $y $orient $height]
        set x_via [expr {$x_pin - $jog}]
        set x_col [expr {$x_mux + [dict get $columns d$k]}]

        paint drawing met2 cand$k [list [expr {$x_via - [lindex $pad2 0] / 2}] [expr {$y_pin - [lindex $pad2 1] / 2}] \
            $x_pin [expr {$y_pin + [lindex $pad2 1] / 2}]]
        paint drawing met2 cand$k [list [expr {$x_via - [lindex $pad2 0] / 2}] [expr {min($y_pin, $y_track)}] \
            [expr {$x_via + [lindex $pad2 0] / 2}] [expr {max($y_pin, $y_track)}]]
        foreach x [list $x_via $x_col] {
            paint drawing met2 cand$k [centred $x $y_track {*}$pad2]
            paint drawing met3 cand$k [centred $x $y_track {*}$pad3]
            paint drawing via2 cand$k [centred $x $y_track $via2 $via2]
        }
        set track [paint drawing met3 cand$k [list $x_col [expr {$y_track - $m3}] $x_via [expr {$y_track + $m3}]]]
        paint drawing met2 cand$k [list [expr {$x_col - $m2}] [expr {$height - 0.3}] [expr {$x_col + $m2}] $y_track]
        label drawing cand$k met3 $track

        set blk [dict get [abstract $block] pins blk]
        set strap_rect [lindex [lsearch -all -inline -index 0 $blk met1] 0]
        set rect [transform [lrange $strap_rect 1 4] 0 $y $orient $height]
        label drawing blk$k met1 [paint drawing met1 blk$k $rect]
    }

    # trim lines carried on to the left edge, and the output
    dict for {net track} [dict get $mux anchors tracks] {
        if {![string match trim* $net]} continue
        set rect [paint drawing met3 $net [list 0 [expr {$track - $m3}] [expr {$x_mux + 0.5}] [expr {$track + $m3}]]]
        label drawing $net met3 [list 0 [lindex $rect 1] 0.3 [lindex $rect 3]] $net
    }
    lassign [dict get $mux anchors out] x_mux_out y_mux_out
    label drawing out met2 [paint drawing met2 out [centred [expr {$x_mux + $x_mux_out}] $y_mux_out {*}[dict get [rule $kit pad] via1 met2]]] out

    # Straps reach from each rail to the spacing of the candidate tracks on
    # either side. The one over the mux's top rail starts above the mux's
    # highest track instead, so it sits off the rail and its vias are offset.
    set reach [expr {[rule $kit y_track] - [lindex $pad3 1] / 2.0 - $space3}]
    set mux_top [expr {[tcl::mathfunc::max {*}[dict values [dict get $mux anchors tracks]]] + [lindex $pad3 1] / 2.0 + $space3}]
    set spans [dict create \
        vdd [list $x_vdd [expr {$x_vss - $space3}]] \
        vss [list [expr {$x_vdd + $column + $space3}] [expr {$x_vss + $column}]]]
    set straps {}
    for {set k 1} {$k <= $rows} {incr k} {
        set y [expr {$k * $height}]
        set net [expr {$k % 2 ? "vdd" : "vss"}]
        set low [expr {$k == 1 ? max($y - $reach, $mux_top) : $y - $reach}]
        set high [expr {$k == $rows ? $y + $rail / 2 : $y + $reach}]
        lassign [dict get $spans $net] from to
        paint drawing met3 $net [list $from $low $to $high]
        dict set straps $k [list $net $from $low $to $high]
    }

    # supply columns
    set vdd [paint drawing met3 vdd [list $x_vdd [lindex [dict get $straps 1] 2] [expr {$x_vdd + $column}] [expr {$top + $rail / 2}]]]
    set vss [paint drawing met3 vss [list $x_vss [expr {-$rail / 2}] [expr {$x_vss + $column}] [expr {$top + $rail / 2}]]]
    label drawing vdd met3 $vdd vdd
    label drawing vss met3 $vss vss

    # the mux's bottom rail runs on to the vss column
    paint drawing met1 vss [list $x_mux [expr {-$rail / 2}] [expr {$x_vss + $column}] [expr {$rail / 2}]]
    dict set straps 0 [list vss $x_vss [expr {-$rail / 2}] [expr {$x_vss + $column}] [expr {$rail / 2}]]

    # via stacks from every strap down to its rail, wherever they clear the
    # other nets
    set pitch [dict get [rule $kit power] stitch]
    set margin [expr {[lindex $pad2 0] / 2.0}]
    set stitches {}
    dict for {k strap} $straps {
        lassign $strap net from low to high
        set y [expr {$k * $height}]
        set y_via [expr {($y - [lindex $pad3 1] / 2.0 < $low - 1e-6) ? ($low + $high) / 2.0 : $y}]
        set y_via [snap $kit $y_via]
        set end [expr {min($to, $k == 0 ? $to : $block_width) - $margin}]
        set xs {}
        for {set x [expr {max($from, 0.0) + $margin}]} {$x <= $end + 1e-6} {set x [expr {$x + $pitch}]} {
            set x [snap $kit $x]
            if {[stitch drawing $net $x $y $y_via]} {
                lappend xs $x
            }
        }
        dict set stitches $k $xs
    }

    dict set drawing anchors [dict create straps $straps stitches $stitches \
        columns [dict create vdd $vdd vss $vss]]
    return $drawing
}

# Via1 on the rail and via2 under the strap, joined on met2 when the two sit
# at different heights. Nothing is drawn unless every pad clears the other
# nets.
proc thimux::layout::stitch {drawingVar net x y y_via} {
    upvar 1 $drawingVar drawing
    set kit [dict get $drawing kit]
    set pad1 [dict get [rule $kit pad] via1]
    set pad2 [dict get [rule $kit pad] via2 met2]
    set shapes [list \
        met1 [centred $x $y {*}[dict get $pad1 met1]] \
        met2 [centred $x $y {*}[dict get $pad1 met2]] \
        met2 [centred $x $y_via {*}$pad2] \
        met3 [centred $x $y_via {*}[dict get [rule $kit pad] via2 met3]]]
    if {abs($y_via - $y) > 1e-6} {
        lappend shapes met2 [list [expr {$x - [lindex $pad2 0] / 2.0}] [expr {min($y, $y_via)}] \
            [expr {$x + [lindex $pad2 0] / 2.0}] [expr {max($y, $y_via)}]]
    }
    foreach {layer rect} $shapes {
        if {![fits $drawing $layer $net $rect]} {
            return 0
        }
    }
    foreach {layer rect} $shapes {
        paint drawing $layer $net $rect
    }
    set via1 [dict get [rule $kit cut] via1]
    set via2 [dict get [rule $kit cut] via2]
    paint drawing via1 $net [centred $x $y $via1 $via1]
    paint drawing via2 $net [centred $x $y_via $via2 $via2]
    return 1
}

proc thimux::layout::row_y {local y orient height} {
    if {$orient eq "v"} {
        return [expr {$y + $height - $local}]
    }
    return [expr {$y + $local}]
}

# Every cell of one output's slice, as drawings. Every block of the slice
# takes as many gate slots as the output's gate limit.
proc thimux::layout::slice {table bank output} {
    set cells [concat [dict values [dict get $table cells]] [dict values [dict get $table fills]]]
    set macros [lef $table [lsearch -all -inline -not $cells {}]]
    set composition [thimux::netlist::slice_blocks $bank $output]
    if {![dict exists $bank outputs $output gates_max]} {
        error "layout: output $output of the bank has no gate limit"
    }
    set slots [dict get $bank outputs $output gates_max]
    set blocks {}
    set drawings {}
    foreach block $composition {
        set drawing [tblk $table $macros {*}$block $slots]
        lappend blocks $drawing
        dict set drawings [dict get $drawing name] $drawing
    }
    set mux [tmux8 $table $macros]
    dict set drawings tmux8 $mux
    dict set drawings [thimux::netlist::tslice_name $output] [tslice $table $macros $output $blocks $mux]
    return $drawings
}

namespace eval thimux::cli {}

proc thimux::cli::cmd_layout {spec arguments} {
    set options [options $arguments {bank magic gds}]
    require $options {bank magic gds}
    set bank [read_dict [dict get $options bank]]
    set table [thimux::kit::table [dict get $spec kit]]
    if {[dict get $table magicrc] eq "" || ![file readable [dict get $table magicrc]]} {
        fail "kit [dict get $spec kit] has no Magic set-up"
    }
    set drawings [thimux::layout::slice $table $bank [dict get $spec slice]]

    # fresh folders, since Magic would load a stale cell of the same name
    set magic [file normalize [dict get $options magic]]
    set gds [file normalize [dict get $options gds]]
    foreach directory [list $magic $gds] {
        file delete -force $directory
        file mkdir $directory
    }
    set script [file join $magic layout.tcl]
    set channel [open $script w]
    dict for {name drawing} $drawings {
        puts $channel [thimux::layout::magic_script $drawing $gds]
    }
    puts $channel "quit -noprompt"
    close $channel

    set log [file join $magic magic.out]
    set here [pwd]
    cd $magic
    set status [catch {exec magic -dnull -noconsole -rcfile [dict get $table magicrc] $script \
        < /dev/null >& $log} message]
    cd $here
    if {$status} {
        fail "magic failed ($message), see $log"
    }
    if {[regexp -line {^(Error|.*error while).*$} [read_file $log] line]} {
        fail "magic: $line, see $log"
    }
    foreach name [dict keys $drawings] {
        if {![file exists [file join $gds $name.gds]]} {
            fail "magic wrote no [file join $gds $name.gds], see $log"
        }
    }
    puts "[dict size $drawings] cells in $gds"
}
