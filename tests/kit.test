package require tcltest 2
namespace import tcltest::*
lappend auto_path [file join [file dirname [file normalize [info script]]] .. thimux]
package require thimux
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

proc sized {device} {
    list [dict get $device model] [format %.3f [dict get $device w_um]] [format %.3f [dict get $device l_um]]
}

test kit-names {both kits are known} -body {
    lsort [thimux::kit::names]
} -result {sg13g2 sky130}

foreach kit {sky130 sg13g2} {
    test kit-load-$kit "the $kit table loads with every cell" -body {
        set table [thimux::kit::table $kit]
        set missing {}
        foreach role {nand4 nor4 inv mux2 mux4} {
            set cell [thimux::kit::cell $table $role]
            if {[llength [thimux::kit::pins $table $cell]] == 0} {
                lappend missing $role
            }
        }
        foreach key {spice lef models} {
            if {![file readable [dict get $table $key]]} {
                lappend missing $key
            }
        }
        set missing
    } -result {}
}

test kit-pins-sky130 {nand4_1 pins in the order of the sky130 view} -body {
    set table [thimux::kit::table sky130]
    thimux::kit::pins $table [thimux::kit::cell $table nand4]
} -result {A B C D VGND VNB VPB VPWR Y}

test kit-pins-sg13g2 {nand4_1 pins in the order of the sg13g2 view} -body {
    set table [thimux::kit::table sg13g2]
    thimux::kit::pins $table [thimux::kit::cell $table nand4]
} -result {Y A B C D VDD VSS}

test kit-devices-sky130 {sky130 output devices and sizes in um} -body {
    set table [thimux::kit::table sky130]
    list [sized [dict get $table nmos]] [sized [dict get $table pmos]]
} -result {{nfet_01v8 0.650 0.150} {pfet_01v8_hvt 1.000 0.150}}

test kit-devices-sg13g2 {sg13g2 output devices and sizes in um} -body {
    set table [thimux::kit::table sg13g2]
    list [sized [dict get $table nmos]] [sized [dict get $table pmos]]
} -result {{sg13_lv_nmos 0.740 0.130} {sg13_lv_pmos 1.120 0.130}}

test kit-nand4-devices {nand4_1 has four devices of each polarity on both kits} -body {
    set counts {}
    foreach kit {sky130 sg13g2} {
        set table [thimux::kit::table $kit]
        set n 0
        set p 0
        foreach device [thimux::kit::devices $table [thimux::kit::cell $table nand4]] {
            if {[regexp {nfet|nmos} [dict get $device model]]} {
                incr n
            } else {
                incr p
            }
        }
        lappend counts $kit $n $p
    }
    set counts
} -result {sky130 4 4 sg13g2 4 4}

test kit-corner-sky130 {the tt section of the sky130 models} -body {
    thimux::kit::corner_lib [thimux::kit::table sky130] tt
} -match glob -result {.lib "*/sky130A/libs.tech/combined/sky130.lib.spice" tt}

test kit-corner-sg13g2 {the ss section of the sg13g2 models} -body {
    thimux::kit::corner_lib [thimux::kit::table sg13g2] ss
} -match glob -result {.lib "*/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib" mos_ss}

test kit-corner-unknown {an unknown corner fails} -body {
    thimux::kit::corner_lib [thimux::kit::table sky130] xx
} -returnCodes error -match glob -result {*unknown corner 'xx'*}

test kit-unknown {kit nokit fails} -body {
    thimux::kit::table nokit
} -returnCodes error -match glob -result {*unknown kit 'nokit'*}

test kit-no-root {a missing PDK_ROOT fails} -setup {
    set saved $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
} -body {
    thimux::kit::root
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -returnCodes error -match glob -result {*PDK_ROOT is not set*}

test kit-number {SPICE suffixes are applied} -body {
    lmap value {650000u 1e+06u 740.00n 1.12u 0.15 3p} {format %.4g [thimux::kit::number $value]}
} -result {0.65 1 7.4e-07 1.12e-06 0.15 3e-12}

cleanupTests
