* Follower: the OTA alone as the wake-up follower, double injection between fb and inn
.include line_load.spice
.param cload=33p

* bench supplies
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
vddr vddr 0 {vdd}

xdut vdd 0 inp inn out ibias en ota
xload line sense vddl 0 line_load

* inp at the master gate level: slave-size diode on 20 uA, 1 MOhm across the source
iref vddr inp 20u
rref vddr inp 1meg
xmr inp inp 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058

* 5 uA bias sink, 10 MOhm across
ibs ibias 0 5u
rbs ibias 0 10meg

* pdctl and fbnet as built; pdctl awake on a 2 uA itime sink, its one-shot held running by
* the timing node, so that its Riso bypass and CF short are on as in the wake-up mode
.include ../build/xschem/pdctl.spice
.include ../build/xschem/fbnet.spice
iti itime 0 2u
vpd pd 0 0
xpd vdd 0 pd itime out line fb en fast pdctl
vwake xpd.t 0 0
xnet out line sense fb 0 fbnet

* loop break at the OTA input
vi inn x dc 0 ac 1
vm fb x dc 0
ii 0 x dc 0 ac 0

.control
set filetype=ascii
op
let awake_offset_mv = 1000 * (v(out) - v(inp))
let wake_v = v(xpd.wake)
let en_v = v(en)
let inp_v = v(inp)
let out_v = v(out)
print inp_v out_v awake_offset_mv wake_v en_v
ac dec 40 1 1g
write loop_v.raw v(inn) v(fb) i(vm) i(vi)
alter vi acmag=0
alter ii acmag=1
ac dec 40 1 1g
write loop_i.raw v(inn) v(fb) i(vm) i(vi)
.endc
