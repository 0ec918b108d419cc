Crossings
=========

The sign-off corners (tt, ss_cold, ff_hot) pair slow transistors with the cold end and low supply,
and fast ones with the hot end and high supply. The specification's ranges also allow the crossings
below, where a block can fail that passes at all three corners. ``make crossings`` runs every
bench of the macro once at each of them, without mismatch, with the configurations in
``crossings/``, which add these corners to the sign-off configurations:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transistors
     - Supply (V)
     - Temperature (°C)
     - Passives
   * - ff_lowv_hot
     - ff
     - 1.62
     - 110
     - typical
   * - ss_lowv_hot
     - ss
     - 1.62
     - 110
     - typical
   * - ss_cold_plow
     - ss
     - 1.62
     - -20
     - low
   * - ff_hot_phigh
     - ff
     - 1.98
     - 110
     - high
   * - sf_cold, fs_cold
     - sf, fs
     - 1.62
     - -20
     - typical
   * - sf_hot, fs_hot
     - sf, fs
     - 1.98
     - 110
     - typical
   * - sf_lowv_hot, fs_lowv_hot
     - sf, fs
     - 1.62
     - 110
     - typical

The ``accuracy`` bench is left out, since it exists for the mismatch row, and so is the
``wake_up_mismatch`` row (``--samples 0``). The ``saturation`` bench prints Vds - Vdsat of every
device meant to be saturated in normal mode, on the schematic (it needs the schematic's device
names), at the crossings and the sign-off corners. A series mirror stack is shown by its top
device. The tables below give each row's worst figure over its loads, as printed by
``crossings/table.py`` from the runs' ``spec/values.csv`` and logs.

Every row is met at every crossing in all three runs below. On the drawn macro, every block
extracted, the tightest figures are the follower's phase margin, 58.4 degrees at fs_hot and
10 pF, the noise at 100 kHz, 32.7 nV/rtHz at fs_lowv_hot and 10 pF, RF·CF/(Riso·100 pF), 9.49
with high passives, and the reference ramped in over 1 ms, -4.27 mV at ff_lowv_hot. The saturation
margin of the ``itime`` cascode ``MCT`` in ``master`` is 53 mV at sf_cold, the least of any
device anywhere: slow pfets raise the drop of ``pdctl``'s ``itime`` diode, which is the cascode's
drain. ``MCT`` was shortened to L = 0.35 um for it (45 mV before). The worst margins at the
sign-off corners are 101 mV (tt, ``master`` MT1), 73 mV (ss_cold, MCT) and 78 mV (ff_hot, MT1).

Before the layouts
------------------

Run with the benches and crossing corners of ``make crossings`` (``signoff sim`` of
``crossings/bias_driver.toml`` with ``--samples 0``, and the ``saturation`` bench with
``--schematic``), with every block a schematic carrying its estimated wire loads, after the
repair of the ``ibias`` cascode's headroom and before the repair of the reference filter's
bypass (C1 in ``design_review.rst``) and of the wake follower's Rb. The three benches of slowly
starting and returning references and the drawn blocks' own benches did not exist yet.

