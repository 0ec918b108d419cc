* Bench harness: the macro's neighbours, the same in every bench of the macro.
* A bench adds the macro's own vdd source, the reference current iref (vddr to iref),
* the pd source pdin and the macro instance xdut.
.include line_load.spice

* supplies of the load, the reference and the pd buffer, apart from the macro's vdd
vddl vddl 0 {vdd}
vddr vddr 0 {vdd}
vddd vddd 0 {vdd}

* reference source impedance
rref vddr iref 1meg
cref vddr iref 1p

* line load
xload line sense vddl 0 line_load

* pd through a kit buffer
xpd pdin 0 0 vddd vddd pd sky130_fd_sc_hd__buf_2
