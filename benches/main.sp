* Whole macro: supply ramp with pd tied low, then the delay line clocked at 100 MHz in normal mode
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

* After the ramp the reference detector keeps the filter bypassed for some hundreds of us, so
* the clock starts at 800 us, in normal mode. The clock's edges set the step while it runs.
vclk clkin 0 pulse(0 {vdd} 800u 100p 100p 4.9n 10n)
xclk clkin 0 0 vddd vddd clk sky130_fd_sc_hd__buf_2

.control
save v(sense) v(xdut.x1.vg) v(xdut.x1.fast) v(vdd)
tran 2n 802u 0 200n
let line_minus_vg = v(sense) - v(xdut.x1.vg)
let half = 0.5*v(vdd)
meas tran fast_clock max v(xdut.x1.fast) from=800u to=802u
meas tran line_error avg line_minus_vg from=800u to=802u
meas tran error_before avg line_minus_vg from=799.5u to=800u
meas tran error_end avg line_minus_vg from=801.9u to=802u
meas tran ripple pp v(sense) from=800u to=802u
meas tran vg_end find v(xdut.x1.vg) at=802u
let fast_during_clock_v = fast_clock
let ripple_mv = ripple*1000
let error_before_clock_mv = error_before*1000
let error_end_mv = error_end*1000
print fast_during_clock_v error_before_clock_mv error_end_mv ripple_mv vg_end
* judged in normal mode only: no figure while the filter is still bypassed
if fast_clock < 0.1
  meas tran fast_off when v(xdut.x1.fast)=half fall=last to=800u
  let fast_off_us = fast_off*1e6
  print fast_off_us
  let line_error_mv = line_error*1000
  print line_error_mv
else
  echo "line_error_mv: none, fast is still high during the clock"
end
.endc