.. list-table:: Before the layouts: every block a schematic
   :header-rows: 1
   :stub-columns: 1

   * - Row
     - ff_lowv_hot
     - ss_lowv_hot
     - ss_cold_plow
     - ff_hot_phigh
     - sf_cold
     - fs_cold
     - sf_hot
     - fs_hot
     - sf_lowv_hot
     - fs_lowv_hot
   * - phase_margin
     - 75.75
     - 74.55
     - 72.6
     - 81.69
     - 80.36
     - 78.91
     - 76.22
     - 75.18
     - 75.76
     - 74.58
   * - phase_margin_300p
     - 76.03
     - 74.87
     - 72.84
     - 81.92
     - 80.56
     - 79.1
     - 76.5
     - 75.46
     - 76.06
     - 74.88
   * - noise_100k
     - 32.84
     - 32.83
     - 28.09
     - 31.66
     - 25.93
     - 25.86
     - 32.72
     - 32.74
     - 32.81
     - 32.84
   * - noise_100k_stretch
     - 32.84
     - 32.83
     - 28.09
     - 31.66
     - 25.93
     - 25.86
     - 32.72
     - 32.74
     - 32.81
     - 32.84
   * - noise_integrated
     - 42.42
     - 42.88
     - 36.52
     - 40.27
     - 34.48
     - 34.49
     - 42.48
     - 42.54
     - 42.61
     - 42.69
   * - kickback_overshoot
     - 0.5915
     - 0.5933
     - 0.6746
     - 0.5282
     - 0.5985
     - 0.5966
     - 0.5907
     - 0.5906
     - 0.5931
     - 0.5917
   * - kickback_recovery
     - 0.7929
     - 0.7425
     - 0.5904
     - 0.9094
     - 0.7248
     - 0.7194
     - 0.7654
     - 0.7655
     - 0.7677
     - 0.7663
   * - wake_up
     - 0.9511
     - 0.991
     - 0.9939
     - 0.9926
     - 1.097
     - 1.083
     - 0.9156
     - 0.9156
     - 0.9705
     - 0.9828
   * - supply_current
     - 141.3
     - 141.3
     - 147.9
     - 145.2
     - 146.6
     - 146.9
     - 145.3
     - 145.6
     - 141.1
     - 141.3
   * - function_typical
     - -0.7168
     - -0.4404
     - 0.08843
     - -2.773
     - -0.1127
     - 0.328
     - -2.282
     - -2.645
     - -0.3229
     - -0.8492
   * - function
     - -0.7168
     - -0.4404
     - 0.08843
     - -2.773
     - -0.1127
     - 0.328
     - -2.282
     - -2.645
     - -0.3229
     - -0.8492
   * - late_reference
     - 0.1418
     - 0.1126
     - -0.07823
     - 0.1
     - -0.1437
     - -0.01913
     - 0.08889
     - 0.09906
     - 0.1263
     - 0.136
   * - wake overshoot at 10 pF (mV)
     - 46.35
     - 53.07
     - 37.45
     - 34.32
     - 19.51
     - 30.64
     - 43.59
     - 47.93
     - 46.3
     - 52.38
   * - worst saturation margin (mV)
     - 107.8
     - 84.89
     - 67.33
     - 147.6
     - 45.3
     - 103
     - 107.3
     - 98.03
     - 100.4
     - 91.67

After the layouts
-----------------

Run by ``make crossings`` with ``ota`` and ``fbnet`` simulated from their Magic extractions
(capacitance only), ``master`` and ``pdctl`` as schematics, and every repair in place.

.. list-table:: After the layouts: ``ota`` and ``fbnet`` extracted
   :header-rows: 1
   :stub-columns: 1

   * - Row
     - ff_lowv_hot
     - ss_lowv_hot
     - ss_cold_plow
     - ff_hot_phigh
     - sf_cold
     - fs_cold
     - sf_hot
     - fs_hot
     - sf_lowv_hot
     - fs_lowv_hot
   * - phase_margin
     - 76.32
     - 75.54
     - 73.88
     - 82.06
     - 81.04
     - 80.08
     - 76.71
     - 76.08
     - 76.33
     - 75.57
   * - phase_margin_300p
     - 76.62
     - 75.88
     - 74.14
     - 82.31
     - 81.25
     - 80.28
     - 77.01
     - 76.38
     - 76.64
     - 75.89
   * - noise_100k
     - 32.83
     - 32.83
     - 28
     - 31.69
     - 25.91
     - 25.85
     - 32.71
     - 32.73
     - 32.81
     - 32.83
   * - noise_100k_stretch
     - 32.83
     - 32.83
     - 28
     - 31.69
     - 25.91
     - 25.85
     - 32.71
     - 32.73
     - 32.81
     - 32.83
   * - noise_integrated
     - 42.52
     - 43
     - 36.55
     - 40.39
     - 34.53
     - 34.54
     - 42.58
     - 42.64
     - 42.72
     - 42.79
   * - kickback_overshoot
     - 0.5892
     - 0.591
     - 0.6694
     - 0.5276
     - 0.5961
     - 0.5944
     - 0.5885
     - 0.5883
     - 0.5909
     - 0.5894
   * - kickback_recovery
     - 0.7933
     - 0.7429
     - 0.5911
     - 0.9098
     - 0.7252
     - 0.7199
     - 0.7659
     - 0.7659
     - 0.7682
     - 0.7668
   * - wake_up
     - 1.321
     - 1.348
     - 1.266
     - 1.424
     - 1.414
     - 1.403
     - 1.292
     - 1.29
     - 1.332
     - 1.347
   * - supply_current
     - 142.1
     - 141.9
     - 148.6
     - 146.2
     - 147.4
     - 147.6
     - 146
     - 146.5
     - 141.8
     - 142
   * - function_typical
     - -0.8382
     - -0.5437
     - 0.04066
     - -2.611
     - -0.04309
     - 0.05788
     - -2.232
     - -2.521
     - -0.4533
     - -0.9094
   * - function
     - -0.8382
     - -0.5437
     - 0.04066
     - -2.611
     - -0.04309
     - 0.05788
     - -2.232
     - -2.521
     - -0.4533
     - -0.9094
   * - late_reference
     - 0.2306
     - 0.1887
     - -0.01319
     - 0.2142
     - -0.05914
     - 0.05108
     - 0.2281
     - 0.203
     - 0.2166
     - 0.2094
   * - reference_start_slow
     - 3.251
     - 3.118
     - 1.726
     - 1.14
     - 2.537
     - 2.192
     - 2.104
     - 1.481
     - 3.519
     - 2.948
   * - reference_return_10us
     - 3.248
     - 3.196
     - 1.72
     - 1.13
     - 2.529
     - 2.206
     - 2.098
     - 1.539
     - 3.526
     - 2.907
   * - reference_return_100us
     - 1.786
     - 1.544
     - 0.4496
     - 2.2
     - 0.9245
     - 1.027
     - 1.556
     - 1.559
     - 1.661
     - 1.67
   * - follower_phase_margin
     - 58.9
     - 59.65
     - 61.61
     - 64.38
     - 64.13
     - 68.01
     - 58.94
     - 58.43
     - 58.81
     - 59.83
   * - rf_over_riso
     - 105.3
     - 105.3
     - 104.9
     - 105.4
     - 105.1
     - 105.1
     - 105.3
     - 105.3
     - 105.3
     - 105.3
   * - rfcf_over_riso_cmax
     - 8.48
     - 8.474
     - 7.503
     - 9.485
     - 8.457
     - 8.457
     - 8.477
     - 8.477
     - 8.477
     - 8.477
   * - wake overshoot at 10 pF (mV)
     - 25.58
     - 34.14
     - 26.1
     - 15.56
     - 7.778
     - 21.55
     - 21.93
     - 24.95
     - 26.02
     - 33.25
   * - worst saturation margin (mV)
     - 107.8
     - 84.89
     - 67.33
     - 147.6
     - 45.3
     - 103
     - 107.3
     - 98.03
     - 100.4
     - 91.67

