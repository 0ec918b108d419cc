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

* 5 uA bias sink, 10 MOhm across; en high through 1 kOhm
ibs ibias 0 5u
rbs ibias 0 10meg
ren en vdd 1k

* pdctl's Riso bypass and CF short at their wake levels (nfet gates high, pfet gates low)
xmnb out vdd ob 0 sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 nrd=0.00906 nrs=0.00906
xmpb out 0 ob vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725
xrb ob line 0 sky130_fd_pr__res_high_po w=1.41 l=7
xmnf out vdd fb 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xmpf out 0 fb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69

* fbnet as in xschem/fbnet.py: Riso, RF in 10 strips, CF in 6 units with the bottom plate on out
xriso out line 0 sky130_fd_pr__res_high_po w=0.35 l=19.1
xrf1 sense rf1 0 sky130_fd_pr__res_high_po w=0.35 l=210
xrf2 rf1 rf2 0 sky130_fd_pr__res_high_po w=0.35 l=210
xrf3 rf2 rf3 0 sky130_fd_pr__res_high_po w=0.35 l=210
xrf4 rf3 rf4 0 sky130_fd_pr__res_high_po w=0.35 l=210
xrf5 rf4 rf5 0 sky130_fd_pr__res_high_po w=0.35 l=210
xrf6 rf5 rf6 0 sky130_fd_pr__res_high_po w=0.35 l=210
xrf7 rf6 rf7 0 sky130_fd_pr__res_high_po w=0.35 l=210
xrf8 rf7 rf8 0 sky130_fd_pr__res_high_po w=0.35 l=210
xrf9 rf8 rf9 0 sky130_fd_pr__res_high_po w=0.35 l=210
xrf10 rf9 fb 0 sky130_fd_pr__res_high_po w=0.35 l=210
xcf1 fb out sky130_fd_pr__cap_mim_m3_1 w=25.2 l=25.2
xcf2 fb out sky130_fd_pr__cap_mim_m3_1 w=25.2 l=25.2
xcf3 fb out sky130_fd_pr__cap_mim_m3_1 w=25.2 l=25.2
xcf4 fb out sky130_fd_pr__cap_mim_m3_1 w=25.2 l=25.2
xcf5 fb out sky130_fd_pr__cap_mim_m3_1 w=25.2 l=25.2
xcf6 fb out sky130_fd_pr__cap_mim_m3_1 w=25.2 l=25.2

* loop break at the OTA input
vi inn x dc 0 ac 1
vm fb x dc 0
ii 0 x dc 0 ac 0

.control
set filetype=ascii
op
let awake_offset_mv = 1000 * (v(out) - v(inp))
let inp_v = v(inp)
let out_v = v(out)
print inp_v out_v awake_offset_mv
ac dec 40 1 1g
write loop_v.raw v(inn) v(fb) i(vm) i(vi)
alter vi acmag=0
alter ii acmag=1
ac dec 40 1 1g
write loop_i.raw v(inn) v(fb) i(vm) i(vi)
.endc
