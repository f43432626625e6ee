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
        paint drawing met2 cand$k [list [expr {$x_col - $m2}] [expr {$height - [rule $kit mux_entry]}] [expr {$x_col + $m2}] $y_track]
        label drawing cand$k met3 $track

        set blk [dict get [abstract $block] pins blk]
        set strap_rect [lindex [lsearch -all -inline -index 0 $blk met1] 0]
        set rect [transform [lrange $strap_rect 1 4] 0 $y $orient $height]
        label drawing blk$k met1 [paint drawing met1 blk$k $rect]
    }

    # trim lines carried on to the left edge, and the output
    dict for {net track} [dict get $mux anchors tracks] {
        if {![string match trim* $net]} continue
        set rect [paint drawing met3 $net [list 0 [expr {$track - $m3}] [expr {$x_mux + [rule $kit trim_entry]}] [expr {$track + $m3}]]]
        label drawing $net met3 [list 0 [lindex $rect 1] [rule $kit label] [lindex $rect 3]] $net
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

proc thimux::layout::kit_macros {table} {
    set cells [concat [dict values [dict get $table cells]] [dict values [dict get $table fills]]]
    return [lef $table [lsearch -all -inline -not $cells {}]]
}

# Slice of one output, with the blocks that the drawings do not hold yet
# added to them. Every block takes as many gate slots as the largest block
# of the bank, so that blocks shared by outputs and the slices of tflash3
# all share a width, and no fewer than the converter's met5 trunks need
# (the kit table's converter slots).
proc thimux::layout::add_slice {table macros bank output mux drawingsVar} {
    upvar 1 $drawingsVar drawings
    set composition [thimux::netlist::slice_blocks $bank $output]
    set slots [slots $table $bank]
    set blocks {}
    foreach block $composition {
        set name [thimux::netlist::tblk_name {*}$block]
        if {[dict exists $drawings $name]} {
            set drawing [dict get $drawings $name]
        } else {
            set drawing [tblk $table $macros {*}$block $slots]
            dict set drawing slots $slots
            dict set drawings $name $drawing
        }
        lappend blocks $drawing
    }
    return [tslice $table $macros $output $blocks $mux]
}

# gate slots of every block of the bank
proc thimux::layout::slots {table bank} {
    set largest [rule [kit_of $table] converter slots]
    foreach output [thimux::netlist::bank_outputs $bank] {
        foreach block [thimux::netlist::slice_blocks $bank $output] {
            set largest [expr {max($largest, [lindex $block 0] + [lindex $block 1])}]
        }
    }
    return $largest
}

# every cell of one output's slice, as drawings
proc thimux::layout::slice {table bank output} {
    set macros [kit_macros $table]
    set mux [tmux8 $table $macros]
    set drawings {}
    set slice [add_slice $table $macros $bank $output $mux drawings]
    dict set drawings tmux8 $mux
    dict set drawings [thimux::netlist::tslice_name $output] $slice
    return $drawings
}

# Every cell that the bank asks for, leaves first: the blocks, the mux, the
# slices and, once the bank holds every output, tflash3.
proc thimux::layout::converter {table bank bits} {
    set cells [thimux::netlist::bank_cells $bank $bits]
    set macros [kit_macros $table]
    set mux [tmux8 $table $macros]
    set drawings {}
    set slices {}
    foreach output [thimux::netlist::bank_outputs $bank] {
        dict set slices $output [add_slice $table $macros $bank $output $mux drawings]
    }
    dict set drawings tmux8 $mux
    dict for {output slice} $slices {
        dict set drawings [dict get $slice name] $slice
    }
    if {"tflash3" in $cells} {
        dict set drawings tflash3 [tflash3 $table $slices]
    }
    if {[lsort [dict keys $drawings]] ne [lsort $cells]} {
        error "layout: drew [join [dict keys $drawings] {, }] for the cells [join $cells {, }]"
    }
    return $drawings
}
