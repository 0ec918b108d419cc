* Supply: the macro's own vdd pin, awake
.include ../spice/bias_driver.spice
.include line_load.spice
.param cload=33p

* bench supplies; only vdd feeds the macro
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
vddr vddr 0 {vdd}
vddd vddd 0 {vdd}

xref vddr iref iref_source
xdut vdd 0 iref pd line sense bias_driver
xload line sense vddl 0 line_load
vpd pdin 0 0
xpd pdin 0 0 vddd vddd pd sky130_fd_sc_hd__buf_2

.control
tran 2n 3u
meas tran idd avg i(vdd) from=1u to=3u
let idd_ua = -idd*1e6
print idd_ua
.endc
