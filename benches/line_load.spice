* Bench load: the delay line's bias wire and its 16 slave devices

* 4-section RC model of the wire, 500 Ohm and cload in all
.subckt line_rc near s1 s2 s3 s4 vss
r1 near s1 125
r2 s1 s2 125
r3 s2 s3 125
r4 s3 s4 125
c1 s1 vss {cload/4}
c2 s2 vss {cload/4}
c3 s3 vss {cload/4}
c4 s4 vss {cload/4}
.ends

* slave at the master's size, drain held by a pfet diode
.subckt slave gate vddl vss
xn d gate vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058
xp d d vddl vddl sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058
.ends

.subckt line_load near far vddl vss
x0 near s1 s2 s3 far vss line_rc
x1 s1 vddl vss slave
x2 s1 vddl vss slave
x3 s1 vddl vss slave
x4 s1 vddl vss slave
x5 s2 vddl vss slave
x6 s2 vddl vss slave
x7 s2 vddl vss slave
x8 s2 vddl vss slave
x9 s3 vddl vss slave
x10 s3 vddl vss slave
x11 s3 vddl vss slave
x12 s3 vddl vss slave
x13 far vddl vss slave
x14 far vddl vss slave
x15 far vddl vss slave
x16 far vddl vss slave
.ends

* current-starved delay cell; its nfet starve device is a slave
.subckt starved_cell in out nbias pbias vddl vss
xps a pbias vddl vddl sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029
xpi out in a vddl sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xni out in b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xns b nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058
.ends

* the line with 16 delay cells in a chain
.subckt delay_load near far clk vddl vss
x0 near s1 s2 s3 far vss line_rc
xpb pbias pbias vddl vddl sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029
ipb pbias vss 20u
x1 clk d1 s1 pbias vddl vss starved_cell
x2 d1 d2 s1 pbias vddl vss starved_cell
x3 d2 d3 s1 pbias vddl vss starved_cell
x4 d3 d4 s1 pbias vddl vss starved_cell
x5 d4 d5 s2 pbias vddl vss starved_cell
x6 d5 d6 s2 pbias vddl vss starved_cell
x7 d6 d7 s2 pbias vddl vss starved_cell
x8 d7 d8 s2 pbias vddl vss starved_cell
x9 d8 d9 s3 pbias vddl vss starved_cell
x10 d9 d10 s3 pbias vddl vss starved_cell
x11 d10 d11 s3 pbias vddl vss starved_cell
x12 d11 d12 s3 pbias vddl vss starved_cell
x13 d12 d13 far pbias vddl vss starved_cell
x14 d13 d14 far pbias vddl vss starved_cell
x15 d14 d15 far pbias vddl vss starved_cell
x16 d15 d16 far pbias vddl vss starved_cell
xout d16 vss vss vddl vddl dout sky130_fd_sc_hd__inv_2
.ends
