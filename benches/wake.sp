* Wake-up: power-down released into the full load
.include ../spice/bias_driver.spice
.include harness.spice
.param cload=100p

* macro supply
vdd vdd 0 {vdd}

* reference current
iref vddr iref 20u
xdut vdd 0 iref pd line sense bias_driver

* low for the operating point; high until 1 us in the transient (set below)
vpd pdin 0 dc 0 pulse(0 0 1u 100p 100p 1 2)

.control
op
let vfinal = v(sense)
let band = 0.01*vfinal
set vfinal_text = "$&vfinal"
set band_text = "$&band"
let supply = v(vdd)
set supply_text = "$&supply"
print vfinal
alter @vpd[pulse] = [ $supply_text 0 1u 100p 100p 1 2 ]
tran 2n 11u 0 10n
set filetype=ascii
write wake.raw v(sense) v(pd)
let err = abs(v(sense) - $vfinal_text)
let half = 0.5*v(vddd)
meas tran trel when v(pd)=half fall=1
meas tran tset when err=$band_text cross=last
meas tran vline_end find v(sense) at=11u
let final_error_mv = (vline_end - $vfinal_text)*1000
meas tran vpeak max v(sense) from=1u to=11u
let overshoot_mv = (vpeak - $vfinal_text)*1000
print final_error_mv overshoot_mv
* a settling time only if the far end ends inside the band
if abs(vline_end - $vfinal_text) < $band_text
  let settle_us = (tset - trel)*1e6
  print settle_us
else
  echo "settle_us: none, the far end is still outside 1% at 11 us"
end
.endc
