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
   * - ``lshift_skew`` (lshift)
     - at most 100
     - 15.79 ps
     - 8.098 ps
     - 17.12 ps
     - 12.69 ps
     - 14.32 ps
   * - ``ota_gain_floor`` (ota_gain)
     - at least 80
     - 91.56 dB
     - 87.37 dB
     - 100.1 dB
     - 102.7 dB
     - 92.27 dB
   * - ``adc_settling`` (follower)
     - at most 100
     - 60.49 ns
     - 37.55 ns
     - 36.91 ns
     - 41.28 ns
     - 54.24 ns
   * - ``phase_margin`` (loop)
     - at least 60
     - 75.2 deg
     - 74.13 deg
     - 75.81 deg
     - 73.9 deg
     - 76.72 deg
   * - ``boost_phase_margin`` (loop)
     - at least 60
     - 79.94 deg
     - 79.99 deg
     - 79.62 deg
     - 79.39 deg
     - 80.08 deg
   * - ``wake`` (wake)
     - at most 2
     - 1.067 us
     - 0.8521 us
     - 0.9174 us
     - 1.003 us
     - 0.9736 us
   * - ``wake_open`` (wake)
     - at most 2
     - 1.502 us
     - 1.502 us
     - 1.502 us
     - 1.502 us
     - 1.502 us
   * - ``wake_level`` (wake)
     - at least -1, at most 1
     - -0.03543 mV
     - 0.003416 mV
     - 0.002158 mV
     - 0.002114 mV
     - -0.01526 mV
   * - ``inl`` (inl)
     - at most 0.15
     - 0.001219 %
     - 0.003593 %
     - 0.002418 %
     - 0.001355 %
     - 0.002049 %
   * - ``q_ped_fc`` (pedestal)
     - within 10 (3 sigma of 30 samples), nominal sample shown
     - -0.3127 fC
     - -0.3291 fC
     - -1.653 fC
     - -0.4635 fC
     - -1.433 fC
   * - ``leakage`` (leakage)
     - at least -2, at most 2
     - -0.01353 pA
     - -0.01756 pA
     - -0.01553 pA
     - -0.01384 pA
     - -0.009285 pA
   * - ``leakage_high`` (leakage)
     - at least -2, at most 2
     - -0.09219 pA
     - -0.03832 pA
     - -0.02956 pA
     - -0.03916 pA
     - -0.08892 pA

Every row was met at every crossing.

Printed figures
---------------

Each run printed these figures, as ``BENCH CORNER: figures``.

