Crossings
=========

Each block's short benches were run once at the crossings of the specification's ranges
that the three locked corners leave out, with the configuration in crossings/crossings.toml
and the netlists that it names (the LNA core and bias cell extracted, the other blocks on
their schematics). The table gives the worst value of each row at each corner,
and a value marked *missed* is outside the row's limit. Run: ``make crossings`` on commit 96b3ce0, without mixer_alone, and of startup on commit 5248334, whose start-up deck is back on Sparse.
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
     - 1.979
     - 2.653
     - 2.017
     - 1.494
     - 1.661
     - 2.339
   * - input_match
     - at most -10 dB
     - -23.3
     - -22.72
     - -20.37
     - -20.26
     - -22.28
     - -29.01
   * - lna_stability
     - at least 1
     - 164.2
     - 145
     - 204.5
     - 240.1
     - 159.6
     - 216.5
   * - hbt_vce
     - at most 1.5 V
     - 1.37 at temp=85 vdd=2.75
     - 1.37 at temp=85 vdd=2.75
     - 1.415 at temp=-20 vdd=2.75
     - 1.415 at temp=-20 vdd=2.75
     - 1.397 at temp=-20 vdd=2.75
     - 1.459 at temp=85 vdd=2.75
   * - bias_loop_stability
     - at most -6 dB
     - -9.709
     - -9.668
     - -9.73
     - -9.745
     - -9.707
     - -9.772
   * - lna_stability_common_mode
     - at least 1
     - 2.091
     - 2.187
     - 1.847
     - 1.793
     - 1.952
     - 1.948
   * - lna_stability_common_mode_mu
     - at least 1
     - 1.246
     - 1.265
     - 1.209
     - 1.21
     - 1.227
     - 1.22
   * - lna_noise_figure_hot_low
     - at most 3 dB
     - 2.653 at temp=85 vdd=2.25
     - 2.653 at temp=85 vdd=2.25
     - 2.017 at temp=85 vdd=2.25
     - 2.017 at temp=85 vdd=2.25
     - 2.249 at temp=85 vdd=2.25
     - 2.351 at temp=85 vdd=2.25
   * - input_match_hot_low
     - at most -10 dB
     - -22.72 at temp=85 vdd=2.25
     - -22.72 at temp=85 vdd=2.25
     - -20.37 at temp=85 vdd=2.25
     - -20.37 at temp=85 vdd=2.25
     - -22.63 at temp=85 vdd=2.25
     - -28.08 at temp=85 vdd=2.25
   * - lna_noise_figure_cold_high
     - at most 3 dB
     - 1.977 at temp=-20 vdd=2.75
     - 1.977 at temp=-20 vdd=2.75
     - 1.494 at temp=-20 vdd=2.75
     - 1.494 at temp=-20 vdd=2.75
     - 1.659 at temp=-20 vdd=2.75
     - 1.751 at temp=-20 vdd=2.75
   * - input_match_cold_high
     - at most -10 dB
     - -23.43 at temp=-20 vdd=2.75
     - -23.43 at temp=-20 vdd=2.75
     - -20.26 at temp=-20 vdd=2.75
     - -20.26 at temp=-20 vdd=2.75
     - -22.23 at temp=-20 vdd=2.75
     - -28.74 at temp=-20 vdd=2.75
   * - reference_loop_phase_margin
     - at least 45 deg
     - 64.16
     - 62.75
     - 64.03
     - 65.42
     - 64.12
     - 64.99
   * - reference_loop_gain_margin
     - at least 10 dB
     - 32.49
     - 31.25
     - 30.68
     - 30.94
     - 29.95
     - 30.25
   * - reference_pmos_saturation
     - at least 0 V
     - 0.1057 at temp=85 vdd=2.25
     - 0.1057 at temp=85 vdd=2.25
     - 0.1311 at temp=-20 vdd=2.25
     - 0.1311 at temp=-20 vdd=2.25
     - 0.07218 at temp=85 vdd=2.25
     - 0.1663 at temp=-20 vdd=2.25
   * - divider_sensitivity
     - at most 250 mVpp
     - 43.57
     - 61.77
     - 43.55
     - 30.88
     - 43.53
     - 43.59
   * - bias_startup
     - at most 2 us
     - 0.5849 at temp=-20
     - 0.5849 at temp=-20
     - 0.5993 at temp=-20
     - 0.6895 at temp=-20
     - 0.3298 at temp=-20
     - 1.19 at temp=-20
   * - reference_loop_release
     - at most 5 us
     - 2.56 at temp=-20
     - 2.56 at temp=-20
     - 2.25 at temp=-20
     - 2.353 at temp=-20
     - 1.734 at temp=-20
     - 3.497 at temp=-20
