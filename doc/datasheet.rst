bias_driver datasheet
=====================

``bias_driver`` is a SKY130 hard macro that drives the NMOS bias line of a 16-cell
current-starved delay line in a delay-locked loop. Noise on that line becomes clock jitter, so the
macro is built for low noise at the far end of the line, and it stays stable into any load from
10 to 100 pF. It runs from one 1.8 V supply on 1.8 V devices and takes a 20 uA reference current.

A cascoded diode master turns the reference current into the master gate voltage ``vg``, and a
2 MOhm, 26 pF filter cleans it into ``vref``. A two-stage Miller OTA copies ``vref`` onto the line
through an isolation resistor Riso. Two feedback paths meet at the OTA's inverting input ``fb``.
RF senses the far end of the line through the ``sense`` pin and sets the DC level, so the far end
sits at ``vg`` plus the OTA's offset whatever current the line draws. CF closes the fast loop at
the OTA output ``out``, and Riso keeps the load's pole and zero well below the crossover, so the
phase margin barely moves with the load. A power-down controller holds the line at 0 V while
``pd`` is high, the supply is low or no reference current flows, and wakes the macro in a timed
sequence.

::

                                     out          Riso 20 kOhm                  line
   iref ──►┌──────────┐ vref ┌───────┐   ┌───────────/\/\/\──────────────────────────►  bias line,
           │  master  ├─────►│ +     ├───┤                                              10 to 100 pF
           │  + ref   │ibias │  ota  │   │ CF 8 pF
           │  filter  ├─────►│       │  ═╪═
           │          │      │ -     │◄┐ │            RF 2.1 MOhm                  sense
           └──┬───▲───┘      └───▲───┘ └─┴── fb ──────/\/\/\──────────────────────◄──  far end
        itime │   │ fast         │ en
   pd ──►┌────▼───┴─┐────────────┘
         │  pdctl   │ supply-good hold, one-shot, clamp of out, Riso bypass, CF short
         └──────────┘

The four blocks are leaf schematics (``master``, ``ota``, ``fbnet``, ``pdctl``) under a
hand-written SPICE top level. ``ota`` and ``fbnet`` are drawn, and every figure of the macro below
simulates their Magic extractions. ``master`` and ``pdctl`` are not drawn yet and are simulated
as schematics with junction areas and estimated wire loads.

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
     - ``ota`` and ``fbnet`` extracted by Magic (capacitance only), ``master`` and ``pdctl`` as
       schematics, and estimated wire loads between the blocks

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
       it in over 10 us, and lose it for 10 us and ramp it back over 10 and 100 us.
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
   * - Power-down (``pd`` high, supply not good, or no reference current)
     - 0
     - on
     - on
     - on
     - none, line at 0 V
   * - Wake (one-shot running, about 2.5 us)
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

.. TODO: figure from build/datasheet/figures.txt
   (supply current in power-down, ds_powerdown bench)

When ``pd`` falls with the supply good, the OTA's bias returns and a one-shot timed by ``itime``
on a MIM capacitor starts. While it runs, the bypass (2.1 kOhm of poly and a switch), the CF short
and ``fast`` stay on, and the OTA drives the line as a follower through the bypass. When the
one-shot ends the switches open with the far end, ``out`` and ``fb`` already at ``vg``, so no
RF·CF tail is left. The ``wake_up`` row gives the time from the ``pd`` edge to within 1% of the
final far-end voltage at 100 pF, and ``wake_up_mismatch`` the same over 20 mismatch samples at
ss_cold. On the ``pdctl`` block bench, run while designing and not kept, the one-shot lasted 2.25
to 2.78 us (mean and 3 sigma of mismatch) at every corner.

Into 10 pF the far end overshoots its final value on release, by 17.8 mV at tt, 19.6 mV at
ss_cold and 30.3 mV at ff_hot (``wake`` bench, ``signoff sim`` with ``ota`` and ``fbnet``
extracted). Into 100 pF there is no overshoot. The overshoot is printed, and no row
holds it.

A new ``pd`` pulse discharges the timing capacitor and restarts the sequence. No kept bench
checks a short ``pd`` pulse, or ``pd`` raised again while the one-shot runs.

Power-up
~~~~~~~~

The supply-good hold keeps the macro in power-down until ``vdd`` is high enough and the master's
``itime`` current flows, so a supply ramp with ``pd`` tied low ends in the wake sequence above.
The ``function_typical`` and ``function`` rows come from this case: every supply ramps from 0 V
over 30 us with ``pd`` tied low, and the 16 delay cells are clocked at 100 MHz for 2 us from 10 us
after the ramp ends. The figure is the far end minus ``vg`` averaged over the clocking, and it
still carries the small RF·CF tail of the ramp, since the hold does not wait for the supply to stop
rising.

