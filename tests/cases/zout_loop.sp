* Output impedance of an integrator-and-pole loop, for the group-delay margin test
.param r=1k c=1n t=0.70711u

* gm-C integrator of the output, and the source it holds
g1 0 integ out 0 1m
c1 integ 0 {1m*t}
r1 integ 0 1e15
e1 src 0 integ 0 -1

* output resistance and load, 1 A injected
rs src out {r}
cl out 0 {c}
iz 0 out dc 0 ac 1

.control
set filetype=ascii
ac dec 100 1k 100meg
write zout.raw v(out)
.endc
.end
