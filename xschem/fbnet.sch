v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by fbnet.py beside this file; edit the script, not this file.} -400 -260 0 0 0.2 0.2 {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=out}
C {opin.sym} -400 -160 0 0 {name=p2 lab=line}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=sense}
C {opin.sym} -400 -80 0 0 {name=p4 lab=fb}
C {iopin.sym} -400 -40 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -200 0 0 0 {name=R1 W=0.35 L=19.1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -200 -30 0 0 {name=l1 sig_type=std_logic lab=out}
C {lab_pin.sym} -200 30 0 0 {name=l2 sig_type=std_logic lab=line}
C {lab_pin.sym} -220 0 0 0 {name=l3 sig_type=std_logic lab=vss}
T {Riso 20k, 10x OTA rout} -170 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R2 W=0.35 L=210 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l4 sig_type=std_logic lab=sense}
C {lab_pin.sym} 0 30 0 0 {name=l5 sig_type=std_logic lab=rf1}
C {lab_pin.sym} -20 0 0 0 {name=l6 sig_type=std_logic lab=vss}
T {RF 2.1M, 10 x 210k} 30 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 120 0 0 0 {name=R3 W=0.35 L=210 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 120 -30 0 0 {name=l7 sig_type=std_logic lab=rf1}
C {lab_pin.sym} 120 30 0 0 {name=l8 sig_type=std_logic lab=rf2}
C {lab_pin.sym} 100 0 0 0 {name=l9 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 240 0 0 0 {name=R4 W=0.35 L=210 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 240 -30 0 0 {name=l10 sig_type=std_logic lab=rf2}
C {lab_pin.sym} 240 30 0 0 {name=l11 sig_type=std_logic lab=rf3}
C {lab_pin.sym} 220 0 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 360 0 0 0 {name=R5 W=0.35 L=210 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 360 -30 0 0 {name=l13 sig_type=std_logic lab=rf3}
C {lab_pin.sym} 360 30 0 0 {name=l14 sig_type=std_logic lab=rf4}
C {lab_pin.sym} 340 0 0 0 {name=l15 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 480 0 0 0 {name=R6 W=0.35 L=210 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 480 -30 0 0 {name=l16 sig_type=std_logic lab=rf4}
C {lab_pin.sym} 480 30 0 0 {name=l17 sig_type=std_logic lab=rf5}
C {lab_pin.sym} 460 0 0 0 {name=l18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 0 0 0 {name=R7 W=0.35 L=210 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 -30 0 0 {name=l19 sig_type=std_logic lab=rf5}
C {lab_pin.sym} 600 30 0 0 {name=l20 sig_type=std_logic lab=rf6}
C {lab_pin.sym} 580 0 0 0 {name=l21 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 720 0 0 0 {name=R8 W=0.35 L=210 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 -30 0 0 {name=l22 sig_type=std_logic lab=rf6}
C {lab_pin.sym} 720 30 0 0 {name=l23 sig_type=std_logic lab=rf7}
C {lab_pin.sym} 700 0 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 840 0 0 0 {name=R9 W=0.35 L=210 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 -30 0 0 {name=l25 sig_type=std_logic lab=rf7}
C {lab_pin.sym} 840 30 0 0 {name=l26 sig_type=std_logic lab=rf8}
C {lab_pin.sym} 820 0 0 0 {name=l27 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 960 0 0 0 {name=R10 W=0.35 L=210 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 960 -30 0 0 {name=l28 sig_type=std_logic lab=rf8}
C {lab_pin.sym} 960 30 0 0 {name=l29 sig_type=std_logic lab=rf9}
C {lab_pin.sym} 940 0 0 0 {name=l30 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1080 0 0 0 {name=R11 W=0.35 L=210 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1080 -30 0 0 {name=l31 sig_type=std_logic lab=rf9}
C {lab_pin.sym} 1080 30 0 0 {name=l32 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1060 0 0 0 {name=l33 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 300 0 0 {name=C1 model=cap_mim_m3_1 W=25.2 L=25.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 270 0 0 {name=l34 sig_type=std_logic lab=fb}
C {lab_pin.sym} 0 330 0 0 {name=l35 sig_type=std_logic lab=out}
T {CF 7.7p, one column of 6 units; bottom plate on out} 30 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 300 0 0 {name=C2 model=cap_mim_m3_1 W=25.2 L=25.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 160 270 0 0 {name=l36 sig_type=std_logic lab=fb}
C {lab_pin.sym} 160 330 0 0 {name=l37 sig_type=std_logic lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 300 0 0 {name=C3 model=cap_mim_m3_1 W=25.2 L=25.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l38 sig_type=std_logic lab=fb}
C {lab_pin.sym} 320 330 0 0 {name=l39 sig_type=std_logic lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 300 0 0 {name=C4 model=cap_mim_m3_1 W=25.2 L=25.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 480 270 0 0 {name=l40 sig_type=std_logic lab=fb}
C {lab_pin.sym} 480 330 0 0 {name=l41 sig_type=std_logic lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 300 0 0 {name=C5 model=cap_mim_m3_1 W=25.2 L=25.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 640 270 0 0 {name=l42 sig_type=std_logic lab=fb}
C {lab_pin.sym} 640 330 0 0 {name=l43 sig_type=std_logic lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 300 0 0 {name=C6 model=cap_mim_m3_1 W=25.2 L=25.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 270 0 0 {name=l44 sig_type=std_logic lab=fb}
C {lab_pin.sym} 800 330 0 0 {name=l45 sig_type=std_logic lab=out}
