* Model parameters of the bench load: its capacitance, and the series resistance
* that puts its far end behind its near end
vddl vddl 0 {vdd}
vl lines 0 dc {level} ac 1
rl lines line 1m
xload line sense vddl 0 line_load

.control
op
ac lin 1 10k 10k
let cl_f = real(imag(-i(vl)) / (2 * pi * frequency))
print cl_f
set cl_text = "$&cl_f"
ac lin 1 1meg 1meg
let h = v(sense)/v(line)
let rline_ohm = real(imag(1/h) / (2 * pi * frequency * $cl_text))
print rline_ohm
.endc
.end
