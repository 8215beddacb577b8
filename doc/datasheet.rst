kudzu-tail OTA
==============

kudzu-tail is a fully differential two-stage Miller OTA for the active-RC
baseband filter of a low-power receiver, drawn in the 1.2 V ``sg13_lv``
devices of IHP SG13G2. On its extracted layout (``make signoff``, the run named
under Performance) it idles at 0.446 mW at 1.2 V and 27 C with an untrimmed
input offset of 5.7 mV (3 sigma of 50 samples). While a blocker drives a
large error across its inputs, a replica of the input pair steers current
through one scaling-and-clamping current mirror for each sign of the error.
That mirror pushes current into the output that must rise, sinks as much from
the other, helps the first stage and boosts the input tail, and clamps at a
level set by the reference current, so the supply current stays bounded
during an overload.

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
its dead zone (92 to 118 mV over the corners, fitted to the ``model`` bench's DC run
on the extracted layout). The clamp-steering loop sets the clamp so that the
push into a rising output at the clamp is 248 uA at tt and 230 to 269 uA over
the corners (``steer``, blocks alone). Its gate is held at ``vss`` while ``en``
is low, so the first burst after a wake can only be boosted less, and it
reaches its final value 320 to 561 ns after ``en`` rises.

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
(2.40 x at ss_cold against 3 x), the boosted settling against the tied loop's
at ff_hot and the model's first overshoot. The noise row is a stretch goal and
is missed at four corners. It is met only at ss_cold, where the extracted
layout reads 18.94 nV/rtHz at 1 MHz, against 28.5 to 43.3 nV/rtHz at the
other four (``noise``). A run with per-device contributions at tt, made before
the boost was rebuilt, found the input diodes of the two boost mirrors the
largest contributors; it has not been repeated on the present circuit.

Large steps
~~~~~~~~~~~

The ``slew`` bench steps the unity-gain loop by 0.8 V differential in both
signs, once with the boost working and once with both mirror inputs tied off.
The specification's slew figure is the largest slope over any 5 % of the
step. Because a short steep stretch would score there even if it carried the
output past its final value, the bench prints beside it the averaged slope
from 10 % to 90 % of the step, the overshoot and the 0.5 % settling time of
each loop. Each figure is the worse of the two signs (``make signoff``,
extracted layout).

.. list-table::
   :header-rows: 1

   * - corner
     - largest-slope ratio
     - 10 to 90 % ratio
     - overshoot, boosted (%)
     - overshoot, tied (%)
     - settling, boosted over tied
   * - tt
     - 4.37
     - 4.31
     - 7.01
     - 0.00
     - 0.855
   * - ss_cold
     - 2.40
     - 2.56
     - 0.15
     - 0.00
     - 0.831
   * - ss_hot
     - 3.77
     - 3.46
     - 1.79
     - 0.00
     - 0.880
   * - ff_cold
     - 4.14
     - 4.47
     - 7.75
     - 0.00
     - 0.817
   * - ff_hot
     - 4.57
     - 3.82
     - 8.35
     - 0.49
     - 1.069

The boosted step overshoots by at most 8.35 % (ff_hot) and settles faster
than the tied loop at every corner except ff_hot, where it takes 1.069 times
as long (``boost_settle``, pending). The largest-slope ratio misses 3 x at
ss_cold only (``slew_boost``, pending).

Common-mode loop
~~~~~~~~~~~~~~~~

The output common mode rests within 4.5 mV of ``vcm`` at every corner on the
extracted layout (``function``, under the 1 MHz tone). The loop's return
ratio, measured by a Tian probe in the ``vcmfb`` line of the application, is
282 (ff_hot) to 699 (ss_cold) at DC and at least 277 with ``vcm`` at 0.5 V or
0.7 V, with 59.6 deg of margin or more (``loop``). Inside it, the positive
loop that the network closes through the input common mode and the tail stays
at or below 0.26 at the rest point, and reaches 0.85 at ss_cold with ``vcm``
at 0.7 V, where the tail has least headroom. A 20 mV step on ``vcm`` moves the
output common mode by 23.8 mV at most and leaves it within 1.5 mV of its final
value 200 ns later (``cmstep``). The sense network sets that tail: its
resistors carry about 26 fF at each end, which the bypass capacitors do not
fully cover.

