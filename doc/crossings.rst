Crossings
=========

The four corners of CI hold the supply, temperature and passives together
with the process. The specification's ranges (3.0 to 3.6 V, 0 to 85 C, and
the kit's bcs and wcs passives) allow more points than that. We ran the short
bench of each block once at seven of them:

- track for the buffer and the bias,
- step for the switch in track,
- sample for the boost, the device stress and the held output,
- loop for both phase margins.

The crossings stand in ``crossings/crossings.toml``, which includes the
sign-off configuration, so every bench and row is the same as in CI. It lies
outside ``signoff/``, so CI never runs it. Each figure below is from the
schematic, printed by ``make -j3 crossings`` on commit 6519f3e, which runs
``signoff sim crossings/crossings.toml BENCH --corner CROSSING --samples 0``
once for each bench and crossing. The whole set took about 33 minutes with
three runs at a time. The mismatch rows and the rows held at tt alone are
not judged at the crossings.

That commit predates the drawn input stage and the longer folding sources and
mirror of the offset work, so these crossings ran on the schematic input stage
and the first-cut folded cascode. They have not been run again since.

.. list-table::
   :header-rows: 1

   * - crossing
     - process
     - supply
     - temperature
     - res and cap
     - case
   * - fast_hot_low
     - ff
     - 3.0 V
     - 85 C
     - bcs
     - fast and hot at the low supply
   * - slow_cold_low_cbcs
     - ss
     - 3.0 V
     - 0 C
     - bcs
     - least boost at ss
   * - slow_cold_high_cwcs
     - ss
     - 3.6 V
     - 0 C
     - wcs
     - most boost, cold
   * - slow_hot_high_cwcs
     - ss
     - 3.6 V
     - 85 C
     - wcs
     - most boost, hot
   * - fast_cold_high_cwcs
     - ff
     - 3.6 V
     - 0 C
     - wcs
     - most boost at ff
   * - sf_hot_low
     - sf
     - 3.0 V
     - 85 C
     - typical
     - mixed skew
   * - fs_hot_low
     - fs
     - 3.0 V
     - 85 C
     - typical
     - mixed skew

Results
-------

Every row met its limit at every crossing, and no block stopped working. The
tightest cases are:

- ``boost_max`` and ``stress_vgs``: 3.224 V at slow_hot_high_cwcs and
  3.220 V at slow_cold_high_cwcs, against 3.3 V. Before the power-up hold the
  peak came from power-up and reached about 0.93 of the supply at ss, which
  would be about 3.33 V at 3.6 V. The steady share is about 0.895.
- ``boost_step``: 0.814 at fast_hot_low, and ``boost_track`` 0.816 there,
  against 0.8. ff with cap bcs gives the smallest share.
- ``rail_stress``: 1.192 at sf_hot_low against the guard of 1.25.

In each table a limit names its row. Figures without a row are printed by the
bench and stand here for completeness.

Track
~~~~~

