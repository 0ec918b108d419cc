v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by ota.py beside this file; edit the script, not this file.} -400 -740 0 0 0.2 0.2 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=inn}
C {opin.sym} -400 -440 0 0 {name=p5 lab=out}
C {ipin.sym} -400 -400 0 0 {name=p6 lab=ibias}
C {ipin.sym} -400 -360 0 0 {name=p7 lab=en}
T {ota: two-stage Miller OTA, nfet lvt input, degenerated pfet load, en high = on} -400 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPB
W=40
L=1
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=pb}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {ibias diode, 5 uA} 90 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MPM1
W=40
L=1
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 170 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 230 0 1 {name=l6 sig_type=std_logic lab=nb}
C {lab_pin.sym} -20 200 0 0 {name=l7 sig_type=std_logic lab=pb}
C {lab_pin.sym} 20 200 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {x2 mirror, 10 uA} 90 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MPM2
W=40
L=1
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 370 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 430 0 1 {name=l10 sig_type=std_logic lab=nb}
C {lab_pin.sym} -20 400 0 0 {name=l11 sig_type=std_logic lab=pb}
C {lab_pin.sym} 20 400 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {x2 mirror, 10 uA} 90 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MNB
W=30
L=1
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 570 0 1 {name=l13 sig_type=std_logic lab=nb}
C {lab_pin.sym} 20 630 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 600 0 0 {name=l15 sig_type=std_logic lab=nb}
C {lab_pin.sym} 20 600 0 1 {name=l16 sig_type=std_logic lab=vss}
T {nfet diode, 10 uA unit} 90 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 800 0 0 {name=MT1
W=30
L=1
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 440 770 0 1 {name=l17 sig_type=std_logic lab=tail}
C {lab_pin.sym} 440 830 0 1 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 800 0 0 {name=l19 sig_type=std_logic lab=nb}
C {lab_pin.sym} 440 800 0 1 {name=l20 sig_type=std_logic lab=vss}
T {tail 4 units, 38 uA at Vds 0.3 V} 510 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1000 0 0 {name=MT2
W=30
L=1
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 440 970 0 1 {name=l21 sig_type=std_logic lab=tail}
C {lab_pin.sym} 440 1030 0 1 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 1000 0 0 {name=l23 sig_type=std_logic lab=nb}
C {lab_pin.sym} 440 1000 0 1 {name=l24 sig_type=std_logic lab=vss}
T {tail 4 units, 38 uA at Vds 0.3 V} 510 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1200 0 0 {name=MT3
W=30
L=1
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 440 1170 0 1 {name=l25 sig_type=std_logic lab=tail}
C {lab_pin.sym} 440 1230 0 1 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 1200 0 0 {name=l27 sig_type=std_logic lab=nb}
C {lab_pin.sym} 440 1200 0 1 {name=l28 sig_type=std_logic lab=vss}
T {tail 4 units, 38 uA at Vds 0.3 V} 510 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1400 0 0 {name=MT4
W=30
L=1
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 440 1370 0 1 {name=l29 sig_type=std_logic lab=tail}
C {lab_pin.sym} 440 1430 0 1 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 1400 0 0 {name=l31 sig_type=std_logic lab=nb}
C {lab_pin.sym} 440 1400 0 1 {name=l32 sig_type=std_logic lab=vss}
T {tail 4 units, 38 uA at Vds 0.3 V} 510 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 0 0 0 {name=M1A
W=150
L=0.5
nf=20
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 440 -30 0 1 {name=l33 sig_type=std_logic lab=n1}
C {lab_pin.sym} 440 30 0 1 {name=l34 sig_type=std_logic lab=tail}
C {lab_pin.sym} 400 0 0 0 {name=l35 sig_type=std_logic lab=inp}
C {lab_pin.sym} 440 0 0 1 {name=l36 sig_type=std_logic lab=vss}
T {pair half, 75 um2, gm/Id 25} 510 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 200 0 0 {name=M2A
W=150
L=0.5
nf=20
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 440 170 0 1 {name=l37 sig_type=std_logic lab=nd}
C {lab_pin.sym} 440 230 0 1 {name=l38 sig_type=std_logic lab=tail}
C {lab_pin.sym} 400 200 0 0 {name=l39 sig_type=std_logic lab=inn}
C {lab_pin.sym} 440 200 0 1 {name=l40 sig_type=std_logic lab=vss}
T {pair half, 75 um2, gm/Id 25} 510 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 400 0 0 {name=M2B
W=150
L=0.5
nf=20
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 440 370 0 1 {name=l41 sig_type=std_logic lab=nd}
C {lab_pin.sym} 440 430 0 1 {name=l42 sig_type=std_logic lab=tail}
C {lab_pin.sym} 400 400 0 0 {name=l43 sig_type=std_logic lab=inn}
C {lab_pin.sym} 440 400 0 1 {name=l44 sig_type=std_logic lab=vss}
T {pair half, 75 um2, gm/Id 25} 510 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 600 0 0 {name=M1B
W=150
L=0.5
nf=20
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 440 570 0 1 {name=l45 sig_type=std_logic lab=n1}
C {lab_pin.sym} 440 630 0 1 {name=l46 sig_type=std_logic lab=tail}
C {lab_pin.sym} 400 600 0 0 {name=l47 sig_type=std_logic lab=inp}
C {lab_pin.sym} 440 600 0 1 {name=l48 sig_type=std_logic lab=vss}
T {pair half, 75 um2, gm/Id 25} 510 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 0 0 0 {name=M3
W=100
L=1
nf=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 860 -30 0 1 {name=l49 sig_type=std_logic lab=s3}
C {lab_pin.sym} 860 30 0 1 {name=l50 sig_type=std_logic lab=nd}
C {lab_pin.sym} 820 0 0 0 {name=l51 sig_type=std_logic lab=nd}
C {lab_pin.sym} 860 0 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {load 100 um2, low Vsg, n1 headroom} 930 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 200 0 0 {name=M4
W=100
L=1
nf=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 860 170 0 1 {name=l53 sig_type=std_logic lab=s4}
C {lab_pin.sym} 860 230 0 1 {name=l54 sig_type=std_logic lab=n1}
C {lab_pin.sym} 820 200 0 0 {name=l55 sig_type=std_logic lab=nd}
C {lab_pin.sym} 860 200 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {load 100 um2, low Vsg, n1 headroom} 930 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 440 0 0 {name=RD3
W=1.41
L=10
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 840 410 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 840 470 0 1 {name=l58 sig_type=std_logic lab=s3}
C {lab_pin.sym} 820 440 0 0 {name=l59 sig_type=std_logic lab=vdd}
T {2.6 kOhm, Gm = 0.3 x gm1} 930 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 680 0 0 {name=RD4
W=1.41
L=10
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 840 650 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 840 710 0 1 {name=l61 sig_type=std_logic lab=s4}
C {lab_pin.sym} 820 680 0 0 {name=l62 sig_type=std_logic lab=vdd}
T {2.6 kOhm, Gm = 0.3 x gm1} 930 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 0 0 0 {name=M6A
W=75
L=0.75
nf=6
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1280 -30 0 1 {name=l63 sig_type=std_logic lab=s6a}
C {lab_pin.sym} 1280 30 0 1 {name=l64 sig_type=std_logic lab=out}
C {lab_pin.sym} 1240 0 0 0 {name=l65 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1280 0 0 1 {name=l66 sig_type=std_logic lab=vdd}
T {unit = load W/L, 20 uA, L 0.75 nulls offset} 1350 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1260 200 0 0 {name=RD6A
W=1.41
L=10
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1260 170 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 230 0 1 {name=l68 sig_type=std_logic lab=s6a}
C {lab_pin.sym} 1240 200 0 0 {name=l69 sig_type=std_logic lab=vdd}
T {= load RD, matched unit} 1350 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 400 0 0 {name=M6B
W=75
L=0.75
nf=6
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1280 370 0 1 {name=l70 sig_type=std_logic lab=s6b}
C {lab_pin.sym} 1280 430 0 1 {name=l71 sig_type=std_logic lab=out}
C {lab_pin.sym} 1240 400 0 0 {name=l72 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1280 400 0 1 {name=l73 sig_type=std_logic lab=vdd}
T {unit = load W/L, 20 uA, L 0.75 nulls offset} 1350 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1260 600 0 0 {name=RD6B
W=1.41
L=10
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1260 570 0 1 {name=l74 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 630 0 1 {name=l75 sig_type=std_logic lab=s6b}
C {lab_pin.sym} 1240 600 0 0 {name=l76 sig_type=std_logic lab=vdd}
T {= load RD, matched unit} 1350 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 800 0 0 {name=M6C
W=75
L=0.75
nf=6
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1280 770 0 1 {name=l77 sig_type=std_logic lab=s6c}
C {lab_pin.sym} 1280 830 0 1 {name=l78 sig_type=std_logic lab=out}
C {lab_pin.sym} 1240 800 0 0 {name=l79 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1280 800 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {unit = load W/L, 20 uA, L 0.75 nulls offset} 1350 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1260 1000 0 0 {name=RD6C
W=1.41
L=10
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1260 970 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 1030 0 1 {name=l82 sig_type=std_logic lab=s6c}
C {lab_pin.sym} 1240 1000 0 0 {name=l83 sig_type=std_logic lab=vdd}
T {= load RD, matched unit} 1350 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1200 0 0 {name=M6D
W=75
L=0.75
nf=6
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1280 1170 0 1 {name=l84 sig_type=std_logic lab=s6d}
C {lab_pin.sym} 1280 1230 0 1 {name=l85 sig_type=std_logic lab=out}
C {lab_pin.sym} 1240 1200 0 0 {name=l86 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1280 1200 0 1 {name=l87 sig_type=std_logic lab=vdd}
T {unit = load W/L, 20 uA, L 0.75 nulls offset} 1350 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1260 1400 0 0 {name=RD6D
W=1.41
L=10
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1260 1370 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 1430 0 1 {name=l89 sig_type=std_logic lab=s6d}
C {lab_pin.sym} 1240 1400 0 0 {name=l90 sig_type=std_logic lab=vdd}
T {= load RD, matched unit} 1350 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 600 0 0 {name=M7A
W=30
L=1
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1700 570 0 1 {name=l91 sig_type=std_logic lab=out}
C {lab_pin.sym} 1700 630 0 1 {name=l92 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 600 0 0 {name=l93 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1700 600 0 1 {name=l94 sig_type=std_logic lab=vss}
T {sink 8 units, 80 uA} 1770 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 800 0 0 {name=M7B
W=30
L=1
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1700 770 0 1 {name=l95 sig_type=std_logic lab=out}
C {lab_pin.sym} 1700 830 0 1 {name=l96 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 800 0 0 {name=l97 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1700 800 0 1 {name=l98 sig_type=std_logic lab=vss}
T {sink 8 units, 80 uA} 1770 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1000 0 0 {name=M7C
W=30
L=1
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1700 970 0 1 {name=l99 sig_type=std_logic lab=out}
C {lab_pin.sym} 1700 1030 0 1 {name=l100 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 1000 0 0 {name=l101 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1700 1000 0 1 {name=l102 sig_type=std_logic lab=vss}
T {sink 8 units, 80 uA} 1770 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1200 0 0 {name=M7D
W=30
L=1
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1700 1170 0 1 {name=l103 sig_type=std_logic lab=out}
C {lab_pin.sym} 1700 1230 0 1 {name=l104 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 1200 0 0 {name=l105 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1700 1200 0 1 {name=l106 sig_type=std_logic lab=vss}
T {sink 8 units, 80 uA} 1770 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1400 0 0 {name=M7E
W=30
L=1
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1700 1370 0 1 {name=l107 sig_type=std_logic lab=out}
C {lab_pin.sym} 1700 1430 0 1 {name=l108 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 1400 0 0 {name=l109 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1700 1400 0 1 {name=l110 sig_type=std_logic lab=vss}
T {sink 8 units, 80 uA} 1770 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1600 0 0 {name=M7F
W=30
L=1
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1700 1570 0 1 {name=l111 sig_type=std_logic lab=out}
C {lab_pin.sym} 1700 1630 0 1 {name=l112 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 1600 0 0 {name=l113 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1700 1600 0 1 {name=l114 sig_type=std_logic lab=vss}
T {sink 8 units, 80 uA} 1770 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1800 0 0 {name=M7G
W=30
L=1
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1700 1770 0 1 {name=l115 sig_type=std_logic lab=out}
C {lab_pin.sym} 1700 1830 0 1 {name=l116 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 1800 0 0 {name=l117 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1700 1800 0 1 {name=l118 sig_type=std_logic lab=vss}
T {sink 8 units, 80 uA} 1770 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 2000 0 0 {name=M7H
W=30
L=1
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1700 1970 0 1 {name=l119 sig_type=std_logic lab=out}
C {lab_pin.sym} 1700 2030 0 1 {name=l120 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 2000 0 0 {name=l121 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1700 2000 0 1 {name=l122 sig_type=std_logic lab=vss}
T {sink 8 units, 80 uA} 1770 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1680 0 0 0 {name=RZ
W=1.41
L=10
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1680 -30 0 1 {name=l123 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1680 30 0 1 {name=l124 sig_type=std_logic lab=cz}
C {lab_pin.sym} 1660 0 0 0 {name=l125 sig_type=std_logic lab=vss}
T {2.5 kOhm > 1/Gm6 1.6 kOhm, LHP zero} 1770 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 240 0 0 {name=CC1 model=cap_mim_m3_1 W=23.5 L=23.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1680 210 0 1 {name=l126 sig_type=std_logic lab=cz}
C {lab_pin.sym} 1680 270 0 1 {name=l127 sig_type=std_logic lab=out}
T {Cc 4.4 pF, 13 MHz crossover} 1770 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 400 0 0 {name=CC2 model=cap_mim_m3_1 W=23.5 L=23.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1680 370 0 1 {name=l128 sig_type=std_logic lab=cz}
C {lab_pin.sym} 1680 430 0 1 {name=l129 sig_type=std_logic lab=out}
T {Cc unit} 1770 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 560 0 0 {name=CC3 model=cap_mim_m3_1 W=23.5 L=23.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1680 530 0 1 {name=l130 sig_type=std_logic lab=cz}
C {lab_pin.sym} 1680 590 0 1 {name=l131 sig_type=std_logic lab=out}
T {Cc unit} 1770 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 720 0 0 {name=CC4 model=cap_mim_m3_1 W=23.5 L=23.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1680 690 0 1 {name=l132 sig_type=std_logic lab=cz}
C {lab_pin.sym} 1680 750 0 1 {name=l133 sig_type=std_logic lab=out}
T {Cc unit} 1770 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=MSU
W=1
L=0.15
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2120 -30 0 1 {name=l134 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 30 0 1 {name=l135 sig_type=std_logic lab=pb}
C {lab_pin.sym} 2080 0 0 0 {name=l136 sig_type=std_logic lab=en}
C {lab_pin.sym} 2120 0 0 1 {name=l137 sig_type=std_logic lab=vdd}
T {off: pb to vdd} 2190 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 200 0 0 {name=MSN
W=1
L=0.15
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2120 170 0 1 {name=l138 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2120 230 0 1 {name=l139 sig_type=std_logic lab=pb}
C {lab_pin.sym} 2080 200 0 0 {name=l140 sig_type=std_logic lab=en}
C {lab_pin.sym} 2120 200 0 1 {name=l141 sig_type=std_logic lab=vss}
T {diode link, open when off} 2190 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 400 0 0 {name=MSP
W=1
L=0.15
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2120 370 0 1 {name=l142 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2120 430 0 1 {name=l143 sig_type=std_logic lab=pb}
C {lab_pin.sym} 2080 400 0 0 {name=l144 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2120 400 0 1 {name=l145 sig_type=std_logic lab=vdd}
T {diode link, open when off} 2190 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 600 0 0 {name=MSD
W=1
L=0.15
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2120 570 0 1 {name=l146 sig_type=std_logic lab=nb}
C {lab_pin.sym} 2120 630 0 1 {name=l147 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2080 600 0 0 {name=l148 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2120 600 0 1 {name=l149 sig_type=std_logic lab=vss}
T {off: nb to vss} 2190 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 800 0 0 {name=MSO
W=1
L=0.15
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2120 770 0 1 {name=l150 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 830 0 1 {name=l151 sig_type=std_logic lab=n1}
C {lab_pin.sym} 2080 800 0 0 {name=l152 sig_type=std_logic lab=en}
C {lab_pin.sym} 2120 800 0 1 {name=l153 sig_type=std_logic lab=vdd}
T {off: stage 2 gate to vdd} 2190 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1000 0 0 {name=MIP
W=1
L=0.15
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2120 970 0 1 {name=l154 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 1030 0 1 {name=l155 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2080 1000 0 0 {name=l156 sig_type=std_logic lab=en}
C {lab_pin.sym} 2120 1000 0 1 {name=l157 sig_type=std_logic lab=vdd}
T {en inverter} 2190 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1200 0 0 {name=MIN
W=1
L=0.15
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2120 1170 0 1 {name=l158 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2120 1230 0 1 {name=l159 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2080 1200 0 0 {name=l160 sig_type=std_logic lab=en}
C {lab_pin.sym} 2120 1200 0 1 {name=l161 sig_type=std_logic lab=vss}
T {en inverter} 2190 1180 0 0 0.2 0.2 {}
