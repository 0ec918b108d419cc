# One pole and a resonant notch below the last crossing: |T| crosses 1 three times.
a0 = 1e3
poles_hz = [1e3]
peak_hz = 100e3
peak_q = [5.0, 0.25]
za_ohm = 1e2
cb_farad = 1e-13
