* Late reference: supply up and pd low before the reference current arrives
.include ../spice/bias_driver.spice
.include harness.spice
.param cload=100p

* macro supply
vdd vdd 0 {vdd}

* reference current from 20 us
iref vddr iref pwl(0 0 20u 0 21u 20u)
xdut vdd 0 iref pd line sense bias_driver
vpd pdin 0 0

.control
tran 5n 40u
let line_minus_vg = v(sense) - v(xdut.x1.vg)
meas tran line_error avg line_minus_vg from=38u to=40u
let line_error_mv = line_error*1000
print line_error_mv
.endc
