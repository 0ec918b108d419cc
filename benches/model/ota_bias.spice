* Bias of an OTA on its own: inp on an nfet diode at the master's size carrying 20 uA,
* a 5 uA ibias sink, en high
.subckt ota_bias inp ibias en vddr vdd
iref vddr inp 20u
xmr inp inp 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058
ibs ibias 0 5u
ren en vdd 1k
.ends
