kudzu-tail OTA
==============

kudzu-tail is a fully differential two-stage Miller OTA for the active-RC
baseband filter of a low-power receiver, drawn in the 1.2 V ``sg13_lv``
devices of IHP SG13G2. On its extracted layout (``make signoff``, the run named
under Performance) it idles at 0.431 mW at 1.2 V and 27 C with an untrimmed
input offset of 4.1 mV (3 sigma). While a blocker drives a large error across
its inputs, a replica of the input pair steers current through one
scaling-and-clamping current mirror for each sign of the error. That mirror
pushes current into the output that must rise, sinks as much from the other,
helps the first stage and boosts the input tail, and clamps at a level set
by the reference current, so the supply current stays bounded during an
overload.

You use the block as the amplifier of a unity-gain inverting stage with
20 kOhm resistors and 2 pF loads. This datasheet gives its ports and
operating conditions, every figure of its specification with the corner where
it is worst, the error budget, the behavioural model that predicts its
settling, and its main curves. Unless a figure says otherwise, it comes from
the netlist extracted from the drawn layout.

Ports
-----

Subcircuit ``ota``, port order ``inp inn outp outn vcm ibias en vdd vss``.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - level
     - use
   * - ``inp``, ``inn``
     - in
     - common mode 0.35 V
     - PMOS gates; ``outp`` is on the ``inp`` side, vout = A (inp - inn)
   * - ``outp``, ``outn``
     - out
     - common mode 0.6 V
     - 2 pF each, plus the feedback network
   * - ``vcm``
     - in
     - 0.6 V
     - output common-mode reference, gate only
   * - ``ibias``
     - in
     - 10 uA into the pin
     - reference current
   * - ``en``
     - in
     - CMOS, high is on
     - low: every bias at its rail, outputs high impedance, supply below 1 uA
   * - ``vdd``, ``vss``
     - supply
     - 1.08 V to 1.32 V
     - one supply, -40 C to 85 C

Application
-----------

.. code-block:: text

           20k                       20k
   sp ----/\/\/---+--------------+--/\/\/---- outn
                  |   inp  +---+ |
                  +------->|   |-+--> outp ---+---- 2 pF
                      inn  |ota|              |
   sn ----/\/\/---+------->|   |-+--> outn    |
           20k    |        +---+ |            |
                  +--------------+--/\/\/-----+
                                     20k

Each input takes its source through 20 kOhm and the opposite output through
20 kOhm, so the stage inverts with unity gain and a feedback factor of one
half. Use the kit's ``rppd`` resistors (75 squares of 1 um), as the benches
do. The driving stage must sit at a common mode of 0.1 V, which puts the
inputs at 0.35 V: the input tail has too little headroom at the slow, cold
corner with its inputs at 0.6 V. Hold ``vcm`` at 0.6 V, feed 10 uA into
``ibias`` and raise ``en`` to wake the block. The ``function`` bench raises
``en`` at 0.2 us and applies its 1 MHz tone from 1 us, and the gain row holds
at every corner on the extracted layout.

The boost needs no setting. It starts once the error across the pins passes
its dead zone (92 to 113 mV over the corners, fitted to the ``model`` bench's DC run
on the extracted layout), and each line clamps at five times half of
``iclamp``, which follows ``ibias``.

Performance
-----------

The rows below are the specification's and the project's own. Each is judged
at the corners that it names, out of tt (1.2 V, 27 C), ss_cold and ss_hot
(1.08 V, -40 C and 85 C, worst-case passives) and ff_cold and ff_hot
(1.32 V, -40 C and 85 C, best-case passives). "typical" is the tt value where
the row is simulated at tt; "worst" is the value with the least margin and
"where" its corner or mismatch sample. The source is the extracted layout
unless it says "model" (the behavioural model below, fitted at the same
corner) or "schematic, blocks alone". "bench" names the bench of
``signoff/ota.toml`` that printed the figure.

.. include:: performance.rst

Rows marked as missed are listed, with their best figures and the attempts
made, in ``signoff/pending`` and ``doc/design_notes.rst``: the slew ratio
(2.75 x at ss_cold against 3 x), the boost onset and the boosted
settling against the tied loop's. The noise row is a stretch goal and is
missed at every corner; the input diodes of the two boost mirrors are its
largest contributors.

Behavioural model
-----------------

``python/kudzu/model.py`` models the OTA in its application network, and
runs a full-scale step in under a second. Each side has an input node, the
first-stage output with its conductance and capacitance, the Miller capacitor
behind its nulling resistor and the output node. The pair moves its tail
current from one side to the other by a tanh law, the common-source stage
follows a square law that cuts off, and the output source is fixed. The
boost of each sign is a replica node that follows the pin error with a lag
within a range, and a line that follows the piecewise boost-and-clamp
curve of that node (dead zone, linear ramp, clamp) with its own rise and
fall time constants. The other output's slope reaches the replica node through
the release capacitor. The line pushes into one output, sinks from the other,
shares into the first stage and boosts the tail. A single lagging current
stands for the common-mode loop.

Its parameters come from short runs of the transistors at the same corner,
made by the ``model`` bench around the extracted netlist: the network
resistor, Rz and Cc alone; the rest point of the closed loop; DC sweeps with
the first-stage outputs and the outputs held (the pair's current, the boost
curve, the supply current, the common-source law and both output
conductances); a held step of the boost and a sweep of the outputs with the
boost on its ramp (the lags and the release); AC runs of the closed loop,
differential and common mode (the node capacitances and the common-mode
loop); and a noise run (white level and flicker corner). The parameters are
written to ``model_parameters.json`` in the bench's run folder, which
``kudzu.model.load_parameters`` reads back.

