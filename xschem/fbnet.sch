v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fbnet: isolation resistor with dual feedback} -800 -420 0 0 0.4 0.4 {}
T {RF 1.26M: 6 strips of 210k, RF/Riso = 105} -40 -360 0 0 0.25 0.25 {}
T {CF 7.7p drawn, 8.0p extracted: 6 units of 25.2 um
bottom plates on out; RF·CF = 8.4 Riso·100p} -760 40 0 0 0.25 0.25 {}
T {Riso 12k: 0.5 pC at 100 pF back in 2 us
noise at 10 pF within 40 nV/rtHz at ff_hot} 240 40 0 0 0.25 0.25 {}
T {~0.77 V} -760 -30 0 0 0.25 0.25 {}
T {~0.77 V} -760 -230 0 0 0.25 0.25 {}
T {~0.77 V} 280 -30 0 0 0.25 0.25 {}
T {~0.77 V} 480 -230 0 0 0.25 0.25 {}
N -800 0 170 0 {lab=out}
N 230 0 400 0 {lab=line}
N -800 -200 -10 -200 {lab=fb}
N 50 -200 70 -200 {lab=#net1}
N 130 -200 150 -200 {lab=#net2}
N 210 -200 230 -200 {lab=#net3}
N 290 -200 310 -200 {lab=#net4}
N 370 -200 390 -200 {lab=#net5}
N 450 -200 560 -200 {lab=sense}
N -800 -280 420 -280 {lab=vss}
N 20 -280 20 -220 {lab=vss}
N 100 -280 100 -220 {lab=vss}
N 180 -280 180 -220 {lab=vss}
N 260 -280 260 -220 {lab=vss}
N 340 -280 340 -220 {lab=vss}
N 420 -280 420 -220 {lab=vss}
N 200 20 200 40 {lab=vss}
N -720 -200 -720 -130 {lab=fb}
N -600 -200 -600 -130 {lab=fb}
N -480 -200 -480 -130 {lab=fb}
N -360 -200 -360 -130 {lab=fb}
N -240 -200 -240 -130 {lab=fb}
N -120 -200 -120 -130 {lab=fb}
N -720 -70 -720 0 {lab=out}
N -600 -70 -600 0 {lab=out}
N -480 -70 -480 0 {lab=out}
N -360 -70 -360 0 {lab=out}
N -240 -70 -240 0 {lab=out}
N -120 -70 -120 0 {lab=out}
C {ipin.sym} -800 0 0 0 {name=p1 lab=out}
C {opin.sym} 400 0 0 0 {name=p2 lab=line}
C {ipin.sym} 560 -200 0 1 {name=p3 lab=sense}
C {opin.sym} -800 -200 0 1 {name=p4 lab=fb}
C {iopin.sym} -800 -280 0 1 {name=p5 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 0 3 0 {name=R1 W=0.35 L=11.07 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 40 3 0 {name=l1 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 420 -200 1 0 {name=R2 W=0.35 L=210 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 340 -200 1 0 {name=R3 W=0.35 L=210 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 260 -200 1 0 {name=R4 W=0.35 L=210 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 180 -200 1 0 {name=R5 W=0.35 L=210 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 100 -200 1 0 {name=R6 W=0.35 L=210 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 20 -200 1 0 {name=R7 W=0.35 L=210 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} -720 -100 0 0 {name=C1 model=cap_mim_m3_1 W=25.2 L=25.2 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -600 -100 0 0 {name=C2 model=cap_mim_m3_1 W=25.2 L=25.2 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -480 -100 0 0 {name=C3 model=cap_mim_m3_1 W=25.2 L=25.2 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -360 -100 0 0 {name=C4 model=cap_mim_m3_1 W=25.2 L=25.2 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -240 -100 0 0 {name=C5 model=cap_mim_m3_1 W=25.2 L=25.2 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -120 -100 0 0 {name=C6 model=cap_mim_m3_1 W=25.2 L=25.2 MF=1 spiceprefix=X}
