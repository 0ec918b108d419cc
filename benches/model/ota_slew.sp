* Model parameters of the drawn OTA as a follower: DC error, output swing, slew rates, and the
* delay from en to the output's first move. Normal mode loads it as the macro does, CF to
* ground and Riso into the line; wake-up shorts CF and reaches the line through the bypass,
* rb in parallel with riso, and starts with out held near 0 V while en is low. Rising from
* 0 V, the OTA slews faster than on a step from the line's level, with either load.
.include ota_bias.spice
vdd vdd 0 {vdd}
vddr vddr 0 {vdd}

* normal mode: 0.3 V up at 1 us, down at 3 us
xb inp ib en vddr vdd ota_bias
vst inq inp dc 0 pulse(0 0.3 1u 1n 1n 2u 10u)
xo vdd 0 inq out out ib en ota
ccf out 0 {cf}
rri out ln {riso}
ccl ln 0 {cl}

* wake-up: en from low to high at 5 us
xb2 inp2 ib2 en2x vddr vdd ota_bias
ven en2 0 pwl(0 0 5u 0 5.0001u {vdd})
xo2 vdd 0 inp2 out2 out2 ib2 en2 ota
rhold out2 0 1meg
rri2 out2 ln2 {riso*rb/(riso + rb)}
ccl2 ln2 0 {cl}

* wake-up load, the same steps as normal mode
xb3 inp3 ib3 en3 vddr vdd ota_bias
vst3 inq3 inp3 dc 0 pulse(0 0.3 1u 1n 1n 2u 10u)
xo3 vdd 0 inq3 out3 out3 ib3 en3 ota
rri3 out3 ln3 {riso*rb/(riso + rb)}
ccl3 ln3 0 {cl}

* ro*cl as a voltage, for the control section: the lag of out behind the model's pole
vlag pole_lag_v 0 {ro*cl}
rlag pole_lag_v 0 1k

* output driven high, inn 50 mV below inp
xb4 inp4 ib4 en4 vddr vdd ota_bias
vin4 inn4 inp4 -50m
xo4 vdd 0 inp4 inn4 out4 ib4 en4 ota
rri4 out4 ln4 {riso}
ccl4 ln4 0 {cl}

.control
op
let vos_v = v(out) - v(inq)
let vo_drop_v = v(vdd) - v(out4)
print vos_v vo_drop_v
tran 1n 6.5u 0 5n
let dout = deriv(v(out))
meas tran sr_up_vps max dout from=1u to=2.5u
meas tran sr_dn min dout from=3u to=4.5u
let sr_down_vps = -sr_dn
print sr_down_vps
* the input edge reaches out through the OTA for 5 ns when no CF holds it
let dout3 = deriv(v(out3))
meas tran sr_dn_wake min dout3 from=3.005u to=4.5u
let sr_down_wake_vps = -sr_dn_wake
print sr_down_wake_vps
meas tran v_on find v(out2) at=6.5u
let half = 0.5*v_on
meas tran t_half when v(out2)=half rise=1 from=5u
let lag = t_half - 5u
let pole_lag = v(pole_lag_v)[0]
set lag_text = "$&lag"
set half_text = "$&half"
set pole_text = "$&pole_lag"
* on steps of 1 ns in a plot of its own: the en edge's 0.1 ns step upsets deriv
linearize v(out2)
let dout2 = deriv(v(out2))
meas tran sr_up_wake_vps max dout2 from=5u to=6.5u
* less the slew's part and out's lag behind the model's pole
let t_ota_on_ns = ($lag_text - $half_text/sr_up_wake_vps - $pole_text)*1e9
print t_ota_on_ns
.endc
.end
