* Supply rejection: AC on the macro's vdd alone, far end against frequency
.include ../spice/bias_driver.spice
.include harness.spice
.param cload=10p

* macro supply; the load and reference keep their own
vdd vdd 0 dc {vdd} ac 1

* reference current
iref vddr iref 20u
xdut vdd 0 iref pd line sense bias_driver
vpd pdin 0 0

.control
set filetype=ascii
ac dec 20 1 100meg
write psrr.raw v(sense)
let rejection_db = -vdb(sense)
meas ac psrr_1k_db find rejection_db at=1k
meas ac psrr_100k_db find rejection_db at=100k
meas ac psrr_1meg_db find rejection_db at=1meg
meas ac psrr_worst_db min rejection_db
print psrr_1k_db psrr_100k_db psrr_1meg_db psrr_worst_db
.endc
