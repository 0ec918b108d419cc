* Saturation: Vds - Vdsat of every device meant to be saturated, awake, 33 pF
.include ../spice/bias_driver.spice
.include harness.spice
.param cload=33p

* macro supply
vdd vdd 0 {vdd}

* reference current
iref vddr iref 20u
xdut vdd 0 iref pd line sense bias_driver
vpd pdin 0 0

* the one-shot's timing node, held at vdd/2 for the second operating point only
vtiming timing 0 {vdd/2}
rtiming timing xdut.x1.x4.t 1e15

* Device names are the schematic's, so this runs with --schematic only.
* A series stack is shown by its top device, the one whose drain moves.
.control
op
let worst = 1e9

foreach dev mc mm mb1 mct mt1
  let sat = 1000*(abs(@m.xdut.x1.x1.x{$dev}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.x1.x1.x{$dev}.msky130_fd_pr__nfet_01v8[vdsat]))
  echo sat_mv_master_{$dev} = $&sat
  if sat < worst
    let worst = sat
  end
end

foreach dev mcb
  let sat = 1000*(abs(@m.xdut.x1.x1.x{$dev}.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.x1.x1.x{$dev}.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
  echo sat_mv_master_{$dev} = $&sat
  if sat < worst
    let worst = sat
  end
end

foreach dev mnb mt1 mt2 mt3 mt4 mt5 m7a m7b m7c m7d m7e m7f
  let sat = 1000*(abs(@m.xdut.x1.x2.x{$dev}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.x1.x2.x{$dev}.msky130_fd_pr__nfet_01v8[vdsat]))
  echo sat_mv_ota_{$dev} = $&sat
  if sat < worst
    let worst = sat
  end
end

foreach dev m1a m2a m2b m1b m5a m5b
  let sat = 1000*(abs(@m.xdut.x1.x2.x{$dev}.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.x1.x2.x{$dev}.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
  echo sat_mv_ota_{$dev} = $&sat
  if sat < worst
    let worst = sat
  end
end

foreach dev mpb mpm1 mpm2 m3 m4 m6a m6b m6c m6d
  let sat = 1000*(abs(@m.xdut.x1.x2.x{$dev}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.x1.x2.x{$dev}.msky130_fd_pr__pfet_01v8[vdsat]))
  echo sat_mv_ota_{$dev} = $&sat
  if sat < worst
    let worst = sat
  end
end

* pdctl: the itime mirrors whose current sets a threshold or a time
foreach dev mpz mpl2
  let sat = 1000*(abs(@m.xdut.x1.x4.x{$dev}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.x1.x4.x{$dev}.msky130_fd_pr__pfet_01v8[vdsat]))
  echo sat_mv_pdctl_{$dev} = $&sat
  if sat < worst
    let worst = sat
  end
end

foreach dev mnic1 mnz
  let sat = 1000*(abs(@m.xdut.x1.x4.x{$dev}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.x1.x4.x{$dev}.msky130_fd_pr__nfet_01v8[vdsat]))
  echo sat_mv_pdctl_{$dev} = $&sat
  if sat < worst
    let worst = sat
  end
end

* the one-shot's current source at the end of its ramp, the timing node at vdd/2
set worst_text = "$&worst"
alter rtiming 1
op
let worst = $worst_text
foreach dev mpt3
  let sat = 1000*(abs(@m.xdut.x1.x4.x{$dev}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.x1.x4.x{$dev}.msky130_fd_pr__pfet_01v8[vdsat]))
  echo sat_mv_pdctl_{$dev}_oneshot = $&sat
  if sat < worst
    let worst = sat
  end
end

echo sat_mv_worst = $&worst
.endc