.. list-table::
   :header-rows: 1

   * - figure
     - limit (row)
     - fast_hot_low
     - slow_cold_low_cbcs
     - slow_cold_high_cwcs
     - slow_hot_high_cwcs
     - fast_cold_high_cwcs
     - sf_hot_low
     - fs_hot_low
   * - ``hd3_dbc``
     - at most -66 (hd3_buffer)
     - -102.7
     - -100.1
     - -111.9
     - -110.9
     - -118.6
     - -99.39
     - -100.7
   * - ``pair_current_ua``
     - 450 to 550 (pair_current)
     - 508.9
     - 511.5
     - 524.6
     - 522.4
     - 523.3
     - 510.2
     - 510.7
   * - ``boost_vgs_ratio``
     - at least 0.8 (boost_track)
     - 0.8158
     - 0.8275
     - 0.8582
     - 0.8582
     - 0.8485
     - 0.8399
     - 0.8361
   * - ``track_error_mv``
     - at most 10 (track_error)
     - 1.38
     - 1.166
     - 1.116
     - 1.541
     - 0.9398
     - 1.677
     - 1.536
   * - ``hd3_p_dbc``
     - none
     - -102.7
     - -100.1
     - -111.9
     - -110.9
     - -118.6
     - -99.4
     - -100.7
   * - ``hd3_n_dbc``
     - none
     - -102.7
     - -100.1
     - -111.9
     - -110.9
     - -118.7
     - -99.39
     - -100.7
   * - ``offset_v``
     - none
     - -4.53e-14
     - 3.09e-14
     - 5.01e-14
     - 1.01e-14
     - 1.37e-14
     - -7.47e-14
     - 4.40e-14
   * - ``ipair_p_a``
     - none
     - 5.09e-04
     - 5.12e-04
     - 5.25e-04
     - 5.22e-04
     - 5.23e-04
     - 5.10e-04
     - 5.11e-04
   * - ``ipair_n_a``
     - none
     - 5.09e-04
     - 5.12e-04
     - 5.25e-04
     - 5.22e-04
     - 5.23e-04
     - 5.10e-04
     - 5.11e-04
   * - ``vgsp_min``
     - none
     - 2.447
     - 2.482
     - 3.089
     - 3.089
     - 3.055
     - 2.52
     - 2.508
   * - ``vgsn_min``
     - none
     - 2.447
     - 2.482
     - 3.089
     - 3.089
     - 3.055
     - 2.52
     - 2.508
   * - ``vdd_v``
     - none
     - 3
     - 3
     - 3.6
     - 3.6
     - 3.6
     - 3
     - 3
   * - ``errp_max``
     - none
     - 1.38e-03
     - 1.17e-03
     - 1.12e-03
     - 1.54e-03
     - 9.40e-04
     - 1.68e-03
     - 1.54e-03
   * - ``errn_max``
     - none
     - 1.38e-03
     - 1.17e-03
     - 1.12e-03
     - 1.54e-03
     - 9.40e-04
     - 1.68e-03
     - 1.54e-03
   * - ``tailp_min``
     - none
     - 0.6085
     - 0.4831
     - 0.4889
     - 0.5167
     - 0.5875
     - 0.5352
     - 0.5834
   * - ``tailn_min``
     - none
     - 0.6085
     - 0.4831
     - 0.4889
     - 0.5167
     - 0.5875
     - 0.5352
     - 0.5834
   * - ``offset_mv``
     - none
     - -4.53e-11
     - 3.09e-11
     - 5.01e-11
     - 1.01e-11
     - 1.37e-11
     - -7.47e-11
     - 4.40e-11
   * - ``boost_vgs_v``
     - none
     - 2.447
     - 2.482
     - 3.089
     - 3.089
     - 3.055
     - 2.52
     - 2.508
   * - ``tail_vds_min_v``
     - none
     - 0.6085
     - 0.4831
     - 0.4889
     - 0.5167
     - 0.5875
     - 0.5352
     - 0.5834

Step
~~~~

.. list-table::
   :header-rows: 1

   * - figure
     - limit (row)
     - fast_hot_low
     - slow_cold_low_cbcs
     - slow_cold_high_cwcs
     - slow_hot_high_cwcs
     - fast_cold_high_cwcs
     - sf_hot_low
     - fs_hot_low
   * - ``settle_ns``
     - at most 20 (settling)
     - 4.375
     - 3.021
     - 3.765
     - 5.066
     - 3.452
     - 5.232
     - 4.898
   * - ``boost_vgs_ratio``
     - at least 0.8 (boost_step)
     - 0.8136
     - 0.8253
     - 0.8572
     - 0.8572
     - 0.8475
     - 0.8380
     - 0.8341
   * - ``settle_rise_ns``
     - none
     - 4.375
     - 3.021
     - 3.765
     - 5.066
     - 3.452
     - 5.232
     - 4.898
   * - ``settle_fall_ns``
     - none
     - 4.373
     - 3.019
     - 3.764
     - 5.066
     - 3.451
     - 5.231
     - 4.896
   * - ``vgsp_min``
     - none
     - 2.45
     - 2.485
     - 3.093
     - 3.094
     - 3.059
     - 2.522
     - 2.51
   * - ``vgsn_min``
     - none
     - 2.441
     - 2.476
     - 3.086
     - 3.086
     - 3.051
     - 2.514
     - 2.502
   * - ``vdd_v``
     - none
     - 3
     - 3
     - 3.6
     - 3.6
     - 3.6
     - 3
     - 3
   * - ``boost_vgs_v``
     - none
     - 2.441
     - 2.476
     - 3.086
     - 3.086
     - 3.051
     - 2.514
     - 2.502

Sample
~~~~~~

