* Slow reference start: supply up and pd low, the reference current ramped in from 20 us over 10 us
.include ../spice/bias_driver.spice
.include harness.spice
.param cload=100p

* macro supply
vdd vdd 0 {vdd}

* reference current from 20 us to 30 us
iref vddr iref pwl(0 0 20u 0 30u 20u)
xdut vdd 0 iref pd line sense bias_driver
vpd pdin 0 0

.control
* held in power-down at the operating point, or ngspice fell back to a transient one
op
let op_line_mv = v(line)*1000
let op_en_v = v(xdut.x1.en)
print op_line_mv op_en_v
save v(sense) v(xdut.x1.vg) v(xdut.x1.fast) v(xdut.x1.x4.wake) v(xdut.x1.en) v(vdd)
* long enough to see the filter bypass open
tran 10n 500u 0 100n
let half = 0.5*v(vdd)
let line_minus_vg = v(sense) - v(xdut.x1.vg)
meas tran en_on when v(xdut.x1.en)=half rise=last
meas tran wake_off when v(xdut.x1.x4.wake)=half fall=last
meas tran fast_off when v(xdut.x1.fast)=half fall=last
meas tran line_error avg line_minus_vg from=49.5u to=50.5u
let en_on_us = en_on*1e6
let wake_off_us = wake_off*1e6
let fast_off_us = fast_off*1e6
let line_error_mv = line_error*1000
print en_on_us wake_off_us fast_off_us line_error_mv
.endc
