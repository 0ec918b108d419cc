# nelta-gate: SKY130 bias-line driver

nelta-gate is a hard macro for SKY130 that drives the NMOS bias line of a 16-cell current-starved
delay line in a processor's delay-locked loop. Noise on that line becomes clock jitter, so the
design is ruled by the noise at the far end of the line, and it must stay stable into any load
from 10 to 100 pF.

A cascoded diode master turns the 20 uA reference into the master gate voltage `vg`, and an RC
filter cleans it into `vref`. A two-stage Miller OTA copies `vref` onto the line through an
isolation resistor Riso. Two feedback paths meet at the OTA's inverting input `fb`: RF senses the
far end of the line (`sense`) and sets the DC level, and CF closes the fast loop at the OTA output.
A power-down block holds the line at 0 V while `pd` is high or the supply is low, and wakes the
macro up in a timed sequence that bypasses Riso and shorts CF.

```
  iref ──►┌────────┐ vref  ┌─────┐ out        Riso 20k          line ═══ wire + 16 slave gates ═══ far end
          │ master ├──────►│+    ├────┬───────/\/\/\───────────┬──►  (10 to 100 pF)                │
          │ + ref  │ ibias │ ota │    │   ║ CF 8p              │                                  │
          │ filter ├──────►│-    │    │   ║          RF 2.1M   │                           sense ◄┘
          └─┬──▲───┘       └──▲──┘    └───╫──── fb ──/\/\/\────┼─────────────────────────────────┘
      itime │  │ fast         │ en        fb                   │
  pd ──►┌───▼──┴─┐────────────┘                                │
        │ pdctl  │ supply-good hold, one-shot, out clamp, Riso bypass, CF short
        └────────┘
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| `vdd` | supply | 1.62 to 1.98 V |
| `vss` | supply | ground |
| `iref` | input | reference current, 20 uA into the macro |
| `pd` | input | power-down, 1.8 V CMOS, high = power-down |
| `line` | output | near end of the bias line |
| `sense` | input | Kelvin sense from the far end of the line |

## Blocks

Each block is one xschem schematic under `xschem/`, typed out by the Python script beside it.
`spice/bias_driver.spice` is written by hand and holds the two levels above them:
`bias_driver_open`, with `fb` and the OTA input `inn` as separate pins for the stability bench, and
`bias_driver`, which joins them.

| Cell | Ports | Contents |
|---|---|---|
| `master` | `iref vg vref vcasc ibias itime fast vss` | Wide-swing cascoded diode at the slave size, 5 uA bias sink for the OTA, always-on 2 uA sink `itime` for `pdctl`, 2 MOhm and 26 pF reference filter with its `fast` bypass |
| `ota` | `vdd vss inp inn out ibias en` | nfet_01v8_lvt pair of 150 um² a side, source-degenerated pfet mirror load, 40 uA tail, 80 uA pfet second stage, Miller capacitor with a nulling resistor, power-down switches |
| `fbnet` | `out line sense fb vss` | Riso 20 kOhm and RF 2.1 MOhm in res_high_po, CF 8 pF in cap_mim_m3_1 with its bottom plate on `out` |
| `pdctl` | `vdd vss pd itime out line fb en fast` | `pd` inverters, supply-good hold with a check of the `itime` current, one-shot timed by `itime` on a MIM capacitor, clamp of `out`, Riso bypass (about 1.1 kOhm), CF short |

## Operation

| Mode | `en` | Clamp | Bypass, CF short, `fast` | Loop |
|---|---|---|---|---|
| Power-down (`pd` high, supply not good, or no reference current) | 0 | on | on | none, line at 0 V |
| Wake (one-shot running, about 2.5 us) | 1 | off | on | OTA as a follower through the bypass |
| Normal | 1 | off | off | RF at DC, CF at high frequency, Riso isolates the load |

In normal mode the far end sits at `vg` plus the OTA's offset, whatever current leaks through
Riso, because RF carries the loop below about 9 kHz. Above that, CF closes the loop at `out`, and
Riso puts the load's pole and zero far below the 14 MHz crossover, so the phase margin barely
moves with the load. The reference filter cuts the master's flicker noise before it reaches the
OTA.

The supply-good hold keeps the macro in power-down until `vdd` is high enough and the master's
`itime` current flows, so a slow supply ramp with `pd` tied low, or a late reference current, still
ends in a clean wake-up. On a slow supply ramp of the schematic, run while designing and not a
sign-off bench, it released at 1.42 V at tt, 1.48 V at ss_cold and 1.32 V at ff_hot, with about
50 mV of hysteresis. During the one-shot the line is charged through the bypass and CF stays
shorted, so no slow RF·CF tail is left when the loop closes.

## Results

All figures are from `signoff run signoff/bias_driver.toml` on the schematics (xschem netlists
with junction areas and estimated wire loads; no layout is drawn yet), at the corners tt (1.8 V,
27 °C), ss_cold (ss, 1.62 V, -20 °C, passives high) and ff_hot (ff, 1.98 V, 110 °C, passives
low). The worst value over corners and loads is given.

| Row | Limit | tt | ss_cold | ff_hot | Loads |
|---|---|---|---|---|---|
| Phase margin, double injection (deg) | ≥ 45 | 77.3 | 84.8 | 70.5 | 10 to 100 pF, worst |
| Phase margin at 300 pF (deg), stretch | ≥ 45 | 77.6 | 85.0 | 70.8 | 300 pF |
| Far-end noise at 100 kHz (nV/rtHz) | ≤ 40 | 28.4 | 24.7 | 34.9 | 10 pF, worse than 100 pF |
| Far-end noise at 100 kHz (nV/rtHz), stretch | ≤ 25 | 28.4 | 24.7 | 34.9 | missed at tt and ff_hot |
| Far-end noise, 1 kHz to 10 MHz (uVrms) | ≤ 200 | 37.5 | 32.9 | 44.6 | 10 pF |
| Far-end error, mean and 3 sigma of 50 samples (mV) | ± 6 | -1.9 to 2.0 | -2.0 to 1.8 | -1.9 to 2.2 | 33 pF |
| Kickback overshoot (%) | ≤ 20 | 0.59 | 0.54 | 0.66 | 10 pF |
| Kickback recovery to 1 mV (us) | ≤ 2 | 0.73 | 0.80 | 0.67 | 10 pF |
| Wake-up to 1% (us) | ≤ 5 | 0.93 | 1.17 | 0.81 | 100 pF |
| Supply current, `vdd` pin (uA) | ≤ 350 | 146 | | | 33 pF, tt only |
| Whole macro, far end minus `vg` with the delay line clocked (mV) | ± 6 | -1.05 | -0.08 | -2.25 | 33 pF |
| Late reference current, far end minus `vg` (mV) | ± 6 | 0.02 | -0.12 | 0.09 | 100 pF, the project's own row |
| Model against extracted kickback recovery (%) | ± 15 | | | | not built yet |

The noise bench also prints each block's share. At tt and 10 pF, of 28.4 nV/rtHz at 100 kHz,
`fbnet` (Riso and RF) gives 25.2, `ota` 11.2, `master` with its filter 6.3, and the bench's own
load and reference source 2.9. The wake follower's phase margin, estimated from the overshoot of a
1 mV step injected at the loop break during the one-shot, is 54 and 65 degrees at 10 and 100 pF at
tt, and 48 and 62 degrees at ff_hot.

The plots below are written by `doc/plots.py` from the `stability` and `wake` benches at tt
(`make plots`).

![Loop gain at tt](doc/loop_gain_tt.png)

![Wake-up at tt](doc/wake_tt.png)

## Layout

Not drawn yet. `ota` and `fbnet` will be drawn by Magic Tcl scripts, with a common-centroid input
pair, an interdigitated mirror load, CF as a 2 × 2 array of MIM units and res_high_po serpentines
with dummy strips. Once drawn, each gets its own configuration of kind analog (DRC, LVS and
extraction), and the `stability` and `kickback` benches run their extracted netlists at every
corner and load, since the specification holds phase margin and kickback on the extracted layout.
Until then both rows are judged on the schematic and the layouts stand in `signoff/pending`.

## Sign-off

The project needs `signoff`, the sign-off command installed on these machines, besides ngspice,
xschem and the SKY130 kit under `$PDK_ROOT`. Only a run whose last line reads `SIGNOFF PASS` is
signed off. Rows not met yet, and parts not built yet, are listed in `signoff/pending` with their
figures and reasons; `signoff/bias_driver.limits.toml` is a locked copy of the specification's
corners and limits.

## Use

On a fresh machine with the tools above:

| Command | What it does |
|---|---|
| `make` | builds the netlists and runs the whole-macro `main` bench at tt |
| `make test` | runs the Python tests, then `signoff run signoff/bias_driver.toml`, and prints `signoff/pending` |

The stability bench computes the loop gain by Middlebrook's double injection in `post/loopgain.py`,
and the noise bench prints each block's share of the far-end noise with `post/noiseshare.py`. Both
are tested in `tests/` against loops and records of known answer in `tests/cases/`.

Design notes are in `doc/design_review.rst` (the review findings and what covers each) and
`doc/failures.rst` (the design failures met, their causes and fixes).
