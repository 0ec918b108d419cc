# nelta-gate: SKY130 bias-line driver

nelta-gate is a hard macro for SKY130 that drives the NMOS bias line of a 16-cell current-starved
delay line in a processor's delay-locked loop. Noise on that line becomes clock jitter, so the
design is ruled by the noise at the far end of the line, and it must stay stable into any load
from 10 to 100 pF.

A cascoded diode master turns the 20 uA reference into the master gate voltage `vg`, and an RC
filter cleans it into `vref`. A two-stage OTA with cascode compensation copies `vref` onto the line
through an isolation resistor Riso. Two feedback paths meet at the OTA's inverting input `fb`: RF senses the
far end of the line (`sense`) and sets the DC level, and CF closes the fast loop at the OTA output.
A power-down block holds the line at 0 V while `pd` is high or the supply is low, and wakes the
macro up in a timed sequence that bypasses Riso and shorts CF.

```
  iref ──►┌────────┐ vref  ┌─────┐ out        Riso 12k          line ═══ wire + 16 slave gates ═══ far end
          │ master ├──────►│+    ├────┬───────/\/\/\───────────┬──►  (10 to 100 pF)                │
          │ + ref  │ ibias │ ota │    │   ║ CF 8p              │                                  │
          │ filter ├──────►│-    │    │   ║          RF 1.26M  │                           sense ◄┘
          └─┬──▲───┘       └──▲──┘    └───╫──── fb ──/\/\/\────┼─────────────────────────────────┘
      itime │  │ fast         │ en        fb                   │
  pd ──►┌───▼──┴─┐────────────┘                                │
        │ pdctl  │ supply-good hold, one-shot, out clamp, Riso bypass, CF short
        └────────┘
```

## Pins

| Pin | Direction | LEF layer and use | Function |
|---|---|---|---|
| `vdd` | supply | met4 stripes, POWER | 1.62 to 1.98 V |
| `vss` | supply | met4 ring sides and stripes, GROUND | ground, substrate ring |
| `iref` | input | met3, left edge, ANALOG | reference current, 20 uA into the macro |
| `pd` | input | met2, bottom edge, SIGNAL | power-down, 1.8 V CMOS, high = power-down |
| `line` | output | met3, top right, ANALOG | near end of the bias line |
| `sense` | input | met3, right edge, ANALOG | Kelvin sense from the far end of the line |

The supply pins are labelled over their whole length, and the macro draws no metal 5 of its own
outside its blocks' stacked capacitors, so a chip's stock met4/met5 grid lands vias on them
(datasheet, Integration).

## Blocks

Each block is one xschem schematic under `xschem/`, drawn with wires in signal flow, with the reason
for each size and the node voltages at tt beside the devices.
`spice/bias_driver.spice` is written by hand and holds the two levels above them:
`bias_driver_open`, with `fb` and the OTA input `inn` as separate pins for the stability bench, and
`bias_driver`, which joins them. All four blocks are also drawn (see Layout), and every bench of
the macro simulates their extractions, with no estimated wire loads left; the macro itself is
drawn as one cell, and `signoff/macro.toml` simulates its flat extraction, the wiring between the
blocks included.

| Cell | Ports | Contents |
|---|---|---|
| `master` | `iref vg vref vcasc ibias itime fast vss` | Wide-swing cascoded diode at the slave size, 5 uA bias sink for the OTA copied from `vref` so that it rides a reference break, always-on 2 uA sink `itime` for `pdctl`, 2 MOhm and 26 pF reference filter with its `fast` bypass |
| `ota` | `vdd vss inp inn out ibias en` | nfet_01v8_lvt pair of 150 um² a side with lvt cascodes on both drains, each cascode carrying 9 uA more into a 42 kOhm sink, source-degenerated pfet mirror load, 40 uA tail held by a MOS capacitor, 60 uA pfet second stage, 4.4 pF compensation capacitor from `out` to the cascode's source, power-down switches |
| `fbnet` | `out line sense fb vss` | Riso 12 kOhm and RF 1.26 MOhm in res_high_po, CF in cap_mim_m3_1 with its bottom plate on `out` (7.7 pF drawn, 8.0 pF extracted at tt) |
| `pdctl` | `vdd vss pd itime out line fb en fast` | `pd` inverters, supply-good hold with a check of the `itime` current behind a loss timer of about 4 us, one-shot timed by `itime` on a MIM capacitor, detector of a still-rising reference current with a 100 us slow copy, clamp of `out`, Riso bypass (2.1 kOhm of poly and a switch), CF short |

