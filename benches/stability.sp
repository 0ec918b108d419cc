* Stability: Middlebrook double injection between fb and inn
.include ../spice/bias_driver.spice
.include harness.spice
.param cload=33p

* macro supply
vdd vdd 0 {vdd}

* reference current
iref vddr iref 20u
xdut vdd 0 iref pd line sense fb inn bias_driver_open

vpd pdin 0 0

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
