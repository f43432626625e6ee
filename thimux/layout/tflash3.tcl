# Converter: the slices in two columns of four positions, output 1 at the
# bottom of the left column. Slices of one column abut and every second one
# is flipped, so that neighbours share a rail. The trim lines enter at the
# left edge, on met3 for the left column and on met4 across it for the right
# one. vin joins the slices through a met2 trunk left of each column. vdd is
# fed from a met5 bus along the top and vss from one along the bottom, each
# through met5 trunks over the slice columns of its net.
proc thimux::layout::tflash3 {table slices} {
    set kit [kit_of $table]
    set count 7
    for {set output 1} {$output <= $count} {incr output} {
        if {![dict exists $slices $output]} {
            error "layout: tflash3 needs the slices of outputs 1 to $count, output $output is missing"
        }
    }
    if {[dict size $slices] != $count} {
        error "layout: tflash3 takes the slices of outputs 1 to $count, got [join [lsort -integer [dict keys $slices]] {, }]"
    }
    set first [dict get $slices 1]
    set width [dict get $first width]
    set height [dict get $first height]
    dict for {output slice} $slices {
        if {abs([dict get $slice width] - $width) > 1e-6 || abs([dict get $slice height] - $height) > 1e-6} {
            error "layout: the slices of tflash3 must share a size"
        }
    }

    set rules [rule $kit converter]
    set positions [dict get $rules positions]
    set rail [rule $kit rail met1]
    set space5 [dict get [rule $kit space] met5]
    set x_left [dict get $rules channel]
    set x_right [snap $kit [expr {$x_left + $width + [dict get $rules gap]}]]
    set base [dict get $rules margin]
    set outline_width [snap $kit [expr {$x_right + $width}]]
    set top [snap $kit [expr {$base + $positions * $height + $rail / 2.0}]]
    set drawing [drawing $kit tflash3 $outline_width $top]
    dict set drawing ports [thimux::netlist::tflash3_ports $count]

    # slices
    set placements {}
    dict for {output slice} $slices {
        set index [expr {$output - 1}]
        set column [expr {$index / $positions}]
        set row [expr {$index % $positions}]
        set x [expr {$column ? $x_right : $x_left}]
        set y [snap $kit [expr {$base + $row * $height}]]
        set orient [expr {$row % 2 ? "v" : "N"}]
        set nets [list vin vin out therm\[$index\] vdd vdd vss vss]
        foreach bit {2 1 0} {
            lappend nets trim\[$bit\] trim$index\[$bit\]
        }
        place drawing xslice$output [dict get $slice name] $x $y $orient [abstract $slice] $nets
        dict set placements $output [dict create x $x y $y orient $orient column $column row $row index $index]
    }

    set bands [tflash3_trims drawing $slices $placements $x_left $width $height]
    tflash3_outputs drawing $slices $placements $height
    tflash3_vin drawing $slices $placements $x_left $x_right $base $height
    set trunks [tflash3_supply drawing $slices $placements $bands $height $top]

    dict set drawing anchors [dict create placements $placements bands $bands trunks $trunks]
    return $drawing
}

# the slice's own label of one net, in the converter's coordinates
proc thimux::layout::slice_label {slice placement height text} {
    foreach item [dict get $slice labels] {
        lassign $item name layer rect
        if {$name eq $text} {
            return [transform $rect [dict get $placement x] [dict get $placement y] [dict get $placement orient] $height]
        }
    }
    error "layout: [dict get $slice name] has no label '$text'"
}

