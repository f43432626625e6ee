* hand-written slice for the seed tests of the calibrate bench: eight
* candidates, each an inverter of sized kit devices on vin (blk) and a
* second inverter (cand), and out following candidate 0 through two more
.subckt tslice1 vin trim[2] trim[1] trim[0] out vdd vss
X0 blk0 vin vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 blk0 vin vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X2 cand0 blk0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X3 cand0 blk0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X4 blk1 vin vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X5 blk1 vin vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X6 cand1 blk1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X7 cand1 blk1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X8 blk2 vin vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X9 blk2 vin vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
X10 cand2 blk2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X11 cand2 blk2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X12 blk3 vin vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X13 blk3 vin vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
X14 cand3 blk3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X15 cand3 blk3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X16 blk4 vin vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X17 blk4 vin vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15
X18 cand4 blk4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X19 cand4 blk4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X20 blk5 vin vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X21 blk5 vin vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15
X22 cand5 blk5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X23 cand5 blk5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X24 blk6 vin vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X25 blk6 vin vdd vdd sky130_fd_pr__pfet_01v8 w=2.94 l=0.15
X26 cand6 blk6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X27 cand6 blk6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X28 blk7 vin vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X29 blk7 vin vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15
X30 cand7 blk7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X31 cand7 blk7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X32 buf cand0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X33 buf cand0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X34 out buf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X35 out buf vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
C0 blk0 vss 2f
.ends tslice1
