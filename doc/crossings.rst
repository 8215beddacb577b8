Crossings of the ranges
=======================

The specification's ranges allow corners that CI does not run. ``make
crossings`` runs the short benches at four of them, from
``crossings/ota.toml``, on the netlist extracted from the drawn layout (the
``clamp`` bench runs its blocks alone, from the schematic). The figures below
are from that run on the circuit with the steered boost and the three-device
pre-bias stacks, and every bench worked at every crossing.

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
     - -0.034
     - -0.060
     - -0.052
     - -0.035
   * - function vocm_mv
     - 576
     - 614
     - 577
     - 597
   * - loop dm_ugb_mhz
     - 33.8
     - 21.4
     - 20.6
     - 38.8
   * - loop dm_pm_deg
     - 75.2
     - 68.7
     - 68.9
     - 71.6
   * - loop cm_ugb_mhz
     - 17.7
     - 6.6
     - 12.3
     - 23.0
   * - loop cm_pm_deg
     - 81.5
     - 77.7
     - 64.2
     - 80.6
   * - startup vocm_end_mv
     - 575
     - 614
     - 577
     - 597
   * - clamp rsense_mohm
     - 2.64
     - 1.19
     - 1.19
     - 2.64
   * - clamp knee_ua
     - 2.16
     - 2.30
     - 2.38
     - 2.35
   * - clamp clamp_ua
     - 20.5
     - 26.0
     - 23.9
     - 26.5
   * - clamp rise_ns
     - 0.89
     - 1.19
     - 1.19
     - 0.97
   * - held held_vocm_mv
     - 554
     - 564
     - 544
     - 558
   * - held held_overshoot_pct
     - 0.00
     - 0.01
     - 0.61
     - 3.03
   * - held boost_supply_ua
     - 545
     - 716
     - 640
     - 814

Every row of the specification that these benches carry holds at the
crossings, and so do the project's own ``startup``, ``boost_rise``,
``boost_held_cm`` and ``held_overshoot`` rows. The slew, overload, offset and
noise benches were not run at the crossings.