.. list-table::
   :header-rows: 1

   * - figure
     - limit (row)
     - fast_hot_low
     - slow_cold_low_cbcs
     - slow_cold_high_cwcs
     - slow_hot_high_cwcs
     - fast_cold_high_cwcs
     - sf_hot_low
     - fs_hot_low
   * - ``sfdr_db``
     - at least 62 (sfdr)
     - 86.18
     - 84.78
     - 83.6
     - 85.55
     - 83.7
     - 91.95
     - 88.91
   * - ``gain``
     - 0.98 to 1.02 (function)
     - 1.004
     - 1.003
     - 1.001
     - 1.002
     - 1.003
     - 1.003
     - 1.002
   * - ``hold_change_mv``
     - at most 5 (hold_change)
     - 5.41e-04
     - 4.25e-04
     - 2.59e-04
     - 5.74e-04
     - 2.38e-04
     - 7.67e-04
     - 7.10e-04
   * - ``aperture_ns``
     - -1 to 3 (aperture)
     - 0.1108
     - 0.1696
     - 0.0727
     - 0.0840
     - -0.0115
     - 0.0994
     - 0.1306
   * - ``boost_vgs_max_v``
     - at most 3.3 (boost_max)
     - 2.568
     - 2.603
     - 3.22
     - 3.224
     - 3.186
     - 2.649
     - 2.626
   * - ``stress_vgs_v``
     - at most 3.3 (stress_vgs)
     - 2.568
     - 2.603
     - 3.22
     - 3.224
     - 3.186
     - 2.649
     - 2.626
   * - ``stress_vgd_v``
     - at most 3.3 (stress_vgd)
     - 2.558
     - 2.593
     - 3.206
     - 3.21
     - 3.172
     - 2.637
     - 2.615
   * - ``stress_vds_v``
     - at most 3.3 (stress_vds)
     - 2.19
     - 2.201
     - 2.305
     - 2.274
     - 2.328
     - 2.187
     - 2.184
   * - ``rail_stress_ratio``
     - at most 1.25 (rail_stress)
     - 1.146
     - 1.172
     - 1.091
     - 1.096
     - 1.097
     - 1.192
     - 1.162
   * - ``hd3_dbc``
     - none
     - -86.18
     - -84.78
     - -83.6
     - -85.55
     - -83.7
     - -91.95
     - -88.91
   * - ``vdd_v``
     - none
     - 3
     - 3
     - 3.6
     - 3.6
     - 3.6
     - 3
     - 3
   * - ``boost_vgs_max_ratio``
     - none
     - 0.8561
     - 0.8676
     - 0.8945
     - 0.8956
     - 0.8851
     - 0.8829
     - 0.8752
   * - ``rail_stress_v``
     - none
     - 3.437
     - 3.517
     - 3.926
     - 3.944
     - 3.949
     - 3.576
     - 3.485

The largest voltage between any two terminals of each switch device over the
sample run, power-up included, in volts. Ms, Mfollow, Msink and the dummy
switch (Mdummyn, Mdummyp) are held to 3.3 V by the stress rows. The others
are the listed devices on the rails (design review, R5).