Tail regulation
~~~~~~~~~~~~~~~

The input tail takes its gate from a loop of its own, which holds a
one-finger replica of the tail at twice the current of a sink on ``vbn``
whatever the replica's drain voltage, so the tail's current does not follow
the input common mode. A Tian probe between the drivers of the tail's gate
and the gates of the tail and its replica measures that loop in the
application (``loop``, extracted layout):

.. list-table::
   :header-rows: 1

   * - corner
     - return ratio at DC
     - crossover (MHz)
     - phase margin (deg)
   * - tt
     - 154
     - 2.90 to 2.91
     - 69.3
   * - ss_cold
     - 163 to 172
     - 3.13 to 3.39
     - 70.8 to 73.7
   * - ss_hot
     - 116 to 121
     - 2.52 to 2.64
     - 68.8 to 70.5
   * - ff_cold
     - 149
     - 3.21 to 3.22
     - 70.4
   * - ff_hot
     - 125
     - 2.59 to 2.60
     - 68.0

Each range covers ``vcm`` at 0.5, 0.6 and 0.7 V. The rows ask for a return
ratio of at least 10 and 45 deg of margin, with 60 deg as the target.

Power-down and wake
~~~~~~~~~~~~~~~~~~~

With ``en`` low every bias sits at its rail, the boost lines are parked at
``vss``, the outputs are high impedance and the supply draws under 1 uA at
every corner (``quiescent``, extracted layout, reference current parked
outside the supply):

.. list-table::
   :header-rows: 1

   * - corner
     - supply current with ``en`` low (uA)
   * - tt
     - 0.047
   * - ss_cold
     - 0.014
   * - ss_hot
     - 0.092
   * - ff_cold
     - 0.023
   * - ff_hot
     - 0.653

After ``en`` has been low for 2 us and rises, with a 0.1 V differential
input held throughout, the output common mode stays within 10.8 mV of ``vcm``
from 1.0 to 1.5 us later at every corner (worst at ss_hot), and the
differential output is within 0.004 mV of its rest of about -100 mV 1 us
after the edge (``cmstep``).

Behavioural model
-----------------

``python/kudzu/model.py`` models the OTA in its application network, and
runs a full-scale step in under a second. Each side has an input node, the
first-stage output with its conductance and capacitance, the Miller capacitor
behind its nulling resistor and the output node. The pair moves its tail
current from one side to the other by a tanh law, bent so that its cubic
term is the pair's own. The common-source stage follows a square law that
cuts off, and the current drawn from each output also has a linear term in the
output and the odd terms of a polynomial in the gate and the output about rest
(gate cubed, gate squared times output, gate times output squared, output
cubed and output to the fifth), held at the edges of the range that they were
fitted over. The output source is fixed. The
boost of each sign is a replica node that follows the pin error with a lag
within a range, and a line that follows the piecewise boost-and-clamp
curve of that node (dead zone, linear ramp, clamp) with its own rise and
fall time constants. The other output's slope reaches the replica node through
the release while that output falls; a rising output does not reach it, as in
the circuit. The line pushes into one output, sinks from the other,
shares into the first stage and boosts the tail. A single lagging current
stands for the common-mode loop.

