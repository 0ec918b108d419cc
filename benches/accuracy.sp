* Accuracy: far end against the master gate, one mismatch sample a run
.include ../spice/bias_driver.spice
.include harness.spice
.param cload=33p

* macro supply
vdd vdd 0 {vdd}

* reference current
iref vddr iref 20u
xdut vdd 0 iref pd line sense bias_driver
vpd pdin 0 0

.control
op
let error_mv = (v(sense) - v(xdut.x1.vg))*1000
let vg_v = v(xdut.x1.vg)
print error_mv vg_v
.endc