On a slow supply ramp of the schematic, run while designing and not kept, the hold released at
1.42 V at tt, 1.48 V at ss_cold and 1.32 V at ff_hot, with about 50 mV of hysteresis. Under
mismatch on the ``pdctl`` block bench the threshold spread with a sigma of 12.8 mV, and the
highest rising threshold was 1.52 V at ss_cold. The same block bench ran supply ramps of 1, 30 and
300 us at the three corners, but the sign-off benches ramp over 30 us only.

.. TODO: figure from build/datasheet/figures.txt
   (release voltage and wake end on the 30 us ramp, ds_power_up bench)

Late or slow reference current
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The hold also sees the reference current, through ``itime``, which is never gated. While no
reference current flows the macro stays in power-down with the line at 0 V, and this includes a
reference lost while the macro runs. Once the current arrives, the one-shot runs as after a ``pd``
release.

A reference current that starts or returns slowly would leave ``vref`` behind ``vg`` once the
one-shot ends, by as much as the master moved within the filter's time constant. So ``pdctl``
compares a copy of ``itime`` with 1.5 times a copy taken from a 50 us low-passed version of its
gate voltage, and keeps ``fast`` on while the present current is the larger. ``vref`` then equals
``vg`` until the master has settled. The filter opened 94 to 229 us after the reference current
was complete (``fast_off_us`` of the three reference benches at the three corners, ``signoff sim``
with ``ota`` and ``fbnet`` extracted). Until then the master's noise reaches the line unfiltered,
so the noise rows do not hold in that window. At rest and after a ``pd`` release the detector
stays off.

Four rows hold the far end against ``vg`` at 100 pF in these cases:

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
   * - ``reference_return_10us``
     - Lost for 10 us while running, then ramps back over 10 us. Judged 20 us after the ramp ends.
   * - ``reference_return_100us``
     - Lost for 10 us while running, then ramps back over 100 us. Judged 20 us after the ramp
       ends.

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

The table below is generated from the values of the runs named in its title. Measured min and
max are taken over the corners and loads of the row, and typ is the tt figure, the worst over the
row's loads (— where the row is not run at tt). In the far-end error row, min is the lowest mean
minus 3 sigma over the corners, max the highest mean plus 3 sigma, and typ the mean at tt. The
status is signoff's verdict on the row. Stretch rows are printed and gate nothing. "Not run" marks
a row whose bench is not among the runs, and "not built" a row whose bench does not exist yet. signoff calls a run with some blocks extracted "on the
schematic", so the Source column names what each block was.

.. include:: datasheet_table.rst

Main curves
-----------

.. TODO: figure from build/datasheet/figures.txt (the run and netlists behind each plot)

Loop gain
~~~~~~~~~

.. image:: plots/loop_gain.png

The loop gain by Middlebrook's double injection between ``fb`` and the OTA input, magnitude and
phase against frequency (``stability`` bench). The crossover sits well above the pole and zero of
Riso with the load, so the phase margin barely moves between the lightest and the heaviest load.

.. TODO: figure from build/datasheet/figures.txt
   (crossover frequency and gain margin at each corner)

Phase margin against load
~~~~~~~~~~~~~~~~~~~~~~~~~

.. image:: plots/phase_margin_load.png

The phase margin at each corner against the load capacitance, from 10 pF to the 300 pF of the
stretch row, with the specification's 45 degrees (``stability`` bench).

.. TODO: figure from build/datasheet/figures.txt

Noise
~~~~~

.. image:: plots/noise.png

The far-end noise density against frequency at each corner into 10 and 100 pF, from ``.noise``
at ``sense``, with each block's share at tt (``noise`` bench). The master's flicker noise dominates
at the lowest frequencies, and the reference filter cuts it above its corner of about 3 kHz, so
Riso and RF dominate at 100 kHz.

.. TODO: figure from build/datasheet/figures.txt (block shares at 100 kHz)

Jitter
~~~~~~

.. image:: plots/jitter.png

The jitter that the far-end noise gives each delay cell, an estimate. On the left, the delay
through the 16 cells clocked at 100 MHz with their bias at the master gate level and 10 mV either
side (``ds_cell_delay`` bench), which gives the delay's sensitivity to the bias. On the right, the
far-end noise from ``.noise``, integrated from 1 kHz to a rising upper band edge and multiplied by
that sensitivity. ngspice has no periodic noise analysis, so the estimate takes the line's noise
with the cells at rest.

.. TODO: figure from build/datasheet/figures.txt
   (delay sensitivity in ps/mV and the jitter estimate)

Supply rejection
~~~~~~~~~~~~~~~~

.. image:: plots/psrr.png

The far-end response to a small signal on the ``vdd`` pin alone, against frequency, at each
corner (``ds_psrr`` bench). The load, the reference source and the ``pd`` buffer keep their quiet
supplies.

.. TODO: figure from build/datasheet/figures.txt (rejection at 1 kHz, 100 kHz, 1 MHz and worst)

