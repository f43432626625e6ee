* pull-up and pull-down currents of a tied nand4 and nor4 at the centre of code 4, tt 27 C, output held at 0 V, at the inverter threshold and at vdd (ngspice -b, kit at /opt/pdk)
.lib /opt/pdk/sky130A/libs.tech/ngspice/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.temp 27
vdd vdd 0 1.8
vss vss 0 0
vin in 0 0.8257
vyn yn 0 0.9
vyr yr 0 0.9
vsn vdd vddn 0
vsr vdd vddr 0
xn in in in in vss vss vddn vddn yn sky130_fd_sc_hd__nand4_1
xr in in in in vss vss vddr vddr yr sky130_fd_sc_hd__nor4_1
.control
set num_threads=1
foreach y 0.0 0.9 1.8
alter vyn dc = $y
alter vyr dc = $y
op
let nand_up = i(vsn)
let nand_down = i(vsn) - i(vyn)
let nor_up = i(vsr)
let nor_down = i(vsr) - i(vyr)
echo y $y nand_up $&nand_up nand_down $&nand_down nor_up $&nor_up nor_down $&nor_down
end
.endc
.end
