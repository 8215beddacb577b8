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
       must. On the extracted layout, with both mirror inputs tied
       (``make signoff``, ss_cold): ``tie_p_ua`` 5.49 uA, ``tie_n_ua``
       5.54 uA, ``tied_idle_pct`` -0.76 %.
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
     - ``loop`` at ss_hot (signoff): 21.8 MHz. On the extracted layout of
       the present circuit (``make signoff``): 19.3 MHz.
   * - DR5
     - The DC gain falls below 60 dB at ss_hot and ff_hot.
     - high
     - Cascoded output NMOS with a wide-swing bias that keeps the common
       source saturated, an 80/2 PMOS source, first-stage outputs kept at
       0.35 V or more at ff_hot.
     - ``openloop`` (signoff), stage gains printed beside the total. On the
       extracted layout of the present circuit: ss_hot 31.0 + 35.0 = 66.0 dB,
       ff_hot 29.9 + 33.8 = 63.8 dB; the idle current of the boost lines at
       the outputs costs the second stage 4 dB (design notes).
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
     - The model's linear part is fitted to the closed loop's AC response at
       the same corner, and its boost carries the lags, slew and release
       fitted to a held step. The circuit keeps its extrema off the band's
       edge: the slow tail that put one at ff_hot on the edge is gone with the
       shorter pre-bias stack (design notes).
     - ``tests/test_model.py``: every model parameter moved by 5 % either way
       at ff_cold and ss_cold, with the parameters of ``make signoff``; the
       largest change is 4.1 % (Cc at ss_cold), under the 10 % that half a
       ring period would make. ``model`` (signoff): the model settles within
       2.1 to 12.1 % of the transistors at every corner; ``settle``: 45.6 to
       68.4 ns.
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

Review of the first cut and of the steered boost
------------------------------------------------

