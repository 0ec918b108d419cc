* Model parameters of the power-down controller. itime is sunk by ideal sources here, in
* place of the master's mirror. Four copies, each with its own supply:
* a: pd released at 1 us: en delay, one-shot time; switch resistances in power-down and wake
* b: vdd ramped up over 40 us and down to 1 V over 40 us: supply-good thresholds
* c: itime ramped up over 10 us: the current that the hold waits for
* d: as a, at half the line's level: the CF short's resistance there

* a: out, line and fb 10 mV apart at the line's level
vdda vdda 0 {vdd}
ita itime_a 0 2u
vpda pda 0 pwl(0 {vdd} 1u {vdd} 1.0001u 0)
vouta outa 0 {level}
vlinea linea 0 {level + 10m}
vfba fba 0 {level - 10m}
xa vdda 0 pda itime_a outa linea fba ena fasta pdctl
cena ena 0 20f
cfasta fasta 0 30f

* b
vddb vddb 0 pwl(0 0 40u {vdd} 50u {vdd} 90u 1.0)
itb itime_b 0 2u
vpdb pdb 0 0
xb vddb 0 pdb itime_b outb outb outb enb fastb pdctl
rb outb 0 1meg
cenb enb 0 20f
cfastb fastb 0 30f

* c
vddc vddc 0 {vdd}
itc itime_c 0 pwl(0 0 10u 2u)
vpdc pdc 0 0
xc vddc 0 pdc itime_c outc outc outc enc fastc pdctl
rc outc 0 1meg
cenc enc 0 20f
cfastc fastc 0 30f

* d
vddd vddd 0 {vdd}
itd itime_d 0 2u
vpdd pdd 0 pwl(0 {vdd} 1u {vdd} 1.0001u 0)
voutd outd 0 {level/2}
vlined lined 0 {level/2}
vfbd fbd 0 {level/2 - 10m}
xd vddd 0 pdd itime_d outd lined fbd end fastd pdctl
cend end 0 20f
cfastd fastd 0 30f

.control
tran 20n 90u
let half = 0.5*vecmax(v(vdda))
meas tran tpd when v(pda)=half fall=1
meas tran ten when v(ena)=half rise=1
meas tran tfast when v(fasta)=half fall=1
let t_en_ns = (ten - tpd)*1e9
let t_oneshot_us = (tfast - tpd)*1e6
* power-down at 0.8 us, wake at 1.5 us, normal at 40 us; currents into the sources
meas tran vlevel find v(outa) at=0.8u
meas tran ipd_out find i(vouta) at=0.8u
meas tran ipd_line find i(vlinea) at=0.8u
meas tran ipd_fb find i(vfba) at=0.8u
meas tran iw_line find i(vlinea) at=1.5u
meas tran iw_fb find i(vfba) at=1.5u
meas tran in_line find i(vlinea) at=40u
let rb_wake_ohm = -10m/iw_line
let rshort_wake_ohm = 10m/iw_fb
meas tran iw_fb_half find i(vfbd) at=1.5u
let rshort_half_ohm = 10m/iw_fb_half
let rclamp_ohm = vlevel/(-(ipd_out + ipd_line + ipd_fb))
let roff_line_gohm = 10m/abs(in_line)/1e9
let halfb = v(vddb)/2
meas tran ten_b when v(enb)=halfb rise=last to=50u
meas tran tdis_b when v(enb)=halfb fall=1 from=50u
meas tran enb_settled find v(enb) at=50u
meas tran vddb_top find v(vddb) at=50u
meas tran vdd_good_rise_v find v(vddb) at=ten_b
meas tran vdd_good_fall_v find v(vddb) at=tdis_b
meas tran ten_c when v(enc)=half rise=1
let itime_good_ua = ten_c/10u*2
print t_en_ns t_oneshot_us rb_wake_ohm rshort_wake_ohm rshort_half_ohm rclamp_ohm roff_line_gohm
print vdd_good_fall_v itime_good_ua
* the last rise is the release only if en is high at the end of the ramp
if enb_settled > 0.5*vddb_top
  print vdd_good_rise_v
else
  echo "vdd_good_rise_v: none, en is low at 50 us"
end
.endc
.end
