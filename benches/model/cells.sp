* Kickback of the delay cells: the line held at the master gate level by a source, the 16
* cells clocked at 100 MHz through a kit buffer; the current that the cells put into the line
* over the fifth period, its charge in each half, and its waveform for the model (kick.txt)
vddl vddl 0 {vdd}
vddd vddd 0 {vdd}
vl lines 0 {level}
rl lines line 1m
xload line sense clk vddl 0 delay_load
vclk clkin 0 pulse(0 {vdd} 10n 100p 100p 4.9n 10n)
xclk clkin 0 0 vddd vddd clk sky130_fd_sc_hd__buf_2

.control
tran 10p 50n
let iin = i(vl)
meas tran q_rise integ iin from=40n to=45n
meas tran q_fall integ iin from=45n to=50n
let q_rise_fc = q_rise*1e15
let q_fall_fc = q_fall*1e15
meas tran i_peak max iin from=40n to=50n
meas tran i_low min iin from=40n to=50n
let i_peak_ua = i_peak*1e6
let i_low_ua = i_low*1e6
print q_rise_fc q_fall_fc i_peak_ua i_low_ua
linearize iin
wrdata kick.txt iin
.endc
.end
