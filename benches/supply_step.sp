* Supply step: 50 mV up and back on the macro's vdd with 1 ns edges, far end's move
.include ../spice/bias_driver.spice
.include harness.spice
.param cload=10p

* The far end is read to 0.1 mV on a node held by 1 MOhm paths, so the default reltol would
* move it by more than the step does.
.options reltol=1e-5

* macro supply; the load, the reference and the pd buffer keep their own
vdd vdd 0 pwl(0 {vdd} 1u {vdd} 1.001u {vdd+0.05} 4u {vdd+0.05} 4.001u {vdd})

* reference current
iref vddr iref 20u
xdut vdd 0 iref pd line sense bias_driver
vpd pdin 0 0

.control
save v(sense)
tran 2n 7u
meas tran v0 find v(sense) at=0.99u
meas tran vmax max v(sense) from=1u to=7u
meas tran vmin min v(sense) from=1u to=7u
let step_rise_mv = (vmax - v0)*1000
let step_fall_mv = (v0 - vmin)*1000
let step_move_mv = max(step_rise_mv, step_fall_mv)
print step_rise_mv step_fall_mv step_move_mv
.endc
