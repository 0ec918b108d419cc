* Power-down current: the macro's own vdd pin with pd high
.include ../spice/bias_driver.spice
.include harness.spice
.param cload=33p

* macro supply
vdd vdd 0 {vdd}

* reference current
iref vddr iref 20u
xdut vdd 0 iref pd line sense bias_driver
vpd pdin 0 {vdd}

.control
save i(vdd) v(sense)
tran 2n 3u
meas tran idd avg i(vdd) from=1u to=3u
meas tran vline find v(sense) at=3u
let idd_pd_ua = -idd*1e6
let line_pd_mv = vline*1000
print idd_pd_ua line_pd_mv
.endc
