* Accuracy: far end against the master gate, one mismatch sample a run
.include ../spice/bias_driver.spice
.include line_load.spice
.param cload=33p

* bench supplies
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
op
let error_mv = (v(sense) - v(xdut.x1.vg))*1000
let vg_v = v(xdut.x1.vg)
print error_mv vg_v
.endc
