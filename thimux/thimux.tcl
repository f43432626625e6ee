package require Tcl 8.6
package provide thimux 0.1

namespace eval thimux {
    variable home [file dirname [file normalize [info script]]]
}

foreach part {spec kit spice curves codes fit model predict bank netlist
              layout/draw layout/lef layout/tracks layout/magic
              layout/tblk layout/tmux8 layout/tslice layout/tflash3 layout/command
              transitions converter calibrate} {
    source [file join $thimux::home $part.tcl]
}
unset part
