Crossings of the ranges
=======================

The specification's ranges allow corners that CI does not run. ``make
crossings`` runs the short benches on the schematic at four of them, from
``crossings/ota.toml``. The figures below are from that run on the schematic
with estimated wire loads, and every bench worked at every crossing.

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
     - -0.031
     - -0.049
     - -0.047
     - -0.028
   * - function vocm_mv
     - 592
     - 610
     - 592
     - 603
   * - loop dm_ugb_mhz
     - 39.2
     - 25.1
     - 22.9
     - 50.2
   * - loop dm_pm_deg
     - 74.8
     - 70.6
     - 71.4
     - 65.3
   * - loop cm_ugb_mhz
     - 33.0
     - 9.8
     - 14.2
     - 48.1
   * - loop cm_pm_deg
     - 88.1
     - 82.6
     - 75.6
     - 79.9
   * - loop rsense_mohm
     - 2.64
     - 1.19
     - 1.19
     - 2.64
   * - startup vocm_end_mv
     - 592
     - 610
     - 592
     - 603
   * - clamp knee_ua
     - 1.95
     - 2.16
     - 2.05
     - 2.21
   * - clamp clamp_ua
     - 5.02
     - 6.18
     - 5.40
     - 6.53
   * - clamp rise_ns
     - 2.43
     - 3.47
     - 3.34
     - 2.72
   * - clamp boost_supply_ua
     - 481
     - 532
     - 479
     - 654

Every row of the specification that these benches carry holds at the
crossings, and so do the project's own ``startup`` and ``boost_rise`` rows.
The slew, overload, offset and noise benches were not run at the crossings.
