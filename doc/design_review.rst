Design review
=============

The plan of the OTA was read by reviewers who had no part in it, who worked
concrete cases through it and reported only faults that they could show
(DR1 to DR12). A second reading of the plan and the specification added the
case R1. The table gives each failing case, its severity, the fix, and the
run that covers it with the figure that run gave. Runs named ``signoff`` are
``make signoff`` on the schematic at the corners given; runs named scratch
were made once outside CI on a patched copy of the schematic and are not
repeated by CI.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 30

   * - id
     - failing case
     - severity
     - fix
     - covered by, and its figure
   * - DR1
     - The slew reference loop is tied off at the wrong rail or at a name that
       does not exist, so the ratio reads about 1.
     - high
     - ``adapt_in`` is a top-level net, tied to ``vdd`` (the rail that turns
       the PMOS input diode off). ``post_slew.py`` fails unless the tie
       carries current (``tie_ua`` at least 0.1 uA) and the tied loop idles
       no more than 10 % above the working one (``tied_idle_pct``).
     - ``slew`` at ss_cold (signoff): ``tie_ua`` 4.37 uA, ``tied_idle_pct``
       -3.6 %. Tie to ``vss`` instead (scratch, ss_cold): ``tie_ua`` 92 uA,
       ratio 0.72, ``tied_idle_pct`` 157 %, and the post script fails as it
       must. The extracted-netlist run waits for the layout.
   * - DR2
     - Probes in the output lines cannot open the CMFB loop, so ``pm_cm`` is
       never measured.
     - high
     - The CMFB loop is measured from ``vcm`` with H = v(sense)/v(vcm).
       Simulation showed that the plain H/(1 - H) needs two more terms (see
       the design notes): the pair's common-mode gain k, from two runs with
       ``sense`` held at AC, and the principal-phase margin, because a
       positive common-mode loop through the feedback network leaves the
       rest of the loop unstable at DC.
     - ``loop`` (signoff): 84.7 deg at 20.8 MHz at tt, 81.5 deg at 35.5 MHz
       at ff_cold. Tian probe in the ``vcmfb`` line (scratch): 84.6 deg at
       19.8 MHz at tt, 81.8 deg at 32.5 MHz at ff_cold, with the same
       negative DC return ratio (-673 against -684 at tt).
   * - DR3
     - Network current, C1 and the input pole take the differential margin
       below 55 deg at tt and ff_cold.
     - high
     - 100 uA a side, Rz sized from the loop (6.2 kOhm, 24 squares of rppd),
       input and first-stage wire loads in the schematic.
     - ``loop`` (signoff): 75.5 deg at tt, 67.1 deg at ff_cold. With the
       first Rz of 3.6 kOhm (scratch): 66.0 deg at tt, 61.6 deg at ff_cold.
   * - DR4
     - The loop crossover is at or below 15 MHz at ss_hot.
     - high
     - One pair (4 x 10/0.5 a side) and a 30 uA tail.
     - ``loop`` at ss_hot (signoff): 21.8 MHz. The extracted run waits for
       the layout.
   * - DR5
     - The DC gain falls below 60 dB at ss_hot and ff_hot.
     - high
     - Cascoded output NMOS with a wide-swing bias that keeps the common
       source saturated, an 80/2 PMOS source, first-stage outputs kept at
       0.35 V or more at ff_hot.
     - ``openloop`` (signoff), stage gains printed beside the total: ss_hot
       30.7 + 39.1 = 69.8 dB, ff_hot 30.0 + 41.2 = 71.2 dB.
   * - DR6
     - The boost rises too late to raise the slew.
     - high
     - Copies in moderate inversion, gains of at most 10 a stage, keep-alive
       on the ``vboost`` line and a pre-bias on ``adapt_in``.
     - ``clamp`` (signoff): 10 to 90 % rise 2.4 ns at ss_cold, 3.3 ns at
       ss_hot. ``slew`` still misses its row (1.46 x at ss_cold), listed in
       ``signoff/pending``.
   * - DR7
     - Clamp spread and the mirror branches push the peak current over
       1.1 mA.
     - high
     - Clamp replica with its drain at ``vdd``, as the series device sits
       in clamp, and every mirror branch counted.
     - ``clamp`` (signoff): clamp of a unit copy 5.02 uA at ss_cold and
       6.64 uA at ff_hot, a spread of 1.32 against the 1.3 of the budget;
       ``boost_supply_ua`` 481 uA at ss_cold and 618 uA at ff_hot.
       ``overload`` at ff_hot: 1.02 mA, inside the 1.1 mA row.
   * - DR8
     - The CMFB runs out of range during a burst and the outputs latch near a
       rail.
     - high
     - Tail boost and sinks proportioned so the surplus and the deficit fall
       inside a CMFB range of 43 uA, fixed loads kept at 4 uA.
     - ``clamp`` with the boost held fully on by 10 uA pulled from
       ``adapt_in`` (signoff, whole OTA in closed loop, own row
       ``boost_held_cm``): output common mode 512 mV at ff_hot to 560 mV at
       ss_cold, no latch, but the drift below 0.6 V shows the CMFB at the end
       of its range. The review asked for a 100 mV DC differential error held
       through the open-loop servo instead; that was not run, because a held
       error at the pins drives an open-loop output to a rail, and the held
       current at ``adapt_in`` puts the same boost on with the outputs in
       range. ``overload`` during the burst: 127 mV at ss_cold, 206 mV at
       ss_hot, against 100 mV. Both stay open in ``signoff/pending``.
   * - DR9
     - The settling time jumps when a ringing extremum crosses the 0.5 %
       band, and the model's boost curve has no lag.
     - medium
     - Comes with the behavioural model.
     - Not built: the model and its parameter-sensitivity test are listed in
       ``signoff/pending``. ``settle`` (signoff) already gives 39 to 69 ns
       over the corners.
   * - DR10
     - A sense resistor of 1000 squares is only 1.06 MOhm at bcs and 85 C.
     - medium
     - 1120 squares of rhigh, 0.5 um wide.
     - ``loop`` (signoff): ``rsense_mohm`` 1.19 at ff_hot, 2.64 at ss_cold.
   * - DR11
     - The boost cancels itself if the subtractors are summed before
       rectification, or closes a positive loop through ``vbp``.
     - medium
     - Each subtractor has its own rectifying cascode into ``adapt_in``, and
       every boost is taken from ``vboost`` by a mirror in its receiving
       block.
     - ``clamp`` (signoff), replica swept over +-200 mV at 0.35 V: 5.01 uA
       at both ends at tt (asymmetry below 0.01 % at every corner), at most
       2 pA at +-10 mV.
   * - DR12
     - Offset read from vod is doubled and carries network mismatch; noise
       read in closed loop carries the 20 kOhm resistors.
     - medium
     - ``offset`` reads v(inp) - v(inn) at the pins, with ideal fixture
       resistors. ``noise`` is the OTA alone, open loop through 1 GH chokes,
       with noiseless fixture resistors, referred to its input.
     - Both decks were read against these definitions. ``offset`` (signoff,
       50 samples): 3.44 mV at 3 sigma. ``noise`` (signoff): 15.6 nV/rtHz
       at tt, 18.6 at ss_hot.
   * - R1
     - At ss_cold the outputs can wake near ``vdd``; the tail is then
       squeezed to a few uA and a large fixed load would hold both
       first-stage outputs low, so the outputs stay high.
     - high
     - Fixed loads of 4 uA a side, below the squeezed tail current.
     - ``startup`` (signoff), both outputs started at ``vdd`` and the
       first-stage outputs at 0 V: 592 mV at ss_cold, 591.7 to 614 mV over
       all corners (own row ``startup``, 550 to 650 mV).