The drawn macro
---------------

Run by ``make crossings`` with every block simulated from its Magic extraction (capacitance
only), after the repairs of the second review (the detector's 100 us slow copy, the loss trip,
``main`` in normal mode), on the commit that the README's Results name; the ``saturation``
bench on the schematic. The rows of ramps over 400 us and 1 ms and of the loss trip are new.

.. list-table:: The drawn macro: every block extracted
   :header-rows: 1
   :stub-columns: 1

   * - Row
     - ff_lowv_hot
     - ss_lowv_hot
     - ss_cold_plow
     - ff_hot_phigh
     - sf_cold
     - fs_cold
     - sf_hot
     - fs_hot
     - sf_lowv_hot
     - fs_lowv_hot
   * - phase_margin
     - 76.42
     - 75.63
     - 73.98
     - 82.17
     - 81.16
     - 80.2
     - 76.81
     - 76.17
     - 76.42
     - 75.65
   * - phase_margin_300p
     - 76.72
     - 75.97
     - 74.25
     - 82.43
     - 81.37
     - 80.41
     - 77.12
     - 76.48
     - 76.74
     - 75.98
   * - noise_100k
     - 32.73
     - 32.72
     - 27.88
     - 31.61
     - 25.83
     - 25.76
     - 32.61
     - 32.63
     - 32.71
     - 32.73
   * - noise_100k_stretch
     - 32.73
     - 32.72
     - 27.88
     - 31.61
     - 25.83
     - 25.76
     - 32.61
     - 32.63
     - 32.71
     - 32.73
   * - noise_integrated
     - 42.24
     - 42.71
     - 36.28
     - 40.11
     - 34.28
     - 34.28
     - 42.3
     - 42.35
     - 42.44
     - 42.5
   * - kickback_overshoot
     - 0.5879
     - 0.5899
     - 0.668
     - 0.5268
     - 0.5949
     - 0.5932
     - 0.5872
     - 0.5871
     - 0.5897
     - 0.5883
   * - kickback_recovery
     - 0.7952
     - 0.7447
     - 0.5924
     - 0.9119
     - 0.7268
     - 0.7216
     - 0.7677
     - 0.7678
     - 0.7699
     - 0.7686
   * - wake_up
     - 1.332
     - 1.366
     - 1.286
     - 1.438
     - 1.429
     - 1.425
     - 1.31
     - 1.302
     - 1.346
     - 1.359
   * - supply_current
     - 142.2
     - 142
     - 148.7
     - 146.4
     - 147.4
     - 147.7
     - 146
     - 146.6
     - 141.8
     - 142.1
   * - function_typical
     - 0.2006
     - 0.1644
     - -0.03677
     - 0.1786
     - -0.09455
     - 0.02581
     - 0.161
     - 0.1802
     - 0.1827
     - 0.1889
   * - function
     - 0.2006
     - 0.1644
     - -0.03677
     - 0.1786
     - -0.09455
     - 0.02581
     - 0.161
     - 0.1802
     - 0.1827
     - 0.1889
   * - late_reference
     - 0.2384
     - 0.1897
     - -0.01939
     - 0.2267
     - -0.06904
     - 0.04625
     - 0.2168
     - 0.2169
     - 0.217
     - 0.2117
   * - reference_start_slow
     - 2.245
     - 2.418
     - 1.354
     - 0.2204
     - 1.853
     - 1.643
     - 0.9308
     - 0.3769
     - 2.629
     - 2.14
   * - reference_ramp_400us
     - 0.5518
     - 0.4689
     - 0.06905
     - 0.6742
     - 0.1261
     - 0.2444
     - 0.4727
     - 0.4856
     - 0.5082
     - 0.5166
   * - reference_ramp_1ms
     - -4.269
     - -4.027
     - -2.044
     - 0.3695
     - -3.203
     - -3.083
     - -3.969
     - -3.749
     - -4.138
     - -4.15
   * - reference_return_10us
     - 3.049
     - 2.972
     - 1.528
     - 0.8828
     - 2.251
     - 1.958
     - 1.79
     - 1.227
     - 3.292
     - 2.722
   * - reference_return_100us
     - 1.764
     - 1.525
     - 0.4442
     - 2.148
     - 0.911
     - 1.012
     - 1.533
     - 1.534
     - 1.642
     - 1.648
   * - reference_loss_trip
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - follower_phase_margin
     - 58.9
     - 59.65
     - 61.61
     - 64.38
     - 64.13
     - 68.01
     - 58.94
     - 58.42
     - 58.81
     - 59.83
   * - rf_over_riso
     - 105.3
     - 105.3
     - 104.9
     - 105.4
     - 105.1
     - 105.1
     - 105.3
     - 105.3
     - 105.3
     - 105.3
   * - rfcf_over_riso_cmax
     - 8.48
     - 8.474
     - 7.503
     - 9.485
     - 8.457
     - 8.457
     - 8.477
     - 8.477
     - 8.477
     - 8.477
   * - wake overshoot at 10 pF (mV)
     - 24.81
     - 33.06
     - 24.6
     - 15.02
     - 7.247
     - 20.04
     - 21.21
     - 24.15
     - 25.24
     - 32.1
   * - worst saturation margin (mV)
     - 104.2
     - 77.65
     - 58.92
     - 145.3
     - 53.27
     - 93.49
     - 106.3
     - 91.23
     - 97.94
     - 83.47