## Operation

| Mode | `en` | Clamp | Bypass, CF short | `fast` | Loop |
|---|---|---|---|---|---|
| Power-down (`pd` high, supply not good, or no reference current for longer than the loss timer) | 0 | on | on | on | none, line at 0 V |
| Wake (one-shot running, 2.8 to 3.0 us from the `pd` edge) | 1 | off | on | on | OTA as a follower through the bypass |
| Normal | 1 | off | off | off, or on while the reference current still rises | RF at DC, CF at high frequency, Riso isolates the load |

In normal mode the far end sits at `vg` plus the OTA's offset, whatever current leaks through
Riso, because RF carries the loop below about 16 kHz (RF·CF is 10 us). Above that, CF closes the loop at `out`, and
Riso puts the load's pole and zero far below the 12 to 13 MHz crossover, so the phase margin
barely moves with the load. The reference filter cuts the master's flicker noise before it
reaches the OTA.

The supply-good hold keeps the macro in power-down until `vdd` is high enough and the master's
`itime` current flows, so a slow supply ramp with `pd` tied low, or a late reference current, still
ends in a clean wake-up. On a slow supply ramp of the schematic, run while designing and not a
sign-off bench, it released at 1.42 V at tt, 1.48 V at ss_cold and 1.32 V at ff_hot, with about
50 mV of hysteresis. During the one-shot the line is charged through the bypass and CF stays
shorted, so no slow RF·CF tail is left when the loop closes.

A reference current that starts or returns slowly would leave `vref` behind `vg` once the
one-shot ends, by as much as the master moved during the 53 us of the filter. So `pdctl` compares
a copy of `itime` with 1.5 times a copy taken from a 100 us low-passed version of its gate
voltage, and keeps `fast` on while the present current is the larger, which is while the
reference still rises. `vref` then equals `vg` until the master has settled, and the filter opens
250 to 480 us after a step or a return of the reference current (`ref_ramp` and `ref_return` run
700 us past the reference by `make datasheet`) and 307 to 508 us into a supply ramp with `pd` low
(`main`). Until then the master's noise reaches the line unfiltered.
On a 400 us ramp it opens 106 to 220 us after the ramp ends; on a 1 ms ramp it opens 190 to
240 us before the end, and the far end stands 2.3 to 3.6 mV below `vg` 20 us after the ramp. Over
nine ramps from 400 us to 2.5 ms at the three corners, run while designing on an earlier commit
with the Miller OTA, the worst was 4.0 mV, at 1 ms. At rest and after a `pd` wake-up the detector is off. On a block bench run while
designing and not kept, its trip point held 7.7 sigma of mismatch margin at ss_cold over 20
samples.

A reference that switches can break for a short time. `vg` collapses within about 100 ns, but
`vref` behind the filter droops only about 3 mV per microsecond, so the line rides a short break.
The loss of `itime` starts a timer in `pdctl` (1.44 MOhm into 2.3 pF, read by an inverter whose
threshold sits near `vdd` less a pfet threshold), and only its end trips the hold and parks the
detector's slow copy; a return clears the timer at once. The OTA's bias current is copied from
`vref`, not from `vg`, so it too is held through the break. A longer loss trips the hold once,
and `fast` stays off while no `itime` flows, so the return is a clean wake-up.

## Results

All figures are from `signoff run` on every configuration in `signoff/`, at the corners tt
(1.8 V, 27 °C), ss_cold (ss, 1.62 V, -20 °C, passives high) and ff_hot (ff, 1.98 V, 110 °C,
passives low), in the CI run of 2026-12-25 (`.ci/run` on a clean clone of commit d39fd83, with an
empty HOME, which runs `make` and `make test`: 10 min 55 s on the 8 cores of this machine); the
datasheet's table comes from the same run. Every block is its Magic extraction (capacitance
only); signoff still labels the macro's runs "on the schematic", since the hand-written top level
and the benches' kit cells are netlists. Each figure is the worst over the loads named.