* ``startup slow_hot``: i_iota_ua=10.077, i_ifol_ua=10.123, i_bias_ua=19.578, i_ratio=1, t_start_us=0.10938, i_pd_ua=4.6264e-05
* ``startup fast_low``: i_iota_ua=13.364, i_ifol_ua=13.426, i_bias_ua=25.915, i_ratio=1, t_start_us=0.092672, i_pd_ua=0.00013004
* ``startup fast_cold``: i_iota_ua=10.382, i_ifol_ua=10.434, i_bias_ua=19.585, i_ratio=1, t_start_us=0.075996, i_pd_ua=2.7661e-05
* ``startup slow_fast_passives``: i_iota_ua=10.24, i_ifol_ua=10.287, i_bias_ua=19.821, i_ratio=1, t_start_us=0.081017, i_pd_ua=2.0048e-05
* ``startup fast_slow_passives``: i_iota_ua=10.103, i_ifol_ua=10.158, i_bias_ua=19.217, i_ratio=1, t_start_us=0.10346, i_pd_ua=0.00017274
* ``lshift slow_hot``: delay_y_rise_ps=2438.2, delay_yb_rise_ps=2438.4, skew_rise_ps=-0.22451, i_static_high_na=0.016745, delay_y_fall_ps=4377.4, delay_yb_fall_ps=4361.6, skew_fall_ps=15.793, i_static_low_na=0.013341, skew_ps=15.793
* ``lshift fast_low``: delay_y_rise_ps=1225.1, delay_yb_rise_ps=1233.2, skew_rise_ps=-8.0977, i_static_high_na=0.24798, delay_y_fall_ps=2767.6, delay_yb_fall_ps=2771.7, skew_fall_ps=-4.177, i_static_low_na=0.21691, skew_ps=8.0977
* ``lshift fast_cold``: delay_y_rise_ps=615.63, delay_yb_rise_ps=632.75, skew_rise_ps=-17.117, i_static_high_na=0.0044002, delay_y_fall_ps=1460, delay_yb_fall_ps=1471.2, skew_fall_ps=-11.206, i_static_low_na=0.0031565, skew_ps=17.117
* ``lshift slow_fast_passives``: delay_y_rise_ps=2068.6, delay_yb_rise_ps=2081.3, skew_rise_ps=-12.689, i_static_high_na=2.2896e-05, delay_y_fall_ps=3354.5, delay_yb_fall_ps=3357.9, skew_fall_ps=-3.3391, i_static_low_na=2.0547e-05, skew_ps=12.689
* ``lshift fast_slow_passives``: delay_y_rise_ps=767.5, delay_yb_rise_ps=781.82, skew_rise_ps=-14.315, i_static_high_na=0.30809, delay_y_fall_ps=2038.2, delay_yb_fall_ps=2041.3, skew_fall_ps=-3.1094, i_static_low_na=0.2762, skew_ps=14.315
* ``ota_gain slow_hot``: i_bias_ua=10.077, vin_mid_v=5.635e-06, vin_top_v=8.169e-07, vin_bottom_v=2.0741e-05, gain_min_db=91.563, gain_at_0p35_db=91.563, gain_at_0p45_db=102.07, gain_at_0p60_db=106.62, gain_at_0p95_db=109.02, gain_at_1p25_db=109.39, gain_at_1p55_db=108.49, offset_uv=3.2998, i_ota_ua=173.01
* ``ota_gain fast_low``: i_bias_ua=13.364, vin_mid_v=5.9084e-06, vin_top_v=2.4359e-06, vin_bottom_v=3.8105e-05, gain_min_db=87.37, gain_at_0p35_db=87.37, gain_at_0p45_db=100.48, gain_at_0p60_db=106.28, gain_at_0p95_db=109.03, gain_at_1p25_db=109.28, gain_at_1p55_db=107.34, offset_uv=5.0747, i_ota_ua=229.7
* ``ota_gain fast_cold``: i_bias_ua=10.382, vin_mid_v=2.5736e-05, vin_top_v=2.1204e-05, vin_bottom_v=2.7758e-05, gain_min_db=100.06, gain_at_0p35_db=100.06, gain_at_0p45_db=104.51, gain_at_0p60_db=108.02, gain_at_0p95_db=111.16, gain_at_1p25_db=111.93, gain_at_1p55_db=111.72, offset_uv=23.022, i_ota_ua=178.64
* ``ota_gain slow_fast_passives``: i_bias_ua=10.24, vin_mid_v=5.2945e-06, vin_top_v=4.2867e-07, vin_bottom_v=6.4044e-06, gain_min_db=102.68, gain_at_0p35_db=102.68, gain_at_0p45_db=107.17, gain_at_0p60_db=109.52, gain_at_0p95_db=111.43, gain_at_1p25_db=111.94, gain_at_1p55_db=111.37, offset_uv=2.2614, i_ota_ua=175.66
* ``ota_gain fast_slow_passives``: i_bias_ua=10.103, vin_mid_v=2.8626e-05, vin_top_v=2.6871e-05, vin_bottom_v=4.4109e-05, gain_min_db=92.267, gain_at_0p35_db=92.267, gain_at_0p45_db=101.73, gain_at_0p60_db=106.23, gain_at_0p95_db=108.93, gain_at_1p25_db=109.61, gain_at_1p55_db=109.51, offset_uv=29.229, i_ota_ua=173.95
* ``follower slow_hot``: vn_mv=0.099394, headroom_v=0.67328, i_bias_ua=10.072, i_fol_ua=78.908, gain=0.99868, inl_pct=0.0010679, v_residual_uv=23.183, t_settle_ns=60.491
* ``follower fast_low``: vn_mv=0.097777, headroom_v=0.74927, i_bias_ua=13.358, i_fol_ua=105.65, gain=0.99872, inl_pct=0.0017691, v_residual_uv=21.647, t_settle_ns=37.547
* ``follower fast_cold``: vn_mv=0.072145, headroom_v=1.267, i_bias_ua=10.371, i_fol_ua=82.768, gain=0.99905, inl_pct=0.0015677, v_residual_uv=24.117, t_settle_ns=36.915
* ``follower slow_fast_passives``: vn_mv=0.076245, headroom_v=0.557, i_bias_ua=10.233, i_fol_ua=80.976, gain=0.99895, inl_pct=0.00069219, v_residual_uv=28.061, t_settle_ns=41.283
* ``follower fast_slow_passives``: vn_mv=0.094041, headroom_v=1.3805, i_bias_ua=10.096, i_fol_ua=80.118, gain=0.99884, inl_pct=0.0023545, v_residual_uv=20.985, t_settle_ns=54.242
* ``loop slow_hot``: pm_reset_deg=75.2, ugf_reset_mhz=8.8253, pm_low_deg=79.052, ugf_low_mhz=7.5024, pm_high_deg=76.323, ugf_high_mhz=8.7505, pm_boost_out_deg=80.81, ugf_boost_out_mhz=7.2115, pm_boost_mirror_deg=79.943, ugf_boost_mirror_mhz=7.219, pm_deg=75.2, pm_boost_deg=79.943
* ``loop fast_low``: pm_reset_deg=74.128, ugf_reset_mhz=11.557, pm_low_deg=77.928, ugf_low_mhz=9.336, pm_high_deg=75.269, ugf_high_mhz=11.343, pm_boost_out_deg=80.872, ugf_boost_out_mhz=8.5085, pm_boost_mirror_deg=79.995, ugf_boost_mirror_mhz=8.5395, pm_deg=74.128, pm_boost_deg=79.995
* ``loop fast_cold``: pm_reset_deg=75.812, ugf_reset_mhz=13.692, pm_low_deg=77.515, ugf_low_mhz=10.899, pm_high_deg=76.469, ugf_high_mhz=13.345, pm_boost_out_deg=80.418, ugf_boost_out_mhz=9.2238, pm_boost_mirror_deg=79.622, ugf_boost_mirror_mhz=9.2997, pm_deg=75.812, pm_boost_deg=79.622
* ``loop slow_fast_passives``: pm_reset_deg=73.904, ugf_reset_mhz=12.915, pm_low_deg=77.969, ugf_low_mhz=10.416, pm_high_deg=75.211, ugf_high_mhz=12.689, pm_boost_out_deg=80.218, ugf_boost_out_mhz=9.434, pm_boost_mirror_deg=79.393, ugf_boost_mirror_mhz=9.4666, pm_deg=73.904, pm_boost_deg=79.393
* ``loop fast_slow_passives``: pm_reset_deg=76.718, ugf_reset_mhz=9.2764, pm_low_deg=78.622, ugf_low_mhz=7.7514, pm_high_deg=77.425, ugf_high_mhz=9.1123, pm_boost_out_deg=80.942, ugf_boost_out_mhz=7.0515, pm_boost_mirror_deg=80.081, ugf_boost_mirror_mhz=7.0895, pm_deg=76.718, pm_boost_deg=80.081
* ``wake slow_hot``: t_wake_us=1.0666, t_open_us=1.5015, open_error_mv=-0.035426, t_wake_low_us=1.0666, t_open_low_us=1.5015, open_error_low_mv=-0.035426, vout_level_low_v=2.2768, t_wake_high_us=0.92795, t_open_high_us=1.5015, open_error_high_mv=-0.012131, vout_level_high_v=2.2768
* ``wake fast_low``: t_wake_us=0.85205, t_open_us=1.5015, open_error_mv=0.0034163, t_wake_low_us=0.80287, t_open_low_us=1.5015, open_error_low_mv=0.0032635, vout_level_low_v=2.2008, t_wake_high_us=0.85205, t_open_high_us=1.5015, open_error_high_mv=0.0034163, vout_level_high_v=2.2008
* ``wake fast_cold``: t_wake_us=0.91737, t_open_us=1.5015, open_error_mv=0.0021577, t_wake_low_us=0.87645, t_open_low_us=1.5015, open_error_low_mv=0.0021542, vout_level_low_v=2.2831, t_wake_high_us=0.91737, t_open_high_us=1.5015, open_error_high_mv=0.0021577, vout_level_high_v=2.2831
* ``wake slow_fast_passives``: t_wake_us=1.0031, t_open_us=1.5015, open_error_mv=0.0021136, t_wake_low_us=0.90851, t_open_low_us=1.5015, open_error_low_mv=0.0014135, vout_level_low_v=2.3931, t_wake_high_us=1.0031, t_open_high_us=1.5015, open_error_high_mv=0.0021136, vout_level_high_v=2.3931
* ``wake fast_slow_passives``: t_wake_us=0.97363, t_open_us=1.5015, open_error_mv=-0.015261, t_wake_low_us=0.97363, t_open_low_us=1.5015, open_error_low_mv=-0.015261, vout_level_low_v=2.1696, t_wake_high_us=0.94369, t_open_high_us=1.5015, open_error_high_mv=-0.015028, vout_level_high_v=2.1696
* ``inl slow_hot``: inl_pct=0.0012193, out_min_v=0.60649, p1_rise_mv=-6.7874, vout_reset_v=2.2771, vout_min_v=1.3749, out_reset_v=1.5003, out_swing_v=0.90342, vout_swing_v=0.90219, follower_gain=0.99864
* ``inl fast_low``: inl_pct=0.0035928, out_min_v=0.40928, p1_rise_mv=-8.2423, vout_reset_v=2.2012, vout_min_v=1.0999, out_reset_v=1.5004, out_swing_v=1.1027, vout_swing_v=1.1012, follower_gain=0.99867
* ``inl fast_cold``: inl_pct=0.0024176, out_min_v=0.41008, p1_rise_mv=-6.4285, vout_reset_v=2.2849, vout_min_v=1.1828, out_reset_v=1.5018, out_swing_v=1.1032, vout_swing_v=1.1021, follower_gain=0.99903
* ``inl slow_fast_passives``: inl_pct=0.001355, out_min_v=0.40878, p1_rise_mv=-8.1085, vout_reset_v=2.3936, vout_min_v=1.2915, out_reset_v=1.5005, out_swing_v=1.1032, vout_swing_v=1.102, follower_gain=0.99891
* ``inl fast_slow_passives``: inl_pct=0.0020487, out_min_v=0.60751, p1_rise_mv=-5.4624, vout_reset_v=2.1709, vout_min_v=1.2685, out_reset_v=1.5013, out_swing_v=0.90342, vout_swing_v=0.90237, follower_gain=0.99884
* ``pedestal slow_hot``: q_ped_fc=-0.31269, c_low_pf=1.1086
* ``pedestal fast_low``: q_ped_fc=-0.32906, c_low_pf=0.90811
* ``pedestal fast_cold``: q_ped_fc=-1.6531, c_low_pf=0.90725
* ``pedestal slow_fast_passives``: q_ped_fc=-0.46352, c_low_pf=0.90749
* ``pedestal fast_slow_passives``: q_ped_fc=-1.4334, c_low_pf=1.1081
* ``leakage slow_hot temp=85``: leak_pa=-0.013531, c_low_pf=1.1086, leak_high_pa=-0.092187, c_high_pf=8.8825
* ``leakage fast_low temp=85``: leak_pa=-0.017563, c_low_pf=0.90809, leak_high_pa=-0.038323, c_high_pf=7.2785
* ``leakage fast_cold temp=85``: leak_pa=-0.015526, c_low_pf=0.9079, leak_high_pa=-0.029561, c_high_pf=7.2771
* ``leakage slow_fast_passives temp=85``: leak_pa=-0.013837, c_low_pf=0.90854, leak_high_pa=-0.039164, c_high_pf=7.282
* ``leakage fast_slow_passives temp=85``: leak_pa=-0.0092848, c_low_pf=1.1081, leak_high_pa=-0.088919, c_high_pf=8.8788
