* slice: candidate transitions of tslice4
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
let low = v(vdd)[0]
let high = 0
let k = 0
repeat 8
  meas dc coarse when v(xdut.cand$&k)=$&half cross=1
  let low = min(low, coarse)
  let high = max(high, coarse)
  let k = k + 1
end

* vectors stay with their plot, so the window moves on in variables
let low = low - 0.01
let high = high + 0.01
set half = $&half
set low = $&low
set high = $&high

* fine pass, 0.5 mV steps over the window only
dc vin $low $high 0.5m
let points = length(v(vin))
echo sweep points $&points
meas dc t0 when v(xdut.cand0)=$half cross=1
meas dc t1 when v(xdut.cand1)=$half cross=1
meas dc t2 when v(xdut.cand2)=$half cross=1
meas dc t3 when v(xdut.cand3)=$half cross=1
meas dc t4 when v(xdut.cand4)=$half cross=1
meas dc t5 when v(xdut.cand5)=$half cross=1
meas dc t6 when v(xdut.cand6)=$half cross=1
meas dc t7 when v(xdut.cand7)=$half cross=1
let t0_mv = t0 * 1000
let t1_mv = t1 * 1000
let t2_mv = t2 * 1000
let t3_mv = t3 * 1000
let t4_mv = t4 * 1000
let t5_mv = t5 * 1000
let t6_mv = t6 * 1000
let t7_mv = t7 * 1000
print t0_mv t1_mv t2_mv t3_mv t4_mv t5_mv t6_mv t7_mv
rusage time
.endc
.end
