* Slow reference start: supply up and pd low, the reference current ramped in from 20 us
.include ../spice/bias_driver.spice
.include harness.spice
.param cload=100p ramp=10u tail=21u

* macro supply
vdd vdd 0 {vdd}

* reference current from 20 us, complete after the ramp
iref vddr iref pwl(0 0 20u 0 {20u + ramp} 20u)
xdut vdd 0 iref pd line sense bias_driver
vpd pdin 0 0

* the time the reference is complete and the window after it, for the control section
vcomplete complete 0 {20u + ramp}
vtail tail 0 {tail}

.control
* held in power-down at the operating point, or ngspice fell back to a transient one
op
let op_line_mv = v(line)*1000
let op_en_v = v(xdut.x1.en)
print op_line_mv op_en_v
let complete = v(complete)
let tstop = complete + v(tail)
let from = complete + 19.5u
let to = complete + 20.5u
set from_text = "$&from"
set to_text = "$&to"
save v(sense) v(xdut.x1.vg) v(xdut.x1.fast) v(xdut.x1.x4.wake) v(xdut.x1.en) v(vdd)
* The rows read the far end 20 us after the reference is complete. The filter bypass opens
* some hundreds of us later: make datasheet runs these benches with tail=700u to see it.
tran 10n $&tstop 0 100n
let line_minus_vg = v(sense) - v(xdut.x1.vg)
meas tran line_error avg line_minus_vg from=$from_text to=$to_text
let line_error_mv = line_error*1000
print line_error_mv
* events, each only if its signal ends in its final state
let half = 0.5*v(vdd)
let last = length(time) - 1
if v(xdut.x1.en)[last] > half[last]
  meas tran en_on when v(xdut.x1.en)=half rise=last
  let en_on_us = en_on*1e6
  print en_on_us
else
  echo "en_on_us: none, en is low at the end"
end
if v(xdut.x1.x4.wake)[last] < half[last]
  meas tran wake_off when v(xdut.x1.x4.wake)=half fall=last
  let wake_off_us = wake_off*1e6
  print wake_off_us
else
  echo "wake_off_us: none, wake is high at the end"
end
if v(xdut.x1.fast)[last] < half[last]
  meas tran fast_off when v(xdut.x1.fast)=half fall=last
  let fast_off_us = fast_off*1e6
  print fast_off_us
else
  echo "fast_off_us: none, fast is high at the end"
end
.endc
