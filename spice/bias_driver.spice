* Bias-line driver, top level (hand-written)

* Loop broken at the summing node: fb is the network side, inn the OTA input.
.subckt bias_driver_open vdd vss iref pd line sense fb inn
x1 iref vg vref vcasc ibias itime fast vss master
x2 vdd vss vref inn out ibias en ota
x3 out line sense fb vss fbnet
x4 vdd vss pd itime out line fb en fast pdctl
.ends

.subckt bias_driver vdd vss iref pd line sense
x1 vdd vss iref pd line sense fb fb bias_driver_open
.ends
