* Model parameters of the drawn OTA: open-loop gain and unity-gain frequency with the
* network's load, output resistance, and capacitance at inn. Each copy has its own bias;
* inn takes its DC from out through 1 GOhm and is AC-grounded by 1 F.
.include ota_bias.spice
vdd vdd 0 {vdd}
vddr vddr 0 {vdd}

* open loop, loaded as in the macro: CF to the quiet fb, Riso into the line
xb1 inp1 ib1 en1 vddr vdd ota_bias
vac inq1 inp1 dc 0 ac 1
xo1 vdd 0 inq1 inn1 out1 ib1 en1 ota
rdc1 out1 inn1 1g
cdc1 inn1 0 1
ccf1 out1 0 {cf}
rri1 out1 ln1 {riso}
ccl1 ln1 0 {cl}

* output impedance, inputs quiet
xb2 inp2 ib2 en2 vddr vdd ota_bias
xo2 vdd 0 inp2 inn2 out2 ib2 en2 ota
rdc2 out2 inn2 1g
cdc2 inn2 0 1
iz out2 0 dc 0 ac 1

* capacitance at inn, out held still by 1 uF
xb3 inp3 ib3 en3 vddr vdd ota_bias
xo3 vdd 0 inp3 inn3 out3 ib3 en3 ota
rdc3 out3 inn3x 1g
cdc3 inn3x 0 1
vin3 inn3 inn3x dc 0 ac 1
cbig3 out3 0 1u

.control
ac dec 20 1 1g
let adb = db(v(out1))
meas ac a0_db find adb at=10
meas ac ugf_hz when adb=0
let aph = 180/pi*cph(v(out1))
meas ac phase_ugf find aph at=ugf_hz
let ota_pm_deg = 180 + phase_ugf
let zo = mag(v(out2))
meas ac ro_ohm find zo at=1meg
let cin3 = -imag(i(vin3))/(2*pi*frequency)
meas ac cinn_f find cin3 at=1meg
print ota_pm_deg
.endc
.end
