* Master start-up: the reference current steps from 0 to 20 uA at 1 us, supply up and pd low
* The master's neighbours as in spice/bias_driver.spice: the OTA on vref, pdctl on itime and
* fast, fbnet and the 100 pF line; fast comes from pdctl as when a reference current arrives.
.include ../build/xschem/ota.spice
.include ../build/xschem/pdctl.spice
.include ../build/xschem/fbnet.spice
.include harness.spice
.param cload=100p

* macro supply
vdd vdd 0 {vdd}

* reference current: 100 ps step at 1 us; ion holds it on for the operating point
iref vddr iref pwl(0 0 1u 0 1.0001u 20u)
ion vddr iref 0
vpd pdin 0 0

* the macro's blocks, fb joined to inn
x1 iref vg vref vcasc ibias itime fast 0 master
x2 vdd 0 vref fb out ibias en ota
x3 out line sense fb 0 fbnet
x4 vdd 0 pd itime out line fb en fast pdctl

.control
* vg with the current on, as a check of the window's end
alter ion = 20u
op
let vg_op = v(vg)
set vg_op_text = "$&vg_op"
alter ion = 0
save v(vg) v(fast)
* fast stays on for 150 us at least after the reference arrives: the window ends well before
tran 2n 21u 0 5n
let vg_final_v = v(vg)[length(v(vg)) - 1]
let band = 0.01 * vg_final_v
let err = abs(v(vg) - vg_final_v)
let after = time gt 1e-6
let outside = (err gt band) * after
let t_last = vecmax(time * outside)
meas tran fast_during_v find v(fast) at=2u
meas tran tail_max max v(vg) from=16u to=21u
meas tran tail_min min v(vg) from=16u to=21u
let vg_op_v = $vg_op_text
let op_off_mv = 1000 * (vg_op_v - vg_final_v)
let tail_out = (tail_max - vg_final_v gt band) + (vg_final_v - tail_min gt band) + (abs(vg_op_v - vg_final_v) gt band)
print vg_final_v fast_during_v op_off_mv
if tail_out gt 0
  echo "no settle figure: vg outside its 1% band over the last 5 us, or away from its operating point"
else
  let settle_us = (t_last - 1e-6) * 1e6
  print settle_us
end
.endc