Its parameters come from short runs of the transistors at the same corner,
made by the ``model`` bench around the extracted netlist: the network
resistor, Rz and Cc alone; the rest point of the closed loop; DC sweeps with
the first-stage outputs and the outputs held (the pair's current and its
cubic at balance, the boost curve, the supply current, the common-source
law and both output conductances); a plane of held DC points, each side's
gate swept over 30 mV and its output over 0.2 V either side of rest (the
odd terms); a held step of the boost and sweeps of the outputs under a full
and a partial boost (first values of the lags and the release); AC runs of the
closed loop, differential and common mode (the node capacitances and the
common-mode loop); a noise run (white level and flicker corner); and two
closed-loop steps of 40 mV and 1.0 V, to which the output node's capacitance,
the release, the lags and the dynamic first-stage share are fitted last, the
approach to the final value weighed five times. The judged step below is
0.8 V, so its settling is a prediction of the model. The parameters are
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
     - 43.4
     - 43.4
     - 47.2
     - 47.2
     - 8.8
   * - ss_cold
     - 43.8
     - 44.0
     - 47.1
     - 47.1
     - 7.6
   * - ss_hot
     - 52.8
     - 52.9
     - 57.6
     - 57.6
     - 9.0
   * - ff_cold
     - 35.1
     - 35.0
     - 39.5
     - 39.5
     - 12.9
   * - ff_hot
     - 39.7
     - 39.6
     - 37.6
     - 37.6
     - 5.4

The model's HD3 for 0.8 Vpp differential at 1 MHz in the unity-gain loop is
-71.8 dBc at worst (ss_hot) and -92.7 dBc at best (ff_cold). It comes from
the pair's law, bent to the pair's measured cubic, and from the odd terms of
the output stage, whose conductance and transconductance change across the
output swing. The boost stays off at this level: in a scratch run of the
model with 20 kOhm resistors the error across the pins peaks at 12 mV at
ss_hot, against a dead zone of 113 mV then (118 mV in the present fit).
Doubling the record (16 periods of 512 points against 8 of 256) moves it by
less than 0.01 dB, and the bench fails if it moves by more than 1 dB.

The ``hd3`` bench measures the same figure on the extracted layout, outside
CI (``make hd3``, configuration ``records/hd3.toml``). It runs the
application of the ``function`` bench with ``en`` high from the start and the
0.8 Vpp tone applied from the operating point, and takes the harmonics of the
differential output over the last eight periods of a 12 us record, resampled
onto a uniform grid (``kudzu.measure.harmonics``). The deck runs at
reltol = 1e-6 with a 1 ns step and again with a 0.5 ns step, and the bench
fails if HD3 moves by more than 1 dB between the two. The model's figures
below come from the last ``make signoff`` (the ``model`` bench at each corner,
present layout). The transistors' come from ``make hd3`` on the layout before
the boost was rebuilt; it has not been re-run since, so the two columns are
not from the same circuit.

.. list-table::
   :header-rows: 1

   * - corner
     - model HD3 (dBc)
     - extracted layout HD3 (dBc)
     - model less layout (dB)
     - extracted layout HD2 (dBc)
     - extracted layout HD5 (dBc)
   * - tt
     - -87.9
     - -91.8
     - 3.9
     - -107.3
     - -109.6
   * - ss_cold
     - -87.5
     - -89.2
     - 1.7
     - -108.2
     - -104.1
   * - ss_hot
     - -71.8
     - -73.7
     - 1.9
     - -105.0
     - -84.9
   * - ff_cold
     - -92.7
     - -97.3
     - 4.6
     - -110.9
     - -125.1
   * - ff_hot
     - -81.3
     - -85.1
     - 3.8
     - -104.6
     - -100.2

