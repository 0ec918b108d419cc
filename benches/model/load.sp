* Model parameters of the bench load: its capacitance, and the resistance from its near end
* to its far end
vddl vddl 0 {vdd}
vl lines 0 dc {level} ac 1
rl lines line 1m
xload line sense vddl 0 line_load
itest 0 sense 0

.control
op
ac lin 1 10k 10k
let cl_f = real(imag(-i(vl)) / (2 * pi * frequency))
print cl_f
alter itest dc=1u
op
let rline_ohm = (v(sense) - v(line)) / 1u
print rline_ohm
.endc
.end
