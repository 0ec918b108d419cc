* Noise: far-end density and its integral, with each block's share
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
noise v(sense) vdd dec 20 1k 10meg 1
setplot noise1
write noise.raw all
* 20 points a decade from 1 kHz, so point 40 is 100 kHz
let point_hz = frequency[40]
let vn_100k_nv = onoise_spectrum[40]*1e9
print point_hz vn_100k_nv
setplot noise2
let vn_int_uv = onoise_total*1e6
print vn_int_uv
.endc
