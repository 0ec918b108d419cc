bias_driver datasheet
=====================

``bias_driver`` is a SKY130 hard macro that drives the NMOS bias line of a 16-cell
current-starved delay line in a delay-locked loop. Noise on that line becomes clock jitter, so the
macro is built for low noise at the far end of the line, and it stays stable into any load from
10 to 100 pF. It runs from one 1.8 V supply on 1.8 V devices and takes a 20 uA reference current.

A cascoded diode master turns the reference current into the master gate voltage ``vg``, and a
2 MOhm, 26 pF filter cleans it into ``vref``. A two-stage OTA with cascode compensation copies
``vref`` onto the line through an isolation resistor Riso. Two feedback paths meet at the OTA's inverting input ``fb``.
RF senses the far end of the line through the ``sense`` pin and sets the DC level, so the far end
sits at ``vg`` plus the OTA's offset whatever current the line draws. CF closes the fast loop at
the OTA output ``out``, and Riso keeps the load's pole and zero well below the crossover, so the
phase margin barely moves with the load. A power-down controller holds the line at 0 V while
``pd`` is high, the supply is low or no reference current flows, and wakes the macro in a timed
sequence.

::

                                     out          Riso 12 kOhm                  line
   iref ──►┌──────────┐ vref ┌───────┐   ┌───────────/\/\/\──────────────────────────►  bias line,
           │  master  ├─────►│ +     ├───┤                                              10 to 100 pF
           │  + ref   │ibias │  ota  │   │ CF 8 pF
           │  filter  ├─────►│       │  ═╪═
           │          │      │ -     │◄┐ │            RF 1.26 MOhm                 sense
           └──┬───▲───┘      └───▲───┘ └─┴── fb ──────/\/\/\──────────────────────◄──  far end
        itime │   │ fast         │ en
   pd ──►┌────▼───┴─┐────────────┘
         │  pdctl   │ supply-good hold, one-shot, clamp of out, Riso bypass, CF short
         └──────────┘

The four blocks are leaf schematics (``master``, ``ota``, ``fbnet``, ``pdctl``) under a
hand-written SPICE top level. All four are drawn, and every figure of the macro below simulates
their Magic extractions (capacitance only); the macro itself is drawn as one cell, 340.4 × 234.9 um,
whose flat extraction, the wiring between the blocks included, holds the kickback row of its own
configuration (see Layout).

Default conditions
------------------

Every figure in this datasheet holds under these conditions unless its row states otherwise.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Condition
     - Default
   * - Corners
     - tt (tt transistors, 1.8 V, 27 °C, typical passives), ss_cold (ss, 1.62 V, -20 °C,
       resistors and MIM high) and ff_hot (ff, 1.98 V, 110 °C, resistors and MIM low)
   * - Load on ``line`` and ``sense``
     - The bench line: a 4-section RC model of the wire, 500 Ohm in all with the load
       capacitance split evenly, and 16 slave nfet_01v8 gates at the master's size (W = 5 um,
       L = 1 um), four on each section, each drain held by a pfet diode. ``sense`` is the far end
       of the last section. The load capacitance is given in each row.
   * - Reference current
     - 20 uA DC into ``iref`` from a supply at ``vdd``, with 1 MOhm and 1 pF in parallel across the
       source
   * - ``pd``
     - Low, driven by a kit buffer (sky130_fd_sc_hd__buf_2) from a source with 100 ps edges
   * - Supplies
     - ``vdd`` at the corner's voltage, DC. The load, the reference source and the ``pd`` buffer
       hang on supplies of their own at the same voltage, so the ``vdd`` pin carries the macro's
       current alone.
   * - Devices
     - Nominal, no mismatch
   * - Netlists
     - Every block extracted by Magic (capacitance only) under the hand-written top level; the
       wiring between the blocks only in the macro's own configuration, which simulates the whole
       macro's flat extraction

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 9 9 10 38 34

   * - Pin
     - Type
     - Direction
     - Range
     - Description
   * - ``vdd``
     - supply
     - inout
     - 1.62 to 1.98 V, simulated at 1.62, 1.8 and 1.98 V, and ramped from 0 V over 30 us with
       ``pd`` low. Below 1.62 V see Brown-out.
     - Macro supply
   * - ``vss``
     - supply
     - inout
     - 0 V
     - Ground, also the substrate and resistor body tie
   * - ``iref``
     - analog
     - input
     - 20 uA nominal, the only value simulated. The reference benches also step it from 0 A, ramp
       it in over 10 us, 400 us and 1 ms, and lose it for 10 us and ramp it back over 10 and
       100 us.
     - Reference current into the macro, sunk by the master's cascoded diode
   * - ``pd``
     - digital
     - input
     - 0 V or ``vdd`` from the kit buffer. Other levels and slower edges were not simulated.
     - Power-down, 1.8 V CMOS, high = power-down
   * - ``line``
     - analog
     - output
     - At the master gate voltage in normal mode, 0 V in power-down. The far end sat at 0.767 V
       at tt, 0.800 V at ss_cold and 0.725 V at ff_hot (``kickback`` bench at 10 pF, its level
       before the injection). Loads of 10 to 100 pF, and 300 pF in one stretch row.
     - Near end of the bias line, driven through Riso
   * - ``sense``
     - analog
     - input
     - At the far-end voltage of the line. In normal mode it carries only the OTA's offset across
       RF. An open ``sense`` was not simulated.
     - Kelvin sense from the far end of the line, into RF

Operation
---------

.. list-table::
   :header-rows: 1
   :widths: 28 8 8 14 16 26

   * - Mode
     - ``en``
     - Clamp
     - Bypass, CF short
     - ``fast``
     - Loop
   * - Normal
     - 1
     - off
     - off
     - off, or on while the reference current still rises
     - RF at DC, CF at high frequency, Riso isolates the load
   * - Power-down (``pd`` high, supply not good, or no reference current for longer than the
       loss timer)
     - 0
     - on
     - on
     - on
     - none, line at 0 V
   * - Wake (one-shot running, 2.8 to 3.0 us from the ``pd`` edge)
     - 1
     - off
     - on
     - on
     - OTA as a follower through the bypass

