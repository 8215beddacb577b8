Crossings of the ranges
=======================

The specification's ranges allow corners that CI does not run. ``make
crossings`` runs the short benches at four of them, from
``crossings/ota.toml``, on the netlist extracted from the drawn layout (the
``clamp`` bench runs its blocks alone, from the schematic). The figures below
are from that run on the circuit with the tail regulation's return mirror
redrawn, the standing current's copy drawn as two devices in series and the
first-stage share trimmed, and every bench worked at every crossing. They have
not been repeated since the boost was rebuilt (catch diodes, clipped release,
doubled share, clamp steering).

.. list-table:: Crossings
   :header-rows: 1

   * - name
     - process
     - vdd
     - temperature
     - passives
   * - ss_cold
     - ss
     - 1.08 V
     - -40 C
     - wcs
   * - ff_hot_lowv
     - ff
     - 1.08 V
     - 85 C
     - bcs
   * - ss_bcs
     - ss
     - 1.08 V
     - 85 C
     - bcs
   * - ff_wcs
     - ff
     - 1.32 V
     - -40 C
     - wcs

.. list-table:: Results
   :header-rows: 1

   * - figure
     - ss_cold
     - ff_hot_lowv
     - ss_bcs
     - ff_wcs
   * - function gain_db
     - -0.033
     - -0.059
     - -0.051
     - -0.035
   * - function vocm_mv
     - 594
     - 599
     - 596
     - 598
   * - loop dm_ugb_mhz
     - 33.6
     - 19.4
     - 19.9
     - 32.6
   * - loop dm_pm_deg
     - 71.1
     - 68.6
     - 67.0
     - 75.0
   * - loop cm_dc_gain
     - 761
     - 295
     - 357
     - 640
   * - loop cm_dc_gain_low / _high
     - 584 / 4438
     - 298 / 273
     - 310 / 429
     - 634 / 635
   * - loop cm_pos_gain
     - 0.27
     - 0.07
     - 0.15
     - 0.08
   * - loop cm_pos_gain_high
     - 0.89
     - 0.09
     - 0.35
     - 0.09
   * - loop cm_ugb_mhz
     - 14.4
     - 12.5
     - 11.1
     - 18.6
   * - loop cm_pm_deg
     - 76.3
     - 59.9
     - 59.8
     - 77.4
   * - loop tail_return, least of the three vcm
     - 163
     - 121
     - 116
     - 149
   * - loop tail_ugb_mhz, highest
     - 3.39
     - 2.57
     - 2.64
     - 3.22
   * - loop tail_pm_deg, least
     - 71.0
     - 68.5
     - 69.1
     - 70.6
   * - cmstep wake_cm_mv
     - 9.4
     - 3.5
     - 2.6
     - 12.5
   * - cmstep wake_dm_mv
     - 0.0002
     - 0.0001
     - 0.0133
     - 0.0008
   * - cmstep wake_rest_mv
     - -99.7
     - -99.4
     - -99.5
     - -99.7
   * - cmstep step_peak_mv
     - 21.5
     - 23.4
     - 23.5
     - 21.5
   * - cmstep step_error_mv
     - 1.27
     - 1.24
     - 1.22
     - 1.29
   * - startup vocm_end_mv
     - 599
     - 599
     - 596
     - 603
   * - clamp rsense_mohm
     - 2.34
     - 1.05
     - 1.05
     - 2.34
   * - clamp knee_ua
     - 2.17
     - 2.31
     - 2.39
     - 2.35
   * - clamp clamp_ua
     - 20.7
     - 26.1
     - 24.0
     - 26.5
   * - clamp rise_ns
     - 0.89
     - 1.20
     - 1.19
     - 0.98
   * - held held_vocm_mv
     - 587
     - 584
     - 582
     - 575
   * - held held_overshoot_pct
     - 0.00
     - 0.22
     - 2.75
     - 1.43
   * - held boost_supply_ua
     - 537
     - 707
     - 630
     - 804

Every row of the specification that these benches carry holds at the
crossings, and so do the project's own ``startup``, ``boost_rise``,
``boost_held_cm``, ``held_overshoot``, common-mode loop, tail regulation,
``vcm`` step and wake rows. The slew, overload, offset and noise benches were not run at the
crossings.
