Crossings
=========

Each block's short benches were run once on the schematic at the crossings of the
specification's ranges that the three locked corners leave out, with the configuration
in crossings/crossings.toml. The table gives the worst value of each row at each corner,
and a value marked *missed* is outside the row's limit. Run: ``make crossings`` on commit 6f87c4a.
This file is written by tokl1fe/crossings.py from the run's values.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - slow_cold
     - slow_hot_low
     - fast_hot_low
     - fast_cold_high
     - slow_cold_fast_passives
     - fast_hot_slow_passives
   * - lna_noise_figure
     - at most 3 dB
     - 1.846
     - 2.485
     - 1.87
     - 1.381
     - 1.545
     - 2.229
   * - input_match
     - at most -10 dB
     - -26.36
     - -25.54
     - -18.93
     - -18.85
     - -22.04
     - -30.6
   * - lna_stability
     - at least 1
     - 272.9
     - 223.1
     - 449
     - 584.5
     - 290.3
     - 450.8
   * - hbt_vce
     - at most 1.5 V
     - 1.411 at temp=85 vdd=2.75
     - 1.411 at temp=85 vdd=2.75
     - 1.403 at temp=85 vdd=2.75
     - 1.403 at temp=85 vdd=2.75
     - 1.399 at temp=85 vdd=2.75
     - 1.45 at temp=85 vdd=2.75
   * - bias_startup
     - at most 2 us
     - 0.5596 at temp=-20
     - 0.5596 at temp=-20
     - 0.5806 at temp=-20
     - 0.6671 at temp=-20
     - 0.3151 at temp=-20
     - 1.166 at temp=-20
   * - bias_loop_stability
     - at most -6 dB
     - -9.709
     - -9.667
     - -9.73
     - -9.744
     - -9.707
     - -9.773
   * - lna_stability_common_mode
     - at least 1
     - -0.1008 *missed*
     - -0.03981 *missed*
     - -0.1804 *missed*
     - -0.1911 *missed*
     - -0.1181 *missed*
     - -0.174 *missed*
   * - lna_stability_common_mode_mu
     - at least 1
     - 0.2353 *missed*
     - 0.2471 *missed*
     - 0.2048 *missed*
     - 0.2034 *missed*
     - 0.2286 *missed*
     - 0.2234 *missed*
   * - lna_noise_figure_hot_low
     - at most 3 dB
     - 2.485 at temp=85 vdd=2.25
     - 2.485 at temp=85 vdd=2.25
     - 1.87 at temp=85 vdd=2.25
     - 1.87 at temp=85 vdd=2.25
     - 2.1 at temp=85 vdd=2.25
     - 2.242 at temp=85 vdd=2.25
   * - input_match_hot_low
     - at most -10 dB
     - -25.54 at temp=85 vdd=2.25
     - -25.54 at temp=85 vdd=2.25
     - -18.93 at temp=85 vdd=2.25
     - -18.93 at temp=85 vdd=2.25
     - -22.37 at temp=85 vdd=2.25
     - -30.1 at temp=85 vdd=2.25
   * - lna_noise_figure_cold_high
     - at most 3 dB
     - 1.843 at temp=-20 vdd=2.75
     - 1.843 at temp=-20 vdd=2.75
     - 1.381 at temp=-20 vdd=2.75
     - 1.381 at temp=-20 vdd=2.75
     - 1.543 at temp=-20 vdd=2.75
     - 1.667 at temp=-20 vdd=2.75
   * - input_match_cold_high
     - at most -10 dB
     - -26.49 at temp=-20 vdd=2.75
     - -26.49 at temp=-20 vdd=2.75
     - -18.85 at temp=-20 vdd=2.75
     - -18.85 at temp=-20 vdd=2.75
     - -21.93 at temp=-20 vdd=2.75
     - -30.66 at temp=-20 vdd=2.75
   * - reference_loop_phase_margin
     - at least 45 deg
     - 63.15
     - 61.73
     - 62.81
     - 64.11
     - 62.84
     - 64.03
   * - reference_loop_gain_margin
     - at least 10 dB
     - 33.58
     - 34.26
     - 33.53
     - 31.86
     - 32.77
     - 33.24
   * - reference_pmos_saturation
     - at least 0 V
     - 0.1081 at temp=85 vdd=2.25
     - 0.1081 at temp=85 vdd=2.25
     - 0.1329 at temp=-20 vdd=2.25
     - 0.1329 at temp=-20 vdd=2.25
     - 0.07656 at temp=85 vdd=2.25
     - 0.1686 at temp=-20 vdd=2.25
   * - reference_loop_release
     - at most 5 us
     - 2.558 at temp=-20
     - 2.558 at temp=-20
     - 2.249 at temp=-20
     - 2.35 at temp=-20
     - 1.736 at temp=-20
     - 3.496 at temp=-20