Kickback
~~~~~~~~

.. image:: plots/kickback.png

The far end after 0.5 pC injected there in 1 ns at 10 pF, the charge that the slaves' gate-drain
capacitance couples when the cells switch, and the recovery time to 1 mV against the load
(``ds_kickback`` bench). The disturbance decays through Riso into the OTA output, and only a small
tail passes through RF.

.. TODO: figure from build/datasheet/figures.txt

Wake-up
~~~~~~~

.. image:: plots/wake.png

The far end after ``pd`` falls at 1 us, from 0 V to its final value at each corner into 10 and
100 pF, with the one-shot's bypass charging the line (``ds_wake`` bench). Into 10 pF the far end
overshoots before it settles.

.. TODO: figure from build/datasheet/figures.txt

Power-up
~~~~~~~~

.. image:: plots/power_up.png

Every supply ramped from 0 V over 30 us with ``pd`` tied low (``ds_power_up`` bench, delay cells
not clocked). Above, ``vdd``, ``en``, ``fast`` and the one-shot at tt. Below, the far end at each
corner, which rises once the hold releases, and ``vg`` at tt.

.. TODO: figure from build/datasheet/figures.txt (en release voltage and the error at 40 us)

Supply current
~~~~~~~~~~~~~~

.. image:: plots/supply_current.png

The current into the ``vdd`` pin, reference current excluded, awake and in power-down
(``supply`` and ``ds_powerdown`` benches).

.. TODO: figure from build/datasheet/figures.txt (power-down current and line level)

Accuracy
~~~~~~~~

.. image:: plots/accuracy_histogram.png

The far end minus ``vg`` over the 50 mismatch samples of the ``accuracy`` bench at tt and 33 pF,
with their mean and 3 sigma either side, against the specification's limits.

.. TODO: figure from build/datasheet/figures.txt

Layout
------

``ota`` and ``fbnet`` are drawn by Magic Tcl scripts with the kit's device generators. Both pass
DRC in KLayout and Magic and match their schematics in LVS.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (um)
     - Area (um²)
   * - ``ota``
     - 166.9 × 69.6
     - 11,606
   * - ``fbnet``
     - 52.2 × 216.4
     - 11,291

In ``ota`` the pair halves form a common-centroid quad, ABBA over BAAB, with dummy fingers at each
end, in a guard ring. The mirror load is interdigitated, and the Miller capacitor is a 2 × 2 array
of MIM units beside its nulling resistor.

.. image:: ota_layout.png

In ``fbnet`` RF is ten straight strips of res_high_po joined in metal 1, with a dummy strip at each
edge, and Riso one strip between two dummies. CF is six MIM units in one column beside RF, with the
bottom plates on ``out``.

.. image:: fbnet_layout.png

Real-number model
-----------------

.. TODO: model section

Not simulated, and marginal
---------------------------

These limits of what was run apply to every figure above.

* The transistor corners sf and fs, supply and temperature crossed against the process, and
  passives skewed against the transistors are run only once, outside CI, at ten crossings of the
  specification's ranges (the Crossings record). Every row was met there. They are not in the
  table above.
* Mismatch is simulated only for the far-end error row (50 samples at each corner) and the
  mismatch wake-up row (20 samples at ss_cold). Every other figure is nominal.
* ``master`` and ``pdctl`` are not drawn, so the macro has no complete layout and no LEF. Their
  schematics carry junction areas and estimated wire loads, and the wiring between the blocks is
  estimated too.
* The extractions hold capacitance only. Wire resistance, antennas and the voltage across each
  device are not checked.
* Noise comes from ``.noise`` with the delay cells still. ngspice devices are silent in a
  transient, so the jitter is an estimate.
* The real-number model's agreement row is not built yet.
* No bench covers the supply below 1.62 V (see Brown-out), a short ``pd`` pulse, other ``pd``
  levels, an open ``sense``, or a reference current other than 20 uA.
* The 25 nV/rtHz noise stretch row is missed at 10 pF at tt and ff_hot. The thermal noise of Riso
  and RF, under the specification's bound on RF·CF, sits about at that limit at 27 °C.
* The far end overshoots on release into 10 pF (see Power-down and release), which no row holds.
* At the sf_cold crossing the ``itime`` cascode in ``master`` keeps only 45 mV of saturation
  margin, below the 50 mV that the design keeps at the sign-off corners. Every row that depends on
  it is still met there.
* Closest to their limits are the two ratios of ``fbnet``, RF/Riso and RF·CF/(Riso·100 pF), then
  the noise at 100 kHz and the wake follower's phase margin, both at ff_hot into 10 pF. RF/Riso is
  set by the strip count and barely moves over the corners. At the crossings RF·CF/(Riso·100 pF)
  reached 9.49 with high passives, against its limit of 10.
