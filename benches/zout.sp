* Output impedance at the far end: 1 A AC into sense with the loop closed, for the group-delay margin
.include ../spice/bias_driver.spice
.include harness.spice
.param cload=10p

* macro supply
vdd vdd 0 {vdd}

* reference current
iref vddr iref 20u
xdut vdd 0 iref pd line sense bias_driver
vpd pdin 0 0

iz 0 sense dc 0 ac 1

.control
set filetype=ascii
ac dec 100 100 1g
write zout.raw v(sense)
.endc
