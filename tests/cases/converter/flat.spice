* tflash3, extracted by Magic
.subckt tflash3 vin trim0[2] trim0[1] trim0[0] therm[0] vdd vss
X0 vss vin xslice1_blk0 vss sky130_fd_pr__nfet_01v8 ad=0.08937 pd=0.925 as=0.11863 ps=1.015 w=0.65 l=0.15
X1 xslice1_blk0 vin vdd vdd sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.135 ps=1.27 w=1 l=0.15
X2 xslice1_cand0 xslice1_blk0 vss vss sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15
X3 xslice1_cand0 xslice1_blk0 vdd vdd sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15
Cw0 vin xslice1_blk0 1.5e-16
Cw1 xslice1_cand0 vin 2.5e-16
Cw2 xslice1_blk0 xslice1_cand0 4e-16
C3 vin vss 1e-16
.ends tflash3
