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
            set size [rule [dict get $trial kit] label]
            label trial $net met3 [list 0 [expr {$track - $size / 2.0}] $size [expr {$track + $size / 2.0}]] $net
        }
        set result [assign_tracks $trial $pins [lrange $nets 1 end] $tracks]
        if {$result ne ""} {
            return $result
        }
    }
    return {}
}
