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
runs. The circuits have changed since that commit, with the modes and the
cut of the switch turn-off, and section Held output after the switch fix
gives the sample bench on the present circuit. Like every bench of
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

The modes at the crossings
--------------------------

The sleep bench and the sample bench in the 2 pF mode ran at the same seven
crossings, one run each, with ``make -j3 crossings-modes`` on the extracted
input stage (merged devices), and ``make crossings-modes-table`` wrote the
tables below. The sleep runs raise pd during track at each crossing with clk
running. The 2 pF runs take 15 of 64 cycles at 10 MS/s. They ran on commit
78405db.

Every row that holds at every corner met its limit at every crossing. The
tightest cases are:

- ``sfdr_2pf``: 62.54 dB at slow_cold_high_cwcs and 66.65 dB at
  slow_hot_high_cwcs, against 62 dB. The four corners give 70.4 dB or more.
  ss at 3.6 V with cap wcs is the weak point of the 2 pF mode, and it has
  not been explained yet.
- ``sleep_stress_vgs``: 3.234 V at slow_hot_high_cwcs, against 3.3 V, the
  boosted switch while it tracks before pd rises.
- ``sleep_rail_stress``: 1.192 at sf_hot_low, against 1.25.

Sleep current is 8 to 19 nA and wake 225 to 275 ns at every crossing.
``average_power`` is a row at tt alone, and signoff sim judges it at every
crossing all the same: at the three crossings at 3.6 V it reads 1.32 to
1.39 mW, because the active power rises with the supply, and those three
runs end with exit 1 for that row alone. ``crossings/table.py`` accepts such
a run only where every missed row is one that the configuration keeps to
other corners.

.. crossings modes begin: written by crossings/table.py

