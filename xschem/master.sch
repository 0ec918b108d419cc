v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by master.py beside this file; edit the script, not this file.} -600 -420 0 0 0.2 0.2 {}
C {ipin.sym} -600 -300 0 0 {name=p1 lab=iref}
C {opin.sym} -600 -260 0 0 {name=p2 lab=vg}
C {opin.sym} -600 -220 0 0 {name=p3 lab=vref}
C {opin.sym} -600 -180 0 0 {name=p4 lab=vcasc}
C {opin.sym} -600 -140 0 0 {name=p5 lab=ibias}
C {opin.sym} -600 -100 0 0 {name=p6 lab=itime}
C {ipin.sym} -600 -60 0 0 {name=p7 lab=fast}
C {iopin.sym} -600 -20 0 0 {name=p8 lab=vss}
T {master: cascoded diode, 20 uA reference, filtered vref} -600 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -200 0 0 {name=R0 W=0.35 L=12 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -230 0 1 {name=l1 sig_type=std_logic lab=iref}
C {lab_pin.sym} 0 -170 0 1 {name=l2 sig_type=std_logic lab=vg}
C {lab_pin.sym} -20 -200 0 0 {name=l3 sig_type=std_logic lab=vss}
T {cascode bias, 0.27 V at 20 uA} 20 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -60 0 0 {name=MC W=20 L=0.5 nf=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -90 0 1 {name=l4 sig_type=std_logic lab=vg}
C {lab_pin.sym} -20 -60 0 0 {name=l5 sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 -30 0 1 {name=l6 sig_type=std_logic lab=nm}
C {lab_pin.sym} 20 -60 0 1 {name=l7 sig_type=std_logic lab=vss}
T {cascode, low Vdsat} 70 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MM W=5 L=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l8 sig_type=std_logic lab=nm}
C {lab_pin.sym} -20 60 0 0 {name=l9 sig_type=std_logic lab=vg}
C {lab_pin.sym} 20 90 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 60 0 1 {name=l11 sig_type=std_logic lab=vss}
T {master, slave unit 5/1} 70 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -200 -200 0 0 {name=RL W=0.35 L=1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -200 -230 0 1 {name=l12 sig_type=std_logic lab=iref}
C {lab_pin.sym} -200 -170 0 1 {name=l13 sig_type=std_logic lab=vcasc}
C {lab_pin.sym} -220 -200 0 0 {name=l14 sig_type=std_logic lab=vss}
T {vcasc port link, no DC} -180 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -60 0 0 {name=MCB W=5 L=0.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -90 0 1 {name=l15 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 280 -60 0 0 {name=l16 sig_type=std_logic lab=vcasc}
C {lab_pin.sym} 320 -30 0 1 {name=l17 sig_type=std_logic lab=nb}
C {lab_pin.sym} 320 -60 0 1 {name=l18 sig_type=std_logic lab=vss}
T {cascode, 1/4 of MC} 370 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 60 0 0 {name=MB1 W=5.6 L=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 30 0 1 {name=l19 sig_type=std_logic lab=nb}
C {lab_pin.sym} 280 60 0 0 {name=l20 sig_type=std_logic lab=vg}
C {lab_pin.sym} 320 90 0 1 {name=l21 sig_type=std_logic lab=b1}
C {lab_pin.sym} 320 60 0 1 {name=l22 sig_type=std_logic lab=vss}
T {ibias 5 uA: 4 in series} 370 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 160 0 0 {name=MB2 W=5.6 L=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 130 0 1 {name=l23 sig_type=std_logic lab=b1}
C {lab_pin.sym} 280 160 0 0 {name=l24 sig_type=std_logic lab=vg}
C {lab_pin.sym} 320 190 0 1 {name=l25 sig_type=std_logic lab=b2}
C {lab_pin.sym} 320 160 0 1 {name=l26 sig_type=std_logic lab=vss}
T {W 5.6 trims DIBL} 370 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 260 0 0 {name=MB3 W=5.6 L=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 230 0 1 {name=l27 sig_type=std_logic lab=b2}
C {lab_pin.sym} 280 260 0 0 {name=l28 sig_type=std_logic lab=vg}
C {lab_pin.sym} 320 290 0 1 {name=l29 sig_type=std_logic lab=b3}
C {lab_pin.sym} 320 260 0 1 {name=l30 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 360 0 0 {name=MB4 W=5.6 L=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 330 0 1 {name=l31 sig_type=std_logic lab=b3}
C {lab_pin.sym} 280 360 0 0 {name=l32 sig_type=std_logic lab=vg}
C {lab_pin.sym} 320 390 0 1 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 360 0 1 {name=l34 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 -60 0 0 {name=MCT W=1.7 L=0.35 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -90 0 1 {name=l35 sig_type=std_logic lab=itime}
C {lab_pin.sym} 580 -60 0 0 {name=l36 sig_type=std_logic lab=vcasc}
C {lab_pin.sym} 620 -30 0 1 {name=l37 sig_type=std_logic lab=nt}
C {lab_pin.sym} 620 -60 0 1 {name=l38 sig_type=std_logic lab=vss}
T {cascode, short: margin at sf_cold} 670 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 60 0 0 {name=MT1 W=5.7 L=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l39 sig_type=std_logic lab=nt}
C {lab_pin.sym} 580 60 0 0 {name=l40 sig_type=std_logic lab=vg}
C {lab_pin.sym} 620 90 0 1 {name=l41 sig_type=std_logic lab=t1}
C {lab_pin.sym} 620 60 0 1 {name=l42 sig_type=std_logic lab=vss}
T {itime 2 uA: 10 in series} 670 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 160 0 0 {name=MT2 W=5.7 L=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 130 0 1 {name=l43 sig_type=std_logic lab=t1}
C {lab_pin.sym} 580 160 0 0 {name=l44 sig_type=std_logic lab=vg}
C {lab_pin.sym} 620 190 0 1 {name=l45 sig_type=std_logic lab=t2}
C {lab_pin.sym} 620 160 0 1 {name=l46 sig_type=std_logic lab=vss}
T {never gated} 670 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 260 0 0 {name=MT3 W=5.7 L=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 230 0 1 {name=l47 sig_type=std_logic lab=t2}
C {lab_pin.sym} 580 260 0 0 {name=l48 sig_type=std_logic lab=vg}
C {lab_pin.sym} 620 290 0 1 {name=l49 sig_type=std_logic lab=t3}
C {lab_pin.sym} 620 260 0 1 {name=l50 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 360 0 0 {name=MT4 W=5.7 L=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 330 0 1 {name=l51 sig_type=std_logic lab=t3}
C {lab_pin.sym} 580 360 0 0 {name=l52 sig_type=std_logic lab=vg}
C {lab_pin.sym} 620 390 0 1 {name=l53 sig_type=std_logic lab=t4}
C {lab_pin.sym} 620 360 0 1 {name=l54 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 460 0 0 {name=MT5 W=5.7 L=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 430 0 1 {name=l55 sig_type=std_logic lab=t4}
C {lab_pin.sym} 580 460 0 0 {name=l56 sig_type=std_logic lab=vg}
C {lab_pin.sym} 620 490 0 1 {name=l57 sig_type=std_logic lab=t5}
C {lab_pin.sym} 620 460 0 1 {name=l58 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 60 0 0 {name=MT6 W=5.7 L=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 30 0 1 {name=l59 sig_type=std_logic lab=t5}
C {lab_pin.sym} 880 60 0 0 {name=l60 sig_type=std_logic lab=vg}
C {lab_pin.sym} 920 90 0 1 {name=l61 sig_type=std_logic lab=t6}
C {lab_pin.sym} 920 60 0 1 {name=l62 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 160 0 0 {name=MT7 W=5.7 L=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 130 0 1 {name=l63 sig_type=std_logic lab=t6}
C {lab_pin.sym} 880 160 0 0 {name=l64 sig_type=std_logic lab=vg}
C {lab_pin.sym} 920 190 0 1 {name=l65 sig_type=std_logic lab=t7}
C {lab_pin.sym} 920 160 0 1 {name=l66 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 260 0 0 {name=MT8 W=5.7 L=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 230 0 1 {name=l67 sig_type=std_logic lab=t7}
C {lab_pin.sym} 880 260 0 0 {name=l68 sig_type=std_logic lab=vg}
C {lab_pin.sym} 920 290 0 1 {name=l69 sig_type=std_logic lab=t8}
C {lab_pin.sym} 920 260 0 1 {name=l70 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 360 0 0 {name=MT9 W=5.7 L=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 330 0 1 {name=l71 sig_type=std_logic lab=t8}
C {lab_pin.sym} 880 360 0 0 {name=l72 sig_type=std_logic lab=vg}
C {lab_pin.sym} 920 390 0 1 {name=l73 sig_type=std_logic lab=t9}
C {lab_pin.sym} 920 360 0 1 {name=l74 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 460 0 0 {name=MT10 W=5.7 L=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 430 0 1 {name=l75 sig_type=std_logic lab=t9}
C {lab_pin.sym} 880 460 0 0 {name=l76 sig_type=std_logic lab=vg}
C {lab_pin.sym} 920 490 0 1 {name=l77 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 460 0 1 {name=l78 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 100 700 0 0 {name=RF1 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 670 0 1 {name=l79 sig_type=std_logic lab=vg}
C {lab_pin.sym} 100 730 0 1 {name=l80 sig_type=std_logic lab=f1}
C {lab_pin.sym} 80 700 0 0 {name=l81 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 220 700 0 0 {name=RF2 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 220 670 0 1 {name=l82 sig_type=std_logic lab=f1}
C {lab_pin.sym} 220 730 0 1 {name=l83 sig_type=std_logic lab=f2}
C {lab_pin.sym} 200 700 0 0 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 340 700 0 0 {name=RF3 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 340 670 0 1 {name=l85 sig_type=std_logic lab=f2}
C {lab_pin.sym} 340 730 0 1 {name=l86 sig_type=std_logic lab=f3}
C {lab_pin.sym} 320 700 0 0 {name=l87 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 460 700 0 0 {name=RF4 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 460 670 0 1 {name=l88 sig_type=std_logic lab=f3}
C {lab_pin.sym} 460 730 0 1 {name=l89 sig_type=std_logic lab=f4}
C {lab_pin.sym} 440 700 0 0 {name=l90 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 580 700 0 0 {name=RF5 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 580 670 0 1 {name=l91 sig_type=std_logic lab=f4}
C {lab_pin.sym} 580 730 0 1 {name=l92 sig_type=std_logic lab=f5}
C {lab_pin.sym} 560 700 0 0 {name=l93 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 700 700 0 0 {name=RF6 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 670 0 1 {name=l94 sig_type=std_logic lab=f5}
C {lab_pin.sym} 700 730 0 1 {name=l95 sig_type=std_logic lab=f6}
C {lab_pin.sym} 680 700 0 0 {name=l96 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 820 700 0 0 {name=RF7 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 820 670 0 1 {name=l97 sig_type=std_logic lab=f6}
C {lab_pin.sym} 820 730 0 1 {name=l98 sig_type=std_logic lab=f7}
C {lab_pin.sym} 800 700 0 0 {name=l99 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 940 700 0 0 {name=RF8 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 940 670 0 1 {name=l100 sig_type=std_logic lab=f7}
C {lab_pin.sym} 940 730 0 1 {name=l101 sig_type=std_logic lab=f8}
C {lab_pin.sym} 920 700 0 0 {name=l102 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 100 840 0 0 {name=RF9 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 810 0 1 {name=l103 sig_type=std_logic lab=f8}
C {lab_pin.sym} 100 870 0 1 {name=l104 sig_type=std_logic lab=f9}
C {lab_pin.sym} 80 840 0 0 {name=l105 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 220 840 0 0 {name=RF10 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 220 810 0 1 {name=l106 sig_type=std_logic lab=f9}
C {lab_pin.sym} 220 870 0 1 {name=l107 sig_type=std_logic lab=f10}
C {lab_pin.sym} 200 840 0 0 {name=l108 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 340 840 0 0 {name=RF11 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 340 810 0 1 {name=l109 sig_type=std_logic lab=f10}
C {lab_pin.sym} 340 870 0 1 {name=l110 sig_type=std_logic lab=f11}
C {lab_pin.sym} 320 840 0 0 {name=l111 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 460 840 0 0 {name=RF12 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 460 810 0 1 {name=l112 sig_type=std_logic lab=f11}
C {lab_pin.sym} 460 870 0 1 {name=l113 sig_type=std_logic lab=f12}
C {lab_pin.sym} 440 840 0 0 {name=l114 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 580 840 0 0 {name=RF13 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 580 810 0 1 {name=l115 sig_type=std_logic lab=f12}
C {lab_pin.sym} 580 870 0 1 {name=l116 sig_type=std_logic lab=f13}
C {lab_pin.sym} 560 840 0 0 {name=l117 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 700 840 0 0 {name=RF14 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 810 0 1 {name=l118 sig_type=std_logic lab=f13}
C {lab_pin.sym} 700 870 0 1 {name=l119 sig_type=std_logic lab=f14}
C {lab_pin.sym} 680 840 0 0 {name=l120 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 820 840 0 0 {name=RF15 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 820 810 0 1 {name=l121 sig_type=std_logic lab=f14}
C {lab_pin.sym} 820 870 0 1 {name=l122 sig_type=std_logic lab=f15}
C {lab_pin.sym} 800 840 0 0 {name=l123 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 940 840 0 0 {name=RF16 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 940 810 0 1 {name=l124 sig_type=std_logic lab=f15}
C {lab_pin.sym} 940 870 0 1 {name=l125 sig_type=std_logic lab=f16}
C {lab_pin.sym} 920 840 0 0 {name=l126 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 100 980 0 0 {name=RF17 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 950 0 1 {name=l127 sig_type=std_logic lab=f16}
C {lab_pin.sym} 100 1010 0 1 {name=l128 sig_type=std_logic lab=f17}
C {lab_pin.sym} 80 980 0 0 {name=l129 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 220 980 0 0 {name=RF18 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 220 950 0 1 {name=l130 sig_type=std_logic lab=f17}
C {lab_pin.sym} 220 1010 0 1 {name=l131 sig_type=std_logic lab=f18}
C {lab_pin.sym} 200 980 0 0 {name=l132 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 340 980 0 0 {name=RF19 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 340 950 0 1 {name=l133 sig_type=std_logic lab=f18}
C {lab_pin.sym} 340 1010 0 1 {name=l134 sig_type=std_logic lab=f19}
C {lab_pin.sym} 320 980 0 0 {name=l135 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 460 980 0 0 {name=RF20 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 460 950 0 1 {name=l136 sig_type=std_logic lab=f19}
C {lab_pin.sym} 460 1010 0 1 {name=l137 sig_type=std_logic lab=f20}
C {lab_pin.sym} 440 980 0 0 {name=l138 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 580 980 0 0 {name=RF21 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 580 950 0 1 {name=l139 sig_type=std_logic lab=f20}
C {lab_pin.sym} 580 1010 0 1 {name=l140 sig_type=std_logic lab=f21}
C {lab_pin.sym} 560 980 0 0 {name=l141 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 700 980 0 0 {name=RF22 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 950 0 1 {name=l142 sig_type=std_logic lab=f21}
C {lab_pin.sym} 700 1010 0 1 {name=l143 sig_type=std_logic lab=f22}
C {lab_pin.sym} 680 980 0 0 {name=l144 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 820 980 0 0 {name=RF23 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 820 950 0 1 {name=l145 sig_type=std_logic lab=f22}
C {lab_pin.sym} 820 1010 0 1 {name=l146 sig_type=std_logic lab=f23}
C {lab_pin.sym} 800 980 0 0 {name=l147 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 940 980 0 0 {name=RF24 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 940 950 0 1 {name=l148 sig_type=std_logic lab=f23}
C {lab_pin.sym} 940 1010 0 1 {name=l149 sig_type=std_logic lab=f24}
C {lab_pin.sym} 920 980 0 0 {name=l150 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 100 1120 0 0 {name=RF25 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 1090 0 1 {name=l151 sig_type=std_logic lab=f24}
C {lab_pin.sym} 100 1150 0 1 {name=l152 sig_type=std_logic lab=f25}
C {lab_pin.sym} 80 1120 0 0 {name=l153 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 220 1120 0 0 {name=RF26 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 220 1090 0 1 {name=l154 sig_type=std_logic lab=f25}
C {lab_pin.sym} 220 1150 0 1 {name=l155 sig_type=std_logic lab=f26}
C {lab_pin.sym} 200 1120 0 0 {name=l156 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 340 1120 0 0 {name=RF27 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 340 1090 0 1 {name=l157 sig_type=std_logic lab=f26}
C {lab_pin.sym} 340 1150 0 1 {name=l158 sig_type=std_logic lab=f27}
C {lab_pin.sym} 320 1120 0 0 {name=l159 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 460 1120 0 0 {name=RF28 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 460 1090 0 1 {name=l160 sig_type=std_logic lab=f27}
C {lab_pin.sym} 460 1150 0 1 {name=l161 sig_type=std_logic lab=f28}
C {lab_pin.sym} 440 1120 0 0 {name=l162 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 580 1120 0 0 {name=RF29 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 580 1090 0 1 {name=l163 sig_type=std_logic lab=f28}
C {lab_pin.sym} 580 1150 0 1 {name=l164 sig_type=std_logic lab=f29}
C {lab_pin.sym} 560 1120 0 0 {name=l165 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 700 1120 0 0 {name=RF30 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 1090 0 1 {name=l166 sig_type=std_logic lab=f29}
C {lab_pin.sym} 700 1150 0 1 {name=l167 sig_type=std_logic lab=f30}
C {lab_pin.sym} 680 1120 0 0 {name=l168 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 820 1120 0 0 {name=RF31 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 820 1090 0 1 {name=l169 sig_type=std_logic lab=f30}
C {lab_pin.sym} 820 1150 0 1 {name=l170 sig_type=std_logic lab=f31}
C {lab_pin.sym} 800 1120 0 0 {name=l171 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 940 1120 0 0 {name=RF32 W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 940 1090 0 1 {name=l172 sig_type=std_logic lab=f31}
C {lab_pin.sym} 940 1150 0 1 {name=l173 sig_type=std_logic lab=vref}
C {lab_pin.sym} 920 1120 0 0 {name=l174 sig_type=std_logic lab=vss}
T {filter 2.0 MOhm, 2000 um: 3 kHz with C1} 100 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 700 0 0 {name=C1A model=cap_mim_m3_1 W=28.4 L=28.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 670 0 1 {name=l175 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1100 730 0 1 {name=l176 sig_type=std_logic lab=vss}
T {26 pF: filter R noise 7.3 nV at 100 kHz, 110 C} 1120 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1180 700 0 0 {name=C1B model=cap_mim_m3_1 W=28.4 L=28.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1180 670 0 1 {name=l177 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1180 730 0 1 {name=l178 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 700 0 0 {name=C1C model=cap_mim_m3_1 W=28.4 L=28.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1260 670 0 1 {name=l179 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1260 730 0 1 {name=l180 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1340 700 0 0 {name=C1D model=cap_mim_m3_1 W=28.4 L=28.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1340 670 0 1 {name=l181 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1340 730 0 1 {name=l182 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 820 0 0 {name=C1E model=cap_mim_m3_1 W=28.4 L=28.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 790 0 1 {name=l183 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1100 850 0 1 {name=l184 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1180 820 0 0 {name=C1F model=cap_mim_m3_1 W=28.4 L=28.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1180 790 0 1 {name=l185 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1180 850 0 1 {name=l186 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 820 0 0 {name=C1G model=cap_mim_m3_1 W=28.4 L=28.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1260 790 0 1 {name=l187 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1260 850 0 1 {name=l188 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1340 820 0 0 {name=C1H model=cap_mim_m3_1 W=28.4 L=28.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1340 790 0 1 {name=l189 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1340 850 0 1 {name=l190 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1100 940 0 0 {name=C1I model=cap_mim_m3_2 W=28.4 L=28.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 910 0 1 {name=l191 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 970 0 1 {name=l192 sig_type=std_logic lab=vref}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1180 940 0 0 {name=C1J model=cap_mim_m3_2 W=28.4 L=28.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1180 910 0 1 {name=l193 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 970 0 1 {name=l194 sig_type=std_logic lab=vref}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1260 940 0 0 {name=C1K model=cap_mim_m3_2 W=28.4 L=28.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1260 910 0 1 {name=l195 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 970 0 1 {name=l196 sig_type=std_logic lab=vref}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1340 940 0 0 {name=C1L model=cap_mim_m3_2 W=28.4 L=28.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1340 910 0 1 {name=l197 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1340 970 0 1 {name=l198 sig_type=std_logic lab=vref}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1100 1060 0 0 {name=C1M model=cap_mim_m3_2 W=28.4 L=28.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 1030 0 1 {name=l199 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 1090 0 1 {name=l200 sig_type=std_logic lab=vref}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1180 1060 0 0 {name=C1N model=cap_mim_m3_2 W=28.4 L=28.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1180 1030 0 1 {name=l201 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 1090 0 1 {name=l202 sig_type=std_logic lab=vref}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1260 1060 0 0 {name=C1O model=cap_mim_m3_2 W=28.4 L=28.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1260 1030 0 1 {name=l203 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 1090 0 1 {name=l204 sig_type=std_logic lab=vref}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1340 1060 0 0 {name=C1P model=cap_mim_m3_2 W=28.4 L=28.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1340 1030 0 1 {name=l205 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1340 1090 0 1 {name=l206 sig_type=std_logic lab=vref}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 700 0 0 {name=MSW W=4 L=0.15 nf=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 670 0 1 {name=l207 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1480 700 0 0 {name=l208 sig_type=std_logic lab=fast}
C {lab_pin.sym} 1520 730 0 1 {name=l209 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1520 700 0 1 {name=l210 sig_type=std_logic lab=vss}
T {fast bypass, lvt for 1.62 V gate} 1570 650 0 0 0.2 0.2 {}
T {vref on the shared drain: 5 pA at 110 C} 1570 760 0 0 0.2 0.2 {}
