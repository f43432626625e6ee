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
                label drawing $net met2 [list [lindex $column 0] [expr {[lindex $column 3] - [rule $kit label]}] {*}[lrange $column 2 3]] $net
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