``en`` switches only the OTA's own bias. The master stays alive on the reference current in every
mode, and so does its ``itime`` output, which the supply-good hold and the one-shot use.

Power-down and release
~~~~~~~~~~~~~~~~~~~~~~

With ``pd`` high the OTA is off, the clamp holds ``out`` at 0 V, the Riso bypass discharges the
line through it, the CF short keeps ``fb`` with ``out``, and ``fast`` shorts the filter resistor.
So the line, ``out`` and ``fb`` sit at 0 V, CF holds no charge, and ``vref`` follows ``vg``.

In power-down the far end stays within 0.2 uV of 0 V (``ds_powerdown`` bench, ``make
datasheet``); the Supply current curve gives the current.

When ``pd`` falls with the supply good, the OTA's bias returns and a one-shot timed by ``itime``
on a MIM capacitor starts. While it runs, the bypass (2.1 kOhm of poly and a switch), the CF short
and ``fast`` stay on, and the OTA drives the line as a follower through the bypass. When the
one-shot ends the switches open with the far end, ``out`` and ``fb`` already at ``vg``, so no
RF·CF tail is left. The ``wake_up`` row gives the time from the ``pd`` edge to within 1% of the
final far-end voltage at 100 pF, and ``wake_up_mismatch`` the same over 20 mismatch samples at
ss_cold. The ``wake_sequence`` row of ``signoff/pdctl.toml``, on the drawn ``pdctl``, gives the
time from the ``pd`` edge to the end of the sequence at 100 pF: 2.82 us at tt, 2.94 us at ss_cold
and 2.79 us at ff_hot. On the ``pdctl`` block bench, run on the schematic while designing and not
kept, the one-shot lasted 2.25 to 2.78 us (mean and 3 sigma of mismatch) at every corner; the
extraction adds about 0.4 us at tt (``T_ONESHOT`` of the model bench, 2.94 us against 2.58 us).

Into 10 pF the far end overshoots its final value on release, by 7.0 mV at tt, 20.7 mV at ss_cold
and 61.6 mV at ff_hot (``ds_wake`` bench of ``make datasheet``, every block extracted), and is back
within 1% 0.23, 0.59 and 0.29 us after the ``pd`` edge. Into 100 pF there is
no overshoot. The overshoot is printed, and no row holds it.

A new ``pd`` pulse discharges the timing capacitor and restarts the sequence. No kept bench
checks a short ``pd`` pulse, or ``pd`` raised again while the one-shot runs.

Power-up
~~~~~~~~

The supply-good hold keeps the macro in power-down until ``vdd`` is high enough and the master's
``itime`` current flows, so a supply ramp with ``pd`` tied low ends in the wake sequence above.
The ``function_typical`` and ``function`` rows come from this case: every supply ramps from 0 V
over 30 us with ``pd`` tied low, and the 16 delay cells are clocked at 100 MHz for 2 us from
800 us, in normal mode: the reference detector keeps ``fast`` on after the ramp, and it fell at
402 us at tt, 508 us at ss_cold and 307 us at ff_hot (``main`` in the CI run). The figure is the
far end minus ``vg`` averaged over the clocking, and ``main`` gives none if ``fast`` is above
0.1 V during the clock.

On a slow supply ramp of the schematic, run while designing and not kept, the hold released at
1.42 V at tt, 1.48 V at ss_cold and 1.32 V at ff_hot, with about 50 mV of hysteresis. Under
mismatch on the ``pdctl`` block bench the threshold spread with a sigma of 12.8 mV, and the
highest rising threshold was 1.52 V at ss_cold. The same block bench ran supply ramps of 1, 30 and
300 us at the three corners, but the sign-off benches ramp over 30 us only.

On the 30 us ramp of the ``ds_power_up`` bench (``make datasheet``, every block extracted) the
hold released at 1.48 V at tt, 1.53 V at ss_cold and 1.39 V at ff_hot, and the one-shot ended
2.6, 2.9 and 2.2 us later.

Late or slow reference current
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The hold also sees the reference current, through ``itime``, which is never gated. While no
reference current flows the macro stays in power-down with the line at 0 V, and this includes a
reference lost while the macro runs. Once the current arrives, the one-shot runs as after a ``pd``
release.

A reference current that starts or returns slowly would leave ``vref`` behind ``vg`` once the
one-shot ends, by as much as the master moved within the filter's time constant. So ``pdctl``
compares a copy of ``itime`` with 1.5 times a copy taken from a 100 us low-passed version of its
gate voltage, and keeps ``fast`` on while the present current is the larger. ``vref`` then equals
``vg`` until the master has settled. After a step of the reference, or a return over 10 or 100 us,
the filter opened 250 to 480 us after the reference current was complete (``ref_ramp`` and
``ref_return`` run to 700 us past it by ``make datasheet``, every block extracted). Until
then the master's noise reaches the line unfiltered, so the noise rows do not hold in that window.
At rest and after a ``pd`` release the detector stays off.

A ramp of the reference can outlast the detector: on a ramp over 1 ms the filter opened 190 to
240 us before the ramp ended, and the far end then lags ``vg`` by the rate of ``vg`` times the
filter's 53 us. Over nine ramps from 400 us to 2.5 ms at the three corners (``signoff sim ...
ref_ramp`` while designing on an earlier commit with the Miller OTA, every block extracted) the
far end stood at most 4.0 mV below ``vg`` 20 us after the ramp, at 1 ms and ss_cold; longer ramps
leave less, since ``vg`` moves more slowly. On this design the 1 ms row reads -3.06, -3.62 and
-2.27 mV.

When the reference is lost while the macro runs, the hold trips once the loss timer below has run
out, and ``fast`` stays off while no ``itime`` flows, so ``vref``'s charge is not shared back onto
``vg``.

