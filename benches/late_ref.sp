* Late reference: supply up and pd low before the reference current arrives
.include ../spice/bias_driver.spice
.include line_load.spice
.param cload=100p

* bench supplies
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
vddr vddr 0 {vdd}
vddd vddd 0 {vdd}

* reference current from 20 us, with 1 MOhm and 1 pF across it
iref vddr iref pwl(0 0 20u 0 21u 20u)
rref vddr iref 1meg
cref vddr iref 1p
xdut vdd 0 iref pd line sense bias_driver
xload line sense vddl 0 line_load
vpd pdin 0 0
xpd pdin 0 0 vddd vddd pd sky130_fd_sc_hd__buf_2

.control
tran 5n 40u
let line_minus_vg = v(sense) - v(xdut.x1.vg)
meas tran line_error avg line_minus_vg from=38u to=40u
let line_error_mv = line_error*1000
print line_error_mv
.endc
