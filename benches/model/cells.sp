* Kickback of the delay cells: each of the line's four sections held at the master gate level
* by a source, the 16 cells clocked at 100 MHz through a kit buffer; the current that the cells
* put into each section over the fifth period, for the model (kick.txt)
vddl vddl 0 {vdd}
vddd vddd 0 {vdd}
xload line sense clk vddl 0 delay_load
vl line 0 {level}
v1 xload.s1 0 {level}
v2 xload.s2 0 {level}
v3 xload.s3 0 {level}
v4 sense 0 {level}
vclk clkin 0 pulse(0 {vdd} 10n 100p 100p 4.9n 10n)
xclk clkin 0 0 vddd vddd clk sky130_fd_sc_hd__buf_2

.control
tran 10p 50n
let i1 = i(v1)
let i2 = i(v2)
let i3 = i(v3)
let i4 = i(v4)
let itotal = i1 + i2 + i3 + i4
meas tran q_rise integ itotal from=40n to=45n
meas tran q_fall integ itotal from=45n to=50n
meas tran i_far_peak max i4 from=40n to=50n
meas tran i_far_low min i4 from=40n to=50n
let q_rise_fc = q_rise*1e15
let q_fall_fc = q_fall*1e15
let i_far_peak_ua = i_far_peak*1e6
let i_far_low_ua = i_far_low*1e6
print q_rise_fc q_fall_fc i_far_peak_ua i_far_low_ua
linearize i1 i2 i3 i4
wrdata kick.txt i1 i2 i3 i4
.endc
.end
