* Delay-cell sensitivity: the 16 clocked cells on a bench bias at the master gate level and 10 mV either side
.include ../spice/bias_driver.spice
.include harness.spice
.param cload=33p

* macro supply
vdd vdd 0 {vdd}

* reference current
iref vddr iref 20u
xdut vdd 0 iref pd line sense bias_driver
vpd pdin 0 0

* The macro only gives the corner's master gate level. The cells' line is held by a bench source
* at that level and 10 mV either side, so their delay moves with the bias alone.
vbias cells 0 dc 0.77
xcells cells cells_far clk vddl 0 delay_load

* 100 MHz clock
vclk clkin 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
xclk clkin 0 0 vddd vddd clk sky130_fd_sc_hd__buf_2

.control
op
let vg_v = v(xdut.x1.vg)
print vg_v
let level_low = vg_v - 0.01
let level_high = vg_v + 0.01
set level_mid_text = "$&vg_v"
set level_low_text = "$&level_low"
set level_high_text = "$&level_high"
save v(clk) v(xcells.d16) v(vddd)

* the third clock edges, after the chain has settled
alter vbias dc = $level_mid_text
tran 5p 28n
let half = 0.5*v(vddd)
meas tran clk_rise_mid when v(clk)=half rise=1 td=20n
meas tran out_rise_mid when v(xcells.d16)=half rise=1 td=20n
meas tran clk_fall_mid when v(clk)=half fall=1 td=25n
meas tran out_fall_mid when v(xcells.d16)=half fall=1 td=25n
let delay_mid_ns = 1e9*(out_rise_mid - clk_rise_mid + out_fall_mid - clk_fall_mid)/2

alter vbias dc = $level_low_text
tran 5p 28n
let half = 0.5*v(vddd)
meas tran clk_rise_low when v(clk)=half rise=1 td=20n
meas tran out_rise_low when v(xcells.d16)=half rise=1 td=20n
meas tran clk_fall_low when v(clk)=half fall=1 td=25n
meas tran out_fall_low when v(xcells.d16)=half fall=1 td=25n
let delay_low_ns = 1e9*(out_rise_low - clk_rise_low + out_fall_low - clk_fall_low)/2

alter vbias dc = $level_high_text
tran 5p 28n
let half = 0.5*v(vddd)
meas tran clk_rise_high when v(clk)=half rise=1 td=20n
meas tran out_rise_high when v(xcells.d16)=half rise=1 td=20n
meas tran clk_fall_high when v(clk)=half fall=1 td=25n
meas tran out_fall_high when v(xcells.d16)=half fall=1 td=25n
let delay_high_ns = 1e9*(out_rise_high - clk_rise_high + out_fall_high - clk_fall_high)/2

* through the 16 cells, and per cell; shorter delay at a higher bias
* each tran's figures sit in its own plot
let delay_mid_ns = tran1.delay_mid_ns
let delay_low_ns = tran2.delay_low_ns
let chain_ps_per_mv = 1000*(delay_low_ns - delay_high_ns)/20
let cell_ps_per_mv = chain_ps_per_mv/16
print delay_low_ns delay_mid_ns delay_high_ns chain_ps_per_mv cell_ps_per_mv
.endc
