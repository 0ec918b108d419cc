* Whole macro: supply ramp with pd tied low, then the delay line clocked at 100 MHz
* Not on the harness: every supply ramps, and the load is the clocked delay line.
.include ../spice/bias_driver.spice
.include line_load.spice
.param cload=33p

* every supply ramps from 0 in 30 us
vdd vdd 0 pwl(0 0 30u {vdd})
vddl vddl 0 pwl(0 0 30u {vdd})
vddr vddr 0 pwl(0 0 30u {vdd})
vddd vddd 0 pwl(0 0 30u {vdd})

* reference current with its source impedance
iref vddr iref 20u
rref vddr iref 1meg
cref vddr iref 1p
xdut vdd 0 iref pd line sense bias_driver
xload line sense clk vddl 0 delay_load
vpd pdin 0 0
xpd pdin 0 0 vddd vddd pd sky130_fd_sc_hd__buf_2

* clock from 40 us, 10 us after the ramp
vclk clkin 0 pulse(0 {vdd} 40u 100p 100p 4.9n 10n)
xclk clkin 0 0 vddd vddd clk sky130_fd_sc_hd__buf_2

.control
tran 2n 42u
let line_minus_vg = v(sense) - v(xdut.x1.vg)
meas tran line_error avg line_minus_vg from=40u to=42u
meas tran error_before avg line_minus_vg from=39.5u to=40u
meas tran error_end avg line_minus_vg from=41.9u to=42u
meas tran ripple pp v(sense) from=40u to=42u
meas tran vg_end find v(xdut.x1.vg) at=42u
let line_error_mv = line_error*1000
let ripple_mv = ripple*1000
let error_before_clock_mv = error_before*1000
let error_end_mv = error_end*1000
print line_error_mv error_before_clock_mv error_end_mv ripple_mv vg_end
.endc
