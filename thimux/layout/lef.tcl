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
