* Kickback: 0.5 pC injected at the far end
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

* A recovery time is given only if the far end is back inside the band at the end of the
* window: a slow tail that leaves the band late would otherwise read as an early recovery.
.control
save v(sense)
tran 1n 6u 0 10n
meas tran v0 find v(sense) at=0.99u
meas tran vpeak max v(sense) from=1u to=1.2u
meas tran vlow min v(sense) from=1u to=6u
meas tran vend find v(sense) at=6u
let err = abs(v(sense) - v0)
meas tran trec when err=1m cross=last from=1.001u
let overshoot_pct = 100*(abs(v0 - vlow) + v0 - vlow)/2/(vpeak - v0)
let disturbance_mv = (vpeak - v0)*1000
let undershoot_mv = (v0 - vlow)*1000
let residual_mv = (vend - v0)*1000
print disturbance_mv overshoot_pct undershoot_mv residual_mv
if abs(residual_mv) < 1
  let recovery_us = (trec - 1u)*1e6
  print recovery_us
else
  echo "recovery_us: none, the far end is still outside 1 mV at 6 us"
end
.endc
