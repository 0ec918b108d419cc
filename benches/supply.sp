* Supply: the macro's own vdd pin, awake
.include ../spice/bias_driver.spice
.include harness.spice
.param cload=33p

* bench supplies; only vdd feeds the macro
* macro supply
vdd vdd 0 {vdd}

* reference current
iref vddr iref 20u
xdut vdd 0 iref pd line sense bias_driver
vpd pdin 0 0

.control
tran 2n 3u
meas tran idd avg i(vdd) from=1u to=3u
let idd_ua = -idd*1e6
print idd_ua
.endc
