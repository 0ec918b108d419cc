v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {master: cascoded diode, 20 uA reference, filtered vref} -240 -640 0 0 0.3 0.3 {}
C {ipin.sym} -240 -420 0 0 {name=p1 lab=iref}
C {opin.sym} 300 -290 0 0 {name=p2 lab=vg}
C {opin.sym} 2800 -260 0 0 {name=p3 lab=vref}
C {opin.sym} 700 -500 3 0 {name=p4 lab=vcasc}
C {opin.sym} 640 -500 3 0 {name=p5 lab=ibias}
C {opin.sym} 1000 -500 3 0 {name=p6 lab=itime}
C {ipin.sym} 2060 -320 0 0 {name=p7 lab=fast}
C {iopin.sym} -240 640 0 1 {name=p8 lab=vss}
N -240 -420 -100 -420 {lab=iref}
N -100 -420 0 -420 {lab=iref}
N 0 -420 400 -420 {lab=iref}
N 0 -420 0 -390 {lab=iref}
N 400 -420 400 -390 {lab=iref}
N -100 -420 -100 -240 {lab=iref}
N -100 -240 -40 -240 {lab=iref}
C {sky130_fd_pr/res_high_po.sym} 0 -360 0 0 {name=R0 W=0.35 L=12 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -20 -360 0 0 {name=l1 sig_type=std_logic lab=vss}
T {cascode bias, 0.27 V at 20 uA} 100 -380 0 0 0.2 0.2 {}
N 0 -330 0 -290 {lab=vg}
N 0 -290 0 -270 {lab=vg}
N 0 -290 260 -290 {lab=vg}
N 260 -290 300 -290 {lab=vg}
N 260 -290 260 -160 {lab=vg}
T {~0.77 V} 60 -305 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -20 -240 0 0 {name=MC W=20 L=0.5 nf=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 0 -240 100 -240 {lab=vss}
C {lab_pin.sym} 100 -240 0 1 {name=l2 sig_type=std_logic lab=vss}
T {cascode, low Vdsat} 120 -225 0 0 0.2 0.2 {}
N 0 -210 0 -190 {}
T {~0.32 V} -55 -208 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 20 -160 0 1 {name=MM W=5 L=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 0 -160 -100 -160 {lab=vss}
C {lab_pin.sym} -100 -160 0 0 {name=l3 sig_type=std_logic lab=vss}
T {master, slave unit 5/1} 60 -145 0 0 0.2 0.2 {}
N 40 -160 260 -160 {lab=vg}
N 260 -160 260 160 {lab=vg}
N 260 160 960 160 {lab=vg}
N 0 -130 0 640 {lab=vss}
N -240 640 0 640 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 -360 0 0 {name=RL W=0.35 L=1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 380 -360 0 0 {name=l4 sig_type=std_logic lab=vss}
T {vcasc port link, no DC} 485 -380 0 0 0.2 0.2 {}
N 400 -330 400 -310 {lab=vcasc}
N 400 -310 580 -310 {lab=vcasc}
N 600 -240 600 -200 {lab=vref}
N 600 -200 600 -160 {lab=vref}
N 520 -200 600 -200 {lab=vref}
C {lab_pin.sym} 520 -200 0 0 {name=l11 sig_type=std_logic lab=vref}
N 580 -310 700 -310 {lab=vcasc}
N 700 -310 700 -500 {lab=vcasc}
N 700 -310 940 -310 {lab=vcasc}
N 940 -310 940 -240 {lab=vcasc}
N 940 -240 960 -240 {lab=vcasc}
T {~1.04 V} 780 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 620 -240 0 0 {name=MCB W=40 L=0.5 nf=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {cascode on vref: lvt, weak inversion} 760 -255 0 0 0.2 0.2 {}
T {W 40 lifts net2 clear of MB1's Vdsat} 760 -235 0 0 0.2 0.2 {}
N 640 -270 640 -500 {lab=ibias}
T {~0.78 V} 650 -460 0 0 0.2 0.2 {}
N 640 -210 640 -190 {}
T {~0.28 V} 650 -207 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 -160 0 0 {name=MB1 W=5.6 L=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {ibias 5 uA: 4 in series} 760 -135 0 0 0.2 0.2 {}
T {W 5.6 trims DIBL} 760 -115 0 0 0.2 0.2 {}
T {gates on vref: the OTA bias rides} 760 -75 0 0 0.2 0.2 {}
T {a reference break on the filter's charge} 760 -55 0 0 0.2 0.2 {}
N 640 -130 640 -110 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 -80 0 0 {name=MB2 W=5.6 L=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 640 -50 640 -30 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 0 0 0 {name=MB3 W=5.6 L=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 640 30 640 50 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 80 0 0 {name=MB4 W=5.6 L=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 640 110 640 130 {lab=vss}
N 640 130 640 640 {lab=vss}
N 600 -160 600 -80 {lab=vref}
N 600 -80 600 0 {lab=vref}
N 600 0 600 80 {lab=vref}
N 640 -240 740 -240 {lab=vss}
N 640 -160 740 -160 {lab=vss}
N 640 -80 740 -80 {lab=vss}
N 640 0 740 0 {lab=vss}
N 640 80 740 80 {lab=vss}
N 740 -240 740 -160 {lab=vss}
N 740 -160 740 -80 {lab=vss}
N 740 -80 740 0 {lab=vss}
N 740 0 740 80 {lab=vss}
N 740 80 740 130 {lab=vss}
N 740 130 640 130 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 980 -240 0 0 {name=MCT W=1.7 L=0.35 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {cascode, short: margin at sf_cold} 1120 -255 0 0 0.2 0.2 {}
N 1000 -270 1000 -500 {lab=itime}
T {~0.70 V} 1010 -460 0 0 0.2 0.2 {}
N 1000 -210 1000 -190 {}
T {~0.30 V} 1010 -207 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 -160 0 0 {name=MT1 W=5.7 L=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {itime 2 uA: 10 in series} 1120 -135 0 0 0.2 0.2 {}
T {never gated} 1120 -115 0 0 0.2 0.2 {}
T {on vg: pdctl sees the reference itself} 1120 -95 0 0 0.2 0.2 {}
N 1000 -130 1000 -110 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 -80 0 0 {name=MT2 W=5.7 L=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 1000 -50 1000 -30 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 0 0 0 {name=MT3 W=5.7 L=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 1000 30 1000 50 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 80 0 0 {name=MT4 W=5.7 L=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 1000 110 1000 130 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 160 0 0 {name=MT5 W=5.7 L=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 1000 190 1000 210 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 240 0 0 {name=MT6 W=5.7 L=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 1000 270 1000 290 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 320 0 0 {name=MT7 W=5.7 L=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 1000 350 1000 370 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 400 0 0 {name=MT8 W=5.7 L=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 1000 430 1000 450 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 480 0 0 {name=MT9 W=5.7 L=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 1000 510 1000 530 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 560 0 0 {name=MT10 W=5.7 L=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 1000 590 1000 640 {lab=vss}
N 960 -160 960 -80 {lab=vg}
N 960 -80 960 0 {lab=vg}
N 960 0 960 80 {lab=vg}
N 960 80 960 160 {lab=vg}
N 960 160 960 240 {lab=vg}
N 960 240 960 320 {lab=vg}
N 960 320 960 400 {lab=vg}
N 960 400 960 480 {lab=vg}
N 960 480 960 560 {lab=vg}
N 1000 -240 1100 -240 {lab=vss}
N 1000 -160 1100 -160 {lab=vss}
N 1000 -80 1100 -80 {lab=vss}
N 1000 0 1100 0 {lab=vss}
N 1000 80 1100 80 {lab=vss}
N 1000 160 1100 160 {lab=vss}
N 1000 240 1100 240 {lab=vss}
N 1000 320 1100 320 {lab=vss}
N 1000 400 1100 400 {lab=vss}
N 1000 480 1100 480 {lab=vss}
N 1000 560 1100 560 {lab=vss}
N 1100 -240 1100 -160 {lab=vss}
N 1100 -160 1100 -80 {lab=vss}
N 1100 -80 1100 0 {lab=vss}
N 1100 0 1100 80 {lab=vss}
N 1100 80 1100 160 {lab=vss}
N 1100 160 1100 240 {lab=vss}
N 1100 240 1100 320 {lab=vss}
N 1100 320 1100 400 {lab=vss}
N 1100 400 1100 480 {lab=vss}
N 1100 480 1100 560 {lab=vss}
N 1100 560 1100 640 {lab=vss}
N 0 640 640 640 {lab=vss}
N 640 640 1000 640 {lab=vss}
N 1000 640 1100 640 {lab=vss}
N 1100 640 2720 640 {lab=vss}
C {lab_pin.sym} 1300 -400 0 0 {name=l5 sig_type=std_logic lab=vg}
N 1300 -400 1400 -400 {lab=vg}
N 1400 -400 2160 -400 {lab=vg}
N 1400 -400 1400 -190 {lab=vg}
N 2160 -400 2160 -350 {lab=vg}
C {sky130_fd_pr/res_high_po.sym} 1400 -160 0 0 {name=RF1 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
N 1400 -130 1400 -110 {}
C {sky130_fd_pr/res_high_po.sym} 1400 -80 0 0 {name=RF2 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
N 1400 -50 1400 -30 {}
C {sky130_fd_pr/res_high_po.sym} 1400 0 0 0 {name=RF3 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
N 1400 30 1400 50 {}
C {sky130_fd_pr/res_high_po.sym} 1400 80 0 0 {name=RF4 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
N 1400 110 1400 130 {}
C {sky130_fd_pr/res_high_po.sym} 1400 160 0 0 {name=RF5 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
N 1400 190 1400 210 {}
C {sky130_fd_pr/res_high_po.sym} 1400 240 0 0 {name=RF6 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
N 1400 270 1400 290 {}
C {sky130_fd_pr/res_high_po.sym} 1400 320 0 0 {name=RF7 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
N 1400 350 1400 370 {}
C {sky130_fd_pr/res_high_po.sym} 1400 400 0 0 {name=RF8 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
N 1400 430 1400 460 {}
N 1400 460 1580 460 {}
N 1580 460 1580 430 {}
C {sky130_fd_pr/res_high_po.sym} 1580 400 2 1 {name=RF9 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
N 1580 370 1580 350 {}
C {sky130_fd_pr/res_high_po.sym} 1580 320 2 1 {name=RF10 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
N 1580 290 1580 270 {}
C {sky130_fd_pr/res_high_po.sym} 1580 240 2 1 {name=RF11 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
N 1580 210 1580 190 {}
C {sky130_fd_pr/res_high_po.sym} 1580 160 2 1 {name=RF12 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
N 1580 130 1580 110 {}
C {sky130_fd_pr/res_high_po.sym} 1580 80 2 1 {name=RF13 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
N 1580 50 1580 30 {}
C {sky130_fd_pr/res_high_po.sym} 1580 0 2 1 {name=RF14 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
N 1580 -30 1580 -50 {}
C {sky130_fd_pr/res_high_po.sym} 1580 -80 2 1 {name=RF15 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
N 1580 -110 1580 -130 {}
C {sky130_fd_pr/res_high_po.sym} 1580 -160 2 1 {name=RF16 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
N 1580 -190 1580 -220 {}
N 1580 -220 1760 -220 {}
N 1760 -220 1760 -190 {}
C {sky130_fd_pr/res_high_po.sym} 1760 -160 0 0 {name=RF17 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
N 1760 -130 1760 -110 {}
C {sky130_fd_pr/res_high_po.sym} 1760 -80 0 0 {name=RF18 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
N 1760 -50 1760 -30 {}
C {sky130_fd_pr/res_high_po.sym} 1760 0 0 0 {name=RF19 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
N 1760 30 1760 50 {}
C {sky130_fd_pr/res_high_po.sym} 1760 80 0 0 {name=RF20 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
N 1760 110 1760 130 {}
C {sky130_fd_pr/res_high_po.sym} 1760 160 0 0 {name=RF21 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
N 1760 190 1760 210 {}
C {sky130_fd_pr/res_high_po.sym} 1760 240 0 0 {name=RF22 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
N 1760 270 1760 290 {}
C {sky130_fd_pr/res_high_po.sym} 1760 320 0 0 {name=RF23 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
N 1760 350 1760 370 {}
C {sky130_fd_pr/res_high_po.sym} 1760 400 0 0 {name=RF24 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
N 1760 430 1760 460 {}
N 1760 460 1940 460 {}
N 1940 460 1940 430 {}
C {sky130_fd_pr/res_high_po.sym} 1940 400 2 1 {name=RF25 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
N 1940 370 1940 350 {}
C {sky130_fd_pr/res_high_po.sym} 1940 320 2 1 {name=RF26 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
N 1940 290 1940 270 {}
C {sky130_fd_pr/res_high_po.sym} 1940 240 2 1 {name=RF27 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
N 1940 210 1940 190 {}
C {sky130_fd_pr/res_high_po.sym} 1940 160 2 1 {name=RF28 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
N 1940 130 1940 110 {}
C {sky130_fd_pr/res_high_po.sym} 1940 80 2 1 {name=RF29 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
N 1940 50 1940 30 {}
C {sky130_fd_pr/res_high_po.sym} 1940 0 2 1 {name=RF30 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
N 1940 -30 1940 -50 {}
C {sky130_fd_pr/res_high_po.sym} 1940 -80 2 1 {name=RF31 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
N 1940 -110 1940 -130 {}
C {sky130_fd_pr/res_high_po.sym} 1940 -160 2 1 {name=RF32 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
N 1940 -190 1940 -260 {lab=vref}
N 1380 -160 1360 -160 {lab=vss}
N 1380 -80 1360 -80 {lab=vss}
N 1380 0 1360 0 {lab=vss}
N 1380 80 1360 80 {lab=vss}
N 1380 160 1360 160 {lab=vss}
N 1380 240 1360 240 {lab=vss}
N 1380 320 1360 320 {lab=vss}
N 1380 400 1360 400 {lab=vss}
N 1360 -160 1360 -80 {lab=vss}
N 1360 -80 1360 0 {lab=vss}
N 1360 0 1360 80 {lab=vss}
N 1360 80 1360 160 {lab=vss}
N 1360 160 1360 240 {lab=vss}
N 1360 240 1360 320 {lab=vss}
N 1360 320 1360 400 {lab=vss}
N 1360 400 1360 440 {lab=vss}
C {lab_pin.sym} 1360 440 0 0 {name=l6 sig_type=std_logic lab=vss}
N 1560 -160 1540 -160 {lab=vss}
N 1560 -80 1540 -80 {lab=vss}
N 1560 0 1540 0 {lab=vss}
N 1560 80 1540 80 {lab=vss}
N 1560 160 1540 160 {lab=vss}
N 1560 240 1540 240 {lab=vss}
N 1560 320 1540 320 {lab=vss}
N 1560 400 1540 400 {lab=vss}
N 1540 -160 1540 -80 {lab=vss}
N 1540 -80 1540 0 {lab=vss}
N 1540 0 1540 80 {lab=vss}
N 1540 80 1540 160 {lab=vss}
N 1540 160 1540 240 {lab=vss}
N 1540 240 1540 320 {lab=vss}
N 1540 320 1540 400 {lab=vss}
N 1540 400 1540 440 {lab=vss}
C {lab_pin.sym} 1540 440 0 0 {name=l7 sig_type=std_logic lab=vss}
N 1740 -160 1720 -160 {lab=vss}
N 1740 -80 1720 -80 {lab=vss}
N 1740 0 1720 0 {lab=vss}
N 1740 80 1720 80 {lab=vss}
N 1740 160 1720 160 {lab=vss}
N 1740 240 1720 240 {lab=vss}
N 1740 320 1720 320 {lab=vss}
N 1740 400 1720 400 {lab=vss}
N 1720 -160 1720 -80 {lab=vss}
N 1720 -80 1720 0 {lab=vss}
N 1720 0 1720 80 {lab=vss}
N 1720 80 1720 160 {lab=vss}
N 1720 160 1720 240 {lab=vss}
N 1720 240 1720 320 {lab=vss}
N 1720 320 1720 400 {lab=vss}
N 1720 400 1720 440 {lab=vss}
C {lab_pin.sym} 1720 440 0 0 {name=l8 sig_type=std_logic lab=vss}
N 1920 -160 1900 -160 {lab=vss}
N 1920 -80 1900 -80 {lab=vss}
N 1920 0 1900 0 {lab=vss}
N 1920 80 1900 80 {lab=vss}
N 1920 160 1900 160 {lab=vss}
N 1920 240 1900 240 {lab=vss}
N 1920 320 1900 320 {lab=vss}
N 1920 400 1900 400 {lab=vss}
N 1900 -160 1900 -80 {lab=vss}
N 1900 -80 1900 0 {lab=vss}
N 1900 0 1900 80 {lab=vss}
N 1900 80 1900 160 {lab=vss}
N 1900 160 1900 240 {lab=vss}
N 1900 240 1900 320 {lab=vss}
N 1900 320 1900 400 {lab=vss}
N 1900 400 1900 440 {lab=vss}
C {lab_pin.sym} 1900 440 0 0 {name=l9 sig_type=std_logic lab=vss}
T {filter 2.0 MOhm, 2000 um: 3 kHz with C1} 1340 490 0 0 0.2 0.2 {}
T {32 x 62.5 um, 8 x 250 um folded: contacts add 0.6 %} 1340 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2140 -320 2 1 {name=MSW W=4 L=0.15 nf=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 2060 -320 2120 -320 {lab=fast}
N 2160 -320 2260 -320 {lab=vss}
C {lab_pin.sym} 2260 -320 0 1 {name=l10 sig_type=std_logic lab=vss}
T {fast bypass, lvt for 1.62 V gate} 2050 -240 0 0 0.2 0.2 {}
T {vref on the shared drain: 5 pA at 110 C} 2050 -220 0 0 0.2 0.2 {}
N 1940 -260 2160 -260 {lab=vref}
N 2160 -260 2160 -290 {lab=vref}
N 2160 -260 2320 -260 {lab=vref}
N 2320 -260 2800 -260 {lab=vref}
T {~0.77 V} 2660 -280 0 0 0.2 0.2 {}
T {26 pF: filter R noise 7.3 nV at 100 kHz, 110 C} 2360 -350 0 0 0.2 0.2 {}
T {8 stacked pairs: vref on the shared m4} 2360 -330 0 0 0.2 0.2 {}
N 2320 -260 2320 -100 {lab=vref}
N 2320 -100 2320 100 {lab=vref}
N 2320 100 2320 300 {lab=vref}
N 2320 300 2320 500 {lab=vref}
N 2320 -100 2420 -100 {lab=vref}
N 2420 -100 2600 -100 {lab=vref}
N 2320 100 2420 100 {lab=vref}
N 2420 100 2600 100 {lab=vref}
N 2320 300 2420 300 {lab=vref}
N 2420 300 2600 300 {lab=vref}
N 2320 500 2420 500 {lab=vref}
N 2420 500 2600 500 {lab=vref}
N 2420 -200 2600 -200 {lab=vss}
N 2600 -200 2720 -200 {lab=vss}
N 2420 0 2600 0 {lab=vss}
N 2600 0 2720 0 {lab=vss}
N 2420 200 2600 200 {lab=vss}
N 2600 200 2720 200 {lab=vss}
N 2420 400 2600 400 {lab=vss}
N 2600 400 2720 400 {lab=vss}
N 2420 600 2600 600 {lab=vss}
N 2600 600 2720 600 {lab=vss}
N 2720 -200 2720 0 {lab=vss}
N 2720 0 2720 200 {lab=vss}
N 2720 200 2720 400 {lab=vss}
N 2720 400 2720 600 {lab=vss}
N 2720 600 2720 640 {lab=vss}
C {sky130_fd_pr/cap_mim_m3_2.sym} 2420 -150 0 0 {name=C1I model=cap_mim_m3_2 W=28.4 L=28.4 MF=1 spiceprefix=X}
N 2420 -200 2420 -180 {lab=vss}
N 2420 -120 2420 -100 {lab=vref}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2420 -50 0 0 {name=C1A model=cap_mim_m3_1 W=28.4 L=28.4 MF=1 spiceprefix=X}
N 2420 -100 2420 -80 {lab=vref}
N 2420 -20 2420 0 {lab=vss}
C {sky130_fd_pr/cap_mim_m3_2.sym} 2420 50 0 0 {name=C1J model=cap_mim_m3_2 W=28.4 L=28.4 MF=1 spiceprefix=X}
N 2420 0 2420 20 {lab=vss}
N 2420 80 2420 100 {lab=vref}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2420 150 0 0 {name=C1B model=cap_mim_m3_1 W=28.4 L=28.4 MF=1 spiceprefix=X}
N 2420 100 2420 120 {lab=vref}
N 2420 180 2420 200 {lab=vss}
C {sky130_fd_pr/cap_mim_m3_2.sym} 2420 250 0 0 {name=C1K model=cap_mim_m3_2 W=28.4 L=28.4 MF=1 spiceprefix=X}
N 2420 200 2420 220 {lab=vss}
N 2420 280 2420 300 {lab=vref}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2420 350 0 0 {name=C1C model=cap_mim_m3_1 W=28.4 L=28.4 MF=1 spiceprefix=X}
N 2420 300 2420 320 {lab=vref}
N 2420 380 2420 400 {lab=vss}
C {sky130_fd_pr/cap_mim_m3_2.sym} 2420 450 0 0 {name=C1L model=cap_mim_m3_2 W=28.4 L=28.4 MF=1 spiceprefix=X}
N 2420 400 2420 420 {lab=vss}
N 2420 480 2420 500 {lab=vref}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2420 550 0 0 {name=C1D model=cap_mim_m3_1 W=28.4 L=28.4 MF=1 spiceprefix=X}
N 2420 500 2420 520 {lab=vref}
N 2420 580 2420 600 {lab=vss}
C {sky130_fd_pr/cap_mim_m3_2.sym} 2600 -150 0 0 {name=C1M model=cap_mim_m3_2 W=28.4 L=28.4 MF=1 spiceprefix=X}
N 2600 -200 2600 -180 {lab=vss}
N 2600 -120 2600 -100 {lab=vref}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 -50 0 0 {name=C1E model=cap_mim_m3_1 W=28.4 L=28.4 MF=1 spiceprefix=X}
N 2600 -100 2600 -80 {lab=vref}
N 2600 -20 2600 0 {lab=vss}
C {sky130_fd_pr/cap_mim_m3_2.sym} 2600 50 0 0 {name=C1N model=cap_mim_m3_2 W=28.4 L=28.4 MF=1 spiceprefix=X}
N 2600 0 2600 20 {lab=vss}
N 2600 80 2600 100 {lab=vref}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 150 0 0 {name=C1F model=cap_mim_m3_1 W=28.4 L=28.4 MF=1 spiceprefix=X}
N 2600 100 2600 120 {lab=vref}
N 2600 180 2600 200 {lab=vss}
C {sky130_fd_pr/cap_mim_m3_2.sym} 2600 250 0 0 {name=C1O model=cap_mim_m3_2 W=28.4 L=28.4 MF=1 spiceprefix=X}
N 2600 200 2600 220 {lab=vss}
N 2600 280 2600 300 {lab=vref}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 350 0 0 {name=C1G model=cap_mim_m3_1 W=28.4 L=28.4 MF=1 spiceprefix=X}
N 2600 300 2600 320 {lab=vref}
N 2600 380 2600 400 {lab=vss}
C {sky130_fd_pr/cap_mim_m3_2.sym} 2600 450 0 0 {name=C1P model=cap_mim_m3_2 W=28.4 L=28.4 MF=1 spiceprefix=X}
N 2600 400 2600 420 {lab=vss}
N 2600 480 2600 500 {lab=vref}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 550 0 0 {name=C1H model=cap_mim_m3_1 W=28.4 L=28.4 MF=1 spiceprefix=X}
N 2600 500 2600 520 {lab=vref}
N 2600 580 2600 600 {lab=vss}