Seven rows hold the far end against ``vg`` at 100 pF in these cases, and one counts the trips:

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Row
     - Reference current
   * - ``late_reference``
     - Steps to 20 uA over 1 us, 20 us after the supply. Judged over the 2 us that end 19 us
       after the step.
   * - ``reference_start_slow``
     - Ramps from 0 to 20 uA over 10 us, from 20 us after the supply. Judged 20 us after the
       ramp ends.
   * - ``reference_ramp_400us``
     - Ramps from 0 to 20 uA over 400 us, from 20 us after the supply. Judged 20 us after the
       ramp ends.
   * - ``reference_ramp_1ms``
     - Ramps from 0 to 20 uA over 1 ms, from 20 us after the supply. Judged 20 us after the ramp
       ends.
   * - ``reference_return_10us``
     - Lost for 10 us while running, then ramps back over 10 us. Judged 20 us after the ramp ends.
   * - ``reference_return_100us``
     - Lost for 10 us while running, then ramps back over 100 us. Judged 20 us after the ramp
       ends.
   * - ``reference_loss_trip``
     - Lost for 10 us while running: exactly one ``en`` edge while it is away.

Reference breaks
~~~~~~~~~~~~~~~~

A reference that switches, for a trim step or a change of source, can break for a short time.
``vg`` collapses within about 100 ns, but ``vref`` behind the filter droops only a few millivolts
per microsecond, and the OTA's bias current is copied from ``vref``, so the line rides a short
break. When ``itime`` stops, ``pdctl`` starts a loss timer, 1.44 MOhm charging 2.3 pF towards an
inverter whose threshold sits near ``vdd`` less a pfet threshold, and only the timer's end trips
the hold and parks the detector's slow copy. A return clears the timer at once, so a break trips
the hold exactly when it outlasts the timer.

.. list-table:: A break of 1 us with 10 ns edges, the macro awake and settled (``ref_break``)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Shortest break that trips the hold (us), ``reference_loss_delay``, at least 2
     - 3.66
     - 3.49
     - 4.34
   * - ``en`` edges, 10 and 100 pF, ``reference_break_en``
     - 0
     - 0
     - 0
   * - ``fast`` rising, 10 and 100 pF, ``reference_break_fast``
     - no
     - no
     - no
   * - Far end's largest move, 10 and 100 pF (mV), ``reference_break_move``, within ±6
     - -3.10
     - -2.44
     - -4.19

The move is the filter's droop and nothing else, the same at both loads; the window runs 9 us
past the return. At the ten crossings (run while designing, 10 pF) the shortest tripping break was
2.24 us at ss_cold_plow and 7.3 us at ff_hot_phigh, the move at most 4.1 mV. A longer break trips
the hold once, the line goes to 0 V, and the return is a fresh wake-up as under Late or slow
reference current.

Brown-out
~~~~~~~~~

No row holds below 1.62 V, and no kept bench covers a supply that falls. What is known comes from
runs made while designing. On a falling supply the hold returns the macro to power-down about
50 mV below its release threshold (see Power-up), and on recovery the macro goes through the wake
sequence. Between 1.62 V and that threshold the macro stays awake, and its figures there were not
simulated. The hold trips late on a fast fall: on a fall to 1.2 V in 1 us it tripped only at the
bottom. On a slow sag at ff_hot the far end stood 21 mV high between 1.32 and 1.276 V, before the
hold tripped. Below about 1.2 V the OTA cannot regulate at all. A chip that can brown out below
1.62 V should raise ``pd`` until its supply is back in range.

Electrical characteristics
--------------------------

The table below is generated from the values of the CI run of 2026-12-25 (``.ci/run`` on a
clean clone of commit d39fd83, which runs ``make test``), whose files its title names. Measured min and
max are taken over the corners and loads of the row, and typ is the tt figure, the worst over the
row's loads (— where the row is not run at tt). In the far-end error row, min is the lowest mean
minus 3 sigma over the corners, max the highest mean plus 3 sigma, and typ the mean at tt. The
status is signoff's verdict on the row. Stretch rows are printed and gate nothing. "Not run" marks
a row whose bench is not among the runs, and "not built" a row whose bench does not exist yet. signoff calls a run with some blocks extracted "on the
schematic", so the Source column names what each block was.

.. include:: datasheet_table.rst

Main curves
-----------

Every plot below is written by ``doc/datasheet.py`` from the runs of ``make datasheet`` (in
``build/datasheet/``), with every block extracted. The figures quoted beside them come from the
same runs.

Loop gain
~~~~~~~~~

.. image:: plots/loop_gain.png

The loop gain by Middlebrook's double injection between ``fb`` and the OTA input, magnitude and
phase against frequency (``stability`` bench). The crossover sits well above the pole and zero of
Riso with the load, so the phase margin barely moves between the lightest and the heaviest load.

The crossover lies at 13.3 MHz at tt, 13.4 MHz at ss_cold and 11.9 MHz at ff_hot, with a gain
margin of 10.7, 11.1 and 10.9 dB, the same to 0.1 dB at 10, 100 and 300 pF. The gain margin is set
above 20 MHz, where the cascode's 1/gm in series with the compensation capacitor flattens the loop
gain (design review, Supply rejection).

Phase margin against load
~~~~~~~~~~~~~~~~~~~~~~~~~

.. image:: plots/phase_margin_load.png

The phase margin at each corner against the load capacitance, from 10 pF to the 300 pF of the
stretch row, with the specification's 45 degrees and the project's own 60 degrees from 10 to
300 pF (``stability`` bench). It moves by less than 1 degree over that range: from 72.6 to 72.7
degrees at tt, 72.9 to 73.0 at ss_cold and 73.8 to 74.0 at ff_hot.

The dotted curves are the margin read from the far end's output impedance and its group delay
(``zout`` bench), the method that needs no break in the loop and that the macro's flat extraction
is checked with. It is the margin of the far end's own pole pair, the outer loop of RF·CF with
Riso and the load, and not the crossover of the fast loop that double injection sees, which Riso
and the load hide from the far end (see the design review, Margins at every load). So it starts
near 89 degrees at 10 pF and falls as the load approaches RF·CF/Riso: 83.3, 84.0 and 82.5 degrees
at 100 pF and 71.5, 73.2 and 69.6 degrees at 300 pF (tt, ss_cold, ff_hot).

Noise
~~~~~

.. image:: plots/noise.png

The far-end noise density against frequency at each corner into 10 and 100 pF, from ``.noise``
at ``sense``, with each block's share at tt (``noise`` bench). The master's flicker noise dominates
at the lowest frequencies, and the reference filter cuts it above its corner of about 3 kHz, so
Riso and RF dominate at 100 kHz.

