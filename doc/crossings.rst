Crossings
=========

Each block's short benches were run once at the crossings of the specification's ranges
that the three locked corners leave out, with the configuration in crossings/crossings.toml
and the netlists that it names (the LNA core and bias cell extracted, the other blocks on
their schematics). The table gives the worst value of each row at each corner,
and a value marked *missed* is outside the row's limit. Run: ``make crossings`` on commit 32b7b11.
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
     - 1.968
     - 2.636
     - 2.008
     - 1.488
     - 1.672
     - 2.362
   * - input_match
     - at most -10 dB
     - -23.69
     - -23.05
     - -20.26
     - -20.14
     - -22.48
     - -27.14
   * - lna_stability
     - at least 1
     - 154.3
     - 135
     - 195.7
     - 231.5
     - 152.4
     - 212.3
   * - hbt_vce
     - at most 1.5 V
     - 1.373 at temp=85 vdd=2.75
     - 1.373 at temp=85 vdd=2.75
     - 1.404 at temp=85 vdd=2.75
     - 1.404 at temp=85 vdd=2.75
     - 1.38 at temp=-20 vdd=2.75
     - 1.451 at temp=85 vdd=2.75
   * - bias_startup
     - at most 2 us
     - 0.588 at temp=-20
     - 0.588 at temp=-20
     - 0.6026 at temp=-20
     - 0.6886 at temp=-20
     - 0.335 at temp=-20
     - 1.193 at temp=-20
   * - bias_loop_stability
     - at most -6 dB
     - -9.709
     - -9.668
     - -9.73
     - -9.745
     - -9.708
     - -9.773
   * - lna_stability_common_mode
     - at least 1
     - 1.656
     - 1.753
     - 1.494
     - 1.471
     - 1.603
     - 1.536
   * - lna_stability_common_mode_mu
     - at least 1
     - 1.178
     - 1.201
     - 1.151
     - 1.147
     - 1.177
     - 1.15
   * - lna_noise_figure_hot_low
     - at most 3 dB
     - 2.636 at temp=85 vdd=2.25
     - 2.636 at temp=85 vdd=2.25
     - 2.008 at temp=85 vdd=2.25
     - 2.008 at temp=85 vdd=2.25
     - 2.26 at temp=85 vdd=2.25
     - 2.375 at temp=85 vdd=2.25
   * - input_match_hot_low
     - at most -10 dB
     - -23.05 at temp=85 vdd=2.25
     - -23.05 at temp=85 vdd=2.25
     - -20.26 at temp=85 vdd=2.25
     - -20.25 at temp=85 vdd=2.25
     - -22.83 at temp=85 vdd=2.25
     - -26.38 at temp=85 vdd=2.25
   * - lna_noise_figure_cold_high
     - at most 3 dB
     - 1.966 at temp=-20 vdd=2.75
     - 1.966 at temp=-20 vdd=2.75
     - 1.488 at temp=-20 vdd=2.75
     - 1.488 at temp=-20 vdd=2.75
     - 1.67 at temp=-20 vdd=2.75
     - 1.771 at temp=-20 vdd=2.75
   * - input_match_cold_high
     - at most -10 dB
     - -23.82 at temp=-20 vdd=2.75
     - -23.82 at temp=-20 vdd=2.75
     - -20.14 at temp=-20 vdd=2.75
     - -20.14 at temp=-20 vdd=2.75
     - -22.44 at temp=-20 vdd=2.75
     - -26.93 at temp=-20 vdd=2.75
   * - reference_loop_phase_margin
     - at least 45 deg
     - 64.21
     - 62.8
     - 64.1
     - 65.42
     - 64.15
     - 65.02
   * - reference_loop_gain_margin
     - at least 10 dB
     - 32.39
     - 33.05
     - 32.46
     - 32.8
     - 31.74
     - 32.08
   * - reference_pmos_saturation
     - at least 0 V
     - 0.1082 at temp=85 vdd=2.25
     - 0.1082 at temp=85 vdd=2.25
     - 0.1329 at temp=-20 vdd=2.25
     - 0.1329 at temp=-20 vdd=2.25
     - 0.07665 at temp=85 vdd=2.25
     - 0.1685 at temp=-20 vdd=2.25
   * - reference_loop_release
     - at most 5 us
     - 2.576 at temp=-20
     - 2.576 at temp=-20
     - 2.257 at temp=-20
     - 2.359 at temp=-20
     - 1.747 at temp=-20
     - 3.507 at temp=-20
