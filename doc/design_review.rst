Design review
=============

The plan was reviewed before design work by reading and hand calculation, and again later for two
cases found by a second reading (R1 to R5, S1, S2). The first cut was then reviewed on its
netlists, benches and waveforms, simulated at the crossings, through mode changes and faults, and
with each device's saturation margin printed (C1 to C6). Each finding is kept below with the case
that fails, how serious it is, what was done, and the run or test that now covers it. Benches are
named as in the configurations under ``signoff/``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The master's flicker noise reaches ``inp`` unfiltered and the OTA passes it to the far end
       with a gain of 1 at 100 kHz: 52 nV/rtHz at tt against the 40 nV/rtHz limit.
     - serious
     - An RC reference filter between ``vg`` and ``inp``, shorted by ``fast`` in power-down and
       during wake-up. As built it is 2 MOhm of res_high_po and 26 pF of MIM, a corner of 3 kHz,
       since 20 pF left the filter resistor's own noise over its share at ff_hot.
     - ``noise`` at 10 and 100 pF on every corner, which prints each block's share.
   * - R2
     - A supply ramp with ``pd`` tied low lets the one-shot run before the OTA can regulate, so
       the line is left short and RF moves the error onto CF, which then decays with RF·CF.
     - serious
     - A supply-good hold in ``pdctl`` keeps the macro in power-down until ``vdd`` is above about
       1.45 V and the reference current flows.
     - ``main``, which starts from a 30 us supply ramp with ``pd`` tied low.
   * - R3
     - With 40 um² input devices the far-end error reaches 4.9 to 5.6 mV at 3 sigma, and a
       50-sample estimate can print over 6 mV.
     - medium
     - Pair and mirror load of at least 100 um² each, with gm(load)/gm(pair) of 0.4 or less.
     - ``accuracy``, 50 mismatch samples at each of the three corners.
   * - R4
     - The OTA and RF noise shares were counted low; at ff_hot the passives are low and RF·CF is
       13.3 us, so RF alone gives 23.9 nV/rtHz.
     - medium
     - Tail current of 40 uA, the larger pair of R3, and the noise budget taken at ff_hot.
     - ``noise``, with each block's share.
   * - R5
     - With the slave diodes of the bench load on the macro's ``vdd``, the supply bench counts
       their 320 uA.
     - moderate
     - The bench load and the reference source sit on bench supplies of their own, and
       ``idd_ua`` is the macro's ``vdd`` pin alone.
     - ``supply``.
   * - S1
     - Phase margin and kickback are signed off on the schematic, while the specification holds
       them on the extracted layout. Wiring capacitance at the OTA's second-stage input could take
       the margin well below the schematic's and no run would show it.
     - serious
     - ``ota`` and ``fbnet`` are drawn in Magic Tcl, pass DRC and LVS in configurations of kind
       analog of their own, and every bench of the macro simulates their extractions
       (capacitance only).
     - ``phase_margin``, ``kickback_overshoot`` and ``kickback_recovery`` in
       ``signoff/bias_driver.toml``, on the extractions at every corner and load.
   * - S2
     - The hold waited for the OTA's bias current, which the hold itself switches off, so the
       macro could stay in power-down for good after power-up or after any ``pd`` pulse.
     - serious
     - ``master`` has an always-on output ``itime`` that sinks 2 uA from ``pdctl``. The hold
       checks that current and the one-shot is timed by it, and ``en`` switches only the OTA's
       own bias.
     - ``main`` (power-up), ``wake`` (release after power-down), and the project's own row
       ``late_reference``, where the reference current arrives 20 us after the supply.
   * - C1
     - A reference current that returns over 10 us after a 10 us loss: the hold releases at a
       fifth of the current, the one-shot ends while ``vg`` still rises, and the 53 us reference
       filter leaves the far end 7 to 20 mV below ``vg`` for tens of microseconds. The same with
       a reference that starts 20 us after the supply and ramps over 10 us.
     - serious
     - ``pdctl`` keeps the filter bypassed (``fast``) while the reference current still rises: a
       copy of ``itime`` against 1.5 times a copy from its 50 us low-passed gate voltage, parked
       at zero current while no ``itime`` flows. The Riso bypass and the CF short stay on the
       one-shot alone.
     - The project's own rows ``reference_start_slow``, ``reference_return_10us`` and
       ``reference_return_100us`` at 100 pF on every corner, each 20 us after the reference is
       complete, and ``make crossings``.
   * - C2
     - The wake follower's margin was estimated from a step's overshoot with a second-order fit,
       which read 3 to 14 degrees low against double injection.
     - moderate
     - The estimate is dropped. The follower is measured by double injection at the OTA's input,
       with pdctl's own bypass and CF-short devices and the bench line, on the drawn OTA. Rb was
       raised to 2.1 kOhm of poly, since the margin was 46.6 degrees at ff_hot and 10 pF with
       1.05 kOhm.
     - ``follower_phase_margin`` in ``signoff/ota.toml`` (``follower`` bench), at 10 and 100 pF
       on every corner, and ``make crossings``.
   * - C3
     - At ss_cold the OTA's pfet bias diode dropped 1.27 V, leaving the master's ``ibias``
       cascode ``MCB`` 26 mV out of saturation.
     - moderate
     - The bias diode and its mirror are units of W = 40 um, L = 1 um: ``MCB`` keeps 116 mV at
       ss_cold. The worst margin at ss_cold is now 60 mV (``MCT``), and 108 mV at ff, 1.62 V,
       110 °C.
     - The ``saturation`` bench of ``make crossings`` (a ``--schematic`` run), recorded in
       ``doc/crossings.rst``. Not a sign-off row.
   * - C4
     - Every release overshoots the far end at 10 pF, 24 to 57 mV above its final value for 55
       to 210 ns. The wake row holds only 100 pF.
     - moderate
     - ``wake`` prints the far-end overshoot at 100 pF and 10 pF. The larger Rb of C2 brought it
       to 18 to 30 mV at 10 pF over the sign-off corners, and at most 34 mV at the crossings.
     - A printed figure of ``wake``, shown in the datasheet's wake-up curve and stated under
       Power-down and release. No row holds it.
   * - C5
     - ``main``'s figure is the RF·CF tail of the supply ramp, about 1.2 mV at tt, not the static
       error of 0.1 to 0.2 mV.
     - minor
     - ``main`` prints the error just before the clock starts and at the end of the record, and
       the README says what the row's figure holds. The hold does not wait for the supply to stop
       rising.
     - ``function_typical`` and ``function``, with the two printed figures.
   * - C6
     - Below the supply range the hold trips late: on a 1 us fall to 1.2 V only at the bottom, and
       on a slow sag at ff_hot the far end stands 21 mV high between 1.32 and 1.276 V.
     - minor
     - Not changed: all of it lies below the specified 1.62 V.
     - Not covered by a kept bench. The datasheet's Brown-out section states what the design-time
       runs showed below 1.62 V, and that a chip that can brown out should raise ``pd``.
