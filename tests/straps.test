package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $helpers::root doc reports straps_hand.tcl]

set hand [file join $helpers::root doc reports straps_hand.tcl]
set mesh [file join $helpers::root doc reports straps_mesh.py]
set ff125 {102.0 691.5 837.1 1214.9 1231.2 941.9 255.0}

set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
# the mesh tests need klayout in that Python, ngspice and the kit, and
# fail where one is missing
set tech [file join [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}] \
    sky130A libs.tech magic sky130A.tech]

# exit status and output of a script
proc run {args} {
    set code [catch {exec {*}$args} message options]
    set status 0
    if {$code} {
        set status -1
        if {[lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS"} {
            set status [lindex [dict get $options -errorcode] 2]
        }
    }
    list $status $message
}

proc relative {expected actual} {
    expr {abs($actual - $expected) <= 1e-6 * abs($expected)}
}
tcltest::customMatch relative relative

proc alone {slice amps} {
    set currents {}
    foreach other {1 2 3 4 5 6 7} {
        dict set currents $other [expr {$other == $slice ? $amps : 0.0}]
    }
    return $currents
}

# hand calculation

# Slice 5 alone draws 1 mA evenly over 21.965 um. From its top to its middle
# the plate and its column, 17.79 and 2.9 um of 47 mOhm/sq, carry 3/4 to 1/2
# of it: 0.047 / 20.69 * 1 mA * 21.965 um * 3/8.
test straps-hand-plate {the plate and slice 5's column to its middle, worked by hand} -body {
    straps::down [alone 5 1e-3] 25.72 [expr {(3.755 + 25.72) / 2.0}]
} -match relative -result [expr {0.047 / 20.69 * 1e-3 * 21.965 * 3.0 / 8.0}]

# The array at 14.60 um feeds slice 5's column from halfway to the array at
# 9.16 um to halfway to the one at 20.04 um, 5.44 of its 21.965 um.
test straps-hand-via3 {the via3 array at the middle of slice 5 passes its share of the column} -body {
    lindex [lsearch -inline -index 0 [straps::parts [alone 5 1e-3]] "via3 array*"] 2
} -match relative -result [expr {1e-3 * 5.44 / 21.965 * 3.41 / 28}]

test straps-hand-array {the array nearest the middle of slice 5's column and its current} -body {
    lassign [straps::junction [alone 5 1e-3]] height amps
    list $height [format %.6g $amps]
} -result [list 14.60 [format %.6g [expr {1e-3 * 5.44 / 21.965}]]]

test straps-hand-total {the ff 125 C currents give the documented total} -body {
    lindex [split [string trim [lindex [run tclsh $hand {*}$ff125] 1]] \n] end
} -match regexp -result {^total +0\.3497$}

test straps-hand-word {a current that is not a number is refused} -body {
    run tclsh $hand 102.0 691.4 837.1 1214.8 many 941.9 255.0
} -result {1 {straps_hand: 'many' is not a current in uA}}

test straps-hand-negative {a negative current is refused} -body {
    run tclsh $hand 102.0 691.4 837.1 1214.8 -1231.0 941.9 255.0
} -result {1 {straps_hand: '-1231.0' is not a current in uA}}

test straps-hand-infinite {a current past any float is refused} -body {
    run tclsh $hand 102.0 691.4 837.1 1214.8 1e400 941.9 255.0
} -result {1 {straps_hand: '1e400' is not a current in uA}}

test straps-hand-count {three currents, the old command line, are refused} -body {
    run tclsh $hand 1231.0 941.9 255.0
} -result {2 {usage: tclsh straps_hand.tcl I1_uA I2_uA I3_uA I4_uA I5_uA I6_uA I7_uA}}

# mesh

test straps-mesh-check {a uniform met4 sheet meets rho L / W} -body {
    run $python $mesh --check --tech $tech --work [helpers::run_dir straps check]
} -match glob -result {0 {check: sheet of 39 by 8 squares of met4, mesh 0.229125 Ohm, rho L / W 0.229125 Ohm}}

test straps-mesh-word {a current that is not a number is refused} -body {
    run $python $mesh --tech $tech missing.gds 102.0 691.4 837.1 1214.8 1_231 941.9 255.0
} -result {1 {straps_mesh: '1_231' is not a current in uA}}

test straps-mesh-no-gds {a missing GDS is named} -body {
    run $python $mesh --tech $tech [file join [helpers::run_dir straps none] tflash3.gds] {*}$ff125
} -match glob -result {1 {straps_mesh: no GDS at */straps/none/tflash3.gds}}

test straps-mesh-layer {a GDS without met3 is refused by layer} -body {
    set dir [helpers::run_dir straps layer]
    file mkdir $dir
    set gds [file join $dir tflash3.gds]
    exec $python -c {import sys, klayout.db as db
layout = db.Layout()
cell = layout.create_cell("tflash3")
cell.shapes(layout.layer(71, 20)).insert(db.Box(0, 0, 1000, 1000))
layout.write(sys.argv[1])} $gds
    run $python $mesh --tech $tech $gds {*}$ff125
} -result {1 {straps_mesh: tflash3 holds no met3 (70/20)}}

test straps-mesh-kit {a kit without a layer map is refused} -body {
    run $python $mesh --kit ihp-sg13g2 tflash3.gds {*}$ff125
} -result {1 {straps_mesh: no layer map for the kit 'ihp-sg13g2' (known: sky130)}}

test straps-mesh-tech {a technology file without the extraction values is refused} -body {
    set dir [helpers::run_dir straps tech]
    file mkdir $dir
    set channel [open [file join $dir empty.tech] w]
    puts $channel "tech\n  format 35\nend"
    close $channel
    run $python $mesh --tech [file join $dir empty.tech] tflash3.gds {*}$ff125
} -match glob -result {1 {straps_mesh: */empty.tech gives no typical resistance for met3, met4, met5, via3, via4}}

cleanupTests
