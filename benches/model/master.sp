* Model parameters of the master: gate voltage against reference current, reference filter
* The reference comes from an ideal source: its 1 MOhm and 1 pF belong to the bench, not the model.
vddr vddr 0 {vdd}
iin vddr iref dc 20u ac 1u

* ibias and itime at their loads' levels, currents read
vib vibs 0 0.9
rib vibs ibias 10
vit vits 0 {vdd - 0.6}
rit vits itime 10
vfast fast 0 0
cw1 vref 0 20f

x1 iref vg vref vcasc ibias itime fast 0 master

.control
op
let vg_nom_v = v(vg)
let r_iref_ohm = (v(iref) - v(vg))/20u
let ibias_ua = -i(vib)*1e6
let itime_ratio = -i(vit)/20e-6
print vg_nom_v r_iref_ohm ibias_ua itime_ratio
let supply = v(vddr)
set supply_text = "$&supply"
alter iin dc=10u
op
let vg_half_v = v(vg)
print vg_half_v
alter iin dc=20u
ac dec 20 10 100meg
let hdb = db(v(vref)/v(vg))
meas ac f_ref when hdb=-3.0103
let tau_ref_us = 1e6/(2*pi*f_ref)
print tau_ref_us
alter vfast dc=$supply_text
ac dec 20 10 1g
let hdb = db(v(vref)/v(vg))
meas ac f_ref_fast when hdb=-3.0103
let tau_ref_fast_ns = 1e9/(2*pi*f_ref_fast)
print tau_ref_fast_ns
.endc
.end