At 100 kHz into 10 pF at tt, of 29.5 nV/rtHz in all, ``fbnet`` (Riso and RF) gives 26.4, ``ota``
11.6, ``master`` with its filter 5.7 and the bench's load and reference 2.9 nV/rtHz. Into 100 pF
the total is 25.3 nV/rtHz, since the line's pole Riso·CL now lies just above 100 kHz.

Noise against load
~~~~~~~~~~~~~~~~~~

.. image:: plots/noise_load.png

The far-end density at 100 kHz against the load at each corner (``noise`` bench), with the
specification's 40 nV/rtHz and the 25 nV/rtHz of the stretch row and the project's own row. It is
flat up to about 47 pF, where Riso and RF set it, and falls above, as the load filters Riso's noise
and the OTA's. The worst is 37.7 nV/rtHz at ff_hot and 22 pF. The 25 nV/rtHz row is met only at ss_cold
(24.8 nV/rtHz at 10 pF and 20.4 at 100 pF); the design review (Margins at every load) shows that Riso
and RF alone come to about 25 nV/rtHz at 27 °C under the locked ratios, so it stays open.

Jitter
~~~~~~

.. image:: plots/jitter.png

The jitter that the far-end noise gives each delay cell, an estimate. On the left, the delay
through the 16 cells clocked at 100 MHz with their bias at the master gate level and 10 mV either
side (``ds_cell_delay`` bench), which gives the delay's sensitivity to the bias. On the right, the
far-end noise from ``.noise``, integrated from 1 kHz to a rising upper band edge and multiplied by
that sensitivity. ngspice has no periodic noise analysis, so the estimate takes the line's noise
with the cells at rest.

.. list-table::
   :header-rows: 1

   * - Corner
     - Delay, 16 cells (ns)
     - Sensitivity per cell (ps/mV)
     - Sigma per cell, 10 pF, 1 kHz to 10 MHz (fs)
     - Sigma per cell, 10 pF, 1 kHz to 100 MHz (fs)
   * - tt
     - 1.35
     - 0.48
     - 18.4
     - 19.9
   * - ss_cold
     - 1.86
     - 0.70
     - 23.6
     - 25.6
   * - ff_hot
     - 2.04
     - 0.99
     - 45.8
     - 49.3

Into 100 pF the sigma per cell is lower: 14.4, 18.5 and 35.2 fs from 1 kHz to 10 MHz.

Supply rejection
~~~~~~~~~~~~~~~~

.. image:: plots/psrr.png

The far-end response to a small signal on the ``vdd`` pin alone, against frequency, at each
corner and at 10 and 100 pF (``psrr`` bench, swept from 1 Hz to 100 MHz, in the runs of ``make
datasheet``, every block extracted). The load, the reference source and the ``pd`` buffer keep
their quiet supplies. The project's row
``supply_rejection`` holds at least 40 dB from 1 kHz to 10 MHz; beyond its band the rejection
at 10 pF dips to 39.9 to 40.5 dB near 17 to 20 MHz, where the loop gain is gone and only Riso·CL
filters ``out``. The last two columns give the supply noise that the noise rows leave room for
beside the macro's own: at 100 kHz, the density on ``vdd`` that would bring the far end to
40 nV/rtHz, and over 1 kHz to 10 MHz, the white density on ``vdd`` that would bring the far end
to 200 uVrms.

.. list-table::
   :header-rows: 1

   * - Corner, load
     - 1 kHz (dB)
     - 100 kHz (dB)
     - 1 MHz (dB)
     - Worst to 100 MHz (dB)
     - Supply noise at 100 kHz (uV/rtHz)
     - White supply noise, 1 kHz to 10 MHz (uV/rtHz)
   * - tt, 10 pF
     - 73.9
     - 68.1
     - 54.0
     - 40.5 at 19 MHz
     - 68
     - 13.0
   * - ss_cold, 10 pF
     - 67.0
     - 65.8
     - 52.6
     - 40.0 at 20 MHz
     - 61
     - 12.2
   * - ff_hot, 10 pF
     - 72.8
     - 65.7
     - 53.2
     - 39.9 at 17 MHz
     - 27
     - 11.2
   * - tt, 100 pF
     - 73.9
     - 69.4
     - 69.6
     - 61.3 at 16 MHz
     - 91
     - 122
   * - ss_cold, 100 pF
     - 67.0
     - 67.5
     - 68.6
     - 60.9 at 16 MHz
     - 81
     - 113
   * - ff_hot, 100 pF
     - 72.8
     - 66.7
     - 68.5
     - 60.5 at 14 MHz
     - 47
     - 105

So the macro takes about 11 uV/rtHz of white noise on ``vdd`` (about 35 mVrms over 1 kHz to
10 MHz) at 10 pF, or 27 uV/rtHz at 100 kHz, before the noise rows fail. A tone on ``vdd`` reaches
the far end divided by the rejection at its frequency: 10 mV at 4 MHz gives about 50 uV at 10 pF
and ff_hot (46.3 dB there).
With the Miller OTA the rejection was 20.8 to 22.9 dB near 4 MHz at 10 pF.

Kickback
~~~~~~~~

.. image:: plots/kickback.png

The far end after 0.5 pC injected there in 1 ns at 10 pF, the charge that the slaves' gate-drain
capacitance couples when the cells switch, and the recovery time to 1 mV against the load
(``ds_kickback`` bench). The disturbance decays through Riso into the OTA output, and only a small
tail passes through RF. At 10 pF it recovers in 0.44 us at tt, 0.48 us at ss_cold and 0.40 us at
ff_hot. The recovery grows with the load, as Riso·CL does: at 100 pF 1.71, 1.86 and 1.56 us, up to
1.97 us at 220 pF at tt (2.10 us at ss_cold already at 150 pF), and falls again at 300 pF, where
the 0.5 pC gives only 6.3 mV. The specification holds the recovery at 10 pF, and the project's own
row at 33 and 100 pF. The crosses are 1 pC at 10 pF (``kickback_1pc`` bench): 2.32, 0.54 and 2.95 us,
since the tail of 1 pC, 1 pC/(RF·CF/Riso), is 1.1 to 1.2 mV at tt and ff_hot and returns with
RF·CF. That row stays open (design review, Margins at every load).

