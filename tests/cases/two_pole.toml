# Two-pole amplifier in a loaded loop: e = -G v(inn) behind za, inn loaded by cb to ground.
a0 = 1e4
poles_hz = [1e3, 30e6]
za_ohm = 1e3
cb_farad = 2e-12