.. list-table::
   :header-rows: 1

   * - device
     - fast_hot_low
     - slow_cold_low_cbcs
     - slow_cold_high_cwcs
     - slow_hot_high_cwcs
     - fast_cold_high_cwcs
     - sf_hot_low
     - fs_hot_low
   * - Ms
     - 2.568
     - 2.603
     - 3.22
     - 3.224
     - 3.186
     - 2.649
     - 2.626
   * - Mfollow
     - 2.558
     - 2.593
     - 3.206
     - 3.21
     - 3.172
     - 2.637
     - 2.615
   * - Mdummyn
     - 2.436
     - 2.45
     - 2.903
     - 2.99
     - 2.841
     - 2.495
     - 2.523
   * - Mdummyp
     - 1.92
     - 1.922
     - 2.363
     - 2.343
     - 2.41
     - 1.919
     - 1.922
   * - Msink
     - 1.191
     - 1.306
     - 1.346
     - 1.377
     - 1.203
     - 1.301
     - 1.229
   * - Mi1p
     - 3.103
     - 3.093
     - 3.699
     - 3.719
     - 3.691
     - 3.107
     - 3.109
   * - Mi1q
     - 3.103
     - 3.093
     - 3.699
     - 3.719
     - 3.691
     - 3.107
     - 3.109
   * - Mi1n
     - 3.047
     - 3.063
     - 3.663
     - 3.659
     - 3.648
     - 3.053
     - 3.052
   * - Mi1m
     - 3.058
     - 3.05
     - 3.656
     - 3.668
     - 3.653
     - 3.06
     - 3.06
   * - Mi2p
     - 3.103
     - 3.093
     - 3.699
     - 3.719
     - 3.691
     - 3.107
     - 3.109
   * - Mi2n
     - 3.099
     - 3.099
     - 3.698
     - 3.712
     - 3.688
     - 3.102
     - 3.104
   * - Mi3p
     - 3.089
     - 3.081
     - 3.699
     - 3.701
     - 3.704
     - 3.094
     - 3.085
   * - Mi3n
     - 3.074
     - 3.088
     - 3.699
     - 3.692
     - 3.688
     - 3.078
     - 3.076
   * - Mi4p
     - 3.089
     - 3.086
     - 3.699
     - 3.701
     - 3.704
     - 3.094
     - 3.085
   * - Mi4n
     - 3.101
     - 3.117
     - 3.73
     - 3.723
     - 3.714
     - 3.104
     - 3.106
   * - Mi5p
     - 3.333
     - 3.319
     - 3.926
     - 3.943
     - 3.949
     - 3.318
     - 3.334
   * - Mi5n
     - 3.272
     - 3.26
     - 3.882
     - 3.888
     - 3.899
     - 3.28
     - 3.253
   * - Mi6p
     - 3.333
     - 3.319
     - 3.926
     - 3.944
     - 3.949
     - 3.318
     - 3.334
   * - Mi6n
     - 3.292
     - 3.28
     - 3.887
     - 3.91
     - 3.909
     - 3.28
     - 3.294
   * - Mi7p
     - 3.06
     - 3.064
     - 3.668
     - 3.665
     - 3.667
     - 3.065
     - 3.06
   * - Mi7n
     - 3.06
     - 3.064
     - 3.668
     - 3.666
     - 3.667
     - 3.065
     - 3.06
   * - Mi8p
     - 3.048
     - 3.055
     - 3.661
     - 3.656
     - 3.657
     - 3.05
     - 3.048
   * - Mi8n
     - 3.064
     - 3.092
     - 3.674
     - 3.671
     - 3.673
     - 3.08
     - 3.088
   * - Mi9p
     - 3.229
     - 3.21
     - 3.813
     - 3.83
     - 3.837
     - 3.219
     - 3.226
   * - Mi9n
     - 3.22
     - 3.215
     - 3.835
     - 3.838
     - 3.841
     - 3.227
     - 3.209
   * - Mi10p
     - 3.281
     - 3.28
     - 3.885
     - 3.914
     - 3.915
     - 3.277
     - 3.28
   * - Mi10n
     - 3.255
     - 3.215
     - 3.86
     - 3.887
     - 3.887
     - 3.254
     - 3.234
   * - Mnor1p
     - 3.103
     - 3.093
     - 3.699
     - 3.719
     - 3.691
     - 3.107
     - 3.109
   * - Mnor1q
     - 3.177
     - 3.181
     - 3.802
     - 3.799
     - 3.801
     - 3.183
     - 3.171
   * - Mnor1n
     - 3.098
     - 3.089
     - 3.694
     - 3.713
     - 3.687
     - 3.102
     - 3.104
   * - Mnor1m
     - 3.182
     - 3.185
     - 3.807
     - 3.805
     - 3.807
     - 3.188
     - 3.175
   * - Mnor2p
     - 3.066
     - 3.069
     - 3.667
     - 3.674
     - 3.66
     - 3.068
     - 3.073
   * - Mnor2q
     - 3.187
     - 3.19
     - 3.813
     - 3.811
     - 3.812
     - 3.193
     - 3.181
   * - Mnor2n
     - 3.089
     - 3.099
     - 3.698
     - 3.706
     - 3.677
     - 3.098
     - 3.095
   * - Mnor2m
     - 3.192
     - 3.194
     - 3.818
     - 3.816
     - 3.817
     - 3.198
     - 3.185
   * - Mcharge
     - 3.096
     - 3.107
     - 3.7
     - 3.699
     - 3.705
     - 3.094
     - 3.096
   * - Mpass
     - 3.133
     - 3.271
     - 3.786
     - 3.76
     - 3.685
     - 3.188
     - 3.263
   * - Mlock
     - 3.133
     - 3.271
     - 3.786
     - 3.76
     - 3.685
     - 3.188
     - 3.263
   * - Mstart
     - 2.971
     - 2.978
     - 3.483
     - 3.517
     - 3.519
     - 3.007
     - 2.952
   * - Mstartc
     - 2.803
     - 2.898
     - 3.413
     - 3.387
     - 3.341
     - 2.823
     - 2.841
   * - Mground
     - 3.064
     - 3.092
     - 3.674
     - 3.671
     - 3.673
     - 3.08
     - 3.088
   * - Mprotect
     - 3.437
     - 3.517
     - 3.851
     - 3.862
     - 3.78
     - 3.576
     - 3.485
   * - Mdischarge
     - 3.074
     - 3.088
     - 3.699
     - 3.692
     - 3.688
     - 3.078
     - 3.076
   * - Mwaitp
     - 2.919
     - 2.933
     - 3.531
     - 3.518
     - 3.53
     - 2.918
     - 2.921
   * - Mwaitn
     - 3
     - 3
     - 3.6
     - 3.6
     - 3.6
     - 3
     - 3
   * - Mw1p
     - 3.008
     - 3.006
     - 3.607
     - 3.609
     - 3.606
     - 3.008
     - 3.008
   * - Mw1n
     - 3.022
     - 3.019
     - 3.622
     - 3.629
     - 3.62
     - 3.022
     - 3.025
   * - Mw2p
     - 3.022
     - 3.018
     - 3.622
     - 3.629
     - 3.624
     - 3.022
     - 3.025
   * - Mw2n
     - 3.022
     - 3.019
     - 3.622
     - 3.629
     - 3.62
     - 3.022
     - 3.025
   * - Mclamp
     - 2.437
     - 2.449
     - 2.902
     - 2.99
     - 2.846
     - 2.494
     - 2.523
   * - Mlift
     - 3.008
     - 3.006
     - 3.607
     - 3.609
     - 3.606
     - 3.008
     - 3.008
   * - Mpreset
     - 2.481
     - 2.49
     - 2.955
     - 3.048
     - 2.874
     - 2.545
     - 2.566

