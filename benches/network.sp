* Network: Riso and RF from DC currents, CF from an AC current, on the drawn network alone
.param level=0.77 step=20m

* 10 mV either side of the line's level, bodies at 0 V
vout outs 0 dc {level + step/2} ac 1
rout outs out 10
vline lines 0 dc {level - step/2}
rline lines line 10
vsense senses 0 dc {level + step/2}
rsense senses sense 10
vfb fbs 0 dc {level - step/2}
rfb fbs fb 10

xdut out line sense fb 0 fbnet

.control
op
let riso = (v(out) - v(line)) / i(vline)
let rf = (v(sense) - v(fb)) / i(vfb)

* fb and sense are both held, so neither RF nor any capacitance from fb or out to ground
* carries current through vfb: what flows there is CF's, with the fb-out wiring. At 1 MHz CF
* is about 20 kOhm, 1% of RF, so fb's 10 Ohm source leaves RF's share at 1e-7.
ac lin 1 1meg 1meg
let cf = imag(i(vfb) / (v(out) - v(fb))) / (2 * pi * frequency)
let cf_pf = real(cf) * 1e12
let riso_kohm = op1.riso / 1e3
let rf_mohm = op1.rf / 1e6
let rf_over_riso = op1.rf / op1.riso
let cmax = 100e-12
let rfcf_over_riso_cmax = rf_over_riso * real(cf) / cmax
print riso_kohm rf_mohm cf_pf rf_over_riso rfcf_over_riso_cmax
.endc
.end