Sleep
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
   * - ``stress_vgs_v``
     - at most 3.3 (sleep_stress_vgs)
     - 2.578
     - 2.613
     - 3.23
     - 3.234
     - 3.195
     - 2.657
     - 2.635
   * - ``stress_vgd_v``
     - at most 3.3 (sleep_stress_vgd)
     - 2.563
     - 2.598
     - 3.212
     - 3.215
     - 3.177
     - 2.642
     - 2.619
   * - ``stress_vds_v``
     - at most 3.3 (sleep_stress_vds)
     - 2.208
     - 2.235
     - 2.329
     - 2.326
     - 2.263
     - 2.225
     - 2.227
   * - ``rail_stress_ratio``
     - at most 1.25 (sleep_rail_stress)
     - 1.147
     - 1.173
     - 1.119
     - 1.098
     - 1.103
     - 1.192
     - 1.162
   * - ``sleep_current_ua``
     - at most 1 (sleep_current)
     - 0.01939
     - 0.007772
     - 0.0123
     - 0.0161
     - 0.01363
     - 0.01633
     - 0.01397
   * - ``wake_ns``
     - at most 1000 (wake)
     - 224.7
     - 274.7
     - 274.7
     - 274.7
     - 274.7
     - 274.7
     - 274.7
   * - ``first_track_ratio``
     - at least 0.95 (first_track)
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - ``vdd_v``
     - none
     - 3
     - 3
     - 3.6
     - 3.6
     - 3.6
     - 3
     - 3
   * - ``rail_stress_v``
     - none
     - 3.442
     - 3.519
     - 4.027
     - 3.953
     - 3.97
     - 3.575
     - 3.486
   * - ``peak_ms_v``
     - none
     - 2.578
     - 2.613
     - 3.23
     - 3.234
     - 3.195
     - 2.657
     - 2.635
   * - ``peak_mfollow_v``
     - none
     - 2.563
     - 2.598
     - 3.212
     - 3.215
     - 3.177
     - 2.642
     - 2.619
   * - ``peak_mdummyn_v``
     - none
     - 2.199
     - 2.411
     - 3.13
     - 3.104
     - 3.12
     - 2.053
     - 2.305
   * - ``peak_mdummyp_v``
     - none
     - 1.918
     - 1.92
     - 2.445
     - 2.405
     - 2.514
     - 1.94
     - 1.92
   * - ``peak_msink_v``
     - none
     - 1.137
     - 1.336
     - 1.357
     - 1.373
     - 1.245
     - 1.325
     - 1.301
   * - ``peak_mi1p_v``
     - none
     - 3.103
     - 3.092
     - 3.699
     - 3.719
     - 3.691
     - 3.106
     - 3.109
   * - ``peak_mi1q_v``
     - none
     - 3.103
     - 3.092
     - 3.699
     - 3.719
     - 3.695
     - 3.106
     - 3.109
   * - ``peak_mi1n_v``
     - none
     - 3.046
     - 3.062
     - 3.663
     - 3.659
     - 3.648
     - 3.053
     - 3.051
   * - ``peak_mi1m_v``
     - none
     - 3.061
     - 3.069
     - 3.669
     - 3.671
     - 3.667
     - 3.063
     - 3.063
   * - ``peak_mi2p_v``
     - none
     - 3.103
     - 3.092
     - 3.699
     - 3.719
     - 3.691
     - 3.106
     - 3.109
   * - ``peak_mi2n_v``
     - none
     - 3.098
     - 3.098
     - 3.7
     - 3.712
     - 3.688
     - 3.102
     - 3.103
   * - ``peak_mi3p_v``
     - none
     - 3.089
     - 3.081
     - 3.699
     - 3.701
     - 3.704
     - 3.094
     - 3.086
   * - ``peak_mi3n_v``
     - none
     - 3.073
     - 3.088
     - 3.699
     - 3.691
     - 3.688
     - 3.077
     - 3.076
   * - ``peak_mi4p_v``
     - none
     - 3.089
     - 3.086
     - 3.699
     - 3.701
     - 3.704
     - 3.094
     - 3.086
   * - ``peak_mi4n_v``
     - none
     - 3.101
     - 3.116
     - 3.729
     - 3.723
     - 3.713
     - 3.104
     - 3.106
   * - ``peak_mi5p_v``
     - none
     - 3.333
     - 3.316
     - 3.926
     - 3.943
     - 3.949
     - 3.318
     - 3.334
   * - ``peak_mi5n_v``
     - none
     - 3.271
     - 3.259
     - 3.879
     - 3.887
     - 3.898
     - 3.279
     - 3.252
   * - ``peak_mi6p_v``
     - none
     - 3.333
     - 3.316
     - 3.926
     - 3.944
     - 3.949
     - 3.318
     - 3.334
   * - ``peak_mi6n_v``
     - none
     - 3.292
     - 3.278
     - 3.888
     - 3.91
     - 3.909
     - 3.279
     - 3.293
   * - ``peak_mi7p_v``
     - none
     - 3.059
     - 3.063
     - 3.666
     - 3.665
     - 3.667
     - 3.064
     - 3.058
   * - ``peak_mi7n_v``
     - none
     - 3.06
     - 3.064
     - 3.667
     - 3.666
     - 3.666
     - 3.065
     - 3.058
   * - ``peak_mi8p_v``
     - none
     - 3.044
     - 3.05
     - 3.654
     - 3.651
     - 3.651
     - 3.047
     - 3.044
   * - ``peak_mi8n_v``
     - none
     - 3.056
     - 3.063
     - 3.671
     - 3.667
     - 3.666
     - 3.059
     - 3.057
   * - ``peak_mi9p_v``
     - none
     - 3.293
     - 3.292
     - 3.88
     - 3.893
     - 3.904
     - 3.291
     - 3.289
   * - ``peak_mi9n_v``
     - none
     - 3.27
     - 3.265
     - 3.887
     - 3.89
     - 3.891
     - 3.274
     - 3.256
   * - ``peak_mi10p_v``
     - none
     - 3.318
     - 3.317
     - 3.927
     - 3.932
     - 3.952
     - 3.307
     - 3.318
   * - ``peak_mi10n_v``
     - none
     - 3.27
     - 3.265
     - 3.887
     - 3.89
     - 3.891
     - 3.274
     - 3.256
   * - ``peak_mi11p_v``
     - none
     - 3.016
     - 3.014
     - 3.614
     - 3.618
     - 3.612
     - 3.017
     - 3.017
   * - ``peak_mi11n_v``
     - none
     - 3.031
     - 3.035
     - 3.637
     - 3.643
     - 3.625
     - 3.033
     - 3.037
   * - ``peak_mi12p_v``
     - none
     - 3.06
     - 3.083
     - 3.691
     - 3.688
     - 3.695
     - 3.078
     - 3.08
   * - ``peak_mi12n_v``
     - none
     - 3.061
     - 3.079
     - 3.687
     - 3.684
     - 3.69
     - 3.075
     - 3.076
   * - ``peak_mnor1p_v``
     - none
     - 3.103
     - 3.092
     - 3.699
     - 3.719
     - 3.691
     - 3.106
     - 3.109
   * - ``peak_mnor1q_v``
     - none
     - 3.184
     - 3.187
     - 3.809
     - 3.808
     - 3.809
     - 3.191
     - 3.177
   * - ``peak_mnor1n_v``
     - none
     - 3.098
     - 3.088
     - 3.694
     - 3.712
     - 3.687
     - 3.102
     - 3.104
   * - ``peak_mnor1m_v``
     - none
     - 3.188
     - 3.191
     - 3.815
     - 3.814
     - 3.816
     - 3.196
     - 3.181
   * - ``peak_mnor2p_v``
     - none
     - 3.066
     - 3.069
     - 3.667
     - 3.673
     - 3.66
     - 3.069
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
     - 3.09
     - 3.098
     - 3.7
     - 3.707
     - 3.679
     - 3.099
     - 3.096
   * - ``peak_mnor2m_v``
     - none
     - 3.192
     - 3.194
     - 3.818
     - 3.816
     - 3.817
     - 3.197
     - 3.185
   * - ``peak_mnor3p_v``
     - none
     - 3.062
     - 3.071
     - 3.686
     - 3.682
     - 3.675
     - 3.07
     - 3.064
   * - ``peak_mnor3q_v``
     - none
     - 3.246
     - 3.3
     - 3.916
     - 3.866
     - 3.934
     - 3.252
     - 3.255
   * - ``peak_mnor3n_v``
     - none
     - 3.105
     - 3.114
     - 3.732
     - 3.727
     - 3.72
     - 3.129
     - 3.104
   * - ``peak_mnor3m_v``
     - none
     - 3.105
     - 3.114
     - 3.732
     - 3.727
     - 3.72
     - 3.129
     - 3.104
   * - ``peak_mcharge_v``
     - none
     - 3.093
     - 3.104
     - 3.698
     - 3.696
     - 3.702
     - 3.097
     - 3.094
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
     - 2.98
     - 3.481
     - 3.516
     - 3.514
     - 3.011
     - 2.953
   * - ``peak_mstartc_v``
     - none
     - 2.804
     - 2.899
     - 3.412
     - 3.388
     - 3.34
     - 2.826
     - 2.844
   * - ``peak_mground_v``
     - none
     - 3.056
     - 3.063
     - 3.671
     - 3.667
     - 3.666
     - 3.059
     - 3.057
   * - ``peak_mprotect_v``
     - none
     - 3.442
     - 3.519
     - 3.853
     - 3.863
     - 3.784
     - 3.575
     - 3.486
   * - ``peak_mdischarge_v``
     - none
     - 3.073
     - 3.088
     - 3.699
     - 3.691
     - 3.688
     - 3.077
     - 3.076
   * - ``peak_mwaitp_v``
     - none
     - 2.922
     - 2.936
     - 3.534
     - 3.521
     - 3.535
     - 2.921
     - 2.924
   * - ``peak_mwaitn_v``
     - none
     - 3.063
     - 3.057
     - 3.661
     - 3.662
     - 3.665
     - 3.058
     - 3.055
   * - ``peak_mw1p_v``
     - none
     - 3.071
     - 3.063
     - 3.668
     - 3.671
     - 3.671
     - 3.066
     - 3.063
   * - ``peak_mw1n_v``
     - none
     - 3.087
     - 3.084
     - 3.696
     - 3.717
     - 3.675
     - 3.089
     - 3.101
   * - ``peak_mw2p_v``
     - none
     - 3.02
     - 3.083
     - 3.691
     - 3.688
     - 3.695
     - 3.078
     - 3.08
   * - ``peak_mw2q_v``
     - none
     - 3.036
     - 3.049
     - 3.653
     - 3.652
     - 3.649
     - 3.045
     - 3.044
   * - ``peak_mw2n_v``
     - none
     - 3.061
     - 3.08
     - 3.688
     - 3.685
     - 3.691
     - 3.076
     - 3.078
   * - ``peak_mw2m_v``
     - none
     - 3.025
     - 3.038
     - 3.638
     - 3.636
     - 3.634
     - 3.036
     - 3.033
   * - ``peak_mclamp_v``
     - none
     - 2.877
     - 2.887
     - 3.456
     - 3.453
     - 3.447
     - 2.877
     - 2.887
   * - ``peak_mlift_v``
     - none
     - 2.93
     - 2.968
     - 3.528
     - 3.536
     - 3.569
     - 2.988
     - 2.978
   * - ``peak_mliftoff_v``
     - none
     - 3.041
     - 3.048
     - 3.657
     - 3.655
     - 3.652
     - 3.044
     - 3.044
   * - ``peak_mpreset_v``
     - none
     - 2.973
     - 2.962
     - 3.554
     - 3.564
     - 3.56
     - 2.977
     - 2.97
   * - ``peak_mrearm_v``
     - none
     - 3.016
     - 3.014
     - 3.614
     - 3.618
     - 3.612
     - 3.017
     - 3.017
   * - ``peak_mpdin_v``
     - none
     - 3
     - 3
     - 3.6
     - 3.6
     - 3.6
     - 3
     - 3
   * - ``peak_mpdout_v``
     - none
     - 3
     - 3
     - 3.6
     - 3.6
     - 3.6
     - 3
     - 3
   * - ``peak_mpddummy_v``
     - none
     - 3
     - 3
     - 3.6
     - 3.6
     - 3.6
     - 3
     - 3
   * - ``peak_mpdp_v``
     - none
     - 3.016
     - 3.014
     - 3.613
     - 3.618
     - 3.612
     - 3.017
     - 3.017
   * - ``peak_mpdn_v``
     - none
     - 3.03
     - 3.035
     - 3.637
     - 3.642
     - 3.625
     - 3.032
     - 3.036
   * - ``peak_moffi_v``
     - none
     - 3
     - 3
     - 3.6
     - 3.6
     - 3.6
     - 3
     - 3
   * - ``peak_moffn_v``
     - none
     - 3
     - 3
     - 3.6
     - 3.6
     - 3.6
     - 3
     - 3
   * - ``peak_moffnr_v``
     - none
     - 3
     - 3
     - 3.6
     - 3.6
     - 3.6
     - 3
     - 3
   * - ``peak_moffnc_v``
     - none
     - 3.001
     - 3.001
     - 3.6
     - 3.6
     - 3.6
     - 3.001
     - 3.001
   * - ``peak_moffp_v``
     - none
     - 3.016
     - 3.014
     - 3.613
     - 3.618
     - 3.612
     - 3.017
     - 3.017
   * - ``peak_moffpc_v``
     - none
     - 3.016
     - 3.014
     - 3.613
     - 3.618
     - 3.612
     - 3.017
     - 3.017
   * - ``peak_moffpf_v``
     - none
     - 3.016
     - 3.014
     - 3.613
     - 3.618
     - 3.612
     - 3.017
     - 3.017
   * - ``peak_mg1p_v``
     - none
     - 3.169
     - 3.146
     - 3.756
     - 3.797
     - 3.744
     - 3.177
     - 3.178
   * - ``peak_mg2p_v``
     - none
     - 3.169
     - 3.146
     - 3.756
     - 3.797
     - 3.744
     - 3.177
     - 3.178
   * - ``peak_mg3p_v``
     - none
     - 3.169
     - 3.146
     - 3.756
     - 3.797
     - 3.744
     - 3.177
     - 3.178
   * - ``peak_mg1n_v``
     - none
     - 3.096
     - 3.092
     - 3.683
     - 3.685
     - 3.692
     - 3.087
     - 3.088
   * - ``peak_mg2n_v``
     - none
     - 3.106
     - 3.088
     - 3.698
     - 3.721
     - 3.695
     - 3.11
     - 3.106
   * - ``peak_mg3n_v``
     - none
     - 3.056
     - 3.047
     - 3.653
     - 3.665
     - 3.65
     - 3.059
     - 3.057
   * - ``peak_ma1p_v``
     - none
     - 3.144
     - 3.136
     - 3.734
     - 3.74
     - 3.744
     - 3.131
     - 3.132
   * - ``peak_ma2p_v``
     - none
     - 3.144
     - 3.136
     - 3.734
     - 3.731
     - 3.744
     - 3.131
     - 3.132
   * - ``peak_ma3p_v``
     - none
     - 3.169
     - 3.146
     - 3.756
     - 3.797
     - 3.744
     - 3.177
     - 3.178
   * - ``peak_ma4p_v``
     - none
     - 3.287
     - 3.357
     - 3.975
     - 3.916
     - 3.97
     - 3.295
     - 3.3
   * - ``peak_ma1n_v``
     - none
     - 3.288
     - 3.43
     - 4.027
     - 3.953
     - 3.962
     - 3.339
     - 3.302
   * - ``peak_ma2n_v``
     - none
     - 3.054
     - 3.051
     - 3.658
     - 3.666
     - 3.653
     - 3.055
     - 3.057
   * - ``peak_ma3n_v``
     - none
     - 3.092
     - 3.102
     - 3.705
     - 3.712
     - 3.685
     - 3.101
     - 3.097
   * - ``peak_ma4n_v``
     - none
     - 3.069
     - 3.069
     - 3.669
     - 3.673
     - 3.676
     - 3.064
     - 3.061
   * - ``peak_mo1p_v``
     - none
     - 3.144
     - 3.136
     - 3.734
     - 3.731
     - 3.744
     - 3.131
     - 3.132
   * - ``peak_mo1n_v``
     - none
     - 3.139
     - 3.131
     - 3.73
     - 3.727
     - 3.741
     - 3.127
     - 3.128
   * - ``settled_v``
     - none
     - 0.5021
     - 0.5016
     - 0.5008
     - 0.5013
     - 0.5017
     - 0.5018
     - 0.5015
   * - ``wake_energy_nj``
     - none
     - 0.8723
     - 1.089
     - 1.307
     - 1.389
     - 1.657
     - 1.224
     - 1.268
   * - ``ready_sleep_max_v``
     - none
     - 0.06267
     - 0.02871
     - 0.06474
     - 0.06997
     - 0.08054
     - 0.06582
     - 0.02921
   * - ``ready_rise_ns``
     - none
     - 188.3
     - 225.4
     - 227.4
     - 225.5
     - 225.2
     - 225.5
     - 225.5
   * - ``ready_rise_clk_ratio``
     - none
     - -2.69e-05
     - -6.12e-05
     - 1.51e-05
     - -5.27e-06
     - 1.89e-05
     - -1.54e-04
     - -2.39e-05
   * - ``ready_fall_ns``
     - none
     - 1.147
     - 1.183
     - 1.064
     - 1.321
     - 0.7941
     - 1.324
     - 1.357
   * - ``first_track_skew_ns``
     - none
     - 0.08366
     - 0.0895
     - 0.05423
     - 0.06515
     - 0.04679
     - 0.08783
     - 0.09618
   * - ``active_power_mw``
     - none
     - 11.3
     - 10.45
     - 13.24
     - 13.63
     - 13.89
     - 11.03
     - 11.1
   * - ``average_power_mw``
     - none
     - 1.131
     - 1.046
     - 1.325
     - 1.364
     - 1.391
     - 1.104
     - 1.111
   * - ``reference_power_mw``
     - none
     - 0.03
     - 0.03
     - 0.036
     - 0.036
     - 0.036
     - 0.03
     - 0.03

