Design review
=============

The plan was reviewed before design work by reading and hand calculation, and again later for two
cases found by a second reading. Each finding is kept below with the case that fails, how serious
it is, what was done, and the run or test that now covers it. Benches are named as in
``signoff/bias_driver.toml``.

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
     - Not built yet. ``ota`` and ``fbnet`` get layouts, their own configuration of kind analog,
       and the ``stability`` and ``kickback`` benches then run their extracted netlists at every
       corner and load; until then both rows are listed in ``signoff/pending``.
     - pending: the layouts of ``ota`` and ``fbnet``.
   * - S2
     - The hold waited for the OTA's bias current, which the hold itself switches off, so the
       macro could stay in power-down for good after power-up or after any ``pd`` pulse.
     - serious
     - ``master`` has an always-on output ``itime`` that sinks 2 uA from ``pdctl``. The hold
       checks that current and the one-shot is timed by it, and ``en`` switches only the OTA's
       own bias.
     - ``main`` (power-up), ``wake`` (release after power-down), and the project's own row
       ``late_reference``, where the reference current arrives 20 us after the supply.