# Trim lines from the left edge. Those of the right column cross the left
# one on met4 and drop to met3 in the gap between the columns. Returns the
# bands of the left column that met4 of the supply must keep clear of.
proc thimux::layout::tflash3_trims {drawingVar slices placements x_left width height} {
    upvar 1 $drawingVar drawing
    set kit [dict get $drawing kit]
    set size [rule $kit label]
    set m3 [expr {[dict get [rule $kit strap] met3] / 2.0}]
    set m4 [expr {[dict get [rule $kit strap] met4] / 2.0}]
    set space4 [dict get [rule $kit space] met4]
    set cut [dict get [rule $kit cut] via3]
    lassign [dict get [rule $kit pad] via3 met3] pad3 -
    set x_drop [snap $kit [expr {$x_left + $width + [rule $kit converter gap] / 2.0}]]

    set bands {}
    dict for {output placement} $placements {
        set slice [dict get $slices $output]
        set x [dict get $placement x]
        set index [dict get $placement index]
        foreach bit {2 1 0} {
            set net trim$index\[$bit\]
            lassign [slice_label $slice $placement $height trim\[$bit\]] - y0 - y1
            set y [snap $kit [expr {($y0 + $y1) / 2.0}]]
            if {[dict get $placement column] == 0} {
                set rect [paint drawing met3 $net [list 0 [expr {$y - $m3}] [expr {$x + $size}] [expr {$y + $m3}]]]
                label drawing $net met3 [lreplace $rect 2 2 $size] $net
                continue
            }
            set rect [paint drawing met4 $net [list 0 [expr {$y - $m4}] [expr {$x_drop + $m4}] [expr {$y + $m4}]]]
            foreach {layer pad} [dict get [rule $kit pad] via3] {
                paint drawing $layer $net [centred $x_drop $y {*}$pad]
            }
            paint drawing via3 $net [centred $x_drop $y $cut $cut]
            paint drawing met3 $net [list [expr {$x_drop - $pad3 / 2.0}] [expr {$y - $m3}] [expr {$x + $size}] [expr {$y + $m3}]]
            label drawing $net met4 [lreplace $rect 2 2 $size] $net
            lappend bands [list [expr {[lindex $rect 1] - $space4}] [expr {[lindex $rect 3] + $space4}]]
        }
    }
    return [lsort -real -index 0 $bands]
}

# therm bits on the slice outputs
proc thimux::layout::tflash3_outputs {drawingVar slices placements height} {
    upvar 1 $drawingVar drawing
    dict for {output placement} $placements {
        set net therm\[[dict get $placement index]\]
        set rect [slice_label [dict get $slices $output] $placement $height out]
        label drawing $net met2 [paint drawing met2 $net $rect] $net
    }
}

# A met2 trunk left of each column meets the vin strap of every block row
# through a via1 and a met1 stub, and a met2 line under the slices joins the
# two trunks.
proc thimux::layout::tflash3_vin {drawingVar slices placements x_left x_right base height} {
    upvar 1 $drawingVar drawing
    set kit [dict get $drawing kit]
    set offset [rule $kit converter stub]
    set strap [dict get [rule $kit strap] met1]
    lassign [dict get [rule $kit pad] via1 met2] pad -
    set y_join [snap $kit [expr {$base - [rule $kit converter join]}]]

    set highest {}
    dict for {output placement} $placements {
        set column [dict get $placement column]
        set x_trunk [snap $kit [expr {[dict get $placement x] - $offset}]]
        foreach rect [vin_straps [dict get $slices $output]] {
            lassign [transform $rect [dict get $placement x] [dict get $placement y] \
                [dict get $placement orient] $height] x0 y0 x1 y1
            set y [snap $kit [expr {($y0 + $y1) / 2.0}]]
            contact drawing via1 vin $x_trunk $y
            paint drawing met1 vin [list $x_trunk [expr {$y - $strap / 2.0}] [expr {$x0 + $strap}] [expr {$y + $strap / 2.0}]]
            if {![dict exists $highest $column] || $y > [dict get $highest $column]} {
                dict set highest $column $y
            }
        }
    }

    set trunks {}
    dict for {column y} $highest {
        set x_trunk [snap $kit [expr {($column ? $x_right : $x_left) - $offset}]]
        lappend trunks [paint drawing met2 vin [list [expr {$x_trunk - $pad / 2.0}] [expr {$y_join - $pad / 2.0}] \
            [expr {$x_trunk + $pad / 2.0}] [expr {$y + $pad / 2.0}]]]
    }
    set xs [lmap trunk $trunks {lindex $trunk 0}]
    paint drawing met2 vin [list [tcl::mathfunc::min {*}$xs] [expr {$y_join - $pad / 2.0}] \
        [expr {[tcl::mathfunc::max {*}$xs] + $pad}] [expr {$y_join + $pad / 2.0}]]
    label drawing vin met2 [lindex $trunks 0] vin
}

