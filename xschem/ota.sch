v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1620 -800 0 1 {name=p1 lab=vdd}
C {iopin.sym} -1620 100 0 1 {name=p2 lab=vss}
C {ipin.sym} -820 -320 0 0 {name=p3 lab=inp}
C {ipin.sym} 360 -320 0 1 {name=p4 lab=inn}
C {opin.sym} 2700 -220 0 0 {name=p5 lab=out}
C {ipin.sym} -1620 -560 0 0 {name=p6 lab=ibias}
C {ipin.sym} -1560 480 0 0 {name=p7 lab=en}
T {ota: two-stage OTA, nfet lvt input, cascoded pair, degenerated pfet load, cascode compensation, en high = on} -1620 -920 0 0 0.4 0.4 {}
N -1620 -800 2740 -800 {lab=vdd}
N -1620 100 2740 100 {lab=vss}
T {bias} -1400 -880 0 0 0.3 0.3 {}
T {first stage} -600 -880 0 0 0.3 0.3 {}
T {compensation} 760 -880 0 0 0.3 0.3 {}
T {second stage} 1300 -880 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -1320 -700 0 1 {name=MPB
W=40
L=1
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=pfet_01v8
spiceprefix=X
}
T {ibias diode, 5 uA} -1350 -668 0 1 0.2 0.2 {}
N -1340 -730 -1340 -800 {lab=vdd}
N -1340 -700 -1450 -700 {lab=vdd}
N -1450 -700 -1450 -800 {lab=vdd}
N -1340 -670 -1340 -560 {lab=ibias}
N -1620 -560 -1340 -560 {lab=ibias}
T {~0.78 V} -1560 -585 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} -1200 -700 0 0 {name=MPM1
W=40
L=1
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=pfet_01v8
spiceprefix=X
}
N -1300 -700 -1220 -700 {lab=pb}
N -1180 -730 -1180 -800 {lab=vdd}
N -1180 -700 -1070 -700 {lab=vdd}
N -1070 -700 -1070 -800 {lab=vdd}
N -1180 -670 -1180 -540 {lab=nb}
C {sky130_fd_pr/pfet_01v8.sym} -980 -700 0 0 {name=MPM2
W=40
L=1
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=pfet_01v8
spiceprefix=X
}
T {x2 mirror, 10 uA} -1150 -600 0 0 0.2 0.2 {}
N -960 -730 -960 -800 {lab=vdd}
N -960 -700 -850 -700 {lab=vdd}
N -850 -700 -850 -800 {lab=vdd}
N -960 -670 -960 -540 {lab=nb}
N -1180 -540 -960 -540 {lab=nb}
N -1260 -700 -1260 -620 {lab=pb}
N -1260 -620 -1000 -620 {lab=pb}
N -1000 -620 -1000 -700 {lab=pb}
C {lab_wire.sym} -1100 -620 0 0 {name=l1 sig_type=std_logic lab=pb}
T {~0.78 V} -1095 -638 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} -940 -60 0 1 {name=MNB
W=30
L=1
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=nfet_01v8
spiceprefix=X
}
T {nfet diode, 10 uA unit} -975 -115 0 1 0.2 0.2 {}
N -960 -540 -960 -90 {lab=nb}
N -960 -30 -960 100 {lab=vss}
N -960 -60 -1070 -60 {lab=vss}
N -1070 -60 -1070 100 {lab=vss}
N -920 -60 -600 -60 {lab=nb}
N -900 -60 -900 -150 {lab=nb}
N -900 -150 -960 -150 {lab=nb}
N -900 -60 -900 30 {lab=nb}
N -900 30 2080 30 {lab=nb}
C {lab_wire.sym} -680 30 0 0 {name=l2 sig_type=std_logic lab=nb}
T {~0.60 V} -675 14 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} -580 -60 0 0 {name=MT1
W=30
L=1
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=nfet_01v8
spiceprefix=X
}
N -560 -90 -560 -200 {lab=tail}
N -560 -30 -560 100 {lab=vss}
N -560 -60 -550 -60 {lab=vss}
N -550 -60 -550 -30 {lab=vss}
N -550 -30 -560 -30 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -380 -60 0 0 {name=MT2
W=30
L=1
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=nfet_01v8
spiceprefix=X
}
N -360 -90 -360 -200 {lab=tail}
N -360 -30 -360 100 {lab=vss}
N -360 -60 -350 -60 {lab=vss}
N -350 -60 -350 -30 {lab=vss}
N -350 -30 -360 -30 {lab=vss}
N -400 -60 -400 30 {lab=nb}
C {sky130_fd_pr/nfet_01v8.sym} -180 -60 0 0 {name=MT3
W=30
L=1
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=nfet_01v8
spiceprefix=X
}
N -160 -90 -160 -200 {lab=tail}
N -160 -30 -160 100 {lab=vss}
N -160 -60 -150 -60 {lab=vss}
N -150 -60 -150 -30 {lab=vss}
N -150 -30 -160 -30 {lab=vss}
N -200 -60 -200 30 {lab=nb}
C {sky130_fd_pr/nfet_01v8.sym} 20 -60 0 0 {name=MT4
W=30
L=1
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=nfet_01v8
spiceprefix=X
}
N 40 -90 40 -200 {lab=tail}
N 40 -30 40 100 {lab=vss}
N 40 -60 50 -60 {lab=vss}
N 50 -60 50 -30 {lab=vss}
N 50 -30 40 -30 {lab=vss}
N 0 -60 0 30 {lab=nb}
C {sky130_fd_pr/nfet_01v8.sym} 220 -60 0 0 {name=MT5
W=30
L=1
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=nfet_01v8
spiceprefix=X
}
N 240 -90 240 -200 {lab=tail}
N 240 -30 240 100 {lab=vss}
N 240 -60 250 -60 {lab=vss}
N 250 -60 250 -30 {lab=vss}
N 250 -30 240 -30 {lab=vss}
N 200 -60 200 30 {lab=nb}
T {tail 5 units, 50 uA: pair 40, cascode bias 10} 270 -15 0 0 0.2 0.2 {}
N -660 -200 460 -200 {lab=tail}
C {sky130_fd_pr/cap_mim_m3_1.sym} 380 -150 0 0 {name=CT1 model=cap_mim_m3_1 W=23.5 L=23.5 MF=1 spiceprefix=X}
N 380 -200 380 -180 {lab=tail}
N 380 -120 380 100 {lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 -150 0 0 {name=CT2 model=cap_mim_m3_1 W=23.5 L=23.5 MF=1 spiceprefix=X}
N 460 -200 460 -180 {lab=tail}
N 460 -120 460 100 {lab=vss}
T {2.2 pF} 490 -165 0 0 0.2 0.2 {}
N 460 -200 740 -200 {lab=tail}
N 740 -200 740 -120 {lab=tail}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 760 -120 0 0 {name=MCT
W=200
L=5
nf=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 780 -150 780 -120 {lab=vss}
N 780 -120 780 -90 {lab=vss}
N 780 -90 780 100 {lab=vss}
T {1000 um2 gate cap, lvt: inverted at 0.27 V,} 800 -135 0 0 0.2 0.2 {}
T {keeps inn's signal out of M1 and Cc past crossover} 800 -115 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1020 -20 0 0 {name=RKA
W=0.35
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1020 -50 0 0 {name=l45 sig_type=std_logic lab=c1}
N 1020 10 1020 100 {lab=vss}
N 1000 -20 980 -20 {lab=vss}
N 980 -20 980 100 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1160 -20 0 0 {name=RKB
W=0.35
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1160 -50 0 0 {name=l46 sig_type=std_logic lab=c2}
N 1160 10 1160 100 {lab=vss}
N 1140 -20 1120 -20 {lab=vss}
N 1120 -20 1120 100 {lab=vss}
T {42 kOhm, 9 uA more in each cascode:} 1040 40 0 0 0.2 0.2 {}
T {gm5 up, no flicker, current from the sink} 1040 60 0 0 0.2 0.2 {}
C {lab_wire.sym} -480 -200 0 0 {name=l3 sig_type=std_logic lab=tail}
T {~0.30 V} -515 -192 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -680 -320 0 0 {name=M1A
W=150
L=0.5
nf=20
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N -820 -320 -700 -320 {lab=inp}
T {~0.77 V} -800 -345 0 0 0.2 0.2 {layer=8}
N -660 -290 -660 -200 {lab=tail}
N -660 -320 -550 -320 {lab=vss}
C {lab_pin.sym} -550 -320 0 1 {name=l4 sig_type=std_logic lab=vss}
N -660 -350 -660 -400 {lab=c1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -440 -320 0 0 {name=M1B
W=150
L=0.5
nf=20
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N -720 -320 -720 -250 {lab=inp}
N -720 -250 -460 -250 {lab=inp}
N -460 -250 -460 -320 {lab=inp}
N -420 -290 -420 -200 {lab=tail}
N -420 -320 -310 -320 {lab=vss}
C {lab_pin.sym} -310 -320 0 1 {name=l5 sig_type=std_logic lab=vss}
N -420 -350 -420 -400 {lab=c1}
N -660 -400 -420 -400 {lab=c1}
T {pair halves, 75 um2, gm/Id 25} -390 -275 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -40 -320 0 1 {name=M2A
W=150
L=0.5
nf=20
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N -60 -290 -60 -200 {lab=tail}
N -60 -320 -170 -320 {lab=vss}
C {lab_pin.sym} -170 -320 0 0 {name=l6 sig_type=std_logic lab=vss}
N -60 -350 -60 -400 {lab=c2}
N -20 -320 -20 -250 {lab=inn}
N -20 -250 240 -250 {lab=inn}
N 240 -250 240 -320 {lab=inn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -320 0 1 {name=M2B
W=150
L=0.5
nf=20
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 360 -320 220 -320 {lab=inn}
T {~0.77 V} 250 -345 0 0 0.2 0.2 {layer=8}
N 180 -290 180 -200 {lab=tail}
N 180 -320 70 -320 {lab=vss}
C {lab_pin.sym} 70 -320 0 0 {name=l7 sig_type=std_logic lab=vss}
N 180 -350 180 -400 {lab=c2}
N -60 -400 180 -400 {lab=c2}
C {lab_wire.sym} 120 -400 0 0 {name=l8 sig_type=std_logic lab=c2}
T {~0.42 V} 125 -416 0 0 0.2 0.2 {layer=8}
C {lab_wire.sym} -480 -400 0 0 {name=l31 sig_type=std_logic lab=c1}
T {~0.42 V} -515 -392 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -560 -420 0 0 {name=M5B
W=60
L=0.5
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N -540 -390 -540 -400 {lab=c1}
N -540 -420 -520 -420 {lab=vss}
C {lab_pin.sym} -520 -420 0 1 {name=l32 sig_type=std_logic lab=vss}
N -580 -420 -620 -420 {lab=vcn}
C {lab_pin.sym} -620 -420 0 0 {name=l33 sig_type=std_logic lab=vcn}
T {cascode, 29 uA: gm5/Cc zero sets the gain margin} -500 -445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 40 -420 0 0 {name=M5A
W=60
L=0.5
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 60 -390 60 -400 {lab=c2}
N 60 -420 80 -420 {lab=vss}
C {lab_pin.sym} 80 -420 0 1 {name=l34 sig_type=std_logic lab=vss}
N 20 -420 -20 -420 {lab=vcn}
C {lab_pin.sym} -20 -420 0 0 {name=l35 sig_type=std_logic lab=vcn}
T {= M5B, keeps the pair's drains equal} 100 -445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -520 -560 0 1 {name=M4
W=300
L=0.35
nf=24
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=pfet_01v8
spiceprefix=X
}
N -540 -530 -540 -450 {lab=n1}
N -540 -590 -540 -670 {lab=s4}
C {lab_pin.sym} -540 -640 0 1 {name=l25 sig_type=std_logic lab=s4}
T {~1.72 V} -505 -646 0 0 0.2 0.2 {layer=8}
N -540 -560 -650 -560 {lab=vdd}
N -650 -560 -650 -800 {lab=vdd}
N -500 -560 20 -560 {lab=nd}
C {lab_wire.sym} -300 -560 0 0 {name=l42 sig_type=std_logic lab=nd}
T {~0.83 V} -295 -576 0 0 0.2 0.2 {layer=8}
T {load 105 um2, L 0.35: low Vsg for the cascode} -460 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -540 -700 0 0 {name=RD4
W=1.41
L=10
model=res_high_po
spiceprefix=X
mult=1}
N -540 -730 -540 -800 {lab=vdd}
N -560 -700 -580 -700 {lab=vdd}
N -580 -700 -580 -800 {lab=vdd}
T {2.6 kOhm, Gm = 0.3 x gm1} -400 -715 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 -560 0 0 {name=M3
W=300
L=0.35
nf=24
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=pfet_01v8
spiceprefix=X
}
N 60 -530 60 -450 {lab=nd}
N 0 -560 0 -490 {lab=nd}
N 0 -490 60 -490 {lab=nd}
N 60 -590 60 -670 {lab=s3}
C {lab_pin.sym} 60 -640 0 1 {name=l26 sig_type=std_logic lab=s3}
T {~1.72 V} 95 -646 0 0 0.2 0.2 {layer=8}
N 60 -560 180 -560 {lab=vdd}
N 180 -560 180 -800 {lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 60 -700 0 0 {name=RD3
W=1.41
L=10
model=res_high_po
spiceprefix=X
mult=1}
N 60 -730 60 -800 {lab=vdd}
N 40 -700 20 -700 {lab=vdd}
N 20 -700 20 -800 {lab=vdd}
N -540 -460 2240 -460 {lab=n1}
C {lab_wire.sym} 400 -460 0 0 {name=l9 sig_type=std_logic lab=n1}
T {~0.90 V} 405 -476 0 0 0.2 0.2 {layer=8}
T {cascode bias} 400 -880 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 -700 0 0 {name=MPC
W=80
L=1
nf=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=pfet_01v8
spiceprefix=X
}
N 440 -730 440 -800 {lab=vdd}
N 440 -700 470 -700 {lab=vdd}
N 470 -700 470 -800 {lab=vdd}
N 400 -700 380 -700 {lab=pb}
C {lab_pin.sym} 380 -700 0 0 {name=l36 sig_type=std_logic lab=pb}
T {2 x MPB, 10 uA} 480 -735 0 0 0.2 0.2 {}
N 440 -670 440 -640 {lab=vcn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 -610 0 0 {name=M5D
W=5
L=0.5
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 400 -610 400 -650 {lab=vcn}
N 400 -650 440 -650 {lab=vcn}
N 440 -610 460 -610 {lab=vss}
C {lab_pin.sym} 460 -610 0 1 {name=l37 sig_type=std_logic lab=vss}
T {4 x cascode density: Vgs 47 mV up, PTAT} 480 -640 0 0 0.2 0.2 {}
T {~0.99 V} 300 -665 0 0 0.2 0.2 {layer=8}
C {lab_wire.sym} 360 -650 0 0 {name=l38 sig_type=std_logic lab=vcn}
N 360 -650 400 -650 {lab=vcn}
N 440 -580 440 -560 {lab=xb}
C {lab_wire.sym} 440 -570 0 1 {name=l43 sig_type=std_logic lab=xb}
C {sky130_fd_pr/res_high_po.sym} 440 -530 0 0 {name=RB
W=0.35
L=5
model=res_high_po
spiceprefix=X
mult=1}
N 420 -530 400 -530 {lab=vss}
C {lab_pin.sym} 400 -530 0 0 {name=l39 sig_type=std_logic lab=vss}
T {4.6 kOhm: c1 sits 0.14 V over tail} 460 -545 0 0 0.2 0.2 {}
N 440 -500 440 -200 {lab=tail}
N 440 -660 520 -660 {lab=vcn}
C {sky130_fd_pr/res_high_po.sym} 520 -620 0 0 {name=RVC
W=0.35
L=20
model=res_high_po
spiceprefix=X
mult=1}
N 520 -660 520 -650 {lab=vcn}
N 500 -620 490 -620 {lab=vss}
C {lab_pin.sym} 490 -620 0 0 {name=l40 sig_type=std_logic lab=vss}
N 520 -590 520 -560 {lab=vcx}
N 520 -560 540 -560 {lab=vcx}
C {lab_wire.sym} 530 -560 0 0 {name=l44 sig_type=std_logic lab=vcx}
C {sky130_fd_pr/nfet_01v8.sym} 560 -560 0 0 {name=MCV
W=20
L=6
nf=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=nfet_01v8
spiceprefix=X
}
N 580 -590 580 -510 {lab=vss}
C {lab_pin.sym} 580 -510 0 1 {name=l41 sig_type=std_logic lab=vss}
T {1 pF through 18 kOhm: vcn waits for the sinks on wake-up} 600 -600 0 0 0.2 0.2 {}
T {and the cascode gates still float past crossover.} 600 -580 0 0 0.2 0.2 {}
N 600 -330 1200 -330 {lab=c1}
C {lab_wire.sym} 660 -330 0 0 {name=l11 sig_type=std_logic lab=c1}
T {~0.42 V} 665 -346 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -280 0 0 {name=CC1 model=cap_mim_m3_1 W=23.5 L=23.5 MF=1 spiceprefix=X}
N 600 -330 600 -310 {lab=c1}
N 600 -250 600 -220 {lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -280 0 0 {name=CC2 model=cap_mim_m3_1 W=23.5 L=23.5 MF=1 spiceprefix=X}
N 800 -330 800 -310 {lab=c1}
N 800 -250 800 -220 {lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -280 0 0 {name=CC3 model=cap_mim_m3_1 W=23.5 L=23.5 MF=1 spiceprefix=X}
N 1000 -330 1000 -310 {lab=c1}
N 1000 -250 1000 -220 {lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -280 0 0 {name=CC4 model=cap_mim_m3_1 W=23.5 L=23.5 MF=1 spiceprefix=X}
N 1200 -330 1200 -310 {lab=c1}
N 1200 -250 1200 -220 {lab=out}
T {4 units: Cc 4.4 pF from out into the cascode source c1, 15 MHz crossover} 600 -205 0 0 0.2 0.2 {}
T {n1 keeps no capacitor to out, so it stays with vdd through Cgs6 and out does not.} 600 -185 0 0 0.2 0.2 {}
N 600 -220 2700 -220 {lab=out}
T {~0.77 V} 2580 -245 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po.sym} 1320 -700 0 0 {name=RD6A
W=1.41
L=5
model=res_high_po
spiceprefix=X
mult=1}
N 1320 -730 1320 -800 {lab=vdd}
N 1300 -700 1270 -700 {lab=vdd}
N 1270 -700 1270 -800 {lab=vdd}
N 1320 -670 1320 -590 {lab=s6a}
C {lab_pin.sym} 1320 -640 0 1 {name=l27 sig_type=std_logic lab=s6a}
T {~1.78 V} 1365 -646 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -560 0 0 {name=M6A
W=150
L=0.35
nf=12
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=pfet_01v8
spiceprefix=X
}
N 1320 -560 1430 -560 {lab=vdd}
N 1430 -560 1430 -800 {lab=vdd}
N 1320 -530 1320 -220 {lab=out}
N 1280 -560 1280 -460 {lab=n1}
C {sky130_fd_pr/res_high_po.sym} 1640 -700 0 0 {name=RD6B
W=1.41
L=5
model=res_high_po
spiceprefix=X
mult=1}
N 1640 -730 1640 -800 {lab=vdd}
N 1620 -700 1590 -700 {lab=vdd}
N 1590 -700 1590 -800 {lab=vdd}
N 1640 -670 1640 -590 {lab=s6b}
C {lab_pin.sym} 1640 -640 0 1 {name=l28 sig_type=std_logic lab=s6b}
C {sky130_fd_pr/pfet_01v8.sym} 1620 -560 0 0 {name=M6B
W=150
L=0.35
nf=12
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=pfet_01v8
spiceprefix=X
}
N 1640 -560 1750 -560 {lab=vdd}
N 1750 -560 1750 -800 {lab=vdd}
N 1640 -530 1640 -220 {lab=out}
N 1600 -560 1600 -460 {lab=n1}
C {sky130_fd_pr/res_high_po.sym} 1960 -700 0 0 {name=RD6C
W=1.41
L=5
model=res_high_po
spiceprefix=X
mult=1}
N 1960 -730 1960 -800 {lab=vdd}
N 1940 -700 1910 -700 {lab=vdd}
N 1910 -700 1910 -800 {lab=vdd}
N 1960 -670 1960 -590 {lab=s6c}
C {lab_pin.sym} 1960 -640 0 1 {name=l29 sig_type=std_logic lab=s6c}
C {sky130_fd_pr/pfet_01v8.sym} 1940 -560 0 0 {name=M6C
W=150
L=0.35
nf=12
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=pfet_01v8
spiceprefix=X
}
N 1960 -560 2070 -560 {lab=vdd}
N 2070 -560 2070 -800 {lab=vdd}
N 1960 -530 1960 -220 {lab=out}
N 1920 -560 1920 -460 {lab=n1}
C {sky130_fd_pr/res_high_po.sym} 2280 -700 0 0 {name=RD6D
W=1.41
L=5
model=res_high_po
spiceprefix=X
mult=1}
N 2280 -730 2280 -800 {lab=vdd}
N 2260 -700 2230 -700 {lab=vdd}
N 2230 -700 2230 -800 {lab=vdd}
N 2280 -670 2280 -590 {lab=s6d}
C {lab_pin.sym} 2280 -640 0 1 {name=l30 sig_type=std_logic lab=s6d}
C {sky130_fd_pr/pfet_01v8.sym} 2260 -560 0 0 {name=M6D
W=150
L=0.35
nf=12
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=pfet_01v8
spiceprefix=X
}
N 2280 -560 2390 -560 {lab=vdd}
N 2390 -560 2390 -800 {lab=vdd}
N 2280 -530 2280 -220 {lab=out}
N 2240 -560 2240 -460 {lab=n1}
T {1.3 kOhm: n1 near nd, gm6 up} 2420 -715 0 0 0.2 0.2 {}
T {unit 15 uA, L 0.35 as the load} 2420 -575 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -60 0 0 {name=M7A
W=30
L=1
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=nfet_01v8
spiceprefix=X
}
N 1320 -90 1320 -220 {lab=out}
N 1320 -30 1320 100 {lab=vss}
N 1320 -60 1330 -60 {lab=vss}
N 1330 -60 1330 -30 {lab=vss}
N 1330 -30 1320 -30 {lab=vss}
N 1280 -60 1280 30 {lab=nb}
C {sky130_fd_pr/nfet_01v8.sym} 1460 -60 0 0 {name=M7B
W=30
L=1
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=nfet_01v8
spiceprefix=X
}
N 1480 -90 1480 -220 {lab=out}
N 1480 -30 1480 100 {lab=vss}
N 1480 -60 1490 -60 {lab=vss}
N 1490 -60 1490 -30 {lab=vss}
N 1490 -30 1480 -30 {lab=vss}
N 1440 -60 1440 30 {lab=nb}
C {sky130_fd_pr/nfet_01v8.sym} 1620 -60 0 0 {name=M7C
W=30
L=1
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=nfet_01v8
spiceprefix=X
}
N 1640 -90 1640 -220 {lab=out}
N 1640 -30 1640 100 {lab=vss}
N 1640 -60 1650 -60 {lab=vss}
N 1650 -60 1650 -30 {lab=vss}
N 1650 -30 1640 -30 {lab=vss}
N 1600 -60 1600 30 {lab=nb}
C {sky130_fd_pr/nfet_01v8.sym} 1780 -60 0 0 {name=M7D
W=30
L=1
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=nfet_01v8
spiceprefix=X
}
N 1800 -90 1800 -220 {lab=out}
N 1800 -30 1800 100 {lab=vss}
N 1800 -60 1810 -60 {lab=vss}
N 1810 -60 1810 -30 {lab=vss}
N 1810 -30 1800 -30 {lab=vss}
N 1760 -60 1760 30 {lab=nb}
C {sky130_fd_pr/nfet_01v8.sym} 1940 -60 0 0 {name=M7E
W=30
L=1
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=nfet_01v8
spiceprefix=X
}
N 1960 -90 1960 -220 {lab=out}
N 1960 -30 1960 100 {lab=vss}
N 1960 -60 1970 -60 {lab=vss}
N 1970 -60 1970 -30 {lab=vss}
N 1970 -30 1960 -30 {lab=vss}
N 1920 -60 1920 30 {lab=nb}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -60 0 0 {name=M7F
W=30
L=1
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=nfet_01v8
spiceprefix=X
}
N 2120 -90 2120 -220 {lab=out}
N 2120 -30 2120 100 {lab=vss}
N 2120 -60 2130 -60 {lab=vss}
N 2130 -60 2130 -30 {lab=vss}
N 2130 -30 2120 -30 {lab=vss}
N 2080 -60 2080 30 {lab=nb}
T {sink 6 units, 60 uA} 2220 -75 0 0 0.2 0.2 {}
B 4 -1660 140 -100 760 {dash=8 fill=false}
T {power-down, en low = off} -1560 165 0 0 0.3 0.3 {}
N -1560 260 -600 260 {lab=vdd}
C {lab_pin.sym} -1560 260 0 0 {name=l12 sig_type=std_logic lab=vdd}
N -1560 720 -600 720 {lab=vss}
C {lab_pin.sym} -1560 720 0 0 {name=l13 sig_type=std_logic lab=vss}
N -1560 480 -1420 480 {lab=en}
T {1.8 V} -1550 455 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} -1400 340 0 0 {name=MIP
W=1
L=0.15
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=pfet_01v8
spiceprefix=X
}
N -1380 310 -1380 260 {lab=vdd}
N -1380 340 -1270 340 {lab=vdd}
N -1270 340 -1270 260 {lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -1400 620 0 0 {name=MIN
W=1
L=0.15
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=nfet_01v8
spiceprefix=X
}
N -1380 650 -1380 720 {lab=vss}
N -1380 620 -1270 620 {lab=vss}
N -1270 620 -1270 720 {lab=vss}
N -1420 340 -1420 620 {lab=en}
N -1380 370 -1380 590 {lab=enb}
T {en inverter} -1370 410 0 0 0.2 0.2 {}
N -1380 500 -340 500 {lab=enb}
C {lab_wire.sym} -1300 500 0 0 {name=l14 sig_type=std_logic lab=enb}
T {0 V} -1295 484 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} -1180 440 0 0 {name=l15 sig_type=std_logic lab=en}
N -1180 440 -420 440 {lab=en}
C {sky130_fd_pr/pfet_01v8.sym} -1100 340 0 0 {name=MSU
W=1
L=0.15
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=pfet_01v8
spiceprefix=X
}
T {off: pb to vdd} -1070 285 0 0 0.2 0.2 {}
N -1120 340 -1120 440 {lab=en}
N -1080 310 -1080 260 {lab=vdd}
N -1080 340 -970 340 {lab=vdd}
N -970 340 -970 260 {lab=vdd}
N -1080 370 -1080 400 {lab=pb}
C {lab_pin.sym} -1080 400 0 1 {name=l16 sig_type=std_logic lab=pb}
C {sky130_fd_pr/pfet_01v8.sym} -780 340 0 0 {name=MSO
W=1
L=0.15
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=pfet_01v8
spiceprefix=X
}
T {off: stage 2 gate to vdd} -640 325 0 0 0.2 0.2 {}
N -800 340 -800 440 {lab=en}
N -760 310 -760 260 {lab=vdd}
N -760 340 -650 340 {lab=vdd}
N -650 340 -650 260 {lab=vdd}
N -760 370 -760 400 {lab=n1}
C {lab_pin.sym} -760 400 0 1 {name=l17 sig_type=std_logic lab=n1}
C {sky130_fd_pr/nfet_01v8.sym} -1000 620 0 0 {name=MSD
W=1
L=0.15
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=nfet_01v8
spiceprefix=X
}
T {off: nb to vss} -970 660 0 0 0.2 0.2 {}
N -1020 620 -1020 500 {lab=enb}
N -980 590 -980 560 {lab=nb}
C {lab_pin.sym} -980 560 0 1 {name=l18 sig_type=std_logic lab=nb}
N -980 650 -980 720 {lab=vss}
N -980 620 -870 620 {lab=vss}
N -870 620 -870 720 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -400 340 0 0 {name=MSN
W=1
L=0.15
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=nfet_01v8
spiceprefix=X
}
N -420 340 -420 440 {lab=en}
N -380 310 -380 290 {lab=ibias}
C {lab_pin.sym} -380 290 0 1 {name=l19 sig_type=std_logic lab=ibias}
N -380 370 -380 400 {lab=pb}
C {lab_pin.sym} -380 400 0 1 {name=l20 sig_type=std_logic lab=pb}
N -380 340 -270 340 {lab=vss}
C {lab_pin.sym} -270 340 0 1 {name=l21 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -320 620 0 0 {name=MSP
W=1
L=0.15
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=pfet_01v8
spiceprefix=X
}
N -340 620 -340 500 {lab=enb}
N -300 590 -300 560 {lab=ibias}
C {lab_pin.sym} -300 560 0 1 {name=l22 sig_type=std_logic lab=ibias}
N -300 650 -300 680 {lab=pb}
C {lab_pin.sym} -300 680 0 1 {name=l23 sig_type=std_logic lab=pb}
N -300 620 -190 620 {lab=vdd}
C {lab_pin.sym} -190 620 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {diode link, open when off} -330 465 0 0 0.2 0.2 {}