| Row | Limit | tt | ss_cold | ff_hot | Loads |
|---|---|---|---|---|---|
| Phase margin, double injection (deg) | ≥ 45 | 72.6 | 72.9 | 73.8 | 10 to 100 pF |
| Phase margin at 300 pF (deg), stretch | ≥ 45 | 72.7 | 73.0 | 74.0 | 300 pF |
| Phase margin at every load (deg), own row | ≥ 60 | 72.6 | 72.9 | 73.8 | 10 to 300 pF |
| Margin of the far end's pole pair, output impedance (deg), own row | ≥ 45 | 83.3 | 84.0 | 82.5 | 10 and 100 pF, four leaves and flat macro alike |
| Wake follower's phase margin, OTA alone (deg) | ≥ 45 | 61.2 | 64.8 | 61.3 | 10 and 100 pF |
| Far-end noise at 100 kHz (nV/rtHz) | ≤ 40 | 29.5 | 24.8 | 37.4 | 10 pF, worse than 100 pF |
| Far-end noise at 100 kHz (nV/rtHz), stretch and own row | ≤ 25 | 29.5 | 24.8 | 37.4 | 10 and 100 pF; missed at tt and ff_hot, pending |
| Far-end noise, 1 kHz to 10 MHz (uVrms) | ≤ 200 | 38.4 | 33.5 | 46.3 | 10 pF |
| Far-end error, mean ± 3 sigma of 50 samples (mV) | ± 6 | -2.10 to 2.84 | -2.11 to 2.68 | -2.07 to 3.29 | 33 pF |
| Kickback overshoot (%) | ≤ 20 | 0.60 | 0.55 | 0.67 | 10 pF |
| Kickback recovery to 1 mV (us) | ≤ 2 | 0.44 | 0.49 | 0.40 | 10 pF |
| Kickback recovery, whole macro extracted as one cell (us) | ≤ 2 | 0.44 | 0.49 | 0.41 | 10 pF |
| Kickback recovery at heavy loads (us), own row | ≤ 2 | 1.71 | 1.86 | 1.56 | 33 and 100 pF |
| Kickback recovery of 1 pC (us), own row | ≤ 2 | 2.32 | 0.54 | 2.95 | 10 pF; missed at tt and ff_hot, pending |
| Wake-up to 1% (us) | ≤ 5 | 1.04 | 1.15 | 0.93 | 100 pF |
| Wake-up to 1%, every one of 20 mismatch samples (us) | ≤ 5 | | 1.20 | | 100 pF, ss_cold only |
| Wake sequence, `pd` falling to its end, `pdctl` (us) | ≤ 5 | 2.82 | 2.94 | 2.79 | 100 pF |
| Master start-up to 1% of `vg` (us) | ≤ 5 | 0.59 | 0.58 | 0.69 | |
| Supply current, `vdd` pin (uA) | ≤ 350 | 154 | | | 33 pF, tt only |
| Supply rejection, `vdd` pin to the far end, 1 kHz to 10 MHz (dB), own row | ≥ 40 | 42.5 | 42.2 | 41.1 | 10 and 100 pF, worst at 10 MHz and 10 pF |
| Far end's move for a 50 mV `vdd` step with 1 ns edges (mV), own row | ≤ 1 | 0.42 | 0.44 | 0.45 | 10 pF |
| Whole macro, far end minus `vg` with the delay line clocked (mV) | ± 6 | 0.48 | 0.37 | 0.75 | 33 pF |
| Late reference, far end minus `vg` (mV) | ± 6 | 0.49 | 0.39 | 0.77 | 100 pF |
| Reference starting 20 us after the supply, over 10 us (mV) | ± 6 | 0.85 | 1.07 | 0.83 | 100 pF |
| Reference ramped in over 400 us (mV) | ± 6 | 0.51 | 0.44 | 0.77 | 100 pF |
| Reference ramped in over 1 ms (mV) | ± 6 | -3.06 | -3.62 | -2.27 | 100 pF |
| Reference lost for 10 us, back over 10 us (mV) | ± 6 | 1.04 | 1.21 | 1.00 | 100 pF |
| Reference lost for 10 us, back over 100 us (mV) | ± 6 | 0.68 | 0.70 | 0.88 | 100 pF |
| `en` edges while the reference is lost | exactly 1 | 1 | 1 | 1 | 100 pF |
| Reference away for 1 us: `en` edges, and `fast` rising (0 or 1), own rows | 0 | 0, 0 | 0, 0 | 0, 0 | 10 and 100 pF |
| Reference away for 1 us: far end's largest move (mV), own row | ± 6 | -3.10 | -2.44 | -4.19 | 10 and 100 pF |
| Shortest reference break that trips the hold (us), own row | ≥ 2 | 3.66 | 3.49 | 4.34 | 10 pF |
| Place check: unconnected supply shapes, route violations, unrouted pins, wires over the macro, own rows | 0 | 0 | 0 | 0 | LEF, no corner |
| RF / Riso, `fbnet` extracted | ≥ 100 | 105.1 | 105.0 | 105.3 | |
| RF·CF / (Riso · 100 pF), `fbnet` extracted | 6 to 10 | 8.47 | 9.45 | 7.53 | |
| Kickback recovery of the model against the macro (%) | ± 15 | -0.68 | -0.92 | -0.66 | 10 pF |

