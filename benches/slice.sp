* slice: candidate transitions of tslice4 and its output through the trim mux
xdut vin trim2 trim1 trim0 out vdd vss tslice4
vdd vdd 0 {vdd}
vss vss 0 0
vin vin 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
.control
set num_threads=1

* the supply comes from the run's parameters, so read it back first
op
let supply = v(vdd)
set supply = $&supply

* coarse pass over the whole input range finds the window of the crossings
dc vin 0 $supply 0.01
let points = length(v(vin))
echo sweep points $&points
let half = v(vdd)[0] / 2
meas dc coarse0 when v(xdut.cand0)=$&half cross=1
meas dc coarse1 when v(xdut.cand1)=$&half cross=1
meas dc coarse2 when v(xdut.cand2)=$&half cross=1
meas dc coarse3 when v(xdut.cand3)=$&half cross=1
meas dc coarse4 when v(xdut.cand4)=$&half cross=1
meas dc coarse5 when v(xdut.cand5)=$&half cross=1
meas dc coarse6 when v(xdut.cand6)=$&half cross=1
meas dc coarse7 when v(xdut.cand7)=$&half cross=1
let low = min(min(min(coarse0, coarse1), min(coarse2, coarse3)), min(min(coarse4, coarse5), min(coarse6, coarse7))) - 0.01
let high = max(max(max(coarse0, coarse1), max(coarse2, coarse3)), max(max(coarse4, coarse5), max(coarse6, coarse7))) + 0.01

* vectors stay with their plot, so the window moves on in variables
set half = $&half
set low = $&low
set high = $&high

* fine pass, 0.5 mV steps over the window only
* a dc that fails leaves the previous plot current, and a measure would read
* that plot, so every measure after the coarse pass is held to its own window
dc vin $low $high 0.5m
let points = length(v(vin))
echo sweep points $&points
meas dc t0 when v(xdut.cand0)=$half cross=1 from=$low to=$high
meas dc t1 when v(xdut.cand1)=$half cross=1 from=$low to=$high
meas dc t2 when v(xdut.cand2)=$half cross=1 from=$low to=$high
meas dc t3 when v(xdut.cand3)=$half cross=1 from=$low to=$high
meas dc t4 when v(xdut.cand4)=$half cross=1 from=$low to=$high
meas dc t5 when v(xdut.cand5)=$half cross=1 from=$low to=$high
meas dc t6 when v(xdut.cand6)=$half cross=1 from=$low to=$high
meas dc t7 when v(xdut.cand7)=$half cross=1 from=$low to=$high
let t0_mv = t0 * 1000
let t1_mv = t1 * 1000
let t2_mv = t2 * 1000
let t3_mv = t3 * 1000
let t4_mv = t4 * 1000
let t5_mv = t5 * 1000
let t6_mv = t6 * 1000
let t7_mv = t7 * 1000
print t0_mv t1_mv t2_mv t3_mv t4_mv t5_mv t6_mv t7_mv
set fine = $curplot

* each trim code in turn, out swept 3 mV either side of its candidate's transition
* out steps from rail to rail within one point, so it reads as the middle of
* that step, and the points sit on the transition, so an error of 0.25 mV
* means that out switched less than 0.5 mV from the candidate

* code 0
let low0 = {$fine}.t0 - 0.003
let high0 = {$fine}.t0 + 0.003
set low0 = $&low0
set high0 = $&high0
alter vtrim2 = 0
alter vtrim1 = 0
alter vtrim0 = 0
dc vin $low0 $high0 0.5m
let points = length(v(vin))
echo sweep points $&points
meas dc out0 when v(out)=$half cross=1 from=$low0 to=$high0
let out0_mv = out0 * 1000
print out0_mv
let error0 = abs(out0 - {$fine}.t0) * 1000
set error0 = $&error0

