* Noise to the clock rate: far-end density from 1 kHz to 100 MHz
.include ../spice/bias_driver.spice
.include harness.spice
.param cload=10p

* macro supply
vdd vdd 0 dc {vdd} ac 1

* reference current
iref vddr iref 20u
xdut vdd 0 iref pd line sense bias_driver
vpd pdin 0 0

.control
set filetype=ascii
noise v(sense) vdd dec 20 1k 100meg
setplot noise1
write noise_wide.raw onoise_spectrum
setplot noise2
let vn_wide_uv = onoise_total*1e6
print vn_wide_uv
.endc
