.. Written by doc/run_compare.py, not by hand, from build/signoff/cattail/spec/values.csv of the whole .ci/run of 45a5c8c and of 6c17706, each on a clean clone on one eight-core machine.

.. csv-table:: Every figure of the sign-off, 45a5c8c against 6c17706
   :header: "row", "where", "before", "after", "change"

   "``aperture``", "fast_cold", "0.028686", "0.028686", "+0 (+0.00%)"
   "``aperture``", "slow_cold", "0.080268", "0.080268", "+0 (+0.00%)"
   "``aperture``", "slow_hot", "0.10397", "0.10397", "+0 (+0.00%)"
   "``aperture``", "tt", "0.054572", "0.054572", "+0 (+0.00%)"
   "``average_power``", "tt", "1.2234", "1.2234", "+0 (+0.00%)"
   "``boost_max``", "fast_cold", "3.0756", "3.0756", "+0 (+0.00%)"
   "``boost_max``", "slow_cold", "2.6899", "2.6899", "+0 (+0.00%)"
   "``boost_max``", "slow_hot", "2.6927", "2.6927", "+0 (+0.00%)"
   "``boost_max``", "tt", "2.8975", "2.8975", "+0 (+0.00%)"
   "``boost_step``", "fast_cold", "0.81748", "0.81736", "-0.000126 (-0.02%)"
   "``boost_step``", "slow_cold", "0.85443", "0.85437", "-6.2e-05 (-0.01%)"
   "``boost_step``", "slow_hot", "0.85454", "0.85449", "-4.97e-05 (-0.01%)"
   "``boost_step``", "tt", "0.83832", "0.83823", "-9.64e-05 (-0.01%)"
   "``boost_track``", "fast_cold", "0.81879", "0.81865", "-0.000143 (-0.02%)"
   "``boost_track``", "slow_cold", "0.85633", "0.85625", "-7.4e-05 (-0.01%)"
   "``boost_track``", "slow_hot", "0.85636", "0.85629", "-7.17e-05 (-0.01%)"
   "``boost_track``", "tt", "0.83971", "0.83961", "-9.52e-05 (-0.01%)"
   "``compensation``", "tt", "23.173", "22.973", "-0.2 (-0.86%)"
   "``first_track``", "fast_cold", "1", "1", "-3.89e-06 (-0.00%)"
   "``first_track``", "slow_cold", "1", "1", "+3e-08 (+0.00%)"
   "``first_track``", "slow_hot", "1", "1", "+2.13e-06 (+0.00%)"
   "``first_track``", "tt", "1", "1", "+0 (+0.00%)"
   "``function``", "fast_cold", "1.0051", "1.0051", "+0 (+0.00%)"
   "``function``", "slow_cold", "1.0018", "1.0018", "+0 (+0.00%)"
   "``function``", "slow_hot", "1.0022", "1.0022", "+0 (+0.00%)"
   "``function``", "tt", "1.0018", "1.0018", "+0 (+0.00%)"
   "``function_tt``", "tt", "1.0018", "1.0018", "+0 (+0.00%)"
   "``hd3_buffer``", "fast_cold", "-120.02", "-119.83", "+0.189 (+0.16%)"
   "``hd3_buffer``", "slow_cold", "-97.595", "-97.587", "+0.00795 (+0.01%)"
   "``hd3_buffer``", "slow_hot", "-95.073", "-95.063", "+0.00993 (+0.01%)"
   "``hd3_buffer``", "tt", "-123.12", "-122.93", "+0.197 (+0.16%)"
   "``hd3_mismatch``", "samples (lowest, highest)", "-127.24, -107.8", "-127.11, -107.8", "+0.134, -0.0065"
   "``hd3_stretch``", "tt", "-123.12", "-122.93", "+0.197 (+0.16%)"
   "``hd3_tight``", "tt", "0.114", "0.134", "+0.02 (+17.54%)"
   "``hold_change``", "fast_cold", "0.00072525", "0.00072525", "+0 (+0.00%)"
   "``hold_change``", "slow_cold", "0.0013267", "0.0013267", "+0 (+0.00%)"
   "``hold_change``", "slow_hot", "0.0033409", "0.0033409", "+0 (+0.00%)"
   "``hold_change``", "tt", "0.00077152", "0.00077152", "+0 (+0.00%)"
   "``model_sfdr``", "tt", "2.7286", "2.7261", "-0.00254 (-0.09%)"
   "``offset``", "3-sigma ends (lowest, highest)", "-6.1933, 7.4116", "-6.1931, 7.4113", "+0.000287, -0.000325"
   "``pair_current``", "fast_cold", "510.23", "510.24", "+0.0119 (+0.00%)"
   "``pair_current``", "slow_cold", "499.81", "499.82", "+0.0075 (+0.00%)"
   "``pair_current``", "slow_hot", "507.5", "507.51", "+0.0071 (+0.00%)"
   "``pair_current``", "tt", "507.41", "507.42", "+0.0106 (+0.00%)"
   "``phase_margin_hold``", "fast_cold", "73.155", "73.074", "-0.0813 (-0.11%)"
   "``phase_margin_hold``", "slow_cold", "85.554", "85.534", "-0.0201 (-0.02%)"
   "``phase_margin_hold``", "slow_hot", "86.374", "86.365", "-0.00929 (-0.01%)"
   "``phase_margin_hold``", "tt", "78.386", "78.386", "-0.000147 (-0.00%)"
   "``phase_margin_hold_2pf``", "fast_cold rate=1", "87.495", "87.469", "-0.0259 (-0.03%)"
   "``phase_margin_hold_2pf``", "slow_cold rate=1", "105.01", "105", "-0.0029 (-0.00%)"
   "``phase_margin_hold_2pf``", "slow_hot rate=1", "105.14", "105.16", "+0.0208 (+0.02%)"
   "``phase_margin_hold_2pf``", "tt rate=1", "94.501", "94.51", "+0.00935 (+0.01%)"
   "``phase_margin_track``", "fast_cold", "70.32", "70.321", "+0.00144 (+0.00%)"
   "``phase_margin_track``", "slow_cold", "76.089", "76.09", "+0.00122 (+0.00%)"
   "``phase_margin_track``", "slow_hot", "79.5", "79.502", "+0.00172 (+0.00%)"
   "``phase_margin_track``", "tt", "74.235", "74.236", "+0.00172 (+0.00%)"
   "``phase_margin_track_2pf``", "fast_cold rate=1", "87.212", "87.213", "+0.000843 (+0.00%)"
   "``phase_margin_track_2pf``", "slow_cold rate=1", "95.747", "95.748", "+0.000924 (+0.00%)"
   "``phase_margin_track_2pf``", "slow_hot rate=1", "99.499", "99.5", "+0.000978 (+0.00%)"
   "``phase_margin_track_2pf``", "tt rate=1", "92.09", "92.091", "+0.0011 (+0.00%)"
   "``plate_excursion``", "fast_cold", "4.265e-05", "4.265e-05", "+0 (+0.00%)"
   "``plate_excursion``", "slow_cold", "3.2894e-05", "3.2894e-05", "+0 (+0.00%)"
   "``plate_excursion``", "slow_hot", "2.5725e-05", "2.5725e-05", "+0 (+0.00%)"
   "``plate_excursion``", "tt", "3.8016e-05", "3.8016e-05", "+0 (+0.00%)"
   "``power``", "tt", "12.231", "12.231", "+0 (+0.00%)"
   "``rail_stress``", "fast_cold", "1.1029", "1.1029", "+0 (+0.00%)"
   "``rail_stress``", "slow_cold", "1.2019", "1.2019", "+0 (+0.00%)"
   "``rail_stress``", "slow_hot", "1.2035", "1.2035", "+0 (+0.00%)"
   "``rail_stress``", "tt", "1.1084", "1.1084", "+0 (+0.00%)"
   "``rate_change``", "tt", "0.00073823", "0.00073823", "+0 (+0.00%)"
   "``settling``", "fast_cold", "3.3131", "3.3137", "+0.000584 (+0.02%)"
   "``settling``", "slow_cold", "4.6184", "4.6185", "+0.000186 (+0.00%)"
   "``settling``", "slow_hot", "5.7574", "5.7576", "+0.000235 (+0.00%)"
   "``settling``", "tt", "3.8755", "3.8759", "+0.000324 (+0.01%)"
   "``settling_2pf``", "fast_cold rate=1", "7.2709", "7.2723", "+0.0014 (+0.02%)"
   "``settling_2pf``", "slow_cold rate=1", "9.9974", "9.9985", "+0.00113 (+0.01%)"
   "``settling_2pf``", "slow_hot rate=1", "11.987", "11.988", "+0.000869 (+0.01%)"
   "``settling_2pf``", "tt rate=1", "8.9273", "8.9288", "+0.00147 (+0.02%)"
   "``settling_constant``", "tt", "0.38624", "0.39175", "+0.00551 (+1.43%)"
   "``sfdr``", "fast_cold", "82.61", "82.61", "+0 (+0.00%)"
   "``sfdr``", "slow_cold", "89.14", "89.14", "+0 (+0.00%)"
   "``sfdr``", "slow_hot", "96.246", "96.246", "+0 (+0.00%)"
   "``sfdr``", "tt", "82.445", "82.445", "+0 (+0.00%)"
   "``sfdr_2pf``", "fast_cold rate=1", "70.359", "70.33", "-0.0292 (-0.04%)"
   "``sfdr_2pf``", "slow_cold rate=1", "81.96", "81.807", "-0.154 (-0.19%)"
   "``sfdr_2pf``", "slow_hot rate=1", "84.952", "84.739", "-0.213 (-0.25%)"
   "``sfdr_2pf``", "tt rate=1", "74.917", "74.846", "-0.071 (-0.09%)"
   "``sleep_current``", "fast_cold", "0.013486", "0.013486", "+0 (+0.00%)"
   "``sleep_current``", "slow_cold", "0.0074102", "0.0074102", "+0 (+0.00%)"
   "``sleep_current``", "slow_hot", "0.014796", "0.014796", "+0 (+0.00%)"
   "``sleep_current``", "tt", "0.011257", "0.011257", "+0 (+0.00%)"
   "``sleep_current_ramp``", "tt pd_start=1 stop=1.5e-06", "not run", "0.0015979", ""
   "``sleep_rail_stress``", "fast_cold", "1.1029", "1.1029", "+0 (+0.00%)"
   "``sleep_rail_stress``", "slow_cold", "1.2024", "1.2024", "+0 (+0.00%)"
   "``sleep_rail_stress``", "slow_hot", "1.2039", "1.2039", "+0 (+0.00%)"
   "``sleep_rail_stress``", "tt", "1.114", "1.114", "+0 (+0.00%)"
   "``sleep_stress_vds``", "fast_cold", "2.2298", "2.2296", "-0.000181 (-0.01%)"
   "``sleep_stress_vds``", "slow_cold", "2.256", "2.256", "+0 (+0.00%)"
   "``sleep_stress_vds``", "slow_hot", "2.24", "2.24", "+0 (+0.00%)"
   "``sleep_stress_vds``", "tt", "2.2547", "2.2547", "-1.1e-09 (-0.00%)"
   "``sleep_stress_vgd``", "fast_cold", "3.077", "3.077", "+0 (+0.00%)"
   "``sleep_stress_vgd``", "slow_cold", "2.6837", "2.6837", "+0 (+0.00%)"
   "``sleep_stress_vgd``", "slow_hot", "2.6853", "2.6853", "+0 (+0.00%)"
   "``sleep_stress_vgd``", "tt", "2.8902", "2.8902", "+0 (+0.00%)"
   "``sleep_stress_vgs``", "fast_cold", "3.0968", "3.0968", "+0 (+0.00%)"
   "``sleep_stress_vgs``", "slow_cold", "2.699", "2.699", "+0 (+0.00%)"
   "``sleep_stress_vgs``", "slow_hot", "2.7012", "2.7012", "+0 (+0.00%)"
   "``sleep_stress_vgs``", "tt", "2.9068", "2.9068", "+0 (+0.00%)"
   "``stress_vds``", "fast_cold", "2.2296", "2.2296", "+0 (+0.00%)"
   "``stress_vds``", "slow_cold", "2.2558", "2.2558", "+0 (+0.00%)"
   "``stress_vds``", "slow_hot", "2.2372", "2.2372", "+0 (+0.00%)"
   "``stress_vds``", "tt", "2.2547", "2.2547", "+0 (+0.00%)"
   "``stress_vgd``", "fast_cold", "3.063", "3.063", "+0 (+0.00%)"
   "``stress_vgd``", "slow_cold", "2.6798", "2.6798", "+0 (+0.00%)"
   "``stress_vgd``", "slow_hot", "2.6821", "2.6821", "+0 (+0.00%)"
   "``stress_vgd``", "tt", "2.8856", "2.8856", "+0 (+0.00%)"
   "``stress_vgs``", "fast_cold", "3.0756", "3.0756", "+0 (+0.00%)"
   "``stress_vgs``", "slow_cold", "2.6899", "2.6899", "+0 (+0.00%)"
   "``stress_vgs``", "slow_hot", "2.6927", "2.6927", "+0 (+0.00%)"
   "``stress_vgs``", "tt", "2.8975", "2.8975", "+0 (+0.00%)"
   "``track_error``", "fast_cold", "0.85142", "0.85196", "+0.000543 (+0.06%)"
   "``track_error``", "slow_cold", "1.3584", "1.3585", "+0.000141 (+0.01%)"
   "``track_error``", "slow_hot", "1.906", "1.9062", "+0.000206 (+0.01%)"
   "``track_error``", "tt", "1.1916", "1.1917", "+0.000134 (+0.01%)"
   "``wake``", "fast_cold", "224.65", "224.65", "+0 (+0.00%)"
   "``wake``", "slow_cold", "274.65", "274.65", "+0 (+0.00%)"
   "``wake``", "slow_hot", "274.65", "274.65", "+0 (+0.00%)"
   "``wake``", "tt", "274.65", "274.65", "+0 (+0.00%)"