The first whole circuit was reviewed from its netlists and from reruns of its
benches (F1 to F9), and the revised plan of the boost by one reviewer with no
part in it (S1 to S5). The circuit built from that revision departed further
from the plan (two replica pairs, one mirror a sign, a first-stage share of
the push, a common-mode conductance at the first stage), so a fresh reviewer
read the changed plan and the specification before it was built, and worked
cases through it with ideal boosts injected into the landed OTA (R2-1 to
R2-7). In the last column, runs named ``extracted`` are ``make signoff`` on
the extracted layout, ``mismatch`` is ``make mismatch`` (30 fixed-seed samples
at every corner, extracted layout), and ``scratch`` runs were made once
outside CI on patched copies and are not repeated by CI.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 30

   * - id
     - failing case
     - severity
     - fix
     - covered by, and its figure
   * - F1
     - The boost reached the outputs about 7 ns after the input edge, when
       the static step was half over (1.46 x at ss_cold).
     - high
     - Two replica pairs without the folded copy, 15 uA replica tails, line
       diodes at 25 uA, push mirrors of short devices; the onset is a row
       (``boost_onset``, 10 ns).
     - ``slew`` (extracted): onset 8.7 to 13.2 ns; the row stays pending. On the
       schematic with the estimated wiring it was 5.1 to 8.3 ns.
   * - F2
     - The output boost lifted both outputs, so the falling output stalled
       while the common-mode loop answered.
     - high
     - The boost is steered: a push at the rising output and an equal sink at
       the falling one, from the line of the error's sign.
     - ``slew`` (extracted): ``step_cm`` row 70.5 mV worst, against 100 mV.
   * - F3
     - ``burst_cm`` was judged at the slow corners only; its worst corner was
       ff_hot.
     - medium
     - The row runs at every corner.
     - ``overload`` (extracted): 84.2 mV worst, against 100 mV.
   * - F4
     - The positive common-mode loop through the feedback network and the
       tail was above 1 at four corners.
     - high
     - A common-mode conductance at the first stage was tried and dropped,
       because it lowered the common-mode feedback's gain as much as the
       positive loop's (design notes). The loop is kept, and runs show that
       no held-boost, burst or start-up state latches.
     - Answered later by G3, the regulated tail: ``loop`` (extracted, last
       ``make signoff``) gives a positive return ratio at DC of at least 319
       at every corner and the positive loop at most 0.89. ``make mismatch``
       (extracted, present layout): output common mode with both mirrors held
       534.7 to 615.9 mV, start-up 575.2 to 617.0 mV, burst excursion at most
       94.9 mV, over 30 samples at each of the five corners.
   * - F5
     - The bias reference chain (2 to 4 um2 devices) moved every current by
       4 % per sigma, and 4 of 30 samples exceeded 0.48 mW.
     - high
     - ``xref`` and ``xnp`` are 8/4 (32 um2), ``xpd`` 8/2, ``xicl`` 8/2.
     - ``quiescent`` (extracted, own row ``quiescent_samples``): 0.424 to 0.441 mW
       over 30 samples at tt. ``overload`` (own row ``peak_samples``):
       0.888 to 1.010 mA over 30 samples at ff_hot.
   * - F6
     - Clamp spread 1.32 and clamp mismatch left no room for a larger boost.
     - medium
     - ``iclamp`` from a copy at the vbp diode's length; the peak is budgeted
       with the spread and mismatch in the datasheet.
     - ``clamp`` (schematic, blocks alone): clamp of a line unit 20.5 uA at
       ss_cold and 27.4 uA at ff_hot, a spread of 1.34. ``peak_samples``
       as above.
   * - F7
     - Quiescent power 4 % under its limit, a third of it overheads.
     - medium
     - Common-mode amplifier at 20 uA plus 5 uA, pre-bias stacks of ten
       devices, a current budget table in the README.
     - ``quiescent`` (extracted): 0.417 mW at tt, 13 % under 0.48 mW.
   * - F8
     - The Python files opened with long summaries.
     - low
     - Every Python file opens with a title a few words long and labels its
       steps; what a user of a bench needs moved to the README's bench
       sections.
     - Read once, file by file: ``python/kudzu/*.py``, ``benches/*.py`` and
       ``scripts/*.py``.
   * - F9
     - Boosting both output sources cannot reach 3 x inside 1.1 mA, even
       with an instant boost.
     - high
     - Steered boost with an equal sink; a small tail boost.
     - ``slew`` (extracted, last ``make signoff``): 2.40 x at ss_cold and
       3.77 x at ss_hot (best 2.84 x at ss_cold, before the boost was
       rebuilt); ``slew_boost`` stays pending with six recorded attempts.
       ``overload`` (1 MHz square) at ff_hot: 0.761 mA.
   * - S1
     - A held tail boost of six times raises gm1 about 3.6 times and leaves
       the loop near 28 deg.
     - high
     - The tail boost is 7.5 uA a sign (gm1 about 1.25 times for one sign,
       about 1.5 times with both held).
     - ``held`` (extracted, own row ``held_overshoot``): overshoot of a 20 mV
       step with both mirrors held 2.3 (ff_cold; up to 4.0 over the ff_cold samples of ``mismatch``) % worst over the corners.
   * - S2
     - A boost keyed on the pin error outlasts the step: overshoot and
       opposite-sign boosts.
     - high
     - Degenerated replica pairs (the drive tapers with the error), release
       capacitors from the outputs into the side diodes, a first-stage share
       of the push.
     - ``slew`` (extracted): ``opposite_boost`` row 39.3 mV worst against
       60 mV (met); ``boost_settle`` row 1.32 x worst against 1 (pending).
   * - S3
     - Load sinks at half the tail boost latch both outputs when the tail
       boost falls 15 % short at ss_cold.
     - high
     - Sinks at 0.7 of half the tail share, so the surplus is always upward
       and small.
     - ``held`` at ss_cold (``mismatch``): 546 to 594 mV over 30 samples, no
       latch.
   * - S4
     - A boost on the rising output alone carries half its current as common
       mode (130 to 144 mV at ff_hot).
     - medium
     - An equal sink at the falling output, from the same line.
     - ``overload`` (extracted): ``burst_cm`` 84.2 mV; ``slew``:
       ``step_cm`` 70.5 mV.
   * - S5
     - A line idle nearer conduction costs quiescent current.
     - medium
     - The idle level stays set by the pre-bias; the speed comes from larger
       replica currents. The stacks are three devices long since the
       settling tail was found (design notes). The datasheet keeps the
       budget.
     - ``quiescent`` (extracted): 0.431 mW at tt (0.417 mW with ten-device
       stacks); pushes, push diodes and shares at idle 18.0 uA
       (``scripts/budget.py``, extracted, tt).
   * - R2-1
     - A rate capacitor on the subtractor node cannot both let the boost
       reach 3 x and release it early, and it delays the onset.
     - high
     - Degenerated replica and the capacitors moved to the low-impedance side
       diodes.
     - scratch ``slew`` at ss_cold on the schematic: 2.03 x with 24 fF on the
       subtractor node, 3.25 x with 37 fF on the side diodes and the
       degenerated pairs.
   * - R2-2
     - ``burst_cm`` failed at every corner with the late release.
     - medium
     - As R2-1.
     - ``overload`` (extracted): 84.2 mV worst.
   * - R2-3
     - A sink at the cascode node has too little headroom, and 40 line units
       on the line make it late.
     - medium
     - The sink sits at the output node, ten line units of L = 0.3 um.
     - ``slew`` (extracted): ``step_cm`` 70.5 mV.
   * - R2-4
     - Both lines held double the tail at ff_hot.
     - medium
     - The tail share is 7.5 uA a sign, so both held add 15 uA to 30 uA.
     - ``held`` (extracted): 2.3 (ff_cold; up to 4.0 over the ff_cold samples of ``mismatch``) % overshoot worst; held supply
       838 uA above quiescent at ff_hot, a state that a real error
       cannot make, because one sign is active at a time.
   * - R2-5
     - Single-ended rate capacitors fire both lines on a common-mode slew.
     - low
     - The capacitors draw current out of the side diodes, so a falling common
       mode (start-up from vdd) reduces both drives.
     - ``startup`` (extracted): 596.8 to 599.3 mV; ``mismatch`` 583 to 621 mV.
   * - R2-6
     - The planned 1:22 common-mode conductance leaves the positive loop above
       1 at ss_cold.
     - medium
     - The conductance was dropped (F4).
     - As F4.
   * - R2-7
     - The plan's own figures missed its settling row.
     - low
     - The row is judged on the circuit as built.
     - ``boost_settle`` pending, 1.32 x worst.

Review of the drawn design
--------------------------

The drawn OTA, with every row judged on its extracted layout, was reviewed
from its cells, benches, post scripts, records and waveforms, and from
single-corner runs of a fresh reviewer (G1 to G6). A bounds study replaced the
boost by ideal currents keyed on the pin error (B1), and a second reviewer
read the plan that answers them (T1 to T4). G3, G4, G5, G6 and T4 were fixed
in this revision, and G2 has its figures. G1, B1, T1, T2 and T3 concern the
boost's circuit, which a later revision rebuilt; the table gives the rebuilt
circuit's figures. G1, T2 and T3 are fixed, B1 and T1 are not: the push still
lags the pin error by 4.5 to 5.4 ns, and ``slew_boost`` and ``boost_settle``
stay in ``signoff/pending``. In the last column, runs named ``extracted`` are
``make signoff`` on the extracted layout.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 30

   * - id
     - failing case
     - severity
     - fix
     - covered by, and its figure
   * - G1
     - The boosted 0.8 V step overshoots by 18 to 45 %, against 0 to 1 % with
       the mirrors tied off, and no row judges it.
     - high
     - The rebuilt boost: catch diodes hold the subtractors near their
       rectifiers' turn-on, a clipped rate release (40 fF into a PMOS diode,
       1:3 into the subtractor) cuts the pushing sign, the first-stage share
       doubles, the lines' copies are drawn beside the line diodes, and the
       row ``step_overshoot`` (10 %) judges the step (Design notes, from
       "Subtractor held near its rectifier's turn-on" to "Results of the
       rebuilt boost").
     - ``slew`` (extracted, last ``make signoff``): overshoot 0.15 %
       (ss_cold) to 8.35 % (ff_hot); ``boost_onset`` met, 5.2 to 8.8 ns;
       ``boost_settle`` 0.82 to 1.07, missed at ff_hot and pending with
       ``slew_boost`` (2.40 x at ss_cold).
   * - G2
     - The slew figure, the largest slope over any 5 % of the step, scores
       the late burst that makes G1.
     - medium
     - The locked figure stays; ``post_slew.py`` prints beside it each loop's
       averaged 10 to 90 % slope, their ratio and each loop's overshoot, with
       tests on a known ramp, on an exponential (tau ln 9) and on steps that
       overshoot.
     - ``slew`` (extracted, last ``make signoff``): ``ratio_1090`` 2.56
       (ss_cold) to 4.47 (ff_cold) against ``ratio`` 2.40 to 4.57; the
       datasheet tables both.
   * - G3
     - At ff_hot the common-mode loop's return ratio is about -3 at DC, a
       20 mV step on ``vcm`` moves the output common mode by 44 mV and takes
       220 ns to decay, and ``pm_cm`` is read from a construct.
     - high
     - A regulated input tail (a replica of the tail and of the pair, two
       mirrors and a cascoded sink), a common-mode amplifier whose halves
       drain into equal diodes and subtract, the sense network beside it,
       and a Tian probe in the ``vcmfb`` line of the application
       (Design notes, from "Common-mode loop held by a right-half-plane pole"
       to "Held boost pulled the output common mode to 456 mV").
     - ``loop`` (extracted, last ``make signoff``): ``cm_dc_gain`` 282
       (ff_hot) to 699 (ss_cold), and at least 277 with ``vcm`` at 0.5 V or
       0.7 V; the positive loop at most 0.26 at the rest point and 0.85 at
       ss_cold with ``vcm`` at 0.7 V; ``pm_cm`` 59.9 deg (ff_hot). ``cmstep``:
       largest move after a 20 mV step 23.8 mV, error after 200 ns 1.48 mV,
       wake at most 10.8 mV from ``vcm`` over its window (ss_hot).
   * - G4
     - With ``en`` low the supply draws 4.9 uA at ff_hot while README and
       datasheet say below 1 uA, and the row is judged at tt only.
     - medium
     - The boost lines are parked at ``vss`` and the push mirrors' gates at
       ``vdd`` while ``en`` is low (Design notes, "Off current of 4.9 uA at
       ff_hot"); ``off_current`` is judged at every corner.
     - ``quiescent`` (extracted): 0.036 uA (ss_cold) to 0.566 uA (ff_hot).
   * - G5
     - The README no longer opens with its table of results.
     - low
     - ``scripts/results.py --readme`` writes the specification's rows
       between markers near the top of the README; ``make datasheet`` runs it.
     - Read in the README.
   * - G6
     - The HD3 figure comes from the model alone.
     - medium
     - ``make hd3`` runs the 0.8 Vpp, 1 MHz tone on the extracted layout at
       every corner outside CI, and the datasheet tables it beside the
       model's. The gap at the hot corners was traced to the output stage,
       and the model gained its odd terms from a held plane of gate and
       output, and the pair's measured cubic (Design notes, "HD3 of the
       extracted layout 12.9 dB above the model at ss_hot").
     - ``make hd3`` (extracted): HD3 -73.7 dBc (ss_hot) to -97.4 dBc
       (ff_cold); ``model`` (``make signoff``) within 3.8 dB of it at every
       corner, recorded in the datasheet.
   * - B1
     - Three times the slope with at most 10 % overshoot needs the push
       within about 0.5 ns of the pin error, or within 3 ns with a rate
       release; the landed boost reaches 90 % 9 to 13 ns after the edge.
     - high
     - The rebuilt boost, with the delay budgeted node by node (Design
       notes, "Boost delay, node by node, after the rebuild").
     - ``slew`` (extracted, last ``make signoff``, inner nodes saved in a
       scratch copy): the push mirror's 50 % point 6.2 ns (ss_cold) and
       7.0 ns (ff_hot) after the edge, about 4.5 to 5.4 ns after the pin
       error against 3 ns. The bound itself was not re-run at this delay.
   * - T1
     - The mirror input is driven by the replica's 5.6 uA into 65 fF, about
       3.5 ns against its 0.7 ns share.
     - high
     - Not built: the copy's gate still sits on the mirror input. The
       wiring on it fell from 31 to 12 fF in the redrawn layout.
     - ``slew`` (as B1): the mirror input takes 1.65 ns (ss_cold) to 2.1 ns
       (ff_hot) against its 0.7 ns share, driven by 2.0 to 2.5 uA into
       30 fF.
   * - T2
     - A 0.2 pF release capacitor gives a 2.4 to 2.7 ns pole of its own,
       cancels the whole key and fires the opposite sign.
     - high
     - The release is a 40 fF capacitor into a PMOS diode of its own (pole
       near 0.5 ns), copied 1:3 into the pushing sign's subtractor; a rising
       output turns the diode off, so it cannot fire the other sign. The
       model's release is clipped the same way.
     - ``slew`` (extracted): ``opposite_boost`` at most 41.3 mV against
       60 mV. ``model`` fits the release at 2.3 to 3.8 ns, against 1.8 to
       2.6 ns from 120 fF over 47 to 67 uS.
   * - T3
     - A steering replica small enough for 15 uA has about 15 % sigma at
       the clamp.
     - high
     - The steering loop steers what spreads with the corner, its replica
       keeps the real chain's lengths, the target is 250 uA, and the
       mismatch target is recorded as 50 % over 30 samples (Design notes,
       "Clamp steering loop").
     - ``steer`` (blocks alone, schematic): push at the clamp 230.0 to
       269.2 uA over the corners; 172.1 to 322.3 uA over 30 samples at
       ff_hot (sigma 15.9 %); ``peak_samples`` (extracted) 0.817 mA.
   * - T4
     - No cascode fits the input tail or the CMFB tail at ss_cold, and 100 mV
       of output common-mode excursion takes the rest of the headroom.
     - medium
     - No cascode: the tail is regulated from a replica at its own drain
       voltage, and the CMFB has no stacked device (diode loads and a folded
       copy). The loop is judged at ``vcm`` of 0.5 V and 0.7 V as well.
     - ``loop`` (extracted): rows ``cm_return_low``, ``cm_return_high``,
       ``cm_positive_low`` and ``cm_positive_high`` at every corner.
       ``make mismatch`` (30 samples, five corners): no latch; held output
       common mode 546 to 594 mV at ss_cold, start-up ending at 585 to
       621 mV there, burst moving the common mode by at most 84 mV there.

Review of the common-mode revision
----------------------------------

The regulated input tail, the common-mode amplifier with subtracted halves
and the plan for the next boost were read by a reviewer who had no part in
them (C1 to C5). C1 and C2 were fixed in this revision, and C5 in part,
because its trim was needed to keep ``held_cm_samples`` met. C3 and C4 were
fixed with the rebuilt boost and its clamp-steering loop; the rest of C5 is
not built, and the table says what holds the held common mode meanwhile. In
the last column, runs named ``extracted`` are ``make signoff`` on the
extracted layout.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 30

   * - id
     - failing case
     - severity
     - fix
     - covered by, and its figure
   * - C1
     - The tail-regulation loop (tg) has 25 to 32 deg of margin at every
       corner, a crossover of 3.8 to 5 MHz, and no row shows it. A 50 mV
       input common-mode step rings tg at 4.4 to 5 MHz.
     - high
     - ``loop`` opens the loop with a Tian probe at tg (every gate on tg
       moves to the probe's far side). The standing-current copy takes its
       gate from a diode of its own, the return mirror is drawn at 2/2, and
       the copy into tg is half its diode against a halved sink, so the
       crossover halves under the pole at ``rd`` (Design notes, "Tail
       regulation with 25 deg of margin"). Rows ``tail_return`` and
       ``tail_pm`` at ``vcm`` of 0.5, 0.6 and 0.7 V.
     - ``loop`` (extracted, last ``make signoff``): ``tail_return`` 116 to
       172, crossover 2.5 to 3.4 MHz, ``tail_pm`` 68.0 (ff_hot) to 73.7 deg
       over the corners and ``vcm`` levels. A 50 mV step of both sources
       (scratch, extracted netlist of the layout before the boost was
       rebuilt, every corner): one excursion
       of tg with an undershoot of at most 0.01 mV, and a rebound of the
       output common mode of 0.09 to 0.20 of its first excursion, against
       0.52 a half-cycle at 4.3 MHz on the landed layout (ff_hot).
   * - C2
     - ``wake_dm`` cannot fail, because the wake runs with equal inputs, and
       ``wake_cm`` is one sample.
     - high
     - ``cmstep`` holds a 0.1 V differential input through the whole run
       (sources at 0.15 V and 0.05 V), judges the differential output 1 us
       after ``en`` rises against its rest and prints that rest as
       ``wake_rest_mv``. ``wake_cm`` is the largest distance of the output
       common mode from ``vcm`` over 1.0 to 1.5 us after ``en`` rises. The
       limits are unchanged.
     - ``cmstep`` (extracted, last ``make signoff``): ``wake_rest_mv`` -99.4
       to -99.7 mV, ``wake_dm`` 0.0024 to 0.0039 mV, ``wake_cm`` 2.0 to
       10.8 mV.
   * - C3
     - The quiescent room at the 30-sample worst is 17.5 uA, not 32.5 uA,
       so the steering loop cannot be added beside the clamp replica.
     - high
     - The steering loop replaces the clamp replica and its reference and
       draws 13.3 uA against their 15 uA; the design notes keep a budget,
       branch by branch ("Clamp steering loop").
     - ``quiescent_samples`` (extracted, last ``make signoff``): 0.4573 mW
       at the worst of 30 samples against 0.462 mW before, 18.9 uA under
       0.48 mW; ``steer_iq`` 13.3 uA.
   * - C4
     - The steering integrator has no defined state after a long sleep.
     - medium
     - The clamp gate is held at ``vss`` while ``en`` is low, the low end of
       the clamp range, so a wake can only under-boost. Rows
       ``steer_wake_low`` and ``steer_wake_high`` start the gate at each rail
       (``.ic``) and judge the push at the clamp 1 us after ``en`` rises.
     - ``steer`` (blocks alone, schematic, ss_cold and ff_hot): 230.0 to
       269.2 uA from either rail against 225 to 275 uA; ``steer_start``
       320 to 561 ns; ``steer_pm`` 60.6 to 93.7 deg, ``steer_return`` 27.7
       to 555 over the corners.
   * - C5
     - With both mirrors held at ff_hot the common mode is 513 mV at the
       30-sample worst, and the two halves of the first-stage share differ
       by 3.2 uA.
     - medium
     - In part: the PMOS half is drawn a fifth of the push diode, which
       balances the halves at ff_hot (Design notes, "Held common mode of
       490 mV over 30 samples"). Deriving both halves under one drain
       condition is left to the next revision of the boost. In the rebuilt
       boost both halves double to 25 uA (Design notes, "Rate release into
       the subtractor"), each keeping its drain condition; deriving them
       under one drain condition is still not built.
     - ``held`` (extracted, last ``make signoff``): 585.9 to 658.7 mV over
       the corners; ``held_cm_samples`` 572.4 mV at the lowest of 30 samples
       at ff_hot.

Review of the documents
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 30

   * - id
     - failing case
     - severity
     - fix
     - covered by, and its figure
   * - D1
     - Hand-kept tables described the circuit before the boost was rebuilt,
       and the overload figures named no waveform.
     - medium
     - Refilled from the last ``make signoff``; the 1 MHz square is named.
     - Read against that run's logs.