Sample, 2 pF mode
~~~~~~~~~~~~~~~~~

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
     - at least 62 (sfdr_2pf)
     - 88.62
     - 80.4
     - 62.54
     - 66.65
     - 72.83
     - 89.21
     - 84.89
   * - ``vdd_v``
     - none
     - 3
     - 3
     - 3.6
     - 3.6
     - 3.6
     - 3
     - 3
   * - ``stress_vgs_v``
     - none
     - 2.57
     - 2.605
     - 3.222
     - 3.226
     - 3.188
     - 2.65
     - 2.627
   * - ``stress_vgd_v``
     - none
     - 2.559
     - 2.595
     - 3.207
     - 3.212
     - 3.173
     - 2.639
     - 2.616
   * - ``stress_vds_v``
     - none
     - 2.205
     - 2.233
     - 2.331
     - 2.323
     - 2.273
     - 2.221
     - 2.223
   * - ``rail_stress_v``
     - none
     - 3.438
     - 3.518
     - 3.975
     - 3.944
     - 3.971
     - 3.575
     - 3.486
   * - ``rail_stress_ratio``
     - none
     - 1.146
     - 1.173
     - 1.104
     - 1.096
     - 1.103
     - 1.192
     - 1.162
   * - ``peak_ms_v``
     - none
     - 2.57
     - 2.605
     - 3.222
     - 3.226
     - 3.188
     - 2.65
     - 2.627
   * - ``peak_mfollow_v``
     - none
     - 2.559
     - 2.595
     - 3.207
     - 3.212
     - 3.173
     - 2.639
     - 2.616
   * - ``peak_mdummyn_v``
     - none
     - 1.984
     - 2.463
     - 3.169
     - 3.138
     - 3.158
     - 2.102
     - 2.227
   * - ``peak_mdummyp_v``
     - none
     - 1.918
     - 1.92
     - 2.381
     - 2.38
     - 2.381
     - 1.918
     - 1.92
   * - ``peak_msink_v``
     - none
     - 1.233
     - 1.246
     - 1.321
     - 1.336
     - 1.222
     - 1.199
     - 1.202
   * - ``peak_mi1p_v``
     - none
     - 3.103
     - 3.093
     - 3.699
     - 3.719
     - 3.691
     - 3.106
     - 3.109
   * - ``peak_mi1q_v``
     - none
     - 3.103
     - 3.093
     - 3.699
     - 3.719
     - 3.695
     - 3.106
     - 3.109
   * - ``peak_mi1n_v``
     - none
     - 3.046
     - 3.063
     - 3.663
     - 3.659
     - 3.648
     - 3.053
     - 3.051
   * - ``peak_mi1m_v``
     - none
     - 3.061
     - 3.052
     - 3.659
     - 3.671
     - 3.655
     - 3.063
     - 3.063
   * - ``peak_mi2p_v``
     - none
     - 3.103
     - 3.093
     - 3.699
     - 3.719
     - 3.691
     - 3.106
     - 3.109
   * - ``peak_mi2n_v``
     - none
     - 3.099
     - 3.099
     - 3.7
     - 3.712
     - 3.688
     - 3.102
     - 3.104
   * - ``peak_mi3p_v``
     - none
     - 3.089
     - 3.082
     - 3.699
     - 3.701
     - 3.704
     - 3.094
     - 3.086
   * - ``peak_mi3n_v``
     - none
     - 3.074
     - 3.088
     - 3.7
     - 3.692
     - 3.688
     - 3.078
     - 3.076
   * - ``peak_mi4p_v``
     - none
     - 3.089
     - 3.087
     - 3.699
     - 3.701
     - 3.704
     - 3.094
     - 3.086
   * - ``peak_mi4n_v``
     - none
     - 3.101
     - 3.116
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
     - 3.942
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
     - 3.911
     - 3.909
     - 3.28
     - 3.294
   * - ``peak_mi7p_v``
     - none
     - 3.06
     - 3.063
     - 3.667
     - 3.665
     - 3.667
     - 3.064
     - 3.058
   * - ``peak_mi7n_v``
     - none
     - 3.06
     - 3.064
     - 3.668
     - 3.666
     - 3.666
     - 3.065
     - 3.059
   * - ``peak_mi8p_v``
     - none
     - 3.044
     - 3.05
     - 3.655
     - 3.652
     - 3.651
     - 3.047
     - 3.044
   * - ``peak_mi8n_v``
     - none
     - 3.056
     - 3.063
     - 3.675
     - 3.671
     - 3.668
     - 3.059
     - 3.058
   * - ``peak_mi9p_v``
     - none
     - 3.293
     - 3.292
     - 3.881
     - 3.893
     - 3.904
     - 3.29
     - 3.289
   * - ``peak_mi9n_v``
     - none
     - 3.263
     - 3.26
     - 3.88
     - 3.881
     - 3.882
     - 3.268
     - 3.253
   * - ``peak_mi10p_v``
     - none
     - 3.317
     - 3.317
     - 3.927
     - 3.931
     - 3.949
     - 3.306
     - 3.318
   * - ``peak_mi10n_v``
     - none
     - 3.263
     - 3.26
     - 3.88
     - 3.887
     - 3.887
     - 3.268
     - 3.253
   * - ``peak_mi11p_v``
     - none
     - 3
     - 3
     - 3.6
     - 3.6
     - 3.6
     - 3
     - 3
   * - ``peak_mi11n_v``
     - none
     - 3
     - 3
     - 3.6
     - 3.6
     - 3.6
     - 3
     - 3
   * - ``peak_mi12p_v``
     - none
     - 3.08
     - 3.037
     - 3.649
     - 3.651
     - 3.695
     - 3.071
     - 3.08
   * - ``peak_mi12n_v``
     - none
     - 3.077
     - 3.037
     - 3.648
     - 3.65
     - 3.691
     - 3.068
     - 3.077
   * - ``peak_mnor1p_v``
     - none
     - 3.103
     - 3.093
     - 3.699
     - 3.719
     - 3.691
     - 3.106
     - 3.109
   * - ``peak_mnor1q_v``
     - none
     - 3.184
     - 3.187
     - 3.809
     - 3.808
     - 3.809
     - 3.191
     - 3.177
   * - ``peak_mnor1n_v``
     - none
     - 3.098
     - 3.088
     - 3.694
     - 3.712
     - 3.687
     - 3.102
     - 3.104
   * - ``peak_mnor1m_v``
     - none
     - 3.189
     - 3.19
     - 3.815
     - 3.814
     - 3.816
     - 3.196
     - 3.182
   * - ``peak_mnor2p_v``
     - none
     - 3.067
     - 3.07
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
     - 3.09
     - 3.099
     - 3.7
     - 3.707
     - 3.68
     - 3.099
     - 3.096
   * - ``peak_mnor2m_v``
     - none
     - 3.192
     - 3.194
     - 3.818
     - 3.816
     - 3.817
     - 3.197
     - 3.185
   * - ``peak_mnor3p_v``
     - none
     - 3.061
     - 3.071
     - 3.684
     - 3.68
     - 3.673
     - 3.062
     - 3.063
   * - ``peak_mnor3q_v``
     - none
     - 3.042
     - 3.048
     - 3.652
     - 3.649
     - 3.649
     - 3.044
     - 3.042
   * - ``peak_mnor3n_v``
     - none
     - 3.101
     - 3.114
     - 3.728
     - 3.723
     - 3.718
     - 3.106
     - 3.102
   * - ``peak_mnor3m_v``
     - none
     - 3.101
     - 3.114
     - 3.728
     - 3.723
     - 3.718
     - 3.106
     - 3.102
   * - ``peak_mcharge_v``
     - none
     - 3.094
     - 3.105
     - 3.698
     - 3.696
     - 3.702
     - 3.092
     - 3.094
   * - ``peak_mpass_v``
     - none
     - 3.133
     - 3.273
     - 3.786
     - 3.76
     - 3.686
     - 3.188
     - 3.264
   * - ``peak_mlock_v``
     - none
     - 3.133
     - 3.273
     - 3.786
     - 3.76
     - 3.686
     - 3.188
     - 3.264
   * - ``peak_mstart_v``
     - none
     - 2.971
     - 2.98
     - 3.481
     - 3.517
     - 3.515
     - 3.008
     - 2.953
   * - ``peak_mstartc_v``
     - none
     - 2.804
     - 2.9
     - 3.413
     - 3.389
     - 3.339
     - 2.824
     - 2.843
   * - ``peak_mground_v``
     - none
     - 3.056
     - 3.063
     - 3.675
     - 3.671
     - 3.668
     - 3.059
     - 3.058
   * - ``peak_mprotect_v``
     - none
     - 3.438
     - 3.518
     - 3.852
     - 3.863
     - 3.781
     - 3.575
     - 3.486
   * - ``peak_mdischarge_v``
     - none
     - 3.074
     - 3.088
     - 3.7
     - 3.692
     - 3.688
     - 3.078
     - 3.076
   * - ``peak_mwaitp_v``
     - none
     - 2.923
     - 2.934
     - 3.532
     - 3.52
     - 3.531
     - 2.919
     - 2.923
   * - ``peak_mwaitn_v``
     - none
     - 3
     - 3.001
     - 3.601
     - 3.6
     - 3.6
     - 3
     - 3
   * - ``peak_mw1p_v``
     - none
     - 3.009
     - 3.013
     - 3.624
     - 3.631
     - 3.608
     - 3.01
     - 3.016
   * - ``peak_mw1n_v``
     - none
     - 3.087
     - 3.084
     - 3.696
     - 3.717
     - 3.675
     - 3.089
     - 3.098
   * - ``peak_mw2p_v``
     - none
     - 3.08
     - 3.027
     - 3.622
     - 3.62
     - 3.695
     - 3.071
     - 3.08
   * - ``peak_mw2q_v``
     - none
     - 3.043
     - 3.043
     - 3.646
     - 3.644
     - 3.649
     - 3.044
     - 3.042
   * - ``peak_mw2n_v``
     - none
     - 3.078
     - 3.032
     - 3.631
     - 3.629
     - 3.692
     - 3.069
     - 3.077
   * - ``peak_mw2m_v``
     - none
     - 3.031
     - 3.032
     - 3.631
     - 3.629
     - 3.635
     - 3.033
     - 3.031
   * - ``peak_mclamp_v``
     - none
     - 2.409
     - 2.419
     - 2.871
     - 2.943
     - 2.849
     - 2.442
     - 2.482
   * - ``peak_mlift_v``
     - none
     - 2.986
     - 2.914
     - 3.468
     - 3.475
     - 3.568
     - 2.975
     - 2.974
   * - ``peak_mliftoff_v``
     - none
     - 3.043
     - 3.047
     - 3.656
     - 3.653
     - 3.652
     - 3.044
     - 3.044
   * - ``peak_mpreset_v``
     - none
     - 2.476
     - 2.488
     - 2.956
     - 3.037
     - 2.891
     - 2.53
     - 2.553
   * - ``peak_mrearm_v``
     - none
     - 2.923
     - 2.934
     - 3.532
     - 3.52
     - 3.531
     - 2.919
     - 2.923
   * - ``peak_mpdin_v``
     - none
     - 2.012
     - 2.005
     - 1.972
     - 1.976
     - 1.989
     - 2.014
     - 1.996
   * - ``peak_mpdout_v``
     - none
     - 1.904
     - 1.904
     - 1.905
     - 1.905
     - 1.905
     - 1.904
     - 1.904
   * - ``peak_mpddummy_v``
     - none
     - 1.959
     - 1.946
     - 1.94
     - 1.941
     - 1.95
     - 1.953
     - 1.948
   * - ``peak_mpdp_v``
     - none
     - 3
     - 3
     - 3.6
     - 3.6
     - 3.6
     - 3
     - 3
   * - ``peak_mpdn_v``
     - none
     - 3
     - 3
     - 3.6
     - 3.6
     - 3.6
     - 3
     - 3
   * - ``peak_moffi_v``
     - none
     - 0.7808
     - 0.9127
     - 0.9127
     - 0.8836
     - 0.81
     - 0.8584
     - 0.8069
   * - ``peak_moffn_v``
     - none
     - 0.7948
     - 0.9225
     - 0.9286
     - 0.9003
     - 0.8293
     - 0.8708
     - 0.8188
   * - ``peak_moffnr_v``
     - none
     - 0.7939
     - 0.9217
     - 0.928
     - 0.8997
     - 0.8286
     - 0.8698
     - 0.818
   * - ``peak_moffnc_v``
     - none
     - 1.51
     - 1.521
     - 1.541
     - 1.685
     - 1.397
     - 1.627
     - 1.544
   * - ``peak_moffp_v``
     - none
     - 0.8304
     - 1.01
     - 1.016
     - 0.9673
     - 0.8843
     - 0.862
     - 0.9296
   * - ``peak_moffpc_v``
     - none
     - 1.567
     - 1.699
     - 1.719
     - 1.786
     - 1.527
     - 1.612
     - 1.716
   * - ``peak_moffpf_v``
     - none
     - 1.034
     - 1.174
     - 1.182
     - 1.164
     - 1.061
     - 1.063
     - 1.126
   * - ``peak_mg1p_v``
     - none
     - 3.169
     - 3.146
     - 3.757
     - 3.794
     - 3.744
     - 3.177
     - 3.178
   * - ``peak_mg2p_v``
     - none
     - 3.169
     - 3.146
     - 3.757
     - 3.794
     - 3.744
     - 3.177
     - 3.178
   * - ``peak_mg3p_v``
     - none
     - 3.169
     - 3.146
     - 3.757
     - 3.794
     - 3.744
     - 3.177
     - 3.178
   * - ``peak_mg1n_v``
     - none
     - 3.046
     - 3.066
     - 3.665
     - 3.658
     - 3.649
     - 3.053
     - 3.051
   * - ``peak_mg2n_v``
     - none
     - 3.106
     - 3.088
     - 3.699
     - 3.721
     - 3.695
     - 3.11
     - 3.107
   * - ``peak_mg3n_v``
     - none
     - 3.056
     - 3.047
     - 3.653
     - 3.665
     - 3.65
     - 3.059
     - 3.057
   * - ``peak_ma1p_v``
     - none
     - 3.107
     - 3.107
     - 3.722
     - 3.74
     - 3.702
     - 3.109
     - 3.119
   * - ``peak_ma2p_v``
     - none
     - 3.054
     - 3.045
     - 3.65
     - 3.663
     - 3.65
     - 3.053
     - 3.054
   * - ``peak_ma3p_v``
     - none
     - 3.169
     - 3.146
     - 3.757
     - 3.794
     - 3.744
     - 3.177
     - 3.178
   * - ``peak_ma4p_v``
     - none
     - 3.287
     - 3.357
     - 3.975
     - 3.916
     - 3.971
     - 3.295
     - 3.3
   * - ``peak_ma1n_v``
     - none
     - 3.115
     - 3.113
     - 3.729
     - 3.749
     - 3.708
     - 3.117
     - 3.127
   * - ``peak_ma2n_v``
     - none
     - 3.054
     - 3.051
     - 3.658
     - 3.666
     - 3.653
     - 3.055
     - 3.057
   * - ``peak_ma3n_v``
     - none
     - 3.092
     - 3.102
     - 3.705
     - 3.712
     - 3.685
     - 3.1
     - 3.099
   * - ``peak_ma4n_v``
     - none
     - 3.049
     - 3.046
     - 3.653
     - 3.66
     - 3.65
     - 3.05
     - 3.051
   * - ``peak_mo1p_v``
     - none
     - 3.08
     - 3.046
     - 3.655
     - 3.663
     - 3.695
     - 3.071
     - 3.08
   * - ``peak_mo1n_v``
     - none
     - 3.075
     - 3.046
     - 3.655
     - 3.66
     - 3.678
     - 3.06
     - 3.067
   * - ``boost_vgs_max_v``
     - none
     - 2.57
     - 2.605
     - 3.222
     - 3.226
     - 3.188
     - 2.65
     - 2.627
   * - ``boost_vgs_max_ratio``
     - none
     - 0.8566
     - 0.8683
     - 0.895
     - 0.8962
     - 0.8855
     - 0.8835
     - 0.8756
   * - ``plate_min_v``
     - none
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ``plate_max_v``
     - none
     - 1.949
     - 1.936
     - 1.93
     - 1.931
     - 1.94
     - 1.942
     - 1.937
   * - ``plate_excursion_v``
     - none
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ``hd3_dbc``
     - none
     - -88.62
     - -80.4
     - -62.54
     - -66.65
     - -72.83
     - -89.21
     - -84.89
   * - ``gain``
     - none
     - 1.002
     - 1.002
     - 1.004
     - 1.003
     - 1.002
     - 1.001
     - 1.001
   * - ``hold_change_mv``
     - none
     - 0.1539
     - 0.1202
     - 0.07041
     - 0.1403
     - 0.04544
     - 0.1914
     - 0.1802
   * - ``aperture_ns``
     - none
     - -0.6238
     - -0.5018
     - -0.6049
     - -0.7442
     - -0.6413
     - -0.7448
     - -0.6831