.. code-block:: python

   from kudzu import model
   m = model.Model(model.load_parameters("model_parameters.json"),
                   model.Network(rs=20e3, rf=20e3))
   response = m.response([1e6, 10e6], "dm")      # closed-loop vod/vid
   t = numpy.arange(0, 2e-6, 0.2e-9)
   vid, vod, states = model.step_response(m, (0.5e-6,), (-0.4, 0.4), 2e-6, t)
   print(model.hd3_dbc(m), m.peak_supply())

The bench then runs the model and the transistors on the same 0.8 V
differential steps of both signs and compares their 0.5 % settling times
(``make signoff``, the run named under Performance):

.. list-table::
   :header-rows: 1

   * - corner
     - transistors, rising input (ns)
     - transistors, falling input (ns)
     - model, rising (ns)
     - model, falling (ns)
     - larger difference (%)
   * - tt
     - 55.6
     - 56.0
     - 56.8
     - 56.8
     - 2.1
   * - ss_cold
     - 57.8
     - 57.9
     - 56.1
     - 56.1
     - 3.1
   * - ss_hot
     - 68.4
     - 68.2
     - 70.3
     - 70.3
     - 3.1
   * - ff_cold
     - 44.8
     - 45.6
     - 42.9
     - 42.9
     - 6.0
   * - ff_hot
     - 52.2
     - 52.7
     - 58.5
     - 58.5
     - 12.1

The model's HD3 for 0.8 Vpp differential at 1 MHz in the unity-gain loop is
-88.1 dBc at worst (ss_hot) and -101.8 dBc at best (ff_cold). It comes from
the pair's tanh law and the output stage's square law. The boost stays off
at this level: the error across the pins peaks at 11 mV at ss_hot, against a
dead zone of 113 mV.
Doubling the record (16 periods of 512 points against 8 of 256) moves it by
less than 0.01 dB, and the bench fails if it moves by more than 1 dB.

The model's peak supply current under the 1.6 Vpp overload, the idle current
plus one sign's push at the clamp with the overshoot measured in the held
step, is 0.909 mA at ff_hot against 0.948 mA on the transistors (4.2 %). The
bench runs the ``overload`` bench's 1.6 Vpp burst on the transistors itself at
the same corner, because benches share no results; the ``overload`` bench
gives the same 0.948 mA. With the clamp replica's copy at
1:1 instead of 2:1 (the planted fault ``iclamp_ratio``) the model predicts
1.215 mA, and the ``peak_model`` row catches the slip in ``make signoff``. The
transistors draw 1.106 mA under that fault (``signoff sim`` of ``overload`` at
ff_hot on a patched copy of the project), and up to 1.196 mA over 30
mismatch samples.

Know its limits before you lean on it. The model's first overshoot after a
full-scale step is smaller than the transistors' (the output reaches
-0.44 V against -0.66 V at tt for a step to -0.40 V), because its boost starts
a few ns early and releases sooner; the ringing that follows and the final
approach, which set the settling time, agree as the table shows. Above about
200 MHz its phase leads the transistors' (by about 30 deg at 1 GHz), where
the extracted layout has poles that the model lacks. It has no device noise
in time, and its lines do not overshoot the clamp in time: that overshoot
enters only the peak supply figure. Its noise is a white level with a
flicker corner fitted from 10 kHz to 10 MHz, which reads 6 to 8 % under the
transistors at 1 MHz, where the spectrum already turns up.

Error budget
------------

The offset of each group of first-stage devices below is computed from the
kit's Pelgrom coefficients (threshold 2.2 mV um for PMOS and 3.9 mV um for
NMOS, current factor 0.33 % um and 0.5 % um) and the operating point of the
extracted netlist, referred to the input through each group's gm over the
pair's. Their sum of squares is compared with the 50 fixed-seed mismatch
samples of the ``offset`` bench. The common-mode loads are the devices through
which the common-mode feedback acts on the first stage; the common-mode
amplifier itself moves only the common mode.

.. include:: budget.rst

Settling to 0.5 % of a 0.8 V step takes the times given under Behavioural
model, at most 68.4 ns (ss_hot) on the transistors; after that,
the remaining error is the static gain error above.

The supply table lists every branch that draws from ``vdd``, at rest and with
one sign's boost held at the clamp (inputs 0.5 V apart, first-stage outputs
and outputs held at rest). During a burst only one sign is active at a time. The
peak under a burst adds the line's overshoot of the clamp and the current
that charges the loads at each edge: 0.948 mA at ff_hot (``overload``). Each
line's clamp spreads from 20.5 uA at ss_cold to 27.4 uA at ff_hot (``clamp``,
blocks alone), 1.34 times, and mismatch takes the peak to 1.010 mA in the
worst of 30 samples at ff_hot (``peak_samples``), 8 % under the 1.1 mA limit.

Curves
------

Each plot is drawn by ``scripts/plots.py`` (``make plots``) from the run
folders of the ``make signoff`` run named under Performance.

.. figure:: closed_loop.png

   Closed-loop differential response of the application at the five corners
   (extracted layout, ``model`` bench's AC run), with the model at tt dashed.

.. figure:: step.png

   0.8 V differential step, boosted against the same loop with both mirror
   inputs tied off (extracted layout, ``slew`` bench).

.. figure:: model_step.png

   The same step from the model and from the transistors at tt and ff_hot,
   with the 0.5 % band (extracted layout and model, ``model`` bench).

.. figure:: clamp_curve.png

   Push current into an output against the differential input at the five
   corners, with the first-stage outputs and outputs held (extracted layout,
   ``model`` bench's DC run).

.. figure:: noise.png

   Input-referred noise density of the OTA alone at the five corners
   (extracted layout, ``model`` bench's noise run).

.. figure:: ota_layout.png

   The drawn OTA, 186.6 x 203.8 um (``make layout-image``).
