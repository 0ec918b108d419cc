* Kickback waveform: 0.5 pC injected at the far end, with room for the largest load
.include ../spice/bias_driver.spice
.include harness.spice
.param cload=10p

* macro supply
vdd vdd 0 {vdd}

* reference current
iref vddr iref 20u
xdut vdd 0 iref pd line sense bias_driver
vpd pdin 0 0

* 0.5 mA for 1 ns, counting half of each 100 ps edge
ikick 0 sense pulse(0 0.5m 1u 100p 100p 900p 1)

.control
save v(sense)
tran 1n 11u
set filetype=ascii
write kickback.raw v(sense)
meas tran v0 find v(sense) at=0.99u
meas tran vpeak max v(sense) from=1u to=1.2u
meas tran vlow min v(sense) from=1u to=11u
let err = abs(v(sense) - v0)
meas tran vend find v(sense) at=11u
meas tran trec when err=1m cross=last from=1.001u
let overshoot_pct = 100*(abs(v0 - vlow) + v0 - vlow)/2/(vpeak - v0)
let disturbance_mv = (vpeak - v0)*1000
let residual_mv = (vend - v0)*1000
print disturbance_mv overshoot_pct residual_mv
* a recovery only if the far end is back inside the band at the end
if abs(residual_mv) < 1
  let recovery_us = (trec - 1u)*1e6
  print recovery_us
else
  echo "recovery_us: none, the far end is still outside 1 mV at 11 us"
end
.endc
