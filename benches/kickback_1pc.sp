* Kickback: 1 pC injected at the far end, twice the specification's charge
.include ../spice/bias_driver.spice
.include harness.spice
.param cload=10p

* macro supply
vdd vdd 0 {vdd}

* reference current
iref vddr iref 20u
xdut vdd 0 iref pd line sense bias_driver
vpd pdin 0 0

* 1 mA for 1 ns, counting half of each 100 ps edge
ikick 0 sense pulse(0 1m 1u 100p 100p 900p 1)

* A recovery time is given only if the far end is back inside the band at the end of the
* window: a slow tail that leaves the band late would otherwise read as an early recovery.
.control
save v(sense)
tran 1n 21u
meas tran v0_1pc find v(sense) at=0.99u
meas tran vpeak_1pc max v(sense) from=1u to=1.2u
meas tran vlow_1pc min v(sense) from=1u to=21u
meas tran vend_1pc find v(sense) at=21u
let err_1pc = abs(v(sense) - v0_1pc)
meas tran trec_1pc when err_1pc=1m cross=last from=1.001u
let disturbance_1pc_mv = (vpeak_1pc - v0_1pc)*1000
let undershoot_1pc_mv = (v0_1pc - vlow_1pc)*1000
let residual_1pc_mv = (vend_1pc - v0_1pc)*1000
print disturbance_1pc_mv undershoot_1pc_mv residual_1pc_mv
if abs(residual_1pc_mv) < 1
  let recovery_1pc_us = (trec_1pc - 1u)*1e6
  print recovery_1pc_us
else
  echo "recovery_1pc_us: none, the far end is still outside 1 mV at 21 us"
end
.endc
