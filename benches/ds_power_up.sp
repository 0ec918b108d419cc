* Power-up: every supply ramped from 0 in 30 us with pd tied low, delay cells not clocked
* Not on the harness: every supply ramps, as in the whole-macro bench.
.include ../spice/bias_driver.spice
.include line_load.spice
.param cload=33p

* every supply ramps from 0 in 30 us
vdd vdd 0 pwl(0 0 30u {vdd})
vddl vddl 0 pwl(0 0 30u {vdd})
vddr vddr 0 pwl(0 0 30u {vdd})
vddd vddd 0 pwl(0 0 30u {vdd})

* reference current with its source impedance
iref vddr iref 20u
rref vddr iref 1meg
cref vddr iref 1p
xdut vdd 0 iref pd line sense bias_driver
xload line sense vddl 0 line_load
vpd pdin 0 0
xpd pdin 0 0 vddd vddd pd sky130_fd_sc_hd__buf_2

.control
save v(vdd) v(sense) v(xdut.x1.vg) v(xdut.x1.en) v(xdut.x1.fast) v(xdut.x1.x4.wake)
tran 5n 40u
set filetype=ascii
write power_up.raw v(vdd) v(sense) v(xdut.x1.vg) v(xdut.x1.en) v(xdut.x1.fast) v(xdut.x1.x4.wake)
let half = 0.5*v(vdd)
meas tran en_on when v(xdut.x1.en)=half rise=last
meas tran vdd_end find v(vdd) at=40u
meas tran wake_off when v(xdut.x1.x4.wake)=half fall=last
let line_minus_vg = v(sense) - v(xdut.x1.vg)
meas tran line_error avg line_minus_vg from=39.5u to=40u
let line_error_mv = line_error*1000
print line_error_mv
* event times only if en ends high and wake low
let last = length(time) - 1
if (v(xdut.x1.en)[last] > half[last]) and (v(xdut.x1.x4.wake)[last] < half[last])
  let en_on_us = en_on*1e6
  * on the ramp, so vdd in proportion to time
  let release_v = vdd_end*en_on/30u
  let wake_off_us = wake_off*1e6
  print en_on_us release_v wake_off_us
else
  echo "en_on_us, release_v, wake_off_us: none, the sequence has not ended at 40 us"
end
.endc
