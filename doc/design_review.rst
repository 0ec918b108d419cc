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

Review of the drawn blocks, the model and the datasheet
-------------------------------------------------------

With ``ota`` and ``fbnet`` drawn, the macro was reviewed again on a clean clone, through 66
mode-change runs, the crossings, and the model against the transistors on cases it was not tuned
on (D1 to D7 and five lesser notes). "Before" figures are from the CI run of commit a32cf0c
(``ota`` and ``fbnet`` extracted, ``master`` and ``pdctl`` schematics) or from the review;
"after" figures are from the CI run named in the README's Results, every block extracted.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - ``make`` on a fresh clone stopped: ``main`` needs the layouts, which only ``make layout``
       wrote, and CI never ran ``make`` alone.
     - serious
     - ``main`` depends on the netlists and the layouts; ``.ci/run`` runs ``make clean``,
       ``make`` and ``make test``.
     - ``.ci/run`` on a clean clone.
   * - D2
     - ``main`` clocked the cells from 40 us, while ``fast`` still shorted the filter (it fell
       142 to 254 us after the supply ramp): the function rows read -1.21, -0.03 and -2.35 mV
       with the filter out of circuit.
     - serious
     - The clock starts at 800 us, after ``fast`` falls (306 to 507 us with the detector of D4),
       with a 200 ns step before it. ``main`` prints ``fast`` during the clock, its fall and the
       error before and after the clock, and gives ``line_error_mv`` only if ``fast`` is below
       0.1 V throughout: 0.084, -0.079 and 0.188 mV (tt, ss_cold, ff_hot), ``fast`` at most
       0.8 mV during the clock.
     - ``function_typical`` and ``function`` (``main``).
   * - D3
     - The kickback bench took the last crossing of 1 mV inside its window, so a slow tail that
       left the band late read as an early recovery: 2 pC gave 1.07 us.
     - serious
     - ``kickback`` gives a recovery only if the far end is back within 1 mV at the end of its
       window, and prints the undershoot and the residual there; ``kickback_1pc`` does the same
       for 1 pC over 21 us. At 0.5 pC and 10 pF: 0.73, 0.81 and 0.67 us, undershoot 0.55,
       0.49 and 0.61 mV, residual -0.46, -0.43 and -0.49 mV. At 1 pC: 3.58, 0.90 and 4.66 us,
       undershoot 1.09, 0.98 and 1.22 mV, so 1 pC at 10 pF does not recover within 2 us at tt
       and ff_hot. The same guard is on every measure with ``cross=last`` or ``fall=last``
       (``ds_kickback``, ``wake``, ``ds_wake``, ``ds_power_up``, ``ref_ramp``, ``ref_return``,
       the model's ``pdctl`` deck).
     - ``kickback_recovery``; the 1 pC figures are printed and gate nothing.
   * - D4
     - A reference ramped in over 400 us or 1 ms was held within ±6 mV only by 0.6 mV at tt
       (-5.4 mV). Ramps in between were worse: -6.0 mV at tt over 500 us and -6.5 mV at ss_cold
       over 600 us (``ref_ramp``, every block extracted), since ``fast`` fell about 400 us into
       the ramp.
     - moderate
     - The detector's slow copy is doubled to 100 us by stacking a cap_mim_m3_2 on each unit of
       its capacitor, in the same area (see ``doc/failures.rst``). 400 us: 0.32, 0.24 and
       0.36 mV; 1 ms: -3.41, -4.02 and -2.80 mV. Over nine ramps from 400 us to 2.5 ms at the
       three corners the worst is -4.02 mV (1 ms, ss_cold; ``signoff sim ... ref_ramp`` while
       designing). The filter now opens 290 to 480 us after a step of the reference.
     - ``reference_ramp_400us`` and ``reference_ramp_1ms``, the project's own rows.
   * - D5
     - At a reference loss the hold tripped, ``fast`` closed the bypass, ``vref``'s charge went
       back onto ``vg``, ``itime`` returned for a moment and ``en`` pulsed again: three ``en``
       edges at tt.
     - moderate
     - ``fast`` is an AOI21 that stays low while no ``itime`` flows, so no charge is shared at
       the trip. ``ref_return`` counts the ``en`` edges while the reference is away: one at
       every corner, and the returns stay within 1.0 to 2.2 mV.
     - ``reference_loss_trip`` (exactly one edge), the project's own row.
   * - D6
     - The model lacks the step that the wake switches give the line when they open, and the
       slew into 10 pF: its wake-up is 14% slow at 10 pF and its return after a ``pd`` pulse
       77 to 81% early.
     - moderate
     - The model injects the charge that pdctl's switches give ``fb`` and the line when the
       one-shot ends, and slews at the rate measured into the wake-up load; both come from block
       runs (datasheet, Real-number model).
     - The ``model`` bench prints wake-up and overshoot at 10 pF and the return after a 3 us
       ``pd`` pulse beside the transistors'. They gate nothing.
   * - D7
     - Mid-band supply rejection is 25 dB near 3 MHz at ff_hot, and nothing states what the
       supply may carry.
     - moderate
     - Cascode compensation, under E3 below.
     - ``supply_rejection`` and ``supply_step_move``; ``make datasheet`` plots the rejection
       that ``psrr`` sweeps to 100 MHz and states the supply noise that the noise rows allow.
   * - L1
     - ``follower.sp`` typed the sizes of ``fbnet`` and pdctl's switches.
     - minor
     - It includes the built netlists of ``pdctl`` and ``fbnet``, with pdctl awake; the row's
       figures stay 61.14 and 76.5 degrees at tt.
     - ``follower_phase_margin`` (``signoff/ota.toml``).
   * - L2
     - ``MCT`` kept 45 mV of saturation margin at sf_cold, and the saturation bench covered
       ``master`` and ``ota`` only.
     - minor
     - ``MCT`` is W = 1.7 um, L = 0.35 um: 53.3 mV at sf_cold, the worst of 13 corners; the bench
       also prints pdctl's mirrors and the one-shot's current source, 280 mV or more everywhere.
     - ``saturation`` with ``--schematic`` at the sign-off corners and the crossings, run while
       designing; ``make crossings`` runs it too. Not a sign-off row.
   * - L3
     - Kickback recovery at 100 pF is 2.6 to 3.1 us, set by Riso·CL.
     - minor
     - Riso is 12 kOhm and RF 1.26 MOhm, with CF and both locked ratios unchanged (see Margins
       at every load): 1.56 to 1.87 us at 100 pF.
     - ``kickback_recovery_heavy`` at 33 and 100 pF, the project's own row.
   * - L4
     - The missed stretch row was absent from ``signoff/pending``.
     - minor
     - A comment line there keeps it in view with its best figure.
     - ``signoff/pending``.
   * - L5
     - The leaf schematics are typed out by scripts as grids of labelled devices.
     - minor
     - The four sheets are drawn in xschem with wires, in signal flow, with the reason for each
       size and the node voltages at tt beside them. The scripts are gone.
     - LVS of each drawn block against its sheet's netlist.

Margins at every load
---------------------

The specification holds kickback at 10 pF and noise against 40 nV/rtHz, and asks for a line
that is quiet and stable at every load. The project adds rows of its own, at every corner:
0.5 pC recovered within 2 us at 33 and 100 pF, 1 pC within 2 us at 10 pF, 25 nV/rtHz at
100 kHz at 10 and 100 pF, 60 degrees of phase margin from 10 to 300 pF, and the margin of the
far end's own pole pair (below). The network was worked out on paper first, with the OTA taken as
ideal, so that ``out`` is held still above the RF·CF corner. With T = RF·CF, τL = Riso·CL,
k = RF/Riso and m = RF·CF/(Riso·100 pF), the impedance at the far end is

   Z(s) = Riso · sT / (T·τL·s² + T·s + 1)

which is Riso/(1 + sτL) divided by 1 + 1/(sT(1 + sτL)): the far end sits in an outer loop of
one integrator and one pole.

Kickback. A charge Q at the far end leaves a fast part that decays with about τL and a tail of
-Q·Riso/T = -Q/(m·100 pF), which returns with about T. At 100 pF the 0.5 pC step is 5 mV and
recovery to 1 mV takes about 2.1·Riso·CL, so Riso = 20 kOhm gave 2.6 to 3.1 us and Riso must be
about 13 kOhm or less. The tail of 1 pC is 1.19 mV at tt (m = 8.46), 1.33 mV at ff_hot (7.53) and
1.06 mV at ss_cold (9.45), whatever Riso. Under the locked m of at most 10 at every corner, m can
be at most 8.9 at tt, so the tail of 1 pC always leaves the 1 mV band and comes back after about
T·ln(tail/1 mV) = m·Riso·100 pF·ln(tail/1 mV). Inside 2 us at ff_hot that needs Riso of about
7 kOhm or less.

Noise. At 100 kHz and 10 pF the line follows ``out`` plus Riso's own noise, and RF's noise
current reaches ``out`` through CF:

   vn² = 4kT · (Riso + k / ((2π·100 kHz·m·100 pF)² · Riso))

The first term grows with Riso and the second falls with it. At k = 105 and m = 8.46 the least
sum is at Riso = 19.4 kOhm and is 25.3 nV/rtHz at 27 °C, before the OTA (11 nV/rtHz), the master
and its filter (6) and the bench (3) are added. With the locked ratios at their edges (k = 100,
m = 10) it is 22.9 nV/rtHz at 27 °C and 25.9 at 110 °C. So 25 nV/rtHz at 10 pF is out of reach
at tt and ff_hot whatever Riso. A smaller Riso also moves the line's pole above 100 kHz, so the
100 pF figure rises towards the 10 pF one.

Trade. At ff_hot, the second term times the 1 pC recovery time is k·ln(tail/1 mV)/((2π·100
kHz)²·m·100 pF), about 0.1 Ohm·s. Recovering 1 pC within 2 us there puts RF's noise alone near
36 nV/rtHz at 110 °C, and with the OTA over the locked 40 nV/rtHz. The 1 pC row is therefore out
of reach beside the locked noise row. More OTA current lowers only the OTA's 11 to 15 nV/rtHz
(the pair's thermal noise is 9.6 of the 11.2 at tt), which does not change either conclusion, so
the OTA is left as it is.

Four networks were run at the three corners (``doc/attempts/``), with RF = 105·Riso and CF
unchanged, so that both locked ratios stay where they were (105.0 to 105.4 and 7.53 to 9.45). The
worst over the three corners:

.. list-table::
   :header-rows: 1

   * - Riso (kOhm)
     - 0.5 pC at 100 pF (us)
     - 1 pC at 10 pF (us)
     - Noise at 10 pF, ff_hot (nV/rtHz)
     - Noise at 33 pF, ff_hot
     - Noise at 100 pF, ff_hot
     - Phase margin (deg)
   * - 10
     - 1.56
     - 2.52
     - 38.8
     - 39.4
     - 37.0
     - 72.7
   * - 12, as built
     - 1.87
     - 2.93
     - 37.2
     - 37.4
     - 33.2
     - 72.0
   * - 14
     - 2.17
     - 3.39
     - 36.2
     - 36.1
     - 30.3
     - 72.4
   * - 20, before
     - 3.08
     - 4.71
     - 34.7
     - 33.5
     - 23.8
     - 71.9

The 10, 14 and 20 kOhm networks were run with ``fbnet`` as a schematic plus its extracted 0.3 pF;
the 12 kOhm row is the drawn network, every block extracted. Riso = 12 kOhm meets the heavy-load
kickback row with 0.13 us to spare and keeps 2.6 nV/rtHz under the locked noise limit at every
load (ff_hot, 37.4 nV/rtHz at worst, at 18 and 33 pF, in a sweep of 10 to 100 pF while
designing); 10 kOhm would leave 0.6 nV/rtHz at 33 pF. The rows ``kickback_recovery_1pc`` and
``noise_100k_margin`` stay in ``signoff/pending`` with these records.

Stability with no test point. On the macro's flat extraction ``fb`` and ``inn`` are one net, so
the loop cannot be broken there. ``zout`` injects 1 A of AC current at the far end, and
``post/zoutmargin.py`` reads the group delay of the far end's impedance at its extremum, takes
Q = π·f·tg, and turns Q into the phase margin of a loop of one integrator and one pole (the
method of "Evaluate Feedback Stability When There's No Test Point", Electronic Design, 2012).
That loop is exactly the outer loop above, so the figure is the margin of the far end's own pole
pair: 90 degrees less atan(ωc·τL), where |1/(sT(1 + sτL))| = 1. It is not the margin that double
injection measures at ``fb``, which is set where the fast loop through CF crosses over at 12 to
14 MHz; Riso and the load hide that crossover from the far end, whose impedance there is the
load's own. The two figures therefore differ, and both are printed; ``zout_margin`` holds the
outer one at 45 degrees or more on the macro's flat extraction (``signoff/macro.toml``) and on the
four extracted blocks (``signoff/bias_driver.toml``).

Review of the whole macro drawn
-------------------------------

With all four blocks drawn and assembled, the macro was reviewed on a clean clone as a chip team
receives it: its LEF and GDS placed with the flow's stock sky130hd grid and routed, and runs of
supply rejection, reference breaks and steps, power-down and kickback at every load (E1 to E6 and
five lesser notes, L6 to L10). "Before" figures are from the review or from the new benches run on the
blocks as they were; "after" figures are from the CI run named in the README's Results, every
block extracted.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - With the flow's stock sky130hd grid (``pdn.tcl``, met4 and met5 stripes), ``vdd`` got
       12 vias and ``vss`` none: the ``vss`` port was a 1.6 um square label on the met5 strap, and
       the LEF's met4 obstruction covered the band below it, so no via could land.
     - serious
     - The macro draws no metal 5 of its own. ``vss`` is a metal 4 ring at the outline's edge,
       with stripes, and ``vdd`` metal 4 stripes; each pin is labelled over its whole length.
       The chip's metal 5 crosses them where the blocks' own metal 5 (the stacked MIMs of
       ``master`` and ``pdctl``) leaves room, left and right of it: 14 vias on ``vdd`` and 43 on
       ``vss`` in the place check, against 12 and none before.
     - ``place_check`` (``layout/place_check.tcl``): rows ``place_unconnected_supply``,
       ``place_route_violations`` and ``place_unrouted_pins``, each zero, the project's own;
       the fault ``fault_vss_pin`` (the ``vss`` label cut back to a square) fails the first.
   * - E2
     - ``iref`` away for a short time, 10 ns edges: the check of the reference current tripped the
       hold with no delay, and the slow copy was parked. On ``ref_break`` (1 us away) with the
       blocks as they were, two ``en`` edges and the far end 781 mV down at tt and 10 pF (755 mV
       at 100 pF), a trip 0.22 us after the current fell (0.33 at ss_cold, 0.16 at ff_hot), and
       ``fast`` on afterwards.
     - serious
     - In ``pdctl`` the loss of the current starts a timer (1.44 MOhm into 2.3 pF, read by an
       inverter near ``vdd`` - \|Vtp\|) and only its end trips the hold and parks the slow copy;
       a return clears it at once. With that alone the OTA's bias, copied from ``vg``, still
       collapsed in the break and the far end moved -36 to -43 mV at 10 pF, so the master's bias
       stack and its cascode now take their gates from ``vref``, which the filter holds.
     - ``reference_break_en``, ``reference_break_fast`` and ``reference_break_move`` at 10 and
       100 pF, and ``reference_loss_delay`` (at least 2 us), the project's own rows on
       ``ref_break``; ``reference_loss_trip`` still holds exactly one edge for a 10 us loss.
   * - E3
     - ``vdd`` reached the far end at -22.3, -22.9 and -20.8 dB near 4 MHz at 10 pF (``psrr``,
       the blocks as they were), and a 50 mV step of ``vdd`` with a 1 ns edge moved it 3.7, 3.4
       and 4.3 mV (``supply_step``). The Miller capacitor tied the gate of the pfet output stage
       to ``out``, so above the dominant pole ``out`` followed ``vdd``.
     - serious
     - Cascode compensation: Cc runs from ``out`` to the source of an lvt cascode on the pair's
       drain, a low-impedance node, and a matched cascode sits on the other drain, so the pair's
       gate-drain capacitance no longer sees a node that moves with ``vdd`` (see Supply
       rejection below). 41.1 to 42.5 dB at 10 pF, worst at 10 MHz, and 61.1 to 62.5 dB at
       100 pF; the step moves the far end 0.42 to 0.45 mV. The gain margin is 10.7 to 11.1 dB.
     - ``supply_rejection`` (at least 40 dB from 1 kHz to 10 MHz at 10 and 100 pF) and
       ``supply_step_move`` (at most 1 mV), the project's own rows.
   * - E4
     - The substrate ring was a 0.17 um tap in li1 only, about 1,150 um long, tied to ``vss`` at
       three points: about 17 kOhm up the left edge and 26 kOhm along the top.
     - moderate
     - The tap ring carries a 1.8 um metal 1 strap with a contact every 2 um and a stack to the
       metal 4 ``vss`` ring about every 10 um: about 80 Ohm round the whole strap and at most about
       10 Ohm from any point to a grid via (from the kit's sheet and via resistances). An n-well
       ring on ``vdd`` runs up the right edge, the side that faces the delay line.
     - DRC and LVS of the macro (``signoff/macro.toml``). No bench injects substrate current.
   * - E5
     - A router ran a net across the macro on metal 3, 0.4 um inside its top edge and 2.8 um from
       ``line``; ``iref``, ``line`` and ``sense`` were USE SIGNAL.
     - minor
     - The LEF obstructs li1 to metal 4 over the whole outline, with only the pin stubs cut out;
       ``iref``, ``line`` and ``sense`` are USE ANALOG. The datasheet's Integration section says
       where a router may cross.
     - ``place_macro_crossings`` (zero): the place check routes a net between IO pins on
       opposite sides of the floorplan, which now goes round the macro.
   * - E6
     - ``.ci/run`` took about 29 minutes on a clean clone against the 7 min 19 s that the README
       stated; most CPU went to ``wake``, ``main``, ``ref_ramp``, ``accuracy`` and ``kickback``.
     - moderate
     - Every row measures what it did before. ``kickback`` keeps the 0.5 pC case and
       ``kickback_1pc`` runs 1 pC at 10 pF only, where its row is; both windows keep their length.
       ``kickback`` and ``wake`` step at most 10 ns outside the edges that set their own
       breakpoints (the figures moved by less than 0.2%). ``ref_ramp`` and ``ref_return`` end
       21 us after the reference is complete, since their rows read the far end at 20 us; the
       filter's opening some hundreds of us later is printed by ``make datasheet``. The release
       into 10 pF left ``wake`` for ``ds_wake``, and ``make`` builds without simulating.
     - The README's time of a clean-clone run: 10 min 55 s on 8 cores for commit d39fd83, with an
       empty HOME.
   * - L6
     - ``vref`` left its shield on a metal 3 track 1.1 um from ``pd`` for 76 um (3.9 fF).
     - minor
     - A ``vss`` track runs between them up the left gap: 0.15 fF on the macro's extraction.
     - Extraction of the macro (``signoff extract signoff/macro.toml bias_driver``).
   * - L7
     - ``fb``'s branch to the CF short ran 31 um beside ``line`` and crossed ``line`` and ``out``
       (0.67 fF to ``line``).
     - minor
     - Not moved to fbnet's plate side: the CF top plate is walled off from pdctl by the ``out``
       bottom-plate strip, and a way out would need metal 5. A ``vss`` track on metal 3 now runs
       between the branch and ``line`` where they run side by side: 0.10 fF from ``fb`` to
       ``line``, the crossings included.
     - Extraction of the macro, as for L6.
   * - L8
     - The master diode ``MM`` sits at the end of its row, so the slaves' match rests on how the
       chip draws them, which the datasheet did not say.
     - minor
     - The datasheet gives ``MM``'s geometry, orientation and drain voltage and the ``vss`` return
       it assumes (Integration).
     - Datasheet.
   * - L9
     - Benches with supply ripple or long clocking need a tight reltol: 30 mV at 20 MHz on
       ``vdd`` for 40 us gave +13 mV on ``vref`` at the default.
     - minor
     - ``supply_step`` runs at reltol 1e-5. ``main`` clocks the cells for 2 us only; at 1e-5 its
       row moved by 7 uV at tt (0.072 against 0.065 mV, a run while designing that took five
       times as long), so it keeps the default.
     - ``supply_step_move``; ``function`` and ``function_typical``.
   * - L10
     - 29% of the outline lies outside the blocks, mostly a corner of about 100 × 100 um above
       ``master``; stacked MIMs and a dense floorplan would reach about 33,000 um².
     - minor
     - Not done yet: the second output, ``cbuf``, is still to be placed, and the floorplan is
       redone once the circuits stop changing.
     - Not covered.

Supply rejection
----------------

In the Miller OTA the compensation capacitor joined the gate of the pfet output stage to ``out``.
Above the dominant pole it shorts the two, the output device becomes a diode to ``vdd``, and
``out`` follows ``vdd``: -0.9 dB at 1 MHz and -1.3 dB at 3 MHz, open loop, with the network and
the 10 pF load on ``out`` and ``inn`` held for AC (a deck run on the schematic at tt while
designing, not kept). Only the loop gain, 12.8 dB near 3 MHz, and the Riso·CL pole (about -10 dB
at 4 MHz with 10 pF) then stand between the supply and the far end, which gives the -22 dB that
``psrr`` read. A second path ran from ``vdd`` into ``vref``: the mirror node and the output
stage's gate move with ``vdd``, and the pair's gate-drain capacitance couples them onto ``vref``,
whose only hold at high frequency is the 26 pF of the filter: -48 to -50 dB from 30 kHz to
3 MHz with the loop closed, -43.6 dB at worst.

The new OTA keeps the output device's gate free. Lvt cascodes (W/L 40/0.5) sit on both of the
pair's drains, and the compensation capacitor runs from ``out`` to the source of the one on the
output side, a node of about 1/gm of the cascode, so the capacitor's current still integrates on
the first stage's output while that output is no longer tied to ``out``. The mirror load and the
output stage both sit on ``vdd`` through equal source resistors, so the output device's gate
follows ``vdd`` and its current stays still. Open loop, ``out`` moves -30.6 dB at 1 MHz and
-29.6 dB at 3 MHz against ``vdd``, and with a loop gain of 14.5 dB there the far end sees -44 dB
or less up to 10 MHz at 10 pF (``supply_rejection``). The cascodes hold the pair's drains still,
so the gate-drain capacitance no longer sees ``vdd``: ``vref`` moves -82 to -86 dB from 30 kHz to
3 MHz, -69.6 dB at worst. The same design-time decks gave these figures on the schematic.

The cascodes need headroom at 1.62 V and -20 °C. The old load (W/L 100/1, a source-gate voltage
of 1.14 V at ss_cold) left them 31 to 69 mV, so the load and the output stage are now L = 0.35 um
(W 300 and 4 × 150 um) with source resistors of 1.3 kOhm on the output stage, and the cascode's
gate ``vcn`` sits a lvt diode and 4.6 kOhm above the tail, which tracks the pair's own
gate-source voltage over temperature. Over the sign-off corners and the ten crossings the
``saturation`` bench (schematic, run while designing on the committed sources) gives the pair
67.6 mV or more (ss_cold_plow), the cascodes 57.0 mV or more (sf_cold) and the tail 208 mV or
more; the worst device of the macro stays the master's ``MCT``, 53.3 mV at sf_cold.

The first cut cost the gain margin. Above about 20 MHz the loop gain flattened near
gm(pair)/gm(cascode), since the cascode's 1/gm at its source sits in series with the capacitor,
and a signal at ``inn`` moved the tail, which the other half of the pair passed on to the
capacitor: the loop gain stayed near -4 dB from 20 to 60 MHz with its phase through -180 degrees
near 65 MHz, and 2.2 pF of MIM on the tail left 4.8 to 5.3 dB extracted. A resistor in series
with the capacitor made the loop unstable. Each cascode now carries 9 uA more than its half of
the pair, sunk by 42 kOhm of res_high_po (a transistor sink of the same current added flicker
noise: 20 against 14.5 nV/rtHz from the OTA at 100 kHz), the cascodes are W = 60 um, and an lvt
MOS capacitor of 1000 um² holds the tail. Extracted, the gain margin is 10.7 to 11.1 dB and the
phase margin 72.6 to 74.0 degrees at every load (``stability``, 10 to 300 pF). Two units of the
second stage's sink were removed to pay for the current, so it runs at 60 uA and the OTA draws
about 149 uA (schematic operating point at tt, with ``ibias``); the macro takes 154 uA at tt. The
output stage's current no longer matches the load's ratio exactly, so the far end now sits 0.4 to
0.8 mV above ``vg`` (``function``), and mean plus 3 sigma reaches 3.3 mV at ff_hot, within the
3.5 mV budget. The wake follower keeps 61.2 degrees or more, and the noise at ff_hot and 10 pF is
37.4 nV/rtHz against 37.2 before. The release into 10 pF overshoots more than before (see the
README's Results). The stronger cascodes cost 2 dB of rejection: 41.1 dB at ff_hot and 10 pF, and
40.2 dB at the worst crossing (ss_lowv_hot). Over the ten crossings the gain margin is 9.8 dB at
its lowest (ss_cold_plow) and the phase margin 68.8 degrees (``psrr`` and ``stability`` at 10 pF,
run while designing on the committed sources).
