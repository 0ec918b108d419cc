| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Loop gain | at least 56 | 55.5 | dB | ss_cold cload=10p | 55.5 | 70.25 | missed on the schematic |
| Ripple | at least 0, at most 10 | 9.75 | mV | ss_cold vdd=1.9 | 0.5 | 9.75 | met on the schematic |
| Error, mean and 3 sigma | at least -6, at most 6 | -4 | mV | ss_cold, 3sigma of 4 samples | -4 | 3.5 | met on the schematic |
| Settling, every sample | at most 5 | 1.5 | us | ss_cold sample 2 | 1 | 1.5 | met on the schematic |
| Noise, stretch | at most 25 | 31.5 | nV/rtHz | ff_hot cload=10p | 24 | 31.5 | missed on the schematic (stretch) |
