namespace eval thimux::layout {
    namespace export lef tblk tmux8 tslice tflash3 magic_script
}

# drawn sizes and spacings in um, from the layout rules of the kit's table
proc thimux::layout::rule {kit args} {
    set table [thimux::kit::table $kit]
    if {![dict exists $table layout {*}$args]} {
        error "layout: kit $kit has no layout rule '[join $args]'"
    }
    return [dict get $table layout {*}$args]
}

proc thimux::layout::snap {kit value} {
    set grid [rule $kit grid]
    return [expr {round($value / $grid) * $grid}]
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

proc thimux::layout::kit_of {table} {
    return [dict get $table kit]
}

proc thimux::layout::supply_nets {table} {
    return [dict get $table supplies]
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
    set step_size [rule $kit access_step]
    set steps [expr {int(floor(($high - $low) / $step_size + 1e-6))}]
    for {set step 0} {$step <= $steps} {incr step} {
        set y [snap $kit [expr {$low + $step * $step_size}]]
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
