* Ideal loop for the double-injection test: two poles, loaded break
.param a0=1e4 p1=1e3 p2=30e6 za=1k cb=2p

* first pole: gm into R||C, second pole: unity buffer with RC
g1 0 n1 inn 0 1
r1 n1 0 {a0}
c1 n1 0 {1/(2*3.141592653589793*p1*a0)}
e2 n2 0 n1 0 1
r2 n2 n3 1k
c2 n3 0 {1/(2*3.141592653589793*p2*1k)}

* inverting Thevenin source behind za drives the network side
e3 n4 0 n3 0 -1
ra n4 fb {za}
cbl inn 0 {cb}
rbl inn 0 1e12

vi inn x dc 0 ac 1
vm fb x dc 0
ii 0 x dc 0 ac 0

.control
set filetype=ascii
ac dec 50 1 1g
write loop_v.raw v(inn) v(fb) i(vm) i(vi)
alter vi acmag=0
alter ii acmag=1
ac dec 50 1 1g
write loop_i.raw v(inn) v(fb) i(vm) i(vi)
.endc
.end