* code 1
let low1 = {$fine}.t1 - 0.003
let high1 = {$fine}.t1 + 0.003
set low1 = $&low1
set high1 = $&high1
alter vtrim2 = 0
alter vtrim1 = 0
alter vtrim0 = $supply
dc vin $low1 $high1 0.5m
let points = length(v(vin))
echo sweep points $&points
meas dc out1 when v(out)=$half cross=1 from=$low1 to=$high1
let out1_mv = out1 * 1000
print out1_mv
let error1 = abs(out1 - {$fine}.t1) * 1000
set error1 = $&error1

* code 2
let low2 = {$fine}.t2 - 0.003
let high2 = {$fine}.t2 + 0.003
set low2 = $&low2
set high2 = $&high2
alter vtrim2 = 0
alter vtrim1 = $supply
alter vtrim0 = 0
dc vin $low2 $high2 0.5m
let points = length(v(vin))
echo sweep points $&points
meas dc out2 when v(out)=$half cross=1 from=$low2 to=$high2
let out2_mv = out2 * 1000
print out2_mv
let error2 = abs(out2 - {$fine}.t2) * 1000
set error2 = $&error2

* code 3
let low3 = {$fine}.t3 - 0.003
let high3 = {$fine}.t3 + 0.003
set low3 = $&low3
set high3 = $&high3
alter vtrim2 = 0
alter vtrim1 = $supply
alter vtrim0 = $supply
dc vin $low3 $high3 0.5m
let points = length(v(vin))
echo sweep points $&points
meas dc out3 when v(out)=$half cross=1 from=$low3 to=$high3
let out3_mv = out3 * 1000
print out3_mv
let error3 = abs(out3 - {$fine}.t3) * 1000
set error3 = $&error3

* code 4
let low4 = {$fine}.t4 - 0.003
let high4 = {$fine}.t4 + 0.003
set low4 = $&low4
set high4 = $&high4
alter vtrim2 = $supply
alter vtrim1 = 0
alter vtrim0 = 0
dc vin $low4 $high4 0.5m
let points = length(v(vin))
echo sweep points $&points
meas dc out4 when v(out)=$half cross=1 from=$low4 to=$high4
let out4_mv = out4 * 1000
print out4_mv
let error4 = abs(out4 - {$fine}.t4) * 1000
set error4 = $&error4

* code 5
let low5 = {$fine}.t5 - 0.003
let high5 = {$fine}.t5 + 0.003
set low5 = $&low5
set high5 = $&high5
alter vtrim2 = $supply
alter vtrim1 = 0
alter vtrim0 = $supply
dc vin $low5 $high5 0.5m
let points = length(v(vin))
echo sweep points $&points
meas dc out5 when v(out)=$half cross=1 from=$low5 to=$high5
let out5_mv = out5 * 1000
print out5_mv
let error5 = abs(out5 - {$fine}.t5) * 1000
set error5 = $&error5

* code 6
let low6 = {$fine}.t6 - 0.003
let high6 = {$fine}.t6 + 0.003
set low6 = $&low6
set high6 = $&high6
alter vtrim2 = $supply
alter vtrim1 = $supply
alter vtrim0 = 0
dc vin $low6 $high6 0.5m
let points = length(v(vin))
echo sweep points $&points
meas dc out6 when v(out)=$half cross=1 from=$low6 to=$high6
let out6_mv = out6 * 1000
print out6_mv
let error6 = abs(out6 - {$fine}.t6) * 1000
set error6 = $&error6

* code 7
let low7 = {$fine}.t7 - 0.003
let high7 = {$fine}.t7 + 0.003
set low7 = $&low7
set high7 = $&high7
alter vtrim2 = $supply
alter vtrim1 = $supply
alter vtrim0 = $supply
dc vin $low7 $high7 0.5m
let points = length(v(vin))
echo sweep points $&points
meas dc out7 when v(out)=$half cross=1 from=$low7 to=$high7
let out7_mv = out7 * 1000
print out7_mv
let error7 = abs(out7 - {$fine}.t7) * 1000
set error7 = $&error7

* a missing term leaves the expression incomplete, so no figure is printed
let mux_err_mv = max(max(max($error0, $error1), max($error2, $error3)), max(max($error4, $error5), max($error6, $error7)))
print mux_err_mv
rusage time
.endc
.end
