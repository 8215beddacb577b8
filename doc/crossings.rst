Crossings of the ranges
=======================

The specification's ranges allow corners that CI does not run. ``make
crossings`` runs the short benches at four of them, from
``crossings/ota.toml``, on the netlist extracted from the drawn layout (the
``clamp`` bench runs its blocks alone, from the schematic). The figures below
are from that run on the circuit with the regulated input tail and the
rebuilt common-mode loop, and every bench worked at every crossing.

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
     - 595
     - 599
     - 597
     - 598
   * - loop dm_ugb_mhz
     - 33.6
     - 19.4
     - 19.9
     - 32.5
   * - loop dm_pm_deg
     - 71.2
     - 68.7
     - 67.1
     - 75.1
   * - loop cm_dc_gain
     - 748
     - 291
     - 353
     - 632
   * - loop cm_dc_gain_low / _high
     - 580 / 3724
     - 294 / 269
     - 308 / 420
     - 627 / 627
   * - loop cm_pos_gain
     - 0.26
     - 0.14
     - 0.21
     - 0.10
   * - loop cm_pos_gain_high
     - 0.87
     - 0.15
     - 0.35
     - 0.10
   * - loop cm_ugb_mhz
     - 14.2
     - 12.4
     - 11.0
     - 18.4
   * - loop cm_pm_deg
     - 76.1
     - 60.0
     - 59.7
     - 77.5
   * - cmstep wake_cm_mv
     - 11.4
     - 7.3
     - 5.5
     - 13.5
   * - cmstep step_peak_mv
     - 21.8
     - 23.3
     - 23.3
     - 21.7
   * - cmstep step_error_mv
     - 1.44
     - 1.50
     - 1.58
     - 1.32
   * - startup vocm_end_mv
     - 599
     - 599
     - 597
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
     - 568
     - 556
     - 554
     - 551
   * - held held_overshoot_pct
     - 0.00
     - 0.00
     - 1.95
     - 1.26
   * - held boost_supply_ua
     - 543
     - 715
     - 638
     - 811

Every row of the specification that these benches carry holds at the
crossings, and so do the project's own ``startup``, ``boost_rise``,
``boost_held_cm``, ``held_overshoot``, common-mode loop, ``vcm`` step and
wake rows. The slew, overload, offset and noise benches were not run at the
crossings.
