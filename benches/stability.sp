* Stability: Middlebrook double injection between fb and inn
.include ../spice/bias_driver.spice
.include line_load.spice
.param cload=33p

* bench supplies
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
vddr vddr 0 {vdd}
vddd vddd 0 {vdd}

xref vddr iref iref_source
xdut vdd 0 iref pd line sense fb inn bias_driver_open
xload line sense vddl 0 line_load

vpd pdin 0 0
xpd pdin 0 0 vddd vddd pd sky130_fd_sc_hd__buf_2

* loop break
vi inn x dc 0 ac 1
vm fb x dc 0
ii 0 x dc 0 ac 0

.control
set filetype=ascii
ac dec 40 1 1g
write loop_v.raw v(inn) v(fb) i(vm) i(vi)
alter vi acmag=0
alter ii acmag=1
ac dec 40 1 1g
write loop_i.raw v(inn) v(fb) i(vm) i(vi)
.endc
