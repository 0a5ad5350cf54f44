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
outside ``signoff/``, so CI never runs it. Each figure below was printed
by ``make -j2 crossings`` on commit 61713a4, which runs ``signoff sim
crossings/crossings.toml BENCH --corner CROSSING --samples 0`` once for each
bench and crossing, and ``make crossings-table`` wrote the tables from those
runs. The circuits have not changed since that commit. Like every bench of
the sign-off, the runs simulate the extraction of the drawn input stage in
both buffers and the other cells from their schematics. The whole set took
about 146 minutes with two runs at a time on a machine shared with other
work. The mismatch rows and the rows held at tt alone are not judged at the
crossings.

An earlier set, on commit 6519f3e before the drawn input stage and the longer
folding sources and mirror of the offset work, also met every row. Its
figures are replaced by these.

Results
-------

Every row met its limit at every crossing in all 28 runs, and no block
stopped working. The tightest cases are:

- ``boost_max`` and ``stress_vgs``: 3.224 V at slow_hot_high_cwcs, against
  3.3 V, and ``stress_vgd`` 3.210 V there.
- ``boost_step``: 0.814 at fast_hot_low, and ``boost_track`` 0.816 there,
  against 0.8. ff with cap bcs gives the smallest share.
- ``rail_stress``: 1.192 at sf_hot_low against the guard of 1.25.
- ``phase_margin_track``: 71.9 deg at slow_cold_low_cbcs, and
  ``phase_margin_hold`` 76.0 deg at fast_cold_high_cwcs, against 60 deg.

SFDR is 83.2 dB or more, settling 5.16 ns or less, and buffer HD3
-98.4 dBc or less at every crossing.

In each table a limit names its row. Figures without a row are printed by the
bench and stand here for completeness.

The figures ``peak_*_v`` of the sample bench are the largest voltage between
any two terminals of each switch device over the sample run, power-up
included, in volts. Ms, Mfollow, Msink and the dummy switch (Mdummyn,
Mdummyp) are held to 3.3 V by the stress rows. The others are the listed
devices on the rails (design review, R5).

