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

* pd low for the AC runs; a 100 ns pulse starts the wake-up for the step
vpd pdin 0 dc 0 pulse(0 {vdd} 10n 100p 100p 100n 1)
xpd pdin 0 0 vddd vddd pd sky130_fd_sc_hd__buf_2

* loop break; vi also steps 1 mV in the wake transient
vi inn x dc 0 ac 1 pwl(0 0 1u 0 1.001u 1m)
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

* wake follower: pd released at 110 ns, step at 1 us, inside the shortest one-shot.
* The same run without the step gives the line's own settling, which the post subtracts.
tran 1n 1.5u
write wake_step.raw v(inn) v(fb)
alter @vi[pwl] = [ 0 0 1u 0 1.001u 0 ]
tran 1n 1.5u
write wake_base.raw v(inn) v(fb)
.endc
