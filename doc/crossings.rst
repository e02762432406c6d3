Crossings of the corners
========================

The shortest bench of each block was run once at the crossings of the specification's ranges, with nominal devices, by ``make -k -j2 crossings`` (configuration ``crossings/wolframcup.toml``, which adds these corners to ``signoff/wolframcup.toml``) for release 0.2. Benches that contain the core simulate its extracted layout. The leakage deck runs at 85 C at every corner, as its rows ask. The slow process at -40 C and 3.0 V is the slow corner of every CI run, so it is not repeated here. This page is written by ``crossings/table.py`` from the logs in ``build/crossings/``.

The first wake runs gave no figures. At every crossing they simulated no sequencer, because two make processes had written the compiled sequencer at once, and at slow_fast_passives a rerun stopped on a d_cosim time reversal. Both are described in the design failures. The wake figures below come from runs made after both fixes.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdd (V)
     - Temperature (C)
     - Resistors, capacitors, bipolars
   * - slow_hot
     - ss
     - 3.0
     - 85
     - wcs, wcs, wcs
   * - fast_low
     - ff
     - 3.0
     - 85
     - bcs, bcs, bcs
   * - fast_cold
     - ff
     - 3.6
     - -40
     - bcs, bcs, bcs
   * - slow_fast_passives
     - ss
     - 3.0
     - -40
     - bcs, bcs, wcs
   * - fast_slow_passives
     - ff
     - 3.6
     - 85
     - wcs, wcs, bcs

Rows
----

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - slow_hot
     - fast_low
     - fast_cold
     - slow_fast_passives
     - fast_slow_passives
   * - ``bias_startup`` (startup)
     - at least 0.98, at most 1.02
     - 1
     - 1
     - 1
     - 1
     - 1
   * - ``ota_gain_floor`` (ota_gain)
     - at least 80
     - 95.64 dB
     - 95.91 dB
     - 99.48 dB
     - 104 dB
     - 87.15 dB
   * - ``adc_settling`` (follower)
     - at most 100
     - 80.81 ns
     - 71.17 ns
     - 27.71 ns
     - 54.86 ns
     - 41.34 ns
   * - ``phase_margin`` (loop)
     - at least 60
     - 74.84 deg
     - 73.57 deg
     - 75.33 deg
     - 73.47 deg
     - 76.31 deg
   * - ``boost_phase_margin`` (loop)
     - at least 60
     - 79.72 deg
     - 79.73 deg
     - 79.35 deg
     - 79.18 deg
     - 79.81 deg
   * - ``wake`` (wake)
     - at most 2
     - 1.088 us
     - 0.8395 us
     - 0.9174 us
     - 0.9771 us
     - 1.001 us
   * - ``wake_open`` (wake)
     - at most 2
     - 1.501 us
     - 1.501 us
     - 1.501 us
     - 1.501 us
     - 1.501 us
   * - ``wake_level`` (wake)
     - at least -1, at most 1
     - -0.04641 mV
     - -0.0008861 mV
     - -0.0002862 mV
     - -0.0009162 mV
     - -0.0241 mV
   * - ``inl`` (inl)
     - at most 0.15
     - 0.001099 %
     - 0.003711 %
     - 0.002457 %
     - 0.001437 %
     - 0.002054 %
   * - ``q_ped_fc`` (pedestal)
     - within 10 (3 sigma of 30 samples), nominal sample shown
     - -0.4867 fC
     - -0.515 fC
     - -1.927 fC
     - -0.6419 fC
     - -1.734 fC
   * - ``leakage`` (leakage)
     - at least -2, at most 2
     - -0.006766 pA
     - -0.01083 pA
     - -0.00861 pA
     - -0.007083 pA
     - -0.002277 pA
   * - ``leakage_high`` (leakage)
     - at least -2, at most 2
     - -0.08549 pA
     - -0.03501 pA
     - -0.01976 pA
     - -0.03732 pA
     - -0.08258 pA

Every row was met at every crossing.

Printed figures
---------------

Each run printed these figures, as ``BENCH CORNER: figures``.