# The met1 vin straps of a slice's block rows: the vin rectangles that start
# furthest left, over the first tap of each row.
proc thimux::layout::vin_straps {slice} {
    set rects {}
    foreach shape [dict get $slice shapes] {
        lassign $shape layer net rect
        if {$layer eq "met1" && $net eq "vin"} {
            lappend rects $rect
        }
    }
    set left [tcl::mathfunc::min {*}[lmap rect $rects {lindex $rect 0}]]
    return [lmap rect $rects {expr {abs([lindex $rect 0] - $left) < 1e-6 ? $rect : [continue]}}]
}

# Supply: met5 buses along the top (vdd) and the bottom (vss), a met5 trunk
# of each net over every slice column of that net, as wide as the column
# allows, and under each trunk a met4 plate of its width over the height of
# that net's supply columns, joined to the trunk by via4 and to each column
# by via3 wherever a strap of the net meets it. The plates reach the parts
# of the columns that lie under the other net's bus. In the left column they
# stop short of the trim bands by the wide met4 spacing.
proc thimux::layout::tflash3_supply {drawingVar slices placements bands height top} {
    upvar 1 $drawingVar drawing
    set kit [dict get $drawing kit]
    set rules [rule $kit converter]
    set trunk [dict get $rules trunk]
    set bus [dict get $rules bus]
    set piece [dict get $rules piece]
    set space5 [dict get [rule $kit space] met5]
    set inset3 [dict get [rule $kit enclosure] via3]
    set inset5 [dict get [rule $kit enclosure] via4]
    set cut4 [dict get [rule $kit cut] via4]
    set apart [expr {[dict get [rule $kit wide_space] met4] - [dict get [rule $kit space] met4]}]
    set clear [lmap band $bands {list [expr {[lindex $band 0] - $apart}] [expr {[lindex $band 1] + $apart}]}]

    # supply columns of every slice and the heights of its straps, in the
    # converter's coordinates
    set columns {}
    set junctions {}
    dict for {output placement} $placements {
        lassign [list [dict get $placement x] [dict get $placement y] [dict get $placement orient]] x y orient
        foreach net {vdd vss} {
            set rect [dict get [dict get $slices $output] anchors columns $net]
            dict set columns $output $net [transform $rect $x $y $orient $height]
            dict set junctions $output $net {}
        }
        dict for {k strap} [dict get [dict get $slices $output] anchors straps] {
            lassign $strap net from low to high
            lassign [transform [list $from $low $to $high] $x $y $orient $height] - y0 - y1
            dict set junctions $output $net [linsert [dict get $junctions $output $net] end [list $y0 $y1]]
        }
    }

    # trunks span each net's columns in x, vdd from its bus down to clear of
    # the vss bus and vss the other way round
    set reach [dict create vdd [list [expr {$bus + $space5}] $top] vss [list 0 [expr {$top - $bus - $space5}]]]
    # the two trunks of a column take its whole width but the met5 spacing
    set grid [rule $kit grid]
    set width ""
    dict for {output placement} $placements {
        lassign [dict get $columns $output vdd] x0
        lassign [dict get $columns $output vss] - - x1
        set room [expr {floor(($x1 - $x0 - $space5) / 2.0 / $grid + 1e-6) * $grid}]
        set width [expr {$width eq "" ? $room : min($width, $room)}]
    }
    if {$width < $trunk - 1e-6} {
        error [format "layout: the slices leave room for trunks of %.2f um, under the %.2f um of the kit table" $width $trunk]
    }
    set trunks {}
    dict for {output placement} $placements {
        set column [dict get $placement column]
        lassign [dict get $columns $output vdd] x0
        lassign [dict get $columns $output vss] - - x1
        dict set trunks $column vdd [list $x0 [expr {$x0 + $width}]]
        dict set trunks $column vss [list [expr {$x1 - $width}] $x1]
    }
    foreach net {vdd vss} {
        lassign [dict get $reach $net] low high
        set xs {}
        dict for {column spans} $trunks {
            lassign [dict get $spans $net] x0 x1
            paint drawing met5 $net [list $x0 $low $x1 $high]
            lappend xs $x0 $x1
        }
        set y0 [expr {$net eq "vdd" ? $top - $bus : 0}]
        set rect [paint drawing met5 $net [list [tcl::mathfunc::min {*}$xs] $y0 [tcl::mathfunc::max {*}$xs] [expr {$y0 + $bus}]]]
        label drawing $net met5 $rect $net
    }

    # plates and via arrays
    dict for {column spans} $trunks {
        foreach net {vdd vss} {
            lassign [dict get $spans $net] t0 t1
            lassign [dict get $reach $net] low high
            set outputs {}
            set ys {}
            dict for {output placement} $placements {
                if {[dict get $placement column] != $column} continue
                lappend outputs $output
                lassign [dict get $columns $output $net] - y0 - y1
                lappend ys $y0 $y1
            }
            set plates [list [list [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]]]
            if {$column == 0} {
                set plates [subtract $plates $clear]
            }
            foreach plate $plates {
                lassign $plate s0 s1
                if {$s1 - $s0 < $piece} continue
                paint drawing met4 $net [list $t0 $s0 $t1 $s1]
                set w0 [expr {max($s0, $low) + $inset5}]
                set w1 [expr {min($s1, $high) - $inset5}]
                if {$w1 - $w0 >= $cut4} {
                    paint drawing via4 $net [list [expr {$t0 + $inset5}] $w0 [expr {$t1 - $inset5}] $w1]
                }
                # Each via3 array covers one strap's junction with the column
                # rather than the column's length: Magic's resistance
                # extraction joins a whole array at one node, which would
                # feed the column at a single height.
                lassign [dict get $columns [lindex $outputs 0] $net] x0 - x1
                set heights {}
                foreach output $outputs {
                    lappend heights {*}[dict get $junctions $output $net]
                }
                foreach junction [union $heights] {
                    lassign $junction y0 y1
                    set v0 [expr {max($s0, $y0) + $inset3}]
                    set v1 [expr {min($s1, $y1) - $inset3}]
                    if {$v1 - $v0 >= $piece} {
                        paint drawing via3 $net [list [expr {$x0 + $inset3}] $v0 [expr {$x1 - $inset3}] $v1]
                    }
                }
            }
        }
    }
    return $trunks
}