The macro's kickback row is the locked `kickback_recovery_macro` of `signoff/macro.toml`, run on
one flat extraction of `bias_driver`; beside it the same bench on the four extracted leaves under
the hand-written top level gives 0.443, 0.486 and 0.405 us, against 0.444, 0.487 and 0.406 us.
The wake-sequence and start-up rows are the locked rows of `signoff/pdctl.toml` and
`signoff/master.toml`. The rows marked "own row", those of reference current, the loss trip and
the mismatch wake-up are the project's own. The whole-macro row holds the far end averaged over
2 us of clocking that starts at 800 us, after the supply ramp and after `fast` has fallen (307 to
508 us); `main` prints `fast` during the clock (at most 0.8 mV) and gives no figure if it is
above 0.1 V.

Riso is 12 kOhm, so that 0.5 pC recovers within 2 us up to 100 pF; the design review's section
Margins at every load works out why 1 pC at 10 pF and 25 nV/rtHz cannot be met beside the
specification's 40 nV/rtHz under its bounds on RF/Riso and RF·CF, and the records of the four
networks tried are in `doc/attempts/`. The two margins differ because they measure different
loops: double injection at `fb` sees the fast loop through CF, which crosses over at 11.9 to
13.4 MHz, while the far end's impedance shows only the outer loop of RF·CF with Riso and the load,
which Riso and the load isolate from the fast one. `kickback` also prints, at 0.5 pC and 10 pF,
the undershoot (0.56, 0.50 and 0.62 mV) and the residual at 6 us (-0.39, -0.37 and -0.39 mV).

The OTA's compensation capacitor runs from `out` to the source of a cascode on the pair's drain,
not to the output device's gate, so `out` no longer follows `vdd` above the dominant pole: the
supply reaches the far end at -41.1 to -42.5 dB at 10 MHz and 10 pF and at -61.1 to -62.5 dB at
100 pF, against -20.9 to -22.9 dB near 4 MHz before. The cascode's 1/gm sits in series with that
capacitor, so each cascode carries 9 uA more than the pair into a res_high_po sink, and a MOS
capacitor holds the tail: the loop keeps 10.7 to 11.1 dB of gain margin (17 to 20 dB before),
and 72.6 to 74.0 degrees of phase margin at every load. The second stage went from 80 to 60 uA
to pay for that current, so the supply current is 154 uA (147 before), the OTA's systematic
offset is 0.4 to 0.8 mV (0.1 mV or less before, `function` and `late_reference`), and the noise
at ff_hot and 10 pF is 37.4 nV/rtHz (37.2 before). Into 10 pF the far end now overshoots on
release by 7.0, 20.7 and 61.6 mV (`ds_wake`, `make datasheet`), where it was 19.7, 19.4 and
32.7 mV, and is back within 1% 0.23 to 0.59 us after the release. The design review works
the change out.