Wake-up
~~~~~~~

.. image:: plots/wake.png

The far end after ``pd`` falls at 1 us, from 0 V to its final value at each corner into 10 and
100 pF, with the one-shot's bypass charging the line (``ds_wake`` bench). Into 10 pF the far end
overshoots before it settles. Within 1% of the final level after 0.23 us at 10 pF and 1.04 us at
100 pF at tt, 0.59 and 1.16 us at ss_cold, 0.29 and 0.93 us at ff_hot.

Power-up
~~~~~~~~

.. image:: plots/power_up.png

Every supply ramped from 0 V over 30 us with ``pd`` tied low (``ds_power_up`` bench, delay cells
not clocked). Above, ``vdd``, ``en``, ``fast`` and the one-shot at tt. Below, the far end at each
corner, which rises once the hold releases, and ``vg`` at tt.

``en`` rose at 1.48 V at tt (24.6 us), 1.53 V at ss_cold and 1.39 V at ff_hot. At 40 us, 10 us
after the ramp, the far end stood 0.48 mV from ``vg`` at tt, 0.40 mV at ss_cold and 0.75 mV at
ff_hot, about the OTA's systematic offset, with ``fast`` still on; it falls 307 to 508 us after the
start of the ramp (``main``).

Supply current
~~~~~~~~~~~~~~

.. image:: plots/supply_current.png

The current into the ``vdd`` pin, reference current excluded, awake into 33 pF and in power-down,
at each corner (``supply`` and ``ds_powerdown`` benches). Awake it barely moves over the
corners; in power-down it is highest when fast and hot. The power-down current was not broken
down by device.

Accuracy
~~~~~~~~

.. image:: plots/accuracy_histogram.png

The far end minus ``vg`` over the 50 mismatch samples of the ``accuracy`` bench at tt and 33 pF,
with their mean and 3 sigma either side, against the specification's limits. The mean is
0.37 mV and sigma 0.82 mV, so mean minus and plus 3 sigma are -2.10 and 2.84 mV. The mean is
mostly the OTA's systematic offset, since the output stage's 60 uA no longer matches the load's
ratio exactly.

Layout
------

Each block is drawn by a Magic Tcl script with the kit's device generators, and the macro by a
script that places the four blocks and wires the nets between them by hand. ``make macro`` writes
``build/layout/bias_driver.gds`` and the LEF abstract ``build/layout/bias_driver.lef``, pins on
their metal and the rest obstruction. Every cell passes DRC in KLayout and Magic and matches its
schematic in LVS, and the macro's LEF matches its layout (``signoff run`` of each block's
configuration and of ``signoff/macro.toml`` in the CI run named under Electrical
characteristics).

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (um)
     - Area (um²)
   * - ``master``
     - 98.5 × 126.0
     - 12,411
   * - ``ota``
     - 166.9 × 69.6
     - 11,606
   * - ``fbnet``
     - 48.9 × 216.4
     - 10,573
   * - ``pdctl``
     - 167.0 × 128.8
     - 21,504
   * - ``bias_driver``
     - 340.4 × 234.9
     - 79,945

.. image:: bias_driver_layout.png

The capacitors take the most area, about a quarter of the outline: C1 and the detector's CS are
stacked MIM pairs (cap_mim_m3_2 over cap_mim_m3_1), CF and the OTA's capacitors single MIM units.
The blocks fill 71% of the outline, and the corner above ``master``, about 100 × 100 um, is free.

In ``master`` the diode and every device that copies it stand in one row with dummies, the filter
resistor is 32 strips with dummies, and C1 shields ``vref`` between its ``vss`` plates. In ``ota``
the pair halves form a common-centroid quad, ABBA over BAAB, with dummy fingers at each end, in a
guard ring; the two cascodes stand side by side beside it, A B B A between dummies, the mirror
load and the second stage are interdigitated rows, and the compensation capacitor is a 2 × 2 array
of MIM units with the tail's two MIM units in a column beside it. In ``fbnet`` RF is six straight strips of res_high_po joined in
metal 1, with a dummy strip at each edge, and Riso one strip between two dummies; CF is six MIM
units in one column beside RF, with the bottom plates on ``out``. In ``pdctl`` the devices stand in
rows by function, with the switches on ``out``, ``line`` and ``fb`` at the edge where those nets
leave. In the macro ``fb`` runs on its own track from the OTA to the CF plate along the bottom
edge, and its branch up to the CF short in ``pdctl`` has a ``vss`` track between it and ``line``.
A ``vss`` track also runs between ``vref`` and ``pd`` up the gap beside ``master``.

Integration
-----------

A chip places ``bias_driver`` as a CLASS BLOCK from its LEF, 340.36 × 234.885 um with its origin
at the lower-left corner, and connects it with its own power grid and router. The place check of
``signoff/bias_driver.toml`` (``layout/place_check.tcl``, ``make place-check``) does that with the
flow's stock sky130hd setup: the macro at (130, 180) in a 600 um floorplan, the stock grid of
``pdn.tcl`` (met4 and met5 stripes of 1.6 um at about 27.2 um pitch, and the macro grid with its
2 um halo), the signal pins routed to IO pins, and one extra net between IO pins on opposite sides
of the floorplan. Both supplies connect, with 14 vias on ``vdd`` and 43 on ``vss``, and the route
has no violation, no unrouted pin and no wire inside the outline (rows ``place_*``, zero each).

.. list-table:: LEF pins, lower-left corner at (0, 0)
   :header-rows: 1
   :widths: 10 10 12 68

   * - Pin
     - Layer
     - Use
     - Shapes (x1 y1 x2 y2, um)
   * - ``vdd``
     - met4
     - POWER
     - 8.2 131.0 9.8 232.285; 26.2 131.0 27.8 232.285; 334.96 3.0 336.56 232.285
   * - ``vss``
     - met4
     - GROUND
     - the ring's sides, 0 0 1.8 234.885 and 338.56 0 340.36 234.885; 17.2 126.6 18.8 229.885;
       35.2 126.6 36.8 229.885; 283.4 10.7 285.4 229.885; 326.66 0 328.66 229.885
   * - ``iref``
     - met3
     - ANALOG
     - 0 99.8 2.65 100.2 (left edge)
   * - ``pd``
     - met2
     - SIGNAL
     - 104.3 0 104.7 3.2 (bottom edge)
   * - ``line``
     - met3
     - ANALOG
     - 284.8 229.385 340.36 229.785 (right edge, top)
   * - ``sense``
     - met3
     - ANALOG
     - 335.0 13.66 340.36 14.06 (right edge, bottom)