Loop
~~~~

.. list-table::
   :header-rows: 1

   * - figure
     - limit (row)
     - fast_hot_low
     - slow_cold_low_cbcs
     - slow_cold_high_cwcs
     - slow_hot_high_cwcs
     - fast_cold_high_cwcs
     - sf_hot_low
     - fs_hot_low
   * - ``pm_track_deg``
     - at least 60 (phase_margin_track)
     - 78.7
     - 76.43
     - 78.6
     - 82.02
     - 77.2
     - 81.95
     - 80.48
   * - ``pm_hold_deg``
     - at least 60 (phase_margin_hold)
     - 81.96
     - 85.04
     - 82.34
     - 85
     - 79.67
     - 86.07
     - 85.7
   * - ``ugf_track_mhz``
     - none
     - 281.1
     - 314.0
     - 283.3
     - 246.8
     - 291.9
     - 262.6
     - 264.1
   * - ``pm_track_p_deg``
     - none
     - 78.7
     - 76.43
     - 78.6
     - 82.02
     - 77.2
     - 81.95
     - 80.48
   * - ``pm_track_n_deg``
     - none
     - 78.7
     - 76.43
     - 78.6
     - 82.02
     - 77.2
     - 81.95
     - 80.48
   * - ``pm_track_v_deg``
     - none
     - 92.15
     - 89.02
     - 89.19
     - 93.46
     - 87.67
     - 95.04
     - 93.37
   * - ``ugf_hold_mhz``
     - none
     - 254.5
     - 304.1
     - 261.0
     - 226.1
     - 263.4
     - 239.4
     - 244.4
   * - ``pm_hold_p_deg``
     - none
     - 81.96
     - 85.04
     - 82.34
     - 85
     - 79.67
     - 86.07
     - 85.7
   * - ``pm_hold_n_deg``
     - none
     - 81.96
     - 85.04
     - 82.34
     - 85
     - 79.67
     - 86.07
     - 85.7
   * - ``pm_hold_v_deg``
     - none
     - 94.61
     - 99.59
     - 92.76
     - 95.85
     - 89.42
     - 98.7
     - 98.73
   * - ``gain_4m9_db``
     - none
     - 35.08
     - 36.13
     - 35.28
     - 33.92
     - 35.61
     - 34.31
     - 34.46
   * - ``vgsp_min``
     - none
     - 2.459
     - 2.494
     - 3.099
     - 3.099
     - 3.064
     - 2.53
     - 2.519
   * - ``vgsn_min``
     - none
     - 2.459
     - 2.494
     - 3.099
     - 3.099
     - 3.064
     - 2.53
     - 2.519
   * - ``boost_vgs_v``
     - none
     - 2.459
     - 2.494
     - 3.099
     - 3.099
     - 3.064
     - 2.53
     - 2.519
