namespace eval thimux::kit {
    namespace export names table pins devices macro corner_lib
    variable cache {}

    # pdk-relative paths, the facts that the views do not carry and the
    # layout rules (drawn sizes and spacings in um)
    variable tables {
        sky130 {
            pdk      sky130A
            library  sky130_fd_sc_hd
            spice    libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
            lef      libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef
            gds      libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds
            mag      libs.ref/sky130_fd_sc_hd/mag
            magicrc  libs.tech/magic/sky130A.magicrc
            models   libs.tech/combined/sky130.lib.spice
            sections {tt tt ss ss ff ff sf sf fs fs tt_mm tt_mm}
            device_prefix sky130_fd_pr__
            size_um  1.0
            cells {
                nand4 sky130_fd_sc_hd__nand4_1
                nor4  sky130_fd_sc_hd__nor4_1
                inv   sky130_fd_sc_hd__inv_1
                mux2  sky130_fd_sc_hd__mux2_1
                mux4  sky130_fd_sc_hd__mux4_1
                tap   sky130_fd_sc_hd__tapvpwrvgnd_1
            }
            fills {
                8 sky130_fd_sc_hd__fill_8
                4 sky130_fd_sc_hd__fill_4
                2 sky130_fd_sc_hd__fill_2
                1 sky130_fd_sc_hd__fill_1
            }
            supplies {VPWR vdd VPB vdd VGND vss VNB vss}
            pin_layer      li1
            row_height     2.72
            site           0.46
            tap_distance   15.0
            vdd_low        1.62
            layout {
                layers  {li1 locali mcon viali met1 metal1 via1 m2contact met2 metal2 via2 m3contact met3 metal3
                         via3 via3 met4 metal4 via4 via4 met5 metal5}
                space   {li1 0.17 met1 0.14 met2 0.14 met3 0.30 met4 0.30 met5 1.60}
                cut     {mcon 0.17 via1 0.26 via2 0.28 via3 0.32 via4 1.18}
                pad     {mcon {met1 {0.29 0.29}} via1 {met1 {0.32 0.32} met2 {0.32 0.32}}
                         via2 {met2 {0.37 0.37} met3 {0.33 0.33}} via3 {met3 {0.38 0.33} met4 {0.33 0.33}}}
                enclosure {via3 0.06 via4 0.12}
                strap   {met1 0.29 met2 0.20 met3 0.33 met4 0.33}
                rail    {met1 0.48}
                grid    0.005
                units   100
                gate_group  5
                y_vin   1.20
                y_blk   1.90
                y_out   0.60
                tracks  {0.40 1.03 1.66 2.29}
                y_track 1.36
                jog     0.50
                power   {column 2.90 stitch 0.51}
                wide    {met3 3.00}
                wide_space {met4 0.40}
                label   0.3
                access_step 0.05
                mux_entry   0.3
                trim_entry  0.5
                converter {
                    positions 4
                    channel   0.60
                    gap       1.40
                    margin    1.00
                    join      0.55
                    trunk     15.00
                    slots     12
                    bus       32.00
                    stub      0.30
                    piece     1.20
                }
            }
        }
        sg13g2 {
            pdk      ihp-sg13g2
            library  sg13g2_stdcell
            spice    libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
            lef      libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef
            gds      libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
            mag      {}
            magicrc  libs.tech/magic/ihp-sg13g2.magicrc
            models   libs.tech/ngspice/models/cornerMOSlv.lib
            sections {tt mos_tt ss mos_ss ff mos_ff sf mos_sf fs mos_fs tt_mm mos_tt_mismatch}
            device_prefix {}
            size_um  1e6
            cells {
                nand4 sg13g2_nand4_1
                nor4  sg13g2_nor4_1
                inv   sg13g2_inv_1
                mux2  sg13g2_mux2_1
                mux4  sg13g2_mux4_1
                tap   {}
            }
            fills {
                8 sg13g2_fill_8
                4 sg13g2_fill_4
                2 sg13g2_fill_2
                1 sg13g2_fill_1
            }
            supplies {VDD vdd VSS vss}
            pin_layer      Metal1
            row_height     3.78
            site           0.48
            tap_distance   0
            vdd_low        1.08
        }
    }
}

proc thimux::kit::names {} {
    variable tables
    return [dict keys $tables]
}

proc thimux::kit::root {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "kit: PDK_ROOT is not set"
    }
    return $::env(PDK_ROOT)
}