Supplies. Every supply pin is a metal 4 stripe labelled over its whole length, and the macro
draws no metal 5 of its own outside its blocks, so the metal 5 stripes of a grid that cross the
pins land met4-to-met5 vias on them. The blocks' own metal 5 (the stacked MIMs of ``master`` and
``pdctl``) lies in x 40.3 to 278.0, y 3.2 to 216.3, which the LEF obstructs on metal 5, so the
pins stand left and right of it. A chip's grid must cross the pins with metal 5 of both nets.

Routing. li1 to metal 4 are obstructed over the whole outline, with only the pin stubs cut out, so
no signal crosses the macro below metal 5. Metal 5 is free outside x 40.3 to 278.0, y 3.2 to
216.3, where the stock grid puts its stripes. ``iref``, ``line`` and ``sense`` are USE ANALOG:
route ``line`` from the near end and ``sense`` as a Kelvin connection from the far end of the bias
line, both away from clocks, and ``iref`` from its source with no other load.

Substrate. The macro's edge carries a p-tap ring under a 1.8 um metal 1 strap with a contact every
2 um, tied to the metal 4 ``vss`` ring by a stack about every 10 um: about 80 Ohm round the whole
strap, and at most about 10 Ohm from any point to a grid via, from the kit's sheet and via
resistances. No bench injects substrate current. An n-tap ring in n-well on ``vdd`` runs up the
right edge, where ``line`` and ``sense`` leave, which is the side to face the delay line.

The master device. The slaves in the delay cells copy ``MM``, so they should be drawn like it:
nfet_01v8, W = 5 um, L = 1 um, one finger, its gate running in the macro's y direction (R0), its
source on the macro's ``vss``. Its drain sits at about 0.32 V at tt (the operating point noted on ``xschem/master.sch``), held by the cascode ``MC`` at
the level that the cells' own cascodes give their slaves, and its gate ``vg`` at 0.767 V at tt.
``MM`` stands in ``master``'s mirror row with a dummy on its left and the bias stack on its right,
not in the middle of the row. The far end is regulated to ``vg`` against the macro's ``vss``
pin, so a DC difference between that pin and the slaves' sources appears one for one in the
slaves' gate voltage. The specification's ±6 mV leaves about 2.5 mV for it beside the macro's own
3.5 mV budget, so return the delay line's sources to the macro's ``vss`` with no more than about
1 mV dropped between them by the 16 cells' current (about 0.3 mA).

Real-number model
-----------------

``model/bias_driver.sv`` is a real-number SystemVerilog model of the macro for a chip's
mixed-signal simulation. It runs in Icarus 13 (``iverilog -g2012``) and needs no kit. Its states
are those of the circuit, and each is moved once a time step ``DT`` (0.25 ns) along its own
exponential, the others held still:

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - State
     - Equation
   * - ``vref``
     - relaxes to ``vg`` with ``TAU_REF``, or with ``TAU_REF_FAST`` while ``fast`` is on;
       ``vg = VG_VT + (VG_NOM - VG_VT)·sqrt(iref/IREF_NOM)``
   * - ``vo``, the OTA behind ``RO``
     - one pole of ``A0`` and ``UGF`` about its follower level ``vref + VOS``, each step's move
       limited to ``SR_UP·DT`` and ``SR_DOWN·DT``, inside 0 V to ``vdd - VO_DROP``; off, and
       ``out`` free of it, until ``T_OTA_ON`` after ``en``
   * - ``out``
     - the node between ``RO``, the path to the far end (``RISO``, shunted by ``RB`` while
       ``fast`` is on, plus ``RLINE``) and the clamp ``RCLAMP`` while ``en`` is low
   * - ``q_fb``, the RF·CF state
     - the charge on ``CF`` and ``CFB`` at ``fb``, fed through ``RF`` from the far end, and
       through ``RSHORT`` from ``out`` while ``fast`` is on; ``v_fb = (q_fb + CF·v_out)/(CF + CFB)``
   * - line, the Riso·CL state
     - four equal sections of ``CLOAD/4``, joined by ``RLINE/4``, charged from ``out`` through
       the path and a quarter of ``RLINE``, from ``fb`` through ``RF`` at the far end, and by the
       input currents ``ikick``; the four move together by the matrix exponential of the ladder,
       one for Riso alone and one for Riso bypassed
   * - hold, ``en``, one-shot
     - the supply is good above ``VDD_GOOD_RISE`` and until it falls below ``VDD_GOOD_FALL``,
       while ``iref·ITIME_RATIO`` exceeds ``ITIME_GOOD``; ``en`` follows ``T_EN`` after ``pd``
       falls with the supply good; ``fast`` (bypass, CF short, filter short) stays on for
       ``T_ONESHOT`` after that, and whenever ``en`` is low

