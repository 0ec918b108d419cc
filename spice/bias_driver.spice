* Bias-line driver, top level (hand-written)

* Loop broken at the summing node: fb is the network side, inn the OTA input.
.subckt bias_driver_open vdd vss iref pd line sense fb inn
x1 iref vg vref vcasc ibias itime fast vss master
x2 vdd vss vref inn out ibias en ota
x3 out line sense fb vss fbnet
x4 vdd vss pd itime out line fb en fast pdctl

* est. wire loads between blocks
cw1 vref vss 20f
cw2 ibias vss 20f
cw3 itime vss 20f
cw4 out vss 50f
cw5 fb vss 30f
cw6 en vss 20f
cw7 fast vss 30f
.ends

.subckt bias_driver vdd vss iref pd line sense
x1 vdd vss iref pd line sense fb fb bias_driver_open
.ends
