* Supply rejection: AC on the macro's vdd pin alone, read at the far end
.include ../spice/bias_driver.spice
.include harness.spice
.param cload=10p

* macro supply; the load, the reference and the pd buffer keep their own
vdd vdd 0 dc {vdd} ac 1

* reference current
iref vddr iref 20u
xdut vdd 0 iref pd line sense bias_driver
vpd pdin 0 0

* The row's band is 1 kHz to 10 MHz; the sweep runs wider for the datasheet's curve.
.control
save v(sense)
ac dec 40 1 100meg
set filetype=ascii
write psrr.raw v(sense)
let rejection_db = -vdb(sense)
meas ac psrr_1k_db find rejection_db at=1k
meas ac psrr_100k_db find rejection_db at=100k
meas ac psrr_1meg_db find rejection_db at=1meg
meas ac psrr_10meg_db find rejection_db at=10meg
meas ac psrr_worst_db min rejection_db

* the worst in the band, its ends included
let gain = vm(sense)
let freq = real(frequency)
let i = 0
let worst = -1
while i < length(gain)
  if freq[i] ge 999 and freq[i] le 10.001meg
    if worst lt 0
      let worst = i
    end
    if gain[i] > gain[worst]
      let worst = i
    end
  end
  let i = i + 1
end
let psrr_worst_hz = freq[worst]
let psrr_min_db = -20*log10(gain[worst])
print psrr_1k_db psrr_100k_db psrr_1meg_db psrr_10meg_db psrr_min_db psrr_worst_db psrr_worst_hz
.endc