Real ports carry no current, so the line is a parameter of the model (``CLOAD``, ``RLINE``, in
four sections as the delay line's four groups of cells) and the chip's delay cells enter through
``ikick``. The model starts from its operating point, as
ngspice's ``.op`` does: awake with no current in RF, Riso or the line, or powered down with every
node at 0 V.

.. list-table::
   :header-rows: 1
   :widths: 12 12 12 64

   * - Pin
     - Type
     - Direction
     - Description
   * - ``vdd``
     - real
     - input
     - Supply voltage (V)
   * - ``iref``
     - real
     - input
     - Reference current into the macro (A)
   * - ``pd``
     - logic
     - input
     - Power-down, high = down
   * - ``ikick[4]``
     - real
     - input
     - Current that the delay cells put into each line section, near to far; ``ikick[3]`` is the
       far end (A)
   * - ``viref``
     - real
     - output
     - Voltage of the ``iref`` pin, for a reference source with a source impedance
   * - ``vline``
     - real
     - output
     - Near end of the line (V)
   * - ``vsense``
     - real
     - output
     - Far end of the line (V)
   * - ``en``, ``fast``
     - logic
     - output
     - The controller's state, for observation

Parameters
~~~~~~~~~~

The ``model`` bench (``benches/model.py``, a command bench of ``signoff/bias_driver.toml``) takes
every parameter from block runs at the corner it is given, through the same netlists as every
other bench: every block from its extraction. It writes them into ``bias_driver_params.svh`` in its run folder. ``make
model-params`` copies that file at tt into ``model/params_tt.svh``, and the delay cells' current
over one period into ``model/kick_period_tt.txt``; both say so in their first lines.

.. list-table::
   :header-rows: 1
   :widths: 20 16 64

   * - Parameters
     - Block deck
     - Measured as
   * - ``VG_NOM``, ``VG_VT``, ``R_IREF``, ``ITIME_RATIO``
     - ``master.sp``
     - ``vg`` at 20 and 10 uA from an ideal source, the ``iref`` pin above ``vg``, the ``itime``
       sink over the reference current
   * - ``TAU_REF``, ``TAU_REF_FAST``
     - ``master.sp``
     - the -3 dB corner from ``vg`` to ``vref``, with ``fast`` low and high
   * - ``A0``, ``UGF``, ``RO``, ``CFB``
     - ``ota.sp``
     - open-loop gain at 10 Hz and unity-gain frequency, loaded with CF to ground and Riso into
       the line; output impedance at 1 MHz; capacitance at ``inn`` at 1 MHz, plus ``fbnet``'s
       ``fb`` to substrate and a fixed 40 fF for the top level's wiring, the capacitance from
       ``fb`` to ``vss`` on the macro's flat extraction (7 fF more to ``out`` is left out)
   * - ``VOS``, ``VO_DROP``, ``SR_UP``, ``SR_DOWN``
     - ``ota_slew.sp``
     - as a follower loaded as above: its DC error, its output driven high below ``vdd``, the
       steepest rise and fall of a 0.3 V step
   * - ``SR_UP_WAKE``, ``SR_DOWN_WAKE``, ``T_OTA_ON``
     - ``ota_slew.sp``
     - loaded as in wake-up, CF shorted and the line through ``RB`` in parallel with Riso: the
       steepest rise from 0 V after ``en``, the steepest fall of a 0.3 V step, and the time from
       ``en`` to half its level, less the slew's part and ``RO`` times the load
   * - ``RISO``, ``RF``, ``CF``
     - ``fbnet.sp``
     - DC currents with 10 mV across each resistor, and CF from an AC current at 1 MHz
   * - ``RB``, ``RSHORT``, ``RSHORT_HALF``, ``RCLAMP``, ``T_EN``, ``T_ONESHOT``,
       ``VDD_GOOD_RISE``, ``VDD_GOOD_FALL``, ``ITIME_GOOD``
     - ``pdctl.sp``
     - switch currents with 10 mV across them in power-down and during the one-shot, the CF
       short at the line's level and at half of it; ``en`` and ``fast`` after a ``pd`` release;
       ``en`` on a supply ramp up and down over 40 us; ``en`` on an ``itime`` ramp
   * - ``Q_OPEN_OUT``, ``Q_OPEN_LINE``, ``Q_OPEN_FB``
     - ``pdctl_open.sp``
     - the charge into ``out``, ``line`` and ``fb``, each held at the line's level, as the bypass
       and the CF short open at the end of the one-shot; the model puts it onto the RF-CF state
       and the line at that moment
   * - ``CLOAD``, ``RLINE``
     - ``load.sp``
     - the bench load's capacitance at 10 kHz, and its DC resistance from near end to far end
   * - delay cells' current
     - ``cells.sp``
     - the current into each of the four sections, each held at ``vg`` by a source, from the 16
       cells at 100 MHz, over the fifth period

``make model`` runs the kickback, wake-up and ``pd`` pulse cases on the model from the committed
parameters.

Agreement with the transistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ``model`` bench of the CI run named under Electrical characteristics, at 10 pF,
where every block is extracted. The kickback case is that of the ``kickback`` bench, 0.5 pC at the
far end; undershoot is the far end's excursion below its level after the kick. The wake-up cases
are those of the ``wake`` bench, into 100 and 10 pF; the ``pd`` pulse case holds ``pd`` high for
3 us with the macro settled, and gives the time from its fall until the far end is back within
1 mV for good; the release step is the far end's move as the wake switches open. Only the
recovery time is held by a row (``model_agreement``, within 15%).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, model / transistors
     - ss_cold, model / transistors
     - ff_hot, model / transistors
   * - Kickback recovery to 1 mV (us)
     - 0.440 / 0.443
     - 0.481 / 0.486
     - 0.403 / 0.405
   * - Recovery error of the model (%)
     - -0.68
     - -0.92
     - -0.66
   * - Peak of the kick (mV)
     - 94.5 / 92.5
     - 94.2 / 91.8
     - 94.6 / 92.7
   * - Undershoot after the kick (mV)
     - 0.553 / 0.557
     - 0.497 / 0.501
     - 0.619 / 0.624
   * - Wake-up to 1%, 100 pF (us)
     - 1.06 / 1.04
     - 1.20 / 1.15
     - 0.964 / 0.932
   * - Wake-up to 1%, 10 pF (us)
     - 0.264 / 0.234
     - 0.490 / 0.592
     - 0.235 / 0.284
   * - Overshoot on release, 10 pF (mV)
     - 0.08 / 7.26
     - 17.2 / 21.2
     - 0.11 / 73.3
   * - Release step as the switches open, 10 pF (mV)
     - -1.50 / -2.07
     - -1.40 / -1.45
     - -1.58 / -2.39
   * - Return within 1 mV after a 3 us ``pd`` pulse, 10 pF (us)
     - 3.01 / 2.92
     - 3.18 / 3.00
     - 2.90 / 2.89
   * - Far end minus ``vg`` before the kick (mV)
     - 0.465 / 0.457
     - 0.360 / 0.362
     - 0.741 / 0.727

The model is good for kickback at every load (within 1%), for wake-up into 100 pF (within 5%), for
the far end's level, offset included, and for the return after a ``pd`` pulse (within 7%, the model
late, since the block decks sink exactly 2 uA of ``itime`` where the macro gives about 2.1 uA, so
its one-shot runs about 4% long). It is weakest on the release into 10 pF. The transistors'
cascode-compensated OTA overshoots there by 7, 21 and 73 mV, where the model's one-pole OTA gives
0.1, 17 and 0.1 mV, since it does not end its slew as the transistors' does; its wake-up there is
13% slow at tt and 17% fast at ss_cold and ff_hot, and the step as the switches open is 28% and
34% small at tt and ff_hot, where the model divides the charge into ``out`` between ``RO`` and the
line by their conductances alone. The transistors' overshoot here comes from the model bench's
run of the ``wake`` deck, which steps at most 10 ns; ``ds_wake`` at 2 ns gives 7.0, 20.7 and
61.6 mV (Power-down and release). Before the release charge and the wake-up slew were added, the
return after a ``pd`` pulse was 77 to 81% early and wake-up into 10 pF 14% slow.

