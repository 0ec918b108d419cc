* Release charge of the power-down controller: the charge that the Riso bypass and the CF short
* put into out, line and fb when they open at the end of the one-shot. Each node is held at the
* line's level, so no current flows but over the switching edge; pd released at 0.5 us, and the
* run ends 0.4 us after the one-shot that pdctl.sp measured.
vdd vdd 0 {vdd}
it itime 0 2u
vpd pd 0 pwl(0 {vdd} 0.5u {vdd} 0.5001u 0)
vout out 0 {level}
vline line 0 {level}
vfb fb 0 {level}
x1 vdd 0 pd itime out line fb en fast pdctl
cen en 0 20f
cfast fast 0 30f

* steps of 0.2 ns through the edge: coarser ones misplace the charge between out and line
.tran 0.2n {0.5u + oneshot + 0.4u}

.control
run
let half = 0.5*vecmax(v(vdd))
meas tran tfast when v(fast)=half fall=1
let edge_from = tfast - 100n
let edge_to = tfast + 300n
set edge_text = "from=$&edge_from to=$&edge_to"
meas tran q_out integ i(vout) $edge_text
meas tran q_line integ i(vline) $edge_text
meas tran q_fb integ i(vfb) $edge_text
let q_open_out_fc = q_out*1e15
let q_open_line_fc = q_line*1e15
let q_open_fb_fc = q_fb*1e15
print q_open_out_fc q_open_line_fc q_open_fb_fc
.endc
.end