Halving the step moved HD3 by less than 0.002 dB at every corner, and HD7
reaches down to -149.5 dBc (ff_cold), so the numerical floor lies far under
every HD3 figure. The model lies within 4.6 dB of those records at every
corner, on the pessimistic side (Design notes, "HD3 of the extracted layout
12.9 dB above the model at ss_hot", for the terms that closed the gap). The
worst figure, -73.7 dBc at ss_hot, still meets the -50 dBc stretch row, which
judges the model. HD2 of the extracted layout lies between -104.6 and
-110.9 dBc, against -79.9 to -84.8 dBc in the record taken before the tail
regulation's devices were redrawn. It comes from differences between the
drawn halves: the same bench on the schematic at tt gives HD2 of -232 dBc.
The symmetric model has none.

Every overload figure in this datasheet is taken under one waveform, that of
the ``overload`` bench: a 1.6 Vpp differential square at 1 MHz with 1 ns
edges, five periods long, applied to the application's inputs. The model's
peak supply current under it, the idle current plus one sign's push at the
clamp with the overshoot measured in the held step, is 0.790 mA at ff_hot
against 0.761 mA on the transistors (3.9 %). The bench runs the same square
on the transistors itself at the same corner, because benches share no
results; the ``overload`` bench gives the same 0.761 mA. The model holds the
push at its clamp, while in the circuit the release cuts it below the clamp
during the burst. With the steering
amplifier's inputs swapped (the planted fault ``steer_swapped``) the clamp
gate runs to a rail and the push at the clamp reads 0.4 to 3.6 uA, which the
``steer_push`` row catches in ``make signoff``.

Know its limits before you lean on it. The model does not overshoot a
full-scale step as the transistors do (the output reaches -0.399 V against
-0.454 V at tt for a step to -0.40 V): its first overshoot is at most 2.4 %
where the transistors' reaches 7.0 to 8.3 % at tt, ff_cold and ff_hot, so the
``model_overshoot`` row (5 % of the step) is missed and pending. The final
approach, which sets the settling time, agrees as the table shows. Above
about 200 MHz its closed-loop phase leads the transistors' (by 36 to 45 deg at
1 GHz over the corners, ``ac_dm`` of the ``model`` bench against the fitted
model), where the extracted layout has poles that the model lacks. It has no
device noise in time, and its lines do not overshoot the clamp in time: that
overshoot enters only the peak supply figure. Its noise is a white level with
a flicker corner fitted from 10 kHz to 10 MHz, which reads 5 to 13 % under the
transistors at 1 MHz (``noise`` of the ``model`` bench against the model's
fit, every corner), where the spectrum already turns up.

Error budget
------------

The offset of each group of first-stage devices below is computed from the
kit's Pelgrom coefficients (threshold 2.2 mV um for PMOS and 3.9 mV um for
NMOS, current factor 0.33 % um and 0.5 % um) and the operating point of the
extracted netlist, referred to the input through each group's gm over the
pair's. Their sum of squares is compared with the 50 fixed-seed mismatch
samples of the ``offset`` bench. The common-mode loads are the devices through
which the common-mode feedback acts on the first stage; the common-mode
amplifier itself moves only the common mode. In the last ``make signoff`` the
sum reads 1.32 mV at tt against 1.91 mV from the samples, 31 % under; devices
outside the four groups, such as the output stages referred through the first
stage's gain, are not in the sum.

.. include:: budget.rst

Settling to 0.5 % of a 0.8 V step takes the times given under Behavioural
model, at most 52.9 ns (ss_hot) on the transistors; after that,
the remaining error is the static gain error above.

The supply table lists every branch that draws from ``vdd``, at rest and with
one sign's boost held at the clamp (inputs 0.5 V apart, first-stage outputs
and outputs held at rest). During a burst only one sign is active at a time. The
peak under a burst adds the line's overshoot of the clamp and the current
that charges the loads at each edge: 0.761 mA at ff_hot under the 1 MHz
square of the ``overload`` bench, where the release cuts each push below its
clamp. The steering loop holds the push at the clamp at 230 to 269 uA over
the corners (``steer``, blocks alone), while
each line's own clamp current spreads from 20.0 uA at ff_hot to 30.5 uA at
ss_cold (``clamp``, blocks alone), because the loop steers the whole chain to
the push. Its replica's mismatch spreads the push at the clamp over 172 to
322 uA in 30 samples at ff_hot, and the peak under the same square reaches
0.817 mA in the worst of 30 samples (``peak_samples``), 26 % under the 1.1 mA
limit for that square. The rows ``peak_current``, ``peak_samples`` and
``burst_cm`` are judged under that square alone. A faster overload of the
same amplitude draws a higher peak and moves the output common mode further;
no bench of this project runs one, so these margins hold for the square
only.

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

   The drawn OTA, 214.3 x 228.7 um (``make layout-image``).
