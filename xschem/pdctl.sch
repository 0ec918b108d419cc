v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by pdctl.py beside this file; edit the script, not this file.} 0 -320 0 0 0.2 0.2 {}
T {pdctl: power-down control, supply-good hold, 2.5 us wake one-shot, out/line/fb switches} 0 -260 0 0 0.4 0.4 {}
T {release = NOR3(pd, vdd low, no itime), pulled up only through an itime mirror.
vdd low: x compares a pfet stack with Vsg = vdd against 1/4 of itime (rising 1.42 V at tt, 50 mV hysteresis by shorting MPCH).
no itime: y compares two stacked pfets with Vsg = vdd against about 1x itime.
Modes: power-down en=0 clamp/bypass/short/fast on; wake (t below inverter threshold) en=1 bypass/short/fast on; normal en=1 all off.} 0 -220 0 0 0.25 0.25 {}
C {iopin.sym} 0 -100 0 0 {name=p1 lab=vdd}
C {iopin.sym} 120 -100 0 0 {name=p2 lab=vss}
C {iopin.sym} 240 -100 0 0 {name=p3 lab=pd}
C {iopin.sym} 360 -100 0 0 {name=p4 lab=itime}
C {iopin.sym} 480 -100 0 0 {name=p5 lab=out}
C {iopin.sym} 600 -100 0 0 {name=p6 lab=line}
C {iopin.sym} 720 -100 0 0 {name=p7 lab=fb}
C {iopin.sym} 840 -100 0 0 {name=p8 lab=en}
C {iopin.sym} 960 -100 0 0 {name=p9 lab=fast}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=MPD1
W=1.68
L=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 70 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 100 0 0 {name=l2 sig_type=std_logic lab=itime}
C {lab_pin.sym} 20 130 0 0 {name=l3 sig_type=std_logic lab=itime}
C {lab_pin.sym} 20 100 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {itime diode, 4 units of 0.5 uA} 60 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 100 0 0 {name=MPD2
W=1.68
L=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 70 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 100 0 0 {name=l6 sig_type=std_logic lab=itime}
C {lab_pin.sym} 420 130 0 0 {name=l7 sig_type=std_logic lab=itime}
C {lab_pin.sym} 420 100 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {itime diode, 4 units of 0.5 uA} 460 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 100 0 0 {name=MPD3
W=1.68
L=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 70 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 100 0 0 {name=l10 sig_type=std_logic lab=itime}
C {lab_pin.sym} 820 130 0 0 {name=l11 sig_type=std_logic lab=itime}
C {lab_pin.sym} 820 100 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {itime diode, 4 units of 0.5 uA} 860 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 100 0 0 {name=MPD4
W=1.68
L=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 70 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 100 0 0 {name=l14 sig_type=std_logic lab=itime}
C {lab_pin.sym} 1220 130 0 0 {name=l15 sig_type=std_logic lab=itime}
C {lab_pin.sym} 1220 100 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {itime diode, 4 units of 0.5 uA} 1260 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 100 0 0 {name=MPZ
W=1.68
L=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1620 70 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 100 0 0 {name=l18 sig_type=std_logic lab=itime}
C {lab_pin.sym} 1620 130 0 0 {name=l19 sig_type=std_logic lab=z}
C {lab_pin.sym} 1620 100 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {mirror unit, 0.5 uA} 1660 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 100 0 0 {name=MNZ
W=1
L=4
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2020 70 0 0 {name=l21 sig_type=std_logic lab=z}
C {lab_pin.sym} 1980 100 0 0 {name=l22 sig_type=std_logic lab=z}
C {lab_pin.sym} 2020 130 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 100 0 0 {name=l24 sig_type=std_logic lab=vss}
T {sink diode, strong inversion} 2060 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MPC1
W=1.6
L=7.4
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 270 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 300 0 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 330 0 0 {name=l27 sig_type=std_logic lab=c1}
C {lab_pin.sym} 20 300 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {threshold stack, 1.42 V at tt} 60 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=MPC2
W=1.6
L=7.4
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 270 0 0 {name=l29 sig_type=std_logic lab=c1}
C {lab_pin.sym} 380 300 0 0 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 330 0 0 {name=l31 sig_type=std_logic lab=ch}
C {lab_pin.sym} 420 300 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {threshold stack, 1.42 V at tt} 460 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=MPCH
W=1.6
L=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 270 0 0 {name=l33 sig_type=std_logic lab=ch}
C {lab_pin.sym} 780 300 0 0 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 330 0 0 {name=l35 sig_type=std_logic lab=x}
C {lab_pin.sym} 820 300 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {L/7.4 of stack: 50 mV hysteresis} 860 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=MPS
W=0.42
L=0.15
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 270 0 0 {name=l37 sig_type=std_logic lab=ch}
C {lab_pin.sym} 1180 300 0 0 {name=l38 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1220 330 0 0 {name=l39 sig_type=std_logic lab=x}
C {lab_pin.sym} 1220 300 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {shorts MPCH once vdd is good} 1260 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=MNC
W=1
L=4
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1620 270 0 0 {name=l41 sig_type=std_logic lab=x}
C {lab_pin.sym} 1580 300 0 0 {name=l42 sig_type=std_logic lab=z}
C {lab_pin.sym} 1620 330 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 300 0 0 {name=l44 sig_type=std_logic lab=vss}
T {sink 0.5 uA, copy of MNZ} 1660 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 300 0 0 {name=MPIX
W=1
L=0.15
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2020 270 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 300 0 0 {name=l46 sig_type=std_logic lab=x}
C {lab_pin.sym} 2020 330 0 0 {name=l47 sig_type=std_logic lab=xb}
C {lab_pin.sym} 2020 300 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {skewed: xb high at low vdd} 2060 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=MNIX
W=0.42
L=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 470 0 0 {name=l49 sig_type=std_logic lab=xb}
C {lab_pin.sym} -20 500 0 0 {name=l50 sig_type=std_logic lab=x}
C {lab_pin.sym} 20 530 0 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 500 0 0 {name=l52 sig_type=std_logic lab=vss}
T {skewed, weak} 60 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 500 0 0 {name=MPY1
W=0.42
L=8
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 470 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 500 0 0 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 530 0 0 {name=l55 sig_type=std_logic lab=ym}
C {lab_pin.sym} 420 500 0 0 {name=l56 sig_type=std_logic lab=vdd}
T {reference pull-up, 0.7 uA} 460 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 500 0 0 {name=MPY2
W=0.42
L=8
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 470 0 0 {name=l57 sig_type=std_logic lab=ym}
C {lab_pin.sym} 780 500 0 0 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 530 0 0 {name=l59 sig_type=std_logic lab=y}
C {lab_pin.sym} 820 500 0 0 {name=l60 sig_type=std_logic lab=vdd}
T {reference pull-up, stacked} 860 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 500 0 0 {name=MNY
W=2
L=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 470 0 0 {name=l61 sig_type=std_logic lab=y}
C {lab_pin.sym} 1180 500 0 0 {name=l62 sig_type=std_logic lab=z}
C {lab_pin.sym} 1220 530 0 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 500 0 0 {name=l64 sig_type=std_logic lab=vss}
T {sink 2 uA, ratio need not match} 1260 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 500 0 0 {name=MPIP1
W=0.84
L=0.15
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1620 470 0 0 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 500 0 0 {name=l66 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1620 530 0 0 {name=l67 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1620 500 0 0 {name=l68 sig_type=std_logic lab=vdd}
T {pd input} 1660 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 500 0 0 {name=MNIP1
W=0.42
L=0.15
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2020 470 0 0 {name=l69 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1980 500 0 0 {name=l70 sig_type=std_logic lab=pd}
C {lab_pin.sym} 2020 530 0 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 500 0 0 {name=l72 sig_type=std_logic lab=vss}
T {pd input} 2060 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 700 0 0 {name=MPIP2
W=0.84
L=0.15
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 670 0 0 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 700 0 0 {name=l74 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 20 730 0 0 {name=l75 sig_type=std_logic lab=pdi}
C {lab_pin.sym} 20 700 0 0 {name=l76 sig_type=std_logic lab=vdd}
T {pd input} 60 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 700 0 0 {name=MNIP2
W=0.42
L=0.15
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 670 0 0 {name=l77 sig_type=std_logic lab=pdi}
C {lab_pin.sym} 380 700 0 0 {name=l78 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 420 730 0 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 700 0 0 {name=l80 sig_type=std_logic lab=vss}
T {pd input} 460 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 700 0 0 {name=MPRI
W=0.42
L=0.5
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 670 0 0 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 700 0 0 {name=l82 sig_type=std_logic lab=itime}
C {lab_pin.sym} 820 730 0 0 {name=l83 sig_type=std_logic lab=r0}
C {lab_pin.sym} 820 700 0 0 {name=l84 sig_type=std_logic lab=vdd}
T {release pull-up fed by itime mirror} 860 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 700 0 0 {name=MPR1
W=2
L=0.15
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 670 0 0 {name=l85 sig_type=std_logic lab=r0}
C {lab_pin.sym} 1180 700 0 0 {name=l86 sig_type=std_logic lab=pdi}
C {lab_pin.sym} 1220 730 0 0 {name=l87 sig_type=std_logic lab=r1}
C {lab_pin.sym} 1220 700 0 0 {name=l88 sig_type=std_logic lab=vdd}
T {NOR3, series pfet} 1260 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 700 0 0 {name=MPR2
W=2
L=0.15
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1620 670 0 0 {name=l89 sig_type=std_logic lab=r1}
C {lab_pin.sym} 1580 700 0 0 {name=l90 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1620 730 0 0 {name=l91 sig_type=std_logic lab=r2}
C {lab_pin.sym} 1620 700 0 0 {name=l92 sig_type=std_logic lab=vdd}
T {NOR3, series pfet} 1660 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 700 0 0 {name=MPR3
W=2
L=0.15
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2020 670 0 0 {name=l93 sig_type=std_logic lab=r2}
C {lab_pin.sym} 1980 700 0 0 {name=l94 sig_type=std_logic lab=y}
C {lab_pin.sym} 2020 730 0 0 {name=l95 sig_type=std_logic lab=rel}
C {lab_pin.sym} 2020 700 0 0 {name=l96 sig_type=std_logic lab=vdd}
T {NOR3, series pfet} 2060 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MNR1
W=0.42
L=0.15
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 870 0 0 {name=l97 sig_type=std_logic lab=rel}
C {lab_pin.sym} -20 900 0 0 {name=l98 sig_type=std_logic lab=pdi}
C {lab_pin.sym} 20 930 0 0 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 900 0 0 {name=l100 sig_type=std_logic lab=vss}
T {NOR3} 60 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 900 0 0 {name=MNR2
W=0.42
L=0.15
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 870 0 0 {name=l101 sig_type=std_logic lab=rel}
C {lab_pin.sym} 380 900 0 0 {name=l102 sig_type=std_logic lab=xb}
C {lab_pin.sym} 420 930 0 0 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 900 0 0 {name=l104 sig_type=std_logic lab=vss}
T {NOR3} 460 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 900 0 0 {name=MNR3
W=0.42
L=0.15
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 870 0 0 {name=l105 sig_type=std_logic lab=rel}
C {lab_pin.sym} 780 900 0 0 {name=l106 sig_type=std_logic lab=y}
C {lab_pin.sym} 820 930 0 0 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 900 0 0 {name=l108 sig_type=std_logic lab=vss}
T {NOR3} 860 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 900 0 0 {name=MPIH
W=2
L=0.15
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 870 0 0 {name=l109 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 900 0 0 {name=l110 sig_type=std_logic lab=rel}
C {lab_pin.sym} 1220 930 0 0 {name=l111 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1220 900 0 0 {name=l112 sig_type=std_logic lab=vdd}
T {skewed high, power-up in hold} 1260 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 900 0 0 {name=MNIH
W=0.42
L=0.5
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1620 870 0 0 {name=l113 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1580 900 0 0 {name=l114 sig_type=std_logic lab=rel}
C {lab_pin.sym} 1620 930 0 0 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 900 0 0 {name=l116 sig_type=std_logic lab=vss}
T {skewed, weak} 1660 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 900 0 0 {name=MPIE
W=2
L=0.15
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2020 870 0 0 {name=l117 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 900 0 0 {name=l118 sig_type=std_logic lab=hold}
C {lab_pin.sym} 2020 930 0 0 {name=l119 sig_type=std_logic lab=en}
C {lab_pin.sym} 2020 900 0 0 {name=l120 sig_type=std_logic lab=vdd}
T {en driver} 2060 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=MNIE
W=1
L=0.15
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 1070 0 0 {name=l121 sig_type=std_logic lab=en}
C {lab_pin.sym} -20 1100 0 0 {name=l122 sig_type=std_logic lab=hold}
C {lab_pin.sym} 20 1130 0 0 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1100 0 0 {name=l124 sig_type=std_logic lab=vss}
T {en driver} 60 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1100 0 0 {name=MPT1
W=1.68
L=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 1070 0 0 {name=l125 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 1100 0 0 {name=l126 sig_type=std_logic lab=itime}
C {lab_pin.sym} 420 1130 0 0 {name=l127 sig_type=std_logic lab=t1}
C {lab_pin.sym} 420 1100 0 0 {name=l128 sig_type=std_logic lab=vdd}
T {timing stack of 3 units, 0.17 uA} 460 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1100 0 0 {name=MPT2
W=1.68
L=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 1070 0 0 {name=l129 sig_type=std_logic lab=t1}
C {lab_pin.sym} 780 1100 0 0 {name=l130 sig_type=std_logic lab=itime}
C {lab_pin.sym} 820 1130 0 0 {name=l131 sig_type=std_logic lab=t2}
C {lab_pin.sym} 820 1100 0 0 {name=l132 sig_type=std_logic lab=vdd}
T {timing stack of 3 units, 0.17 uA} 860 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1100 0 0 {name=MPT3
W=1.68
L=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 1070 0 0 {name=l133 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1180 1100 0 0 {name=l134 sig_type=std_logic lab=itime}
C {lab_pin.sym} 1220 1130 0 0 {name=l135 sig_type=std_logic lab=t}
C {lab_pin.sym} 1220 1100 0 0 {name=l136 sig_type=std_logic lab=vdd}
T {timing stack of 3 units, 0.17 uA} 1260 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1100 0 0 {name=MNT
W=1
L=0.15
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1620 1070 0 0 {name=l137 sig_type=std_logic lab=t}
C {lab_pin.sym} 1580 1100 0 0 {name=l138 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1620 1130 0 0 {name=l139 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 1100 0 0 {name=l140 sig_type=std_logic lab=vss}
T {discharge in power-down} 1660 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1100 0 0 {name=MPIT
W=0.42
L=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2020 1070 0 0 {name=l141 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 1100 0 0 {name=l142 sig_type=std_logic lab=t}
C {lab_pin.sym} 2020 1130 0 0 {name=l143 sig_type=std_logic lab=d}
C {lab_pin.sym} 2020 1100 0 0 {name=l144 sig_type=std_logic lab=vdd}
T {timing threshold, long L} 2060 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=MNIT
W=0.42
L=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 1270 0 0 {name=l145 sig_type=std_logic lab=d}
C {lab_pin.sym} -20 1300 0 0 {name=l146 sig_type=std_logic lab=t}
C {lab_pin.sym} 20 1330 0 0 {name=l147 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1300 0 0 {name=l148 sig_type=std_logic lab=vss}
T {timing threshold, long L} 60 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1300 0 0 {name=MPID
W=0.84
L=0.15
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 1270 0 0 {name=l149 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 1300 0 0 {name=l150 sig_type=std_logic lab=d}
C {lab_pin.sym} 420 1330 0 0 {name=l151 sig_type=std_logic lab=db}
C {lab_pin.sym} 420 1300 0 0 {name=l152 sig_type=std_logic lab=vdd}
T {switch pfet gates} 460 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1300 0 0 {name=MNID
W=0.42
L=0.15
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 1270 0 0 {name=l153 sig_type=std_logic lab=db}
C {lab_pin.sym} 780 1300 0 0 {name=l154 sig_type=std_logic lab=d}
C {lab_pin.sym} 820 1330 0 0 {name=l155 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 1300 0 0 {name=l156 sig_type=std_logic lab=vss}
T {switch pfet gates} 860 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1300 0 0 {name=MPIF
W=2
L=0.15
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 1270 0 0 {name=l157 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 1300 0 0 {name=l158 sig_type=std_logic lab=db}
C {lab_pin.sym} 1220 1330 0 0 {name=l159 sig_type=std_logic lab=fast}
C {lab_pin.sym} 1220 1300 0 0 {name=l160 sig_type=std_logic lab=vdd}
T {fast driver} 1260 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1300 0 0 {name=MNIF
W=1
L=0.15
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1620 1270 0 0 {name=l161 sig_type=std_logic lab=fast}
C {lab_pin.sym} 1580 1300 0 0 {name=l162 sig_type=std_logic lab=db}
C {lab_pin.sym} 1620 1330 0 0 {name=l163 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 1300 0 0 {name=l164 sig_type=std_logic lab=vss}
T {fast driver} 1660 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1300 0 0 {name=MNK
W=1
L=0.15
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2020 1270 0 0 {name=l165 sig_type=std_logic lab=out}
C {lab_pin.sym} 1980 1300 0 0 {name=l166 sig_type=std_logic lab=hold}
C {lab_pin.sym} 2020 1330 0 0 {name=l167 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 1300 0 0 {name=l168 sig_type=std_logic lab=vss}
T {clamp out} 2060 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=MPK
W=0.42
L=0.15
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 1470 0 0 {name=l169 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 1500 0 0 {name=l170 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 1530 0 0 {name=l171 sig_type=std_logic lab=out}
C {lab_pin.sym} 20 1500 0 0 {name=l172 sig_type=std_logic lab=vdd}
T {clamp, complementary half} 60 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1500 0 0 {name=MNB
W=32
L=0.15
nf=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 420 1470 0 0 {name=l173 sig_type=std_logic lab=out}
C {lab_pin.sym} 380 1500 0 0 {name=l174 sig_type=std_logic lab=fast}
C {lab_pin.sym} 420 1530 0 0 {name=l175 sig_type=std_logic lab=ob}
C {lab_pin.sym} 420 1500 0 0 {name=l176 sig_type=std_logic lab=vss}
T {bypass, Ron << Rb} 460 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1500 0 0 {name=MPB
W=4
L=0.15
nf=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 1470 0 0 {name=l177 sig_type=std_logic lab=ob}
C {lab_pin.sym} 780 1500 0 0 {name=l178 sig_type=std_logic lab=db}
C {lab_pin.sym} 820 1530 0 0 {name=l179 sig_type=std_logic lab=out}
C {lab_pin.sym} 820 1500 0 0 {name=l180 sig_type=std_logic lab=vdd}
T {bypass, complementary half} 860 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1500 0 0 {name=MNF
W=1
L=0.15
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1220 1470 0 0 {name=l181 sig_type=std_logic lab=out}
C {lab_pin.sym} 1180 1500 0 0 {name=l182 sig_type=std_logic lab=fast}
C {lab_pin.sym} 1220 1530 0 0 {name=l183 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1220 1500 0 0 {name=l184 sig_type=std_logic lab=vss}
T {CF short, lvt for 0.8 V at ss} 1260 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1500 0 0 {name=MPF
W=0.42
L=0.15
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1620 1470 0 0 {name=l185 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1580 1500 0 0 {name=l186 sig_type=std_logic lab=db}
C {lab_pin.sym} 1620 1530 0 0 {name=l187 sig_type=std_logic lab=out}
C {lab_pin.sym} 1620 1500 0 0 {name=l188 sig_type=std_logic lab=vdd}
T {CF short, minimum} 1660 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1700 0 0 {name=RB
W=1.41
L=3.4
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 1670 0 0 {name=l189 sig_type=std_logic lab=ob}
C {lab_pin.sym} 0 1730 0 0 {name=l190 sig_type=std_logic lab=line}
C {lab_pin.sym} -20 1700 0 0 {name=l191 sig_type=std_logic lab=vss}
T {Rb poly part, 1.05 kOhm} 40 1700 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1700 0 0 {name=CT model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 1670 0 0 {name=l192 sig_type=std_logic lab=t}
C {lab_pin.sym} 800 1730 0 0 {name=l193 sig_type=std_logic lab=vss}
T {timing MIM 17x17, bottom plate on vss (2% estimate shorted)} 840 1700 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1700 0 0 {name=CX model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 1670 0 0 {name=l194 sig_type=std_logic lab=x}
C {lab_pin.sym} 1200 1730 0 0 {name=l195 sig_type=std_logic lab=vss}
T {slows x until z settles on a fast ramp; bottom plate on vss} 1240 1700 0 0 0.2 0.2 {}
C {capa.sym} 2000 1700 0 0 {name=CW1
m=1
value=20f
footprint=1206
device="est. wire load"}
C {lab_pin.sym} 2000 1670 0 0 {name=l196 sig_type=std_logic lab=en}
C {lab_pin.sym} 2000 1730 0 0 {name=l197 sig_type=std_logic lab=vss}
T {est. wire load} 2030 1700 0 0 0.2 0.2 {}
C {capa.sym} 2300 1700 0 0 {name=CW2
m=1
value=20f
footprint=1206
device="est. wire load"}
C {lab_pin.sym} 2300 1670 0 0 {name=l198 sig_type=std_logic lab=fast}
C {lab_pin.sym} 2300 1730 0 0 {name=l199 sig_type=std_logic lab=vss}
T {est. wire load} 2330 1700 0 0 0.2 0.2 {}
C {capa.sym} 2600 1700 0 0 {name=CW3
m=1
value=10f
footprint=1206
device="est. wire load"}
C {lab_pin.sym} 2600 1670 0 0 {name=l200 sig_type=std_logic lab=itime}
C {lab_pin.sym} 2600 1730 0 0 {name=l201 sig_type=std_logic lab=vss}
T {est. wire load} 2630 1700 0 0 0.2 0.2 {}