# union of intervals, those that overlap or touch joined
proc thimux::layout::union {spans} {
    set merged {}
    foreach span [lsort -real -index 0 $spans] {
        lassign $span s0 s1
        if {[llength $merged] && $s0 <= [lindex $merged end 1] + 1e-6} {
            lset merged end 1 [expr {max([lindex $merged end 1], $s1)}]
        } else {
            lappend merged [list $s0 $s1]
        }
    }
    return $merged
}

# intervals left of a list of intervals once the bands are taken out
proc thimux::layout::subtract {spans bands} {
    foreach band $bands {
        lassign $band b0 b1
        set kept {}
        foreach span $spans {
            lassign $span s0 s1
            if {$b1 <= $s0 || $b0 >= $s1} {
                lappend kept $span
                continue
            }
            if {$b0 > $s0} {
                lappend kept [list $s0 $b0]
            }
            if {$b1 < $s1} {
                lappend kept [list $b1 $s1]
            }
        }
        set spans $kept
    }
    return $spans
}

# Area of the kit cells in a drawing, fill left out, down through the
# generated cells that it places.
proc thimux::layout::cell_area {table macros drawings name} {
    set fills [dict values [dict get $table fills]]
    set area 0.0
    foreach instance [dict get $drawings $name instances] {
        set cell [lindex $instance 1]
        if {[dict exists $drawings $cell]} {
            set area [expr {$area + [cell_area $table $macros $drawings $cell]}]
        } elseif {$cell ni $fills} {
            lassign [dict get $macros $cell size] w h
            set area [expr {$area + $w * $h}]
        }
    }
    return $area
}

# outline of a drawing and the share of it that holds no kit cell but fill
proc thimux::layout::outline_report {table drawings name} {
    set drawing [dict get $drawings $name]
    set width [dict get $drawing width]
    set height [dict get $drawing height]
    set area [expr {$width * $height}]
    set cells [cell_area $table [kit_macros $table] $drawings $name]
    return [format "%s: %.2f um by %.2f um, %.1f um2, fill %.1f%%" $name $width $height $area \
        [expr {100.0 * ($area - $cells) / $area}]]
}