.. crossings tables begin: written by crossings/table.py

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
   * - ``pair_current_ua``
     - 450 to 550 (pair_current)
     - 503.8
     - 499.8
     - 512.8
     - 518.3
     - 510.2
     - 505.6
     - 505.8
   * - ``boost_vgs_ratio``
     - at least 0.8 (boost_track)
     - 0.8157
     - 0.8274
     - 0.8581
     - 0.8581
     - 0.8484
     - 0.8399
     - 0.8361
   * - ``track_error_mv``
     - at most 10 (track_error)
     - 1.381
     - 1.166
     - 1.117
     - 1.541
     - 0.9401
     - 1.677
     - 1.536
   * - ``hd3_dbc``
     - at most -66 (hd3_buffer)
     - -101
     - -99.59
     - -110.1
     - -109.5
     - -119
     - -98.38
     - -98.87
   * - ``offset_v``
     - none
     - -1.58e-14
     - 1.09e-13
     - -5.31e-14
     - 1.42e-13
     - 4.69e-14
     - 2.88e-14
     - 4.79e-16
   * - ``ipair_p_a``
     - none
     - 5.04e-04
     - 5.00e-04
     - 5.13e-04
     - 5.18e-04
     - 5.10e-04
     - 5.06e-04
     - 5.06e-04
   * - ``ipair_n_a``
     - none
     - 5.04e-04
     - 5.00e-04
     - 5.13e-04
     - 5.18e-04
     - 5.10e-04
     - 5.06e-04
     - 5.06e-04
   * - ``vgsp_min``
     - none
     - 2.447
     - 2.482
     - 3.089
     - 3.089
     - 3.054
     - 2.52
     - 2.508
   * - ``vgsn_min``
     - none
     - 2.447
     - 2.482
     - 3.089
     - 3.089
     - 3.054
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
     - 0.001381
     - 0.001166
     - 0.001117
     - 0.001541
     - 9.40e-04
     - 0.001677
     - 0.001536
   * - ``errn_max``
     - none
     - 0.001381
     - 0.001166
     - 0.001117
     - 0.001541
     - 9.40e-04
     - 0.001677
     - 0.001536
   * - ``tailp_min``
     - none
     - 0.6085
     - 0.4838
     - 0.4896
     - 0.5165
     - 0.5883
     - 0.535
     - 0.5832
   * - ``tailn_min``
     - none
     - 0.6085
     - 0.4838
     - 0.4896
     - 0.5165
     - 0.5883
     - 0.535
     - 0.5832
   * - ``offset_mv``
     - none
     - -1.58e-11
     - 1.09e-10
     - -5.31e-11
     - 1.42e-10
     - 4.69e-11
     - 2.88e-11
     - 4.79e-13
   * - ``boost_vgs_v``
     - none
     - 2.447
     - 2.482
     - 3.089
     - 3.089
     - 3.054
     - 2.52
     - 2.508
   * - ``tail_vds_min_v``
     - none
     - 0.6085
     - 0.4838
     - 0.4896
     - 0.5165
     - 0.5883
     - 0.535
     - 0.5832
   * - ``hd3_p_dbc``
     - none
     - -101
     - -99.6
     - -110.1
     - -109.5
     - -119
     - -98.39
     - -98.87
   * - ``hd3_n_dbc``
     - none
     - -101
     - -99.59
     - -110.1
     - -109.5
     - -119
     - -98.38
     - -98.87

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
   * - ``boost_vgs_ratio``
     - at least 0.8 (boost_step)
     - 0.8138
     - 0.8254
     - 0.8571
     - 0.857
     - 0.8474
     - 0.8376
     - 0.834
   * - ``settle_ns``
     - at most 20 (settling)
     - 4.413
     - 4.139
     - 3.213
     - 4.878
     - 2.969
     - 5.163
     - 4.839
   * - ``vgsp_min``
     - none
     - 2.45
     - 2.485
     - 3.093
     - 3.093
     - 3.058
     - 2.521
     - 2.51
   * - ``vgsn_min``
     - none
     - 2.441
     - 2.476
     - 3.086
     - 3.085
     - 3.051
     - 2.513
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
     - 3.085
     - 3.051
     - 2.513
     - 2.502
   * - ``settle_rise_ns``
     - none
     - 4.413
     - 4.139
     - 3.213
     - 4.878
     - 2.969
     - 5.163
     - 4.839
   * - ``settle_fall_ns``
     - none
     - 4.41
     - 4.132
     - 3.213
     - 4.878
     - 2.969
     - 5.162
     - 4.838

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
   * - ``boost_vgs_max_v``
     - at most 3.3 (boost_max)
     - 2.568
     - 2.603
     - 3.22
     - 3.224
     - 3.186
     - 2.649
     - 2.625
   * - ``stress_vgs_v``
     - at most 3.3 (stress_vgs)
     - 2.568
     - 2.603
     - 3.22
     - 3.224
     - 3.186
     - 2.649
     - 2.625
   * - ``stress_vgd_v``
     - at most 3.3 (stress_vgd)
     - 2.558
     - 2.594
     - 3.207
     - 3.21
     - 3.172
     - 2.638
     - 2.615
   * - ``stress_vds_v``
     - at most 3.3 (stress_vds)
     - 2.211
     - 2.236
     - 2.325
     - 2.314
     - 2.27
     - 2.227
     - 2.227
   * - ``rail_stress_ratio``
     - at most 1.25 (rail_stress)
     - 1.145
     - 1.172
     - 1.091
     - 1.096
     - 1.097
     - 1.192
     - 1.162
   * - ``sfdr_db``
     - at least 62 (sfdr)
     - 86.04
     - 84.72
     - 83.22
     - 84.83
     - 83.78
     - 92.33
     - 88.68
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
     - 4.79e-04
     - 3.97e-04
     - 2.39e-04
     - 4.93e-04
     - 2.32e-04
     - 6.86e-04
     - 6.32e-04
   * - ``aperture_ns``
     - -1 to 3 (aperture)
     - 0.108
     - 0.1648
     - 0.06751
     - 0.0823
     - -0.01713
     - 0.0974
     - 0.1282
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
     - 0.8677
     - 0.8945
     - 0.8956
     - 0.885
     - 0.8829
     - 0.8751
   * - ``rail_stress_v``
     - none
     - 3.436
     - 3.517
     - 3.926
     - 3.944
     - 3.949
     - 3.577
     - 3.486
   * - ``peak_ms_v``
     - none
     - 2.568
     - 2.603
     - 3.22
     - 3.224
     - 3.186
     - 2.649
     - 2.625
   * - ``peak_mfollow_v``
     - none
     - 2.558
     - 2.594
     - 3.207
     - 3.21
     - 3.172
     - 2.638
     - 2.615
   * - ``peak_mdummyn_v``
     - none
     - 2.445
     - 2.46
     - 2.912
     - 2.999
     - 2.846
     - 2.503
     - 2.532
   * - ``peak_mdummyp_v``
     - none
     - 1.92
     - 1.922
     - 2.38
     - 2.378
     - 2.406
     - 1.919
     - 1.922
   * - ``peak_msink_v``
     - none
     - 1.163
     - 1.253
     - 1.306
     - 1.346
     - 1.172
     - 1.258
     - 1.201
   * - ``peak_mi1p_v``
     - none
     - 3.103
     - 3.093
     - 3.699
     - 3.719
     - 3.691
     - 3.107
     - 3.109
   * - ``peak_mi1q_v``
     - none
     - 3.103
     - 3.093
     - 3.699
     - 3.719
     - 3.691
     - 3.107
     - 3.109
   * - ``peak_mi1n_v``
     - none
     - 3.047
     - 3.063
     - 3.663
     - 3.659
     - 3.648
     - 3.053
     - 3.052
   * - ``peak_mi1m_v``
     - none
     - 3.058
     - 3.05
     - 3.656
     - 3.668
     - 3.653
     - 3.06
     - 3.06
   * - ``peak_mi2p_v``
     - none
     - 3.103
     - 3.093
     - 3.699
     - 3.719
     - 3.691
     - 3.107
     - 3.109
   * - ``peak_mi2n_v``
     - none
     - 3.099
     - 3.098
     - 3.698
     - 3.712
     - 3.688
     - 3.102
     - 3.104
   * - ``peak_mi3p_v``
     - none
     - 3.089
     - 3.081
     - 3.699
     - 3.702
     - 3.704
     - 3.094
     - 3.085
   * - ``peak_mi3n_v``
     - none
     - 3.074
     - 3.088
     - 3.699
     - 3.692
     - 3.688
     - 3.078
     - 3.076
   * - ``peak_mi4p_v``
     - none
     - 3.089
     - 3.086
     - 3.699
     - 3.702
     - 3.704
     - 3.094
     - 3.085
   * - ``peak_mi4n_v``
     - none
     - 3.1
     - 3.117
     - 3.729
     - 3.723
     - 3.714
     - 3.104
     - 3.106
   * - ``peak_mi5p_v``
     - none
     - 3.333
     - 3.319
     - 3.926
     - 3.943
     - 3.949
     - 3.318
     - 3.334
   * - ``peak_mi5n_v``
     - none
     - 3.272
     - 3.26
     - 3.882
     - 3.888
     - 3.899
     - 3.28
     - 3.253
   * - ``peak_mi6p_v``
     - none
     - 3.333
     - 3.319
     - 3.926
     - 3.944
     - 3.949
     - 3.318
     - 3.334
   * - ``peak_mi6n_v``
     - none
     - 3.292
     - 3.28
     - 3.888
     - 3.91
     - 3.909
     - 3.28
     - 3.294
   * - ``peak_mi7p_v``
     - none
     - 3.06
     - 3.064
     - 3.667
     - 3.665
     - 3.667
     - 3.064
     - 3.059
   * - ``peak_mi7n_v``
     - none
     - 3.06
     - 3.064
     - 3.667
     - 3.666
     - 3.666
     - 3.065
     - 3.059
   * - ``peak_mi8p_v``
     - none
     - 3.048
     - 3.055
     - 3.66
     - 3.656
     - 3.656
     - 3.05
     - 3.048
   * - ``peak_mi8n_v``
     - none
     - 3.064
     - 3.092
     - 3.68
     - 3.687
     - 3.673
     - 3.066
     - 3.062
   * - ``peak_mi9p_v``
     - none
     - 3.23
     - 3.211
     - 3.814
     - 3.831
     - 3.838
     - 3.219
     - 3.226
   * - ``peak_mi9n_v``
     - none
     - 3.219
     - 3.215
     - 3.834
     - 3.837
     - 3.841
     - 3.226
     - 3.208
   * - ``peak_mi10p_v``
     - none
     - 3.281
     - 3.28
     - 3.885
     - 3.914
     - 3.915
     - 3.277
     - 3.279
   * - ``peak_mi10n_v``
     - none
     - 3.255
     - 3.215
     - 3.86
     - 3.887
     - 3.887
     - 3.254
     - 3.234
   * - ``peak_mnor1p_v``
     - none
     - 3.103
     - 3.093
     - 3.699
     - 3.719
     - 3.691
     - 3.107
     - 3.109
   * - ``peak_mnor1q_v``
     - none
     - 3.177
     - 3.181
     - 3.802
     - 3.8
     - 3.801
     - 3.183
     - 3.171
   * - ``peak_mnor1n_v``
     - none
     - 3.098
     - 3.089
     - 3.694
     - 3.713
     - 3.687
     - 3.102
     - 3.104
   * - ``peak_mnor1m_v``
     - none
     - 3.182
     - 3.185
     - 3.807
     - 3.805
     - 3.807
     - 3.188
     - 3.175
   * - ``peak_mnor2p_v``
     - none
     - 3.066
     - 3.069
     - 3.667
     - 3.674
     - 3.66
     - 3.068
     - 3.073
   * - ``peak_mnor2q_v``
     - none
     - 3.187
     - 3.19
     - 3.813
     - 3.811
     - 3.812
     - 3.193
     - 3.181
   * - ``peak_mnor2n_v``
     - none
     - 3.089
     - 3.098
     - 3.698
     - 3.706
     - 3.677
     - 3.098
     - 3.095
   * - ``peak_mnor2m_v``
     - none
     - 3.192
     - 3.194
     - 3.818
     - 3.816
     - 3.817
     - 3.198
     - 3.185
   * - ``peak_mcharge_v``
     - none
     - 3.095
     - 3.107
     - 3.702
     - 3.701
     - 3.702
     - 3.092
     - 3.095
   * - ``peak_mpass_v``
     - none
     - 3.133
     - 3.272
     - 3.786
     - 3.76
     - 3.685
     - 3.188
     - 3.264
   * - ``peak_mlock_v``
     - none
     - 3.133
     - 3.272
     - 3.786
     - 3.76
     - 3.685
     - 3.188
     - 3.264
   * - ``peak_mstart_v``
     - none
     - 2.971
     - 2.979
     - 3.483
     - 3.518
     - 3.515
     - 3.008
     - 2.953
   * - ``peak_mstartc_v``
     - none
     - 2.803
     - 2.898
     - 3.413
     - 3.388
     - 3.339
     - 2.824
     - 2.843
   * - ``peak_mground_v``
     - none
     - 3.064
     - 3.092
     - 3.68
     - 3.687
     - 3.673
     - 3.066
     - 3.062
   * - ``peak_mprotect_v``
     - none
     - 3.436
     - 3.517
     - 3.853
     - 3.863
     - 3.782
     - 3.577
     - 3.486
   * - ``peak_mdischarge_v``
     - none
     - 3.074
     - 3.088
     - 3.699
     - 3.692
     - 3.688
     - 3.078
     - 3.076
   * - ``peak_mwaitp_v``
     - none
     - 2.919
     - 2.933
     - 3.531
     - 3.518
     - 3.53
     - 2.918
     - 2.921
   * - ``peak_mwaitn_v``
     - none
     - 3
     - 3.001
     - 3.6
     - 3.6
     - 3.6
     - 3
     - 3
   * - ``peak_mw1p_v``
     - none
     - 3.008
     - 3.006
     - 3.607
     - 3.609
     - 3.606
     - 3.008
     - 3.008
   * - ``peak_mw1n_v``
     - none
     - 3.022
     - 3.019
     - 3.622
     - 3.629
     - 3.62
     - 3.022
     - 3.025
   * - ``peak_mw2p_v``
     - none
     - 3.022
     - 3.018
     - 3.622
     - 3.629
     - 3.624
     - 3.022
     - 3.025
   * - ``peak_mw2n_v``
     - none
     - 3.022
     - 3.019
     - 3.622
     - 3.629
     - 3.62
     - 3.022
     - 3.025
   * - ``peak_mclamp_v``
     - none
     - 2.445
     - 2.459
     - 2.912
     - 2.998
     - 2.851
     - 2.502
     - 2.531
   * - ``peak_mlift_v``
     - none
     - 3.008
     - 3.006
     - 3.607
     - 3.609
     - 3.606
     - 3.008
     - 3.008
   * - ``peak_mpreset_v``
     - none
     - 2.489
     - 2.499
     - 2.963
     - 3.056
     - 2.88
     - 2.553
     - 2.574
   * - ``hd3_dbc``
     - none
     - -86.04
     - -84.72
     - -83.22
     - -84.83
     - -83.78
     - -92.33
     - -88.68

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
     - 73.82
     - 71.87
     - 74.35
     - 77.35
     - 73.21
     - 77.07
     - 75.69
   * - ``pm_hold_deg``
     - at least 60 (phase_margin_hold)
     - 77.42
     - 80.44
     - 78.33
     - 80.62
     - 76.01
     - 81.47
     - 81.12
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
   * - ``ugf_track_mhz``
     - none
     - 273.9
     - 304.3
     - 276.4
     - 242.3
     - 284.7
     - 256.6
     - 258.1
   * - ``pm_track_p_deg``
     - none
     - 73.82
     - 71.87
     - 74.35
     - 77.35
     - 73.21
     - 77.07
     - 75.69
   * - ``pm_track_n_deg``
     - none
     - 73.82
     - 71.87
     - 74.35
     - 77.35
     - 73.21
     - 77.07
     - 75.69
   * - ``pm_track_v_deg``
     - none
     - 87.13
     - 84.36
     - 84.97
     - 88.69
     - 83.74
     - 89.98
     - 88.41
   * - ``ugf_hold_mhz``
     - none
     - 249.4
     - 294.4
     - 255.5
     - 222.7
     - 258
     - 235
     - 239.7
   * - ``pm_hold_p_deg``
     - none
     - 77.42
     - 80.44
     - 78.33
     - 80.62
     - 76.01
     - 81.47
     - 81.12
   * - ``pm_hold_n_deg``
     - none
     - 77.42
     - 80.44
     - 78.33
     - 80.62
     - 76.01
     - 81.47
     - 81.12
   * - ``pm_hold_v_deg``
     - none
     - 89.86
     - 94.62
     - 88.71
     - 91.38
     - 85.74
     - 93.88
     - 93.89
   * - ``gain_4m9_db``
     - none
     - 35.09
     - 36.1
     - 35.25
     - 33.94
     - 35.56
     - 34.33
     - 34.48

.. crossings tables end
