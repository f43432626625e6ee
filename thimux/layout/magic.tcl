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