* ``startup slow_hot``: i_iota_ua=10.024, i_ifol_ua=10.067, i_bias_ua=19.514, i_ratio=1, t_start_us=0.085571, i_pd_ua=2.619e-05
* ``startup fast_low``: i_iota_ua=13.255, i_ifol_ua=13.312, i_bias_ua=25.757, i_ratio=1, t_start_us=0.074438, i_pd_ua=0.00015542
* ``startup fast_cold``: i_iota_ua=10.482, i_ifol_ua=10.531, i_bias_ua=19.879, i_ratio=1, t_start_us=0.061426, i_pd_ua=3.5013e-05
* ``startup slow_fast_passives``: i_iota_ua=10.395, i_ifol_ua=10.439, i_bias_ua=20.187, i_ratio=1, t_start_us=0.063563, i_pd_ua=7.7148e-06
* ``startup fast_slow_passives``: i_iota_ua=10.019, i_ifol_ua=10.071, i_bias_ua=19.121, i_ratio=1, t_start_us=0.082058, i_pd_ua=0.00027033
* ``ota_gain slow_hot``: vin_mid_v=5.8332e-06, vin_top_v=1.4486e-06, vin_bottom_v=1.3464e-05, gain_min_db=95.636, gain_at_0p35_db=95.636, gain_at_0p45_db=102.76, gain_at_0p60_db=105.96, gain_at_0p95_db=107.95, gain_at_1p25_db=108.4, gain_at_1p55_db=107.9, offset_uv=4.1877, i_ota_ua=124.25
* ``ota_gain fast_low``: vin_mid_v=6.2592e-06, vin_top_v=2.9098e-06, vin_bottom_v=1.4623e-05, gain_min_db=95.912, gain_at_0p35_db=95.912, gain_at_0p45_db=102.47, gain_at_0p60_db=105.46, gain_at_0p95_db=107.39, gain_at_1p25_db=107.85, gain_at_1p55_db=107.41, offset_uv=5.8234, i_ota_ua=125.43
* ``ota_gain fast_cold``: vin_mid_v=1.6583e-05, vin_top_v=1.5007e-05, vin_bottom_v=2.2778e-05, gain_min_db=99.477, gain_at_0p35_db=99.477, gain_at_0p45_db=105.35, gain_at_0p60_db=108.76, gain_at_0p95_db=111.5, gain_at_1p25_db=112.27, gain_at_1p55_db=112.15, offset_uv=16.747, i_ota_ua=234.43
* ``ota_gain slow_fast_passives``: vin_mid_v=5.4324e-06, vin_top_v=8.4863e-07, vin_bottom_v=6.1924e-06, gain_min_db=104.04, gain_at_0p35_db=104.04, gain_at_0p45_db=107.05, gain_at_0p60_db=108.93, gain_at_0p95_db=110.66, gain_at_1p25_db=111.19, gain_at_1p55_db=110.65, offset_uv=2.8436, i_ota_ua=124.62
* ``ota_gain fast_slow_passives``: vin_mid_v=1.9565e-05, vin_top_v=1.7619e-05, vin_bottom_v=5.3637e-05, gain_min_db=87.154, gain_at_0p35_db=87.154, gain_at_0p45_db=100.42, gain_at_0p60_db=106.45, gain_at_0p95_db=109.56, gain_at_1p25_db=110.29, gain_at_1p55_db=110.24, offset_uv=19.797, i_ota_ua=232.83
* ``follower slow_hot``: vn_mv=0.038495, headroom_v=0.70471, i_fol_ua=58.691, gain=0.99852, inl_pct=0.0010491, v_residual_uv=75.526, t_settle_ns=80.809
* ``follower fast_low``: vn_mv=0.037234, headroom_v=0.81171, i_fol_ua=59.254, gain=0.9985, inl_pct=0.001163, v_residual_uv=88.73, t_settle_ns=71.169
* ``follower fast_cold``: vn_mv=0.027995, headroom_v=1.2434, i_fol_ua=109.44, gain=0.99903, inl_pct=0.0017749, v_residual_uv=25.902, t_settle_ns=27.71
* ``follower slow_fast_passives``: vn_mv=0.029529, headroom_v=0.5818, i_fol_ua=59.708, gain=0.99884, inl_pct=0.00066371, v_residual_uv=71.801, t_settle_ns=54.856
* ``follower fast_slow_passives``: vn_mv=0.037562, headroom_v=1.3461, i_fol_ua=109.23, gain=0.99887, inl_pct=0.0027063, v_residual_uv=32.578, t_settle_ns=41.337
* ``loop slow_hot``: pm_reset_deg=74.844, ugf_reset_mhz=8.703, pm_low_deg=78.848, ugf_low_mhz=7.3392, pm_high_deg=76.026, ugf_high_mhz=8.6203, pm_boost_out_deg=80.558, ugf_boost_out_mhz=7.619, pm_boost_mirror_deg=79.722, ugf_boost_mirror_mhz=7.6487, pm_deg=74.844, pm_boost_deg=79.722
* ``loop fast_low``: pm_reset_deg=73.569, ugf_reset_mhz=11.356, pm_low_deg=77.612, ugf_low_mhz=9.0686, pm_high_deg=74.779, ugf_high_mhz=11.126, pm_boost_out_deg=80.595, ugf_boost_out_mhz=8.8856, pm_boost_mirror_deg=79.733, ugf_boost_mirror_mhz=8.9496, pm_deg=73.569, pm_boost_deg=79.733
* ``loop fast_cold``: pm_reset_deg=75.325, ugf_reset_mhz=13.636, pm_low_deg=77.217, ugf_low_mhz=10.723, pm_high_deg=76.033, ugf_high_mhz=13.264, pm_boost_out_deg=80.118, ugf_boost_out_mhz=9.7347, pm_boost_mirror_deg=79.351, ugf_boost_mirror_mhz=9.8594, pm_deg=75.325, pm_boost_deg=79.351
* ``loop slow_fast_passives``: pm_reset_deg=73.467, ugf_reset_mhz=12.922, pm_low_deg=77.757, ugf_low_mhz=10.319, pm_high_deg=74.852, ugf_high_mhz=12.679, pm_boost_out_deg=79.974, ugf_boost_out_mhz=10.045, pm_boost_mirror_deg=79.183, ugf_boost_mirror_mhz=10.115, pm_deg=73.467, pm_boost_deg=79.183
* ``loop fast_slow_passives``: pm_reset_deg=76.306, ugf_reset_mhz=9.119, pm_low_deg=78.342, ugf_low_mhz=7.5463, pm_high_deg=77.057, ugf_high_mhz=8.9443, pm_boost_out_deg=80.641, ugf_boost_out_mhz=7.3905, pm_boost_mirror_deg=79.805, ugf_boost_mirror_mhz=7.4589, pm_deg=76.306, pm_boost_deg=79.805
* ``wake slow_hot``: t_wake_us=1.0883, t_open_us=1.501, open_error_mv=-0.046408, t_wake_low_us=1.0883, t_open_low_us=1.501, open_error_low_mv=-0.046408, vout_level_low_v=2.2759, t_wake_high_us=0.91081, t_open_high_us=1.501, open_error_high_mv=-0.028075, vout_level_high_v=2.2759
* ``wake fast_low``: t_wake_us=0.83954, t_open_us=1.501, open_error_mv=-0.00088611, t_wake_low_us=0.8225, t_open_low_us=1.501, open_error_low_mv=-0.00088611, vout_level_low_v=2.1991, t_wake_high_us=0.83954, t_open_high_us=1.501, open_error_high_mv=-0.00073665, vout_level_high_v=2.1991
* ``wake fast_cold``: t_wake_us=0.91745, t_open_us=1.501, open_error_mv=-0.00028621, t_wake_low_us=0.87966, t_open_low_us=1.501, open_error_low_mv=-0.00028243, vout_level_low_v=2.2832, t_wake_high_us=0.91745, t_open_high_us=1.501, open_error_high_mv=-0.00028621, vout_level_high_v=2.2832
* ``wake slow_fast_passives``: t_wake_us=0.97715, t_open_us=1.501, open_error_mv=-0.00091616, t_wake_low_us=0.895, t_open_low_us=1.501, open_error_low_mv=-0.00091616, vout_level_low_v=2.3941, t_wake_high_us=0.97715, t_open_high_us=1.501, open_error_high_mv=-0.00060276, vout_level_high_v=2.3941
* ``wake fast_slow_passives``: t_wake_us=1.0013, t_open_us=1.501, open_error_mv=-0.024099, t_wake_low_us=1.0013, t_open_low_us=1.501, open_error_low_mv=-0.024099, vout_level_low_v=2.1681, t_wake_high_us=0.95296, t_open_high_us=1.501, open_error_high_mv=-0.023881, vout_level_high_v=2.1681
* ``inl slow_hot``: inl_pct=0.0010985, out_min_v=0.60665, p1_rise_mv=-6.6311
* ``inl fast_low``: inl_pct=0.0037107, out_min_v=0.40953, p1_rise_mv=-8.039
* ``inl fast_cold``: inl_pct=0.0024567, out_min_v=0.4104, p1_rise_mv=-6.1291
* ``inl slow_fast_passives``: inl_pct=0.001437, out_min_v=0.40899, p1_rise_mv=-7.9122
* ``inl fast_slow_passives``: inl_pct=0.0020537, out_min_v=0.60779, p1_rise_mv=-5.1929
* ``pedestal slow_hot``: q_ped_fc=-0.4867, c_low_pf=1.1086
* ``pedestal fast_low``: q_ped_fc=-0.51499, c_low_pf=0.9081
* ``pedestal fast_cold``: q_ped_fc=-1.9268, c_low_pf=0.90727
* ``pedestal slow_fast_passives``: q_ped_fc=-0.64189, c_low_pf=0.90749
* ``pedestal fast_slow_passives``: q_ped_fc=-1.7338, c_low_pf=1.1081
* ``leakage slow_hot temp=85``: leak_pa=-0.0067658, c_low_pf=1.1086, leak_high_pa=-0.085486, c_high_pf=8.8825
* ``leakage fast_low temp=85``: leak_pa=-0.010829, c_low_pf=0.90809, leak_high_pa=-0.035008, c_high_pf=7.2785
* ``leakage fast_cold temp=85``: leak_pa=-0.0086097, c_low_pf=0.90791, leak_high_pa=-0.019755, c_high_pf=7.2772
* ``leakage slow_fast_passives temp=85``: leak_pa=-0.007083, c_low_pf=0.90852, leak_high_pa=-0.037317, c_high_pf=7.2819
* ``leakage fast_slow_passives temp=85``: leak_pa=-0.0022769, c_low_pf=1.1081, leak_high_pa=-0.082583, c_high_pf=8.8789