The model's line has the bench line's four sections, so in both the far section takes the charge
first, and the kick's peaks agree.

Long record
~~~~~~~~~~~

A record that CI cannot afford on transistors: the far end over 1 ms with the delay line switching
at 100 MHz, on the model at tt into 33 pF, the ``main`` bench's load (``make model-record``, from
``model/params_tt.svh`` and ``model/kick_period_tt.txt``). The cells' current into each of the
four sections over one period, taken from the transistors by ``cells.sp`` (at the far section
its peak is 51 uA, ``kick_far_peak_ua`` of the model bench at tt; the net charge a period is
+0.06 fC, which the period recorded had not quite settled), is put into the line period after
period. ``model/tb_long.sv``
writes each period's mean, least and greatest far end and every step of the last 100 us, and
``model/record.py`` reads them.

.. list-table::
   :header-rows: 1

   * - Figure, model
     - Value
   * - Ripple, last 100 us, peak to peak
     - 0.81 mV
   * - Ripple, last 100 us, rms
     - 197 uV
   * - Lines at 100, 200 and 300 MHz, last 100 us
     - 5.1, 118 and 11.0 uVrms
   * - Mean over the last 100 us, against the level before the clock
     - +0.01 uV
   * - Largest move of the period mean over the record
     - 76 uV, at about 2 us

The transistors' ``main`` bench runs the same cells on the same load for 2 us at tt, from 800 us
in normal mode, and prints 0.90 mV of ripple, peak to peak, in the CI run named above. The line mostly rings at 200 MHz, since the cells switch on both clock edges.
The mean over each period rises by 76 uV within the first 2 us, with Riso·CL, and returns to the
level before the clock with RF·CF (10 us at tt), where it stays to the end of the record.

.. image:: plots/long_record.png

What the model leaves out
~~~~~~~~~~~~~~~~~~~~~~~~~

* Noise: the model is silent. Take the far-end noise from the Noise and Jitter curves.
* The OTA's second pole, so it cannot ring. This is how the planted fault ``fault_circuit_model``
  is caught: the macro rings after a kickback while the model, built from its unchanged blocks,
  does not.
* Supply rejection, and any dependence on ``vdd`` beyond the hold and the output swing.
* The wake follower's small-signal behaviour beyond a first-order path through ``RB``, so the
  overshoot on release into 10 pF (see Power-down and release) is 15 to 39% off.
* The reference filter's slow-reference detector: ``fast`` is not raised while the reference
  current rises.
* The parameters of one corner at a time; mismatch is not in it.
* The line is four equal RC sections; a chip's line of another shape needs its own sections.

Only the kickback recovery is held by a row (``model_agreement``); the other figures are printed
beside the transistors' and gate nothing.

Not simulated, and marginal
---------------------------

These limits of what was run apply to every figure above.

* The transistor corners sf and fs, supply and temperature crossed against the process, and
  passives skewed against the transistors are run only once, outside CI, at ten crossings of the
  specification's ranges (the Crossings record). They are not in the table above.
* Mismatch is simulated only for the far-end error row (50 samples at each corner) and the
  mismatch wake-up row (20 samples at ss_cold). Every other figure is nominal.
* The wiring between the blocks is in the simulation of one row only, ``kickback_recovery_macro``,
  on the macro's flat extraction; it gives the same recovery as the four extracted blocks to
  0.001 us. Every other row runs the extracted blocks under the hand-written top level without
  that wiring, which adds 40 fF from ``fb`` to ``vss``, 7 fF to ``out`` and 0.7 fF to ``line``.
* The extractions hold capacitance only. Wire resistance, antennas and the voltage across each
  device are not checked.
* Noise comes from ``.noise`` with the delay cells still. ngspice devices are silent in a
  transient, so the jitter is an estimate.
* No bench covers the supply below 1.62 V (see Brown-out), a short ``pd`` pulse, other ``pd``
  levels, an open ``sense``, or a reference current other than 20 uA.
* The 25 nV/rtHz noise stretch row, and the project's own row at the same figure, are missed at
  10 and 100 pF at tt and ff_hot, and 1 pC of kickback at 10 pF does not recover within 2 us at tt
  and ff_hot. Both stay open in ``signoff/pending``: under the specification's bounds on RF/Riso
  and RF·CF the thermal noise of Riso and RF alone is about 25 nV/rtHz at 27 °C, and a network that
  recovers 1 pC within 2 us at ff_hot would pass the 40 nV/rtHz limit there (design review,
  Margins at every load).
* The far end overshoots on release into 10 pF (see Power-down and release), which no row holds.
* At the sf_cold crossing the ``itime`` cascode in ``master`` keeps 53 mV of saturation margin,
  the least of any device at any corner (``saturation`` on the schematic).
* Closest to their limits are the two ratios of ``fbnet``, RF/Riso and RF·CF/(Riso·100 pF), then
  the noise at 100 kHz at ff_hot (37.4 nV/rtHz at worst, at 22 pF), the heavy-load kickback at
  ss_cold (1.87 us at 100 pF) and the wake follower's phase margin at ff_hot into 10 pF. RF/Riso is
  set by the strip count and barely moves over the corners. At the crossings RF·CF/(Riso·100 pF)
  reached 9.49 with high passives, against its limit of 10.
