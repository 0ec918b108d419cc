* Reference break: the macro awake and settled, the reference current away for 1 us
.include ../spice/bias_driver.spice
.include harness.spice
.param cload=10p

* macro supply
vdd vdd 0 {vdd}

* reference current away from 2 us for 1 us between the edges' midpoints, 10 ns edges
iref vddr iref pwl(0 20u 2u 20u 2.01u 0 3u 0 3.01u 20u)
xdut vdd 0 iref pd line sense bias_driver
vpd pdin 0 0

.control
* awake at the operating point, or ngspice fell back to a transient one
op
let op_en_v = v(xdut.x1.en)
print op_en_v
save v(sense) v(xdut.x1.en) v(xdut.x1.fast) v(vdd)
* The window ends 9 us after the return: by then the OTA and the line have settled, and what is
* left is vref's droop, which decays with the 53 us filter from below its peak.
tran 10n 12u 0 100n
let half = 0.5*v(vdd)
let last = length(time) - 1
let before = last - 1
meas tran vbefore find v(sense) at=1.99u
let move = (v(sense) - vbefore)*1000
meas tran move_max max move from=2u to=12u
meas tran move_min min move from=2u to=12u
if abs(move_max) > abs(move_min)
  let break_move_mv = move_max
else
  let break_move_mv = move_min
end
let high = v(xdut.x1.en) gt half
let steps = abs(high[1,$&last] - high[0,$&before])
let break_en_edges = mean(steps)*length(steps)
meas tran break_fast_max_v max v(xdut.x1.fast) from=2u to=12u
let break_fast_rose = break_fast_max_v gt half[last]
print break_move_mv break_en_edges break_fast_max_v break_fast_rose

* A return that is seen at once clears the loss timer, so a break trips exactly when it outlasts
* the delay from the current's fall to en's fall: that delay, on a long break, is the shortest
* break that trips.
alter @iref[pwl] = [ 0 20u 2u 20u 2.01u 0 12u 0 12.01u 20u ]
tran 10n 13u 0 100n
let half = 0.5*v(vdd)
meas tran en_trip when v(xdut.x1.en)=half fall=1
let trip_break_us = (en_trip - 2.005u)*1e6
print trip_break_us
.endc