# Full table of one kit: the static facts above, absolute paths, and the pin
# order and devices of every cell as the kit's SPICE view gives them.
proc thimux::kit::table {kit} {
    variable tables
    variable cache
    if {![dict exists $tables $kit]} {
        error "kit: unknown kit '$kit' (known: [join [names] {, }])"
    }
    if {[dict exists $cache $kit]} {
        return [dict get $cache $kit]
    }

    set table [dict get $tables $kit]
    dict set table kit $kit
    set base [file join [root] [dict get $table pdk]]
    foreach key {spice lef gds mag magicrc models} {
        if {[dict get $table $key] ne ""} {
            dict set table $key [file join $base [dict get $table $key]]
        }
    }
    foreach key {spice lef models} {
        if {![file readable [dict get $table $key]]} {
            error "kit $kit: cannot read [dict get $table $key]"
        }
    }

    set wanted [concat [dict values [dict get $table cells]] [dict values [dict get $table fills]]]
    set subckts [read_subckts [dict get $table spice] [lsearch -all -inline -not $wanted {}]]
    set pins {}
    set devices {}
    dict for {cell body} $subckts {
        dict set pins $cell [dict get $body pins]
        dict set devices $cell [dict get $body devices]
    }
    dict set table pins $pins
    dict set table devices $devices
    dict set table nmos [device_model $table $kit nand4 n]
    dict set table pmos [device_model $table $kit nand4 p]

    dict set cache $kit $table
    return $table
}

proc thimux::kit::cell {table role} {
    set name [dict get $table cells $role]
    if {$name eq ""} {
        error "kit [dict get $table pdk]: no cell for role '$role'"
    }
    return $name
}

proc thimux::kit::pins {table cell} {
    if {![dict exists $table pins $cell]} {
        error "kit [dict get $table pdk]: no subcircuit '$cell' in [dict get $table spice]"
    }
    return [dict get $table pins $cell]
}

proc thimux::kit::devices {table cell} {
    return [dict get $table devices $cell]
}

# .lib line of one process corner
proc thimux::kit::corner_lib {table corner} {
    if {![dict exists $table sections $corner]} {
        error "kit [dict get $table pdk]: unknown corner '$corner'"
    }
    return ".lib \"[dict get $table models]\" [dict get $table sections $corner]"
}

proc thimux::kit::read_subckts {path cells} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    regsub -all {\n\+} $text { } text

    set found {}
    set current {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp -nocase {^\.subckt\s+(\S+)\s*(.*)$} $line -> name rest]} {
            set current {}
            if {$name in $cells} {
                set current $name
                set ports {}
                foreach word $rest {
                    if {[string first = $word] >= 0} break
                    lappend ports $word
                }
                dict set found $name [dict create pins $ports devices {}]
            }
            continue
        }
        if {$current eq ""} continue
        if {[regexp -nocase {^\.ends} $line]} {
            set current {}
            continue
        }
        if {[regexp -nocase {^([xm]\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(.*)$} $line -> name d g s b model params]} {
            set device [dict create name $name drain $d gate $g source $s bulk $b model $model]
            foreach pair $params {
                if {[regexp {^(\w+)=(\S+)$} $pair -> key value]} {
                    dict set device [string tolower $key] [number $value]
                }
            }
            dict with found $current {
                lappend devices $device
            }
        }
    }
    foreach cell $cells {
        if {![dict exists $found $cell]} {
            error "kit: no subcircuit '$cell' in $path"
        }
    }
    return $found
}

# SPICE value with its suffix applied (the sky130 models then read microns)
proc thimux::kit::number {value} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {[regexp {^([-+0-9.eE]+)([fpnum]?)$} [string tolower $value] -> number suffix]} {
        if {$suffix ne ""} {
            return [expr {$number * [dict get $scale $suffix]}]
        }
        return [expr {double($number)}]
    }
    return $value
}

# model name and size of the devices that hold the output of a cell
proc thimux::kit::device_model {table kit role polarity} {
    set cell [cell $table $role]
    set prefix [dict get $table device_prefix]
    foreach device [devices $table $cell] {
        set model [dict get $device model]
        if {$prefix ne "" && [string match $prefix* $model]} {
            set model [string range $model [string length $prefix] end]
        }
        set isn [regexp {nfet|nmos} $model]
        if {($polarity eq "n") == $isn} {
            set scale [dict get $table size_um]
            return [dict create model $model \
                w_um [expr {[dict get $device w] * $scale}] \
                l_um [expr {[dict get $device l] * $scale}]]
        }
    }
    error "kit $kit: no [expr {$polarity eq "n" ? "n" : "p"}]-channel device in $cell"
}
