# Loops of one integrator and one pole, seen at their output: a source held by the integrator
# drives the output node through r_ohm, with c_farad from the output to ground. The integrator
# reads the output with time constant t_s, so T = 1/(s t_s (1 + s r_ohm c_farad)).
[[loop]]
name = "slow outer loop, light load"
r_ohm = 20e3
c_farad = 10e-12
t_s = 16.8e-6

[[loop]]
name = "slow outer loop, heavy load"
r_ohm = 20e3
c_farad = 100e-12
t_s = 16.8e-6

[[loop]]
name = "sixty degrees"
r_ohm = 1e3
c_farad = 1e-9
t_s = 1.5e-6

[[loop]]
name = "forty-five degrees"
r_ohm = 1e3
c_farad = 1e-9
t_s = 0.70711e-6

[[loop]]
name = "twenty degrees"
r_ohm = 1e3
c_farad = 1e-9
t_s = 0.12453e-6
