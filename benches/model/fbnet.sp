* Model parameters of the drawn network: Riso and RF from DC currents, CF and the
* capacitances of out and fb to the substrate from AC currents
.param step=20m

vout outs 0 dc {level + step/2} ac 0
rout outs out 10
vline lines 0 dc {level - step/2}
rline lines line 10
vsense senses 0 dc {level + step/2}
rsense senses sense 10
vfb fbs 0 dc {level - step/2} ac 0
rfb fbs fb 10
vsub sub 0 0

xdut out line sense fb sub fbnet

.control
op
let riso_ohm = (v(out) - v(line)) / i(vline)
let rf_ohm = (v(sense) - v(fb)) / i(vfb)
print riso_ohm rf_ohm
alter vout acmag=1
ac lin 1 1meg 1meg
let cf_f = real(imag(i(vfb) / (v(out) - v(fb))) / (2 * pi * frequency))
let cout_sub_f = real(imag(i(vsub) / v(out)) / (2 * pi * frequency))
print cf_f cout_sub_f
alter vout acmag=0
alter vfb acmag=1
ac lin 1 1meg 1meg
let cfb_sub_f = real(imag(i(vsub) / v(fb)) / (2 * pi * frequency))
print cfb_sub_f
.endc
.end