The same benches with every block a schematic (`signoff sim ... --schematic`, no wire loads, run
while designing on the same commit's sources), against the CI run's extraction:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Phase margin, 10 and 100 pF (deg), schematic / extracted | 74.4 / 72.6 | 74.5 / 72.9 | 75.6 / 73.8 |
| Gain margin, 10 and 100 pF (dB), schematic / extracted | 14.0 / 10.7 | 14.8 / 11.1 | 13.7 / 10.9 |
| Wake follower's margin (deg), schematic / extracted | 63.2 / 61.2 | 66.4 / 64.8 | 63.4 / 61.3 |
| Kickback recovery, 10 pF (us), schematic / extracted | 0.44 / 0.44 | 0.48 / 0.49 | 0.40 / 0.41 |
| Kickback recovery, 100 pF (us), schematic / extracted | 1.70 / 1.71 | 1.86 / 1.86 | 1.55 / 1.56 |
| Noise at 100 kHz, 10 pF (nV/rtHz), schematic / extracted | 30.3 / 29.5 | 25.3 / 24.8 | 38.6 / 37.4 |

The noise bench also prints each block's share. At tt and 10 pF, of 29.5 nV/rtHz at 100 kHz,
`fbnet` (Riso and RF) gives 26.4, `ota` 11.6, `master` with its filter 5.7, and the bench's own
load and reference source 2.9. The loop crosses over at 13.3 MHz (tt), 13.4 MHz (ss_cold) and
11.9 MHz (ff_hot) at 10 pF. The wake follower's margin is measured by double injection at the
OTA's input on the `follower` bench, with pdctl's own bypass and CF-short devices, the bench line
and the built `fbnet`. A reference break of 1 us leaves no `en` edge and `fast` low at every
corner and load, and the far end moves by the filter's droop alone; the loss timer trips the hold
3.5 to 4.3 us after the current stops. `make datasheet` records the release overshoot into 10 pF
and the opening of the filter after a slow reference (datasheet).

Every bench was run once at ten crossings of the specification's ranges before `master` and
`pdctl` were drawn, and the `noise`, `stability` and `kickback` benches again with the 12 kOhm
network (`doc/crossings.rst`, outside CI). Every row of the specification is met there; the own
row of kickback at 100 pF reads 2.13 us at one crossing (ff, 1.98 V, 110 °C, high passives), which
`signoff/pending` notes. On this design `ref_break`, `psrr`, `stability` and the saturation
margins were run at the ten crossings, at 10 pF (`signoff sim crossings/bias_driver.toml`, while
designing on the committed sources). The shortest tripping break is 2.24 us at ss_cold_plow (slow
and cold with low passives) and up to 7.3 us at ff_hot_phigh, with no `en` edge, `fast` low and
the far end within 4.1 mV at every one. The rejection is 40.2 dB at worst (ss_lowv_hot), the gain
margin 9.8 dB (ss_cold_plow) and the phase margin 68.8 degrees; every device keeps 53 mV of
saturation margin or more. The other benches have not been rerun at the crossings on this design.

## Layout

Every block is drawn by a short Magic Tcl script under `layout/` with the kit's device generators
and explicit wires, on the snapped boxes and vias of `layout/draw.tcl`, and the macro by
`layout/bias_driver.tcl`, which places the four blocks'
GDS and wires the nets between them by hand. `make layout` builds the blocks and `make macro`
the macro into `build/layout/`: `bias_driver.gds` and its LEF abstract `bias_driver.lef` (pins on
their metal, the rest obstruction). `make layout-plots` writes the pictures below with KLayout.

| Cell | Size (um) | Area (um²) | Configuration |
|---|---|---|---|
| `master` | 98.5 × 126.0 | 12,411 | `signoff/master.toml` |
| `ota` | 166.9 × 69.6 | 11,606 | `signoff/ota.toml` |
| `fbnet` | 48.9 × 216.4 | 10,573 | `signoff/fbnet.toml` |
| `pdctl` | 167.0 × 128.8 | 21,504 | `signoff/pdctl.toml` |
| `bias_driver` | 340.4 × 234.9 | 79,945 | `signoff/macro.toml` |

Each configuration runs DRC (KLayout and Magic), LVS and the extraction of its cell, and the
macro's also checks its LEF against its layout; all pass in the run named under Results.

![bias_driver layout](doc/bias_driver_layout.png)

The macro's LEF pins, all at its edge, are given shape by shape in the datasheet (Integration,
table LEF pins).