.. crossings modes end

Held output after the switch fix
--------------------------------

The sample bench ran in both modes at the seven crossings on commit 73cb3e9,
the circuit of the README's results table, with ``make -j4`` on the targets
``build/crossings/sample-CROSSING.log`` and
``build/crossings/sample_2pf-CROSSING.log`` (``signoff sim
crossings/crossings.toml sample --corner CROSSING --samples 0``, with
``--at rate=1`` for the 2 pF mode), four runs at a time on a machine that
also ran CI. The input stage is extracted and the other cells are from their
schematics. SFDR is in dB, the margin is the least time in ns from Ms
opening to the dummy load closing (rows ``dummy_margin``), and aperture is
in ns.

.. list-table::
   :header-rows: 1

   * - crossing
     - SFDR 1 pF
     - SFDR 2 pF
     - margin 1 pF
     - margin 2 pF
     - rail stress 1 pF
     - aperture 1 pF
     - aperture 2 pF
   * - fast_hot_low
     - 94.36
     - 104.11
     - 0.855
     - 0.856
     - 1.103
     - -0.399
     - -0.912
   * - slow_cold_low_cbcs
     - 84.17
     - 95.31
     - 0.839
     - 0.840
     - 1.119
     - -0.282
     - -0.731
   * - slow_cold_high_cwcs
     - 94.94
     - 100.48
     - 0.697
     - 0.698
     - 1.104
     - -0.492
     - -1.002
   * - slow_hot_high_cwcs
     - 94.16
     - 99.38
     - 0.866
     - 0.867
     - 1.096
     - -0.576
     - -1.204
   * - fast_cold_high_cwcs
     - 98.52
     - 105.25
     - 0.558
     - 0.558
     - 1.103
     - -0.554
     - -1.025
   * - sf_hot_low
     - 84.73
     - 96.14
     - 0.937
     - 0.938
     - 1.114
     - -0.496
     - -1.101
   * - fs_hot_low
     - 89.75
     - 98.83
     - 0.954
     - 0.955
     - 1.103
     - -0.447
     - -1.025

Every run met every row that CI holds at every corner, the held SFDR target
of 80 dB in both modes included. The 2 pF mode at 3.6 V, which gave 62.5 to
72.8 dB with the transmission gate of the first hold_extra, now gives 99.4
to 105.3 dB. A run at a crossing also judges the rows that CI holds at tt
alone, and the 90 dB row at tt reads missed at the three crossings below
90 dB in the 1 pF mode. In the 2 pF mode the aperture lies at -1.00 to
-1.20 ns at five crossings, past the -1 ns of row ``aperture``, which holds
the 1 pF mode only, so those runs exit non-zero. The aperture is a delay of
the whole record, not a distortion, and its cause in the 2 pF mode was not
traced.

