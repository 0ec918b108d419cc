* Wake sequence: pd falling to the end of pdctl's wake sequence, in the macro's load
.include ../build/xschem/master.spice
.include ../build/xschem/ota.spice
.include ../build/xschem/fbnet.spice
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
let supply = v(vdd)
set supply_text = "$&supply"
alter @vpd[pulse] = [ $supply_text 0 1u 100p 100p 1 2 ]
save v(vdd) v(pd) v(xdut.x1.x4.wake) v(xdut.x1.fast)
tran 2n 10u
let half = 0.5*v(vdd)
let last = length(time) - 1
let wake_end = v(xdut.x1.x4.wake)[last]
let fast_end = v(xdut.x1.fast)[last]
let half_end = half[last]
meas tran tpd when v(pd)=half fall=1
* release: the later of wake (bypass and CF short open) and fast (filter bypass released)
if (wake_end < half_end) & (fast_end < half_end)
  meas tran twake when v(xdut.x1.x4.wake)=half fall=last
  meas tran tfast when v(xdut.x1.fast)=half fall=last
  let wake_us = (twake - tpd)*1e6
  let fast_us = (tfast - tpd)*1e6
  let release_us = (max(twake, tfast) - tpd)*1e6
  print release_us wake_us fast_us
else
  echo "no release_us: wake or fast still above vdd/2 at 10 us"
  print wake_end fast_end
end
.endc