`master` sits at the left, `ota` at the bottom of the middle column with `pdctl` above it, and
`fbnet` at the right, mirrored so that its `line` pin faces pdctl's switches. The OTA's inputs and
output and fbnet's CF plates all face a channel along the bottom edge. There `fb` runs on its own
metal 2 track from the OTA's inverting input to the CF top plate, about 150 um, with `out` on metal
4 3.5 um beside it for 80 um; its 130 um branch to pdctl's CF short rises in the right-hand gap
with a `vss` track between it and `line`. On the macro's flat extraction (`signoff extract
signoff/macro.toml bias_driver`, made while designing on this commit's layout) `fb` couples
0.10 fF to `line` in all (0.69 fF before the shield), and `vref` 0.15 fF to `pd` (3.9 fF before
the `vss` track between them). Metal 3 tracks in the
left-hand gap carry `vref`, `ibias`, `itime`, `fast`, `en` and `pd` from the master and pdctl.
Supplies are metal 4 only: a `vss` ring at the outline's edge with stripes off it, and `vdd`
stripes off a rail inside the top edge, with stubs into the blocks' rails, above a substrate tap
ring strapped in metal 1 and an n-well ring on `vdd` up the right edge (datasheet, Integration).

The capacitors take the most area: the MIM footprints of C1 (26 pF, 6,800 um²), the detector's
CS (19.6 pF, 5,800 um²), CF (8 pF, 4,400 um²) and the OTA's compensation capacitor (2,400 um²) are about a
quarter of the macro. C1 and CS are stacked pairs, cap_mim_m3_2 over cap_mim_m3_1 on a shared
metal 4 plate, which halves their footprint. The blocks fill 71% of the outline; the largest free
part is the corner above `master`, about 100 × 100 um, left because `fbnet` and the middle column
set the height.

In `ota` the four pair halves form a common-centroid quad, ABBA over BAAB, of 44 fingers a row
with two dummy fingers at each end, all in one orientation, in a guard ring. The two cascodes on
the pair's drains stand beside the quad, A B B A between dummies. The mirror load is
interdigitated with dummies under its degeneration resistors, the second stage is a row of its
own above it, the bias, tail and sink devices share one array, and the compensation capacitor is
a 2 × 2 array of 23.5 um MIM units, with the tail's two units in a column beside it. The kit's MIM
generator stops at a 30 um side, so the schematic's capacitors are units too.

In `fbnet`, RF is six straight 210 um strips of res_high_po joined in metal 1, with a dummy strip
at each edge, and Riso one strip between two dummies. CF is six 25.2 um MIM units in one column
beside RF, bottom plates on `out`: four units of at most 30 um give only 7.3 pF. Magic's
extraction adds about 0.087 fF/um² between the metal 4 and metal 3 of each MIM unit, 0.3 pF in
all, which the network's rows include.

In `master`, `MM` and every device that copies it (the bias stack `MB1` to `MB4` and the `itime`
stack `MT1` to `MT10`) stand side by side in one row of L = 1 um with a dummy at each end, the
cascodes above them. The 2 MOhm filter resistor is 32 strips of 62.5 um with a dummy at each
edge, and C1 is a 2 × 4 array of stacked 28.4 um pairs with `vref` on the shared metal 4 and `vss`
on the metal 3 and metal 5 plates, so `vref` is shielded on both sides.

In `pdctl` the devices stand in rows by function: the `pd` inverters and the release NOR3, the
hold and `en` drivers with the supply-good comparator, the one-shot with its MIM, and the matched
mirror rows of the detectors with dummies at both ends. The switches on `out`, `line` and `fb` sit
at the right edge, where those nets leave, and CS (3 × 3 stacked pairs) lies over the strips of its
5 MOhm resistor.

![master layout](doc/master_layout.png)

![pdctl layout](doc/pdctl_layout.png)

![ota layout](doc/ota_layout.png)

![fbnet layout](doc/fbnet_layout.png)

## Model

`model/bias_driver.sv` is a real-number SystemVerilog model of the macro for mixed-signal
simulation, in Icarus 13 (`iverilog -g2012`). Its states are the circuit's: the reference filter,
the OTA as one pole with slew and output resistance, the RF·CF charge at `fb` and the Riso·CL line
in four sections, with the supply-good hold, the one-shot, the clamp and the switches, the charge
that the wake switches inject as they open, and the OTA's slew into the wake-up load. The `model`
bench (`benches/model.py`) measures every parameter on the blocks at the corner it runs, every
block extracted, runs the kickback case of the `kickback` bench on the model and on the macro, and
prints both recovery times; `model_agreement` holds them within 15%. Beside the transistors' it
also prints, gating nothing, wake-up at 10 and 100 pF, the release overshoot at 10 pF and the
return within 1 mV after a 3 us `pd` pulse at 10 pF. The datasheet's
Real-number model section gives its equations, pins, parameters, agreement and a 1 ms record of
the far end with the delay line switching, made on the model.

`make model` runs the model alone at tt from `model/params_tt.svh` and
`model/kick_period_tt.txt`, which `make model-params` copies from the model bench's run and which
say so. It needs Icarus only, no kit.

## Datasheet

`doc/datasheet.rst` is the macro's datasheet: pins and their ranges, modes and sequences, the
electrical characteristics over the corners (`doc/datasheet_table.rst`, written by
`doc/datasheet_table.py` from a run's `spec/values.csv`), the main curves and the model.

## Sign-off

The project needs `signoff`, the sign-off command installed on these machines, besides ngspice,
xschem, Magic, Netgen, KLayout, Icarus, OpenROAD with the flow's sky130hd platform under
`$FLOW_HOME`, and the SKY130 kit under `$PDK_ROOT`. Only a run whose last
line reads `SIGNOFF PASS` is signed off. `signoff/bias_driver.toml` (kind models) holds the
macro's rows on its four extracted blocks, and the place check of its LEF. `signoff/master.toml`, `signoff/ota.toml`,
`signoff/fbnet.toml` and `signoff/pdctl.toml` (kind analog) hold each drawn block alone with its
DRC, LVS, extraction and own row, and `signoff/macro.toml` (kind analog) the whole macro as one
cell: DRC, LVS, the LEF check, `kickback_recovery_macro` and the project's `zout_margin` on its
flat extraction. Each includes its locked copy of the specification's corners and limits,
`signoff/NAME.limits.toml`. Rows not met yet, and parts not built yet, are listed in
`signoff/pending` with their reasons, which CI prints: the second output's buffer `cbuf` and its
locked margin row (not built yet), and the project's own rows `kickback_recovery_1pc` and
`noise_100k_margin`, which the design review shows out of reach beside the locked noise row and
whose `out_of_reach` records are under `doc/attempts/`. Those configurations end in SIGNOFF OPEN
rather than SIGNOFF PASS while any of them stands. The two stretch rows are printed and gate
nothing: `phase_margin_300p` is met, and `noise_100k_stretch` is missed at tt and ff_hot (see
Results).

Five planted faults check that the checks can fail. `fault_circuit` swaps the master's `vg` and
`vref` ports in the hand-written top level, so the OTA follows the unfiltered master gate, and
`noise_100k` catches it (69 nV/rtHz at tt, on a run made while designing). `fault_circuit_model`
swaps the first two ports of `fbnet` there, so that CF hangs from the line side of Riso: the macro
rings after a kickback while the model, built from the unchanged blocks, does not, and
`model_agreement` catches it. In `signoff/fbnet.toml`, `fault_layout` draws RF with five of its
six segments, and `rf_over_riso` catches it, as does LVS. In `signoff/macro.toml`, `fault_layout` labels `line`
and `sense` on each other's pins in the top script, and the macro's LVS catches it. In `signoff/bias_driver.toml`, `fault_vss_pin` labels only a
1.6 um square of the `vss` ring in the top script, so the LEF's `vss` pin is a piece of the bottom
edge that no metal 5 stripe crosses, and `place_unconnected_supply` catches it.

## Use

On a fresh machine with the tools above:

| Command | What it does |
|---|---|
| `make` | builds the netlists, the blocks' layouts and the macro |
| `make main` | runs the whole-macro `main` bench at tt |
| `make place-check` | places the macro's LEF in a 600 um floorplan with the flow's stock sky130hd grid and routes it (`layout/place_check.tcl`) |
| `make layout` | draws the four blocks into `build/layout/` |
| `make macro` | places and wires them into `build/layout/bias_driver.gds` and writes `bias_driver.lef` and the macro's LVS netlist |
| `make test` | runs the Python tests, then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` |
| `make crossings` | runs every bench once at the crossings and prints the saturation margins (outside CI) |
| `make datasheet`, `make layout-plots` | write the datasheet's plots (the first installs matplotlib; the second needs KLayout's Python module in `$PYTHON_EXE`) |
| `make model` | runs the model's kickback, wake-up and `pd` pulse cases in Icarus at tt, from the committed parameters |
| `make model-params` | renews `model/params_tt.svh` and `model/kick_period_tt.txt` from the model bench at tt |
| `make model-record` | the 1 ms record on the model, its figures and `doc/plots/long_record.png` |

The stability and follower benches compute the loop gain by Middlebrook's double injection in
`post/loopgain.py`, and the noise bench prints each block's share of the far-end noise with
`post/noiseshare.py`. Both are tested in `tests/` against loops and records of known answer in
`tests/cases/`.

The datasheet is `doc/datasheet.rst`. Design notes are in `doc/design_review.rst` (the review findings and what covers each),
`doc/crossings.rst` (the crossings record) and `doc/failures.rst` (the design failures met, their
causes and fixes).
