* tflash3, one slice, from thimux netlist
.subckt tblk_a1b1 vin blk out vdd vss
xnand0 vin vin vin vin vss vss vdd vdd blk sky130_fd_sc_hd__nand4_1
xnor0 vin vin vin vin vss vss vdd vdd blk sky130_fd_sc_hd__nor4_1
xinv blk vss vss vdd vdd out sky130_fd_sc_hd__inv_1
.ends tblk_a1b1
.subckt tflash3 vin trim0[2] trim0[1] trim0[0] therm[0] vdd vss
xslice1 vin trim0[2] trim0[1] trim0[0] therm[0] vdd vss tslice1
.ends tflash3
