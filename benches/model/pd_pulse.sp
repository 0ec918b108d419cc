* Return after a pd pulse: the macro awake and settled, pd high for 3 us from 1 us, into 10 pF;
* the time from pd's fall until the far end is back within 1 mV of its level before the pulse,
* given only if the far end is inside that band at the end of the window
.include ../../spice/bias_driver.spice
.include ../harness.spice
.param cload=10p

* macro supply
vdd vdd 0 {vdd}

* reference current
iref vddr iref 20u
xdut vdd 0 iref pd line sense bias_driver
vpd pdin 0 dc 0 pulse(0 {vdd} 1u 100p 100p 3u 1)

.control
save v(sense) v(pd) v(vddd)
tran 2n 14u
meas tran v0 find v(sense) at=0.99u
let half = 0.5*v(vddd)
meas tran tfall when v(pd)=half fall=1
meas tran vend find v(sense) at=14u
let err = abs(v(sense) - v0)
meas tran tback when err=1m cross=last from=4u
meas tran vstep min v(sense) from=5u to=14u
let residual_mv = (vend - v0)*1000
let release_step_mv = (vstep - v0)*1000
print residual_mv release_step_mv
if abs(residual_mv) < 1
  let pd_return_us = (tback - tfall)*1e6
  print pd_return_us
else
  echo "pd_return_us: none, the far end is still outside 1 mV at 14 us"
end
.endc
