namespace eval ::helpers {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases]
}

# run folders stay under build/ after the suite for inspection
proc ::helpers::run_dir {args} {
    variable root
    set dir [file join $root build tests {*}$args]
    file delete -force $dir
    return $dir
}

proc ::helpers::near {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach e $expected a $actual {
        if {![string is double -strict $a] || abs($e - $a) > 1e-9} {
            return 0
        }
    }
    return 1
}
tcltest::customMatch near ::helpers::near

# Straight-line currents: the nand4 sources until vnand and the nor4 until
# vnor, so a block of a and b switches at the slope-weighted mean of the two.
proc ::helpers::linear_curves {{vnor 0.3} {vnand 0.7} {gnor 1e-4} {gnand 2e-4} {points 101} {vdd 1.0}} {
    set vin {}
    set nand {}
    set nor {}
    for {set i 0} {$i < $points} {incr i} {
        set v [expr {$vdd * $i / ($points - 1.0)}]
        lappend vin $v
        lappend nand [expr {$gnand * ($vnand - $v)}]
        lappend nor [expr {$gnor * ($vnor - $v)}]
    }
    return [dict create kit sky130 corner tt temp 27 vdd $vdd vin $vin nand $nand nor $nor]
}

proc ::helpers::linear_point {a b {vnor 0.3} {vnand 0.7} {gnor 1e-4} {gnand 2e-4}} {
    return [expr {($a * $gnand * $vnand + $b * $gnor * $vnor) / ($a * $gnand + $b * $gnor)}]
}

proc ::helpers::read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# a dict as the stage that writes it keeps it, under its kind
proc ::helpers::stage {kind value} {
    return "kind $kind $value"
}

proc ::helpers::read_dict {name} {
    variable cases
    return [read_text [file join $cases $name]]
}
