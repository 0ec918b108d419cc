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

.control
save v(sense)
ac dec 40 1k 10meg
let rejection_db = -vdb(sense)
meas ac psrr_1k_db find rejection_db at=1k
meas ac psrr_1meg_db find rejection_db at=1meg
meas ac psrr_10meg_db find rejection_db at=10meg
meas ac psrr_min_db min rejection_db

* frequency of the worst
let gain = vm(sense)
let freq = real(frequency)
let i = 0
let worst = 0
while i < length(gain)
  if gain[i] > gain[worst]
    let worst = i
  end
  let i = i + 1
end
let psrr_worst_hz = freq[worst]
print psrr_1k_db psrr_1meg_db psrr_10meg_db psrr_min_db psrr_worst_hz
.endc