The 12 kOhm network
-------------------

Run with Riso = 12 kOhm and RF = 1.26 MOhm, every block extracted: ``signoff sim crossings/bias_driver.toml
noise stability kickback --corner`` (the ten crossings) ``--samples 0``, while designing, not the whole
``make crossings``; the other benches were not rerun at the crossings. The worst figure over each
row's loads:

.. list-table:: The 12 kOhm network: every block extracted
   :header-rows: 1
   :stub-columns: 1

   * - Row
     - ff_lowv_hot
     - ss_lowv_hot
     - ss_cold_plow
     - ff_hot_phigh
     - sf_cold
     - fs_cold
     - sf_hot
     - fs_hot
     - sf_lowv_hot
     - fs_lowv_hot
   * - phase_margin_all_loads
     - 76.9
     - 76.1
     - 74.7
     - 82.4
     - 81.6
     - 80.7
     - 77.2
     - 76.6
     - 76.9
     - 76.1
   * - noise_100k
     - 33.6
     - 33.9
     - 30.6
     - 31.1
     - 27
     - 26.9
     - 33.6
     - 33.6
     - 33.7
     - 33.7
   * - kickback_recovery
     - 0.477
     - 0.446
     - 0.357
     - 0.546
     - 0.438
     - 0.435
     - 0.46
     - 0.46
     - 0.462
     - 0.461
   * - kickback_recovery_heavy
     - 1.85
     - 1.74
     - 1.37
     - 2.13
     - 1.68
     - 1.68
     - 1.79
     - 1.79
     - 1.79
     - 1.79
   * - kickback_recovery_1pc
     - 2.43
     - 2.32
     - 2.64
     - 0.609
     - 2.3
     - 2.28
     - 2.37
     - 2.37
     - 2.37
     - 2.37

Every row of the specification is met at every crossing. Of the project's own rows,
``kickback_recovery_heavy`` misses at ff_hot_phigh (fast transistors, 1.98 V, 110 °C, high
passives): 2.13 us at 100 pF, where Riso is at its highest. It is kept in view in
``signoff/pending`` as a comment; meeting it there would take Riso to about 11 kOhm and
about 0.6 nV/rtHz more noise at ff_hot. ``kickback_recovery_1pc`` and ``noise_100k_margin``
miss as they do at the sign-off corners.
