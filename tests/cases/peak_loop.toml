# One pole and a resonant gain peak above the first crossing: |T| crosses 1 three times.
a0 = 1e3
poles_hz = [1e3]
peak_hz = 10e6
peak_q = [0.25, 5.0]
za_ohm = 1e2
cb_farad = 1e-13
