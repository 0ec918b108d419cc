* Model parameters of the drawn OTA as a follower, loaded as in the macro: DC error, slew rates,
* and the delay from en to the output's first move, with out held near 0 V while en is low
.include ota_bias.spice
vdd vdd 0 {vdd}
vddr vddr 0 {vdd}

* 0.3 V up at 1 us, down at 3 us
xb inp ib en vddr vdd ota_bias
vst inq inp dc 0 pulse(0 0.3 1u 1n 1n 2u 10u)
xo vdd 0 inq out out ib en ota
ccf out 0 {cf}
rri out ln {riso}
ccl ln 0 {cl}

* en from low to high at 5 us
xb2 inp2 ib2 en2x vddr vdd ota_bias
ven en2 0 pwl(0 0 5u 0 5.0001u {vdd})
xo2 vdd 0 inp2 out2 out2 ib2 en2 ota
rhold out2 0 1meg
ccf2 out2 0 {cf}
rri2 out2 ln2 {riso}
ccl2 ln2 0 {cl}

.control
op
let vos_v = v(out) - v(inq)
print vos_v
tran 1n 6.5u
let dout = deriv(v(out))
meas tran sr_up_vps max dout from=1u to=2.5u
meas tran sr_dn min dout from=3u to=4.5u
let sr_down_vps = -sr_dn
print sr_down_vps
meas tran v_on find v(out2) at=6.5u
let tenth = 0.1*v_on
meas tran t_tenth when v(out2)=tenth rise=1 from=5u
let t_ota_on_ns = (t_tenth - 5u - tenth/sr_up_vps)*1e9
print t_ota_on_ns
.endc
.end
