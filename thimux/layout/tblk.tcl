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
