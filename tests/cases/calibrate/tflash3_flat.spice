* stand-in for the extracted tflash3, written for the tests, eight devices a slice on its thermometer output
.subckt tflash3 vin trim0[2] trim0[1] trim0[0] trim1[2] trim1[1] trim1[0] trim2[2] trim2[1] trim2[0] trim3[2] trim3[1] trim3[0] trim4[2] trim4[1] trim4[0] trim5[2] trim5[1] trim5[0] trim6[2] trim6[1] trim6[0] therm[6] therm[5] therm[4] therm[3] therm[2] therm[1] therm[0] vdd vss
X0 xslice1_cand0 xslice1_blk0 therm[0] trim0[2] sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 xslice1_cand1 xslice1_blk1 therm[0] trim0[1] sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X2 xslice1_cand2 xslice1_blk2 therm[0] trim0[0] sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X3 xslice1_cand3 xslice1_blk3 therm[0] vin sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X4 xslice1_cand4 xslice1_blk4 therm[0] vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X5 xslice1_cand5 xslice1_blk5 therm[0] vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X6 xslice1_cand6 xslice1_blk6 therm[0] vin sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X7 xslice1_cand7 xslice1_blk7 therm[0] vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
C1 xslice1_blk0 vin 1.5e-16
X8 xslice2_cand0 xslice2_blk0 therm[1] trim1[2] sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X9 xslice2_cand1 xslice2_blk1 therm[1] trim1[1] sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X10 xslice2_cand2 xslice2_blk2 therm[1] trim1[0] sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X11 xslice2_cand3 xslice2_blk3 therm[1] vin sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X12 xslice2_cand4 xslice2_blk4 therm[1] vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X13 xslice2_cand5 xslice2_blk5 therm[1] vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X14 xslice2_cand6 xslice2_blk6 therm[1] vin sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X15 xslice2_cand7 xslice2_blk7 therm[1] vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
C2 xslice2_blk0 vin 1.5e-16
X16 xslice3_cand0 xslice3_blk0 therm[2] trim2[2] sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X17 xslice3_cand1 xslice3_blk1 therm[2] trim2[1] sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X18 xslice3_cand2 xslice3_blk2 therm[2] trim2[0] sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X19 xslice3_cand3 xslice3_blk3 therm[2] vin sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X20 xslice3_cand4 xslice3_blk4 therm[2] vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X21 xslice3_cand5 xslice3_blk5 therm[2] vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X22 xslice3_cand6 xslice3_blk6 therm[2] vin sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X23 xslice3_cand7 xslice3_blk7 therm[2] vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
C3 xslice3_blk0 vin 1.5e-16
X24 xslice4_cand0 xslice4_blk0 therm[3] trim3[2] sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X25 xslice4_cand1 xslice4_blk1 therm[3] trim3[1] sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X26 xslice4_cand2 xslice4_blk2 therm[3] trim3[0] sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X27 xslice4_cand3 xslice4_blk3 therm[3] vin sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X28 xslice4_cand4 xslice4_blk4 therm[3] vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X29 xslice4_cand5 xslice4_blk5 therm[3] vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X30 xslice4_cand6 xslice4_blk6 therm[3] vin sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X31 xslice4_cand7 xslice4_blk7 therm[3] vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
C4 xslice4_blk0 vin 1.5e-16
X32 xslice5_cand0 xslice5_blk0 therm[4] trim4[2] sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X33 xslice5_cand1 xslice5_blk1 therm[4] trim4[1] sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X34 xslice5_cand2 xslice5_blk2 therm[4] trim4[0] sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X35 xslice5_cand3 xslice5_blk3 therm[4] vin sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X36 xslice5_cand4 xslice5_blk4 therm[4] vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X37 xslice5_cand5 xslice5_blk5 therm[4] vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X38 xslice5_cand6 xslice5_blk6 therm[4] vin sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X39 xslice5_cand7 xslice5_blk7 therm[4] vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
C5 xslice5_blk0 vin 1.5e-16
X40 xslice6_cand0 xslice6_blk0 therm[5] trim5[2] sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X41 xslice6_cand1 xslice6_blk1 therm[5] trim5[1] sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X42 xslice6_cand2 xslice6_blk2 therm[5] trim5[0] sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X43 xslice6_cand3 xslice6_blk3 therm[5] vin sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X44 xslice6_cand4 xslice6_blk4 therm[5] vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X45 xslice6_cand5 xslice6_blk5 therm[5] vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X46 xslice6_cand6 xslice6_blk6 therm[5] vin sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X47 xslice6_cand7 xslice6_blk7 therm[5] vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
C6 xslice6_blk0 vin 1.5e-16
X48 xslice7_cand0 xslice7_blk0 therm[6] trim6[2] sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X49 xslice7_cand1 xslice7_blk1 therm[6] trim6[1] sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X50 xslice7_cand2 xslice7_blk2 therm[6] trim6[0] sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X51 xslice7_cand3 xslice7_blk3 therm[6] vin sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X52 xslice7_cand4 xslice7_blk4 therm[6] vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X53 xslice7_cand5 xslice7_blk5 therm[6] vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X54 xslice7_cand6 xslice7_blk6 therm[6] vin sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X55 xslice7_cand7 xslice7_blk7 therm[6] vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
C7 xslice7_blk0 vin 1.5e-16
C8 xslice3_cand7 xslice4_cand0 2e-16
.ends tflash3
