# Rows of a made-up block for the datasheet table's tests
kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -20

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.98
temp = 110

[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 56
unit = "dB"
about = "Loop gain"
at = {cload = ["10p", "100p"]}

[[spec]]
name = "ripple"
figure = "tran.ripple_mv"
min = 0
max = 10
unit = "mV"
about = "Ripple"
at = {vdd = [1.7, 1.9]}

[[spec]]
name = "error"
figure = "acc.error_mv"
min = -6
max = 6
unit = "mV"
about = "Error, mean and 3 sigma"
corners = ["tt", "ss_cold"]
samples = 4
statistic = "3sigma"

[[spec]]
name = "settle_each"
figure = "tran.settle_us"
max = 5
unit = "us"
about = "Settling, every sample"
corners = ["ss_cold"]
samples = 3

[[spec]]
name = "noise_stretch"
figure = "ac.noise_nv"
max = 25
unit = "nV/rtHz"
about = "Noise, stretch"
at = {cload = "10p"}
stretch = true

[[spec]]
name = "model_row"
figure = "model.error_pct"
min = -15
max = 15
unit = "%"
about = "Model against transistors"

[[spec]]
name = "idle"
figure = "idle.current_ua"
max = 1
unit = "uA"
about = "Idle current"
