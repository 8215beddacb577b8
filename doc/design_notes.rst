Design notes
============

Each entry records a failure met while the OTA was designed, its cause and the
fix. Figures come from runs of the bench named in the entry, made with the
kit's corner libraries. Up to the entry on open-loop operating points they are
schematic runs with the estimated wire loads that ``cells/ota.spice`` carried
before the layout was drawn; later entries say whether a run was on the
schematic, on a scratch copy or on the extracted layout. The adaptive bias was a stand-in (boost line held near threshold) in the runs
of the first six entries, because the replica and the clamp were designed in
parallel.

Closed-loop gain of -1.07 dB at ff_hot
--------------------------------------

Run: ``function`` at ff_hot, first cut. The output cascode bias came from a
weak-inversion diode under a cascode replica, so the drain of the common-source
device sat at a threshold-like 0.16 V at ff_hot while its saturation voltage
was 0.27 V. The common-source device was in triode, the output stage lost its
gain and the loop gain at 1 MHz fell to about 1.

Fix: the common-source device was widened to 20/1 and the cascode to 20/0.5,
and ``vbc`` is now made by a wide-swing cascode bias, a diode over a device of
the common-source current density whose gate is also ``vbc``. The drain then
tracks the saturation voltage, with 0.01 to 0.05 V of margin at every corner
(operating-point run of the closed loop).

Loop crossover of 13.7 MHz at ss_hot
------------------------------------

Run: ``loop`` at ss_hot, first cut. The weak-inversion pair loses gm as the
temperature rises, and 12.5 uA a side gave 13.7 MHz against the 15 MHz row.

Fix: the tail was raised from 25 uA to 30 uA (15 uA a side). The crossover at
ss_hot is now 22 MHz.

Phase margin of 53.4 deg at ff_hot
----------------------------------

Run: ``loop`` at ff_hot with a 3.6 kOhm nulling resistor. The zero of Cc and
Rz sat above the second pole.

Fix: Rz was raised to 24 squares of rppd (6.2 kOhm typical), which puts the
left-half-plane zero near the second pole. The differential margin is 67.7 deg
or more at every corner.

DC gain of 60.5 dB at ff_hot
----------------------------

Run: ``openloop`` at ff_hot. The output PMOS current source (40/1) and the
triode common-source device limited the second stage to 32 dB.

Fix: the current source became 80/2, and the cascode bias fix above keeps the
common-source device saturated. The second stage now gives 40 dB at ff_hot and
the total is 69 dB.

Sense resistors of 1.06 MOhm at ff_hot
--------------------------------------

Run: ``loop`` at ff_hot, which prints ``rsense_mohm``. 1000 squares of rhigh
measured 1.06 MOhm at bcs and 85 C.

Fix: each resistor is now 1120 squares (0.5 um by 560 um), 1.19 MOhm at ff_hot.

Common-mode loads in strong inversion at ff_hot
-----------------------------------------------

Run: operating point of the closed loop at ff_hot. The 2/4 loads on ``vcmfb``
needed 0.39 V of drain voltage while the first-stage outputs sat at 0.35 V.

Fix: the loads became 4/2 (the same 8 um2 of gate for matching) with a 3.6/2
diode in the CMFB, which leaves 0.12 V of margin at ff_hot.

Common-mode loop gain read from vcm came out negative at DC
-----------------------------------------------------------

Run: ``loop`` at every corner, first cut. H = v(sense)/v(vcm) measured 1.04 to
1.06 at 1 kHz, so H/(1 - H) was about -20 and the post script refused it. Two
causes were found. The CMFB pair had a single-ended output (one drain copied
into the ``vcmfb`` diode), so a change of its tail current moved the output as
if it were a signal, and the pair's common-mode gain times the very high DC
gain of the loop exceeded 1. Separately, the application's own network closes a
positive common-mode loop: the outputs set the input common mode, the input
pair's tail current follows it through the tail's output conductance, and the
first-stage outputs, which see only a few uS, amplify that by about 2 before
the output stage. A Tian probe in the ``vcmfb`` line of a scratch copy of the
schematic confirmed a negative return ratio at DC (-127 to -206) for a loop
that settles well in every transient.

Fix: the CMFB amplifier now takes the difference of its two drain currents
(PMOS mirror load, the vcm side copied onto the sense side) on top of a standing
10 uA, which cancels its tail current and widens the range to 43 uA. The
``loop`` bench holds ``sense`` at AC through a large capacitor in two more runs
to measure the pair's remaining common-mode gain k, and the post script uses
T = H (1 - k) / (1 - H (1 - k)). Because the positive loop through the network
is still above 1, T stays negative real at DC (one open-loop pole in the right
half-plane, encircled once), and the margin is read from the principal phase
at the crossover. ``cm_dc_gain`` is printed so that this stays visible. A
cascoded input tail, or a common-mode conductance at the first-stage outputs,
would bring that loop below 1, and is left for the next revision.

Boosted OTA latched with its outputs at a rail
----------------------------------------------

Run: ``clamp`` (whole OTA with 10 uA pulled from ``adapt_in``) and ``settle``
at ff_hot. With 7.5 load-sink units a side against a 1:5 tail boost, the tail
boost ran out of headroom at ss_cold (the pair source sits 0.13 to 0.2 V below
vdd), the sinks won, the first-stage outputs fell to 0.03 V and both outputs
went to vdd. At ff_hot the opposite happened: the surplus of the tail boost
exceeded the CMFB range, the output common mode fell to 0.35 V, the output stage
lost its gain, the input error kept the replica steering, and ``settle`` found
this state as its operating point.

Fix: the tail boost is now 1:3 from a 2-unit PMOS diode, the sinks are 3 units
a side (two thirds of half the tail boost), and the CMFB tail is 33 uA, so the
surplus at ff and the deficit at ss_cold both stay inside the CMFB range. With
the boost held on, the output common mode stays at 0.51 to 0.56 V at every
corner (``clamp`` runs, whole OTA), and ``settle`` follows both steps at every
corner. The price is a smaller tail boost, so the slew ratio falls.

Slew ratio of 1.46 at ss_cold (first attempt)
---------------------------------------------

Run: ``slew`` at ss_cold and ss_hot, with the boost proportions of the entry
above. The boosted loop slews at 88 V/us at ss_cold against 60 V/us with the
mirror tied off, a ratio of 1.46 (1.54 at ss_hot), against the 3 of the
specification. Two causes were seen. The static slew is already fast: with
Cc = 0.94 pF, a 30 uA tail and 100 uA output sources, a 0.8 V step is over in
about 13 ns, while the replica and the mirror need 5 to 8 ns before the boost
reaches its full value (the ``clamp`` step alone rises in 2.4 to 3.7 ns, the
rest is the replica's delay). And the boosted first stage can give at most
(30 + 45) uA / 0.94 pF, about 80 V/us a side, because the tail boost was cut
to 1:3 to keep the common mode inside the CMFB range, and at ss_cold the tail
has only 0.13 to 0.2 V of headroom, so it delivers less than that.

Next: a tail boost that does not need headroom (boost the pair current
through its loads instead of its source), a faster replica path, and a tail
boost tied to its own sinks so that its size is not limited by the CMFB
range. The row stays in ``signoff/pending`` with this figure.

Output common mode during a burst of 206 mV at ss_hot (first attempt)
---------------------------------------------------------------------

Run: ``overload`` at ss_cold and ss_hot. During a 1.6 Vpp burst the output
common mode swings from 505 to 806 mV at ss_hot (127 mV of excursion at
ss_cold), against the 100 mV of the project's ``burst_cm`` row. The output
boost adds up to 170 uA to both output sources at each edge, which lifts both
outputs before the common-mode loop, with its 13 MHz crossover at ss_hot,
can answer. The peak current row holds (1.02 mA at ff_hot). The row stays in
``signoff/pending``. Next: feed part of the output boost to the output NMOS
as well, so the boost moves no common-mode current.

Open-loop operating points lost in the offset and noise benches
---------------------------------------------------------------

Run: ``offset`` (50 mismatch samples) and ``noise`` at ss_hot, through a DC
servo made of an integrator on vod. ngspice's operating point failed, fell
back to a transient and settled with the outputs at a rail in 48 of 50
samples (-47 to +46 mV read as offset) and in the noise run (2.3 mV/rtHz).
The fixture asked the solver to find a gain-of-3000 open loop's balance.

Fix: ``offset`` now holds the OTA in the application's unity-gain loop with
ideal fixture resistors and reads v(inp) - v(inn) at the pins, where the
loop holds the offset and no resistor mismatch enters. ``openloop`` and
``noise`` close the same network through 1 GH chokes, which sets the closed
loop's operating point and leaves the OTA open above a few tens of mHz. The
offset is 3.44 mV at 3 sigma over 50 samples and every sample converged.

Slew ratio and burst common mode, second attempt
------------------------------------------------

Runs: ``slew``, ``overload`` and ``clamp`` on schematic copies with the output
boost mirror changed, outside CI. Doubling the output boost (1:20) made
things worse: the ratio fell to 1.39 at ss_cold and 0.55 at ss_hot, the
burst lifted the output common mode to 1.08 V and the peak current reached
1.32 mA at ff_hot. Halving it (1:5) helped a little: 1.50 x at ss_cold and
1.58 x at ss_hot, a burst excursion of 119 mV at ss_hot and a peak of 0.78 mA
at ff_hot. But with the boost held on, the output common mode fell to 485 mV
at ff_hot, below the 500 mV of the ``boost_held_cm`` row, because the output
boost no longer offset part of the tail-boost surplus that the CMFB pair must
answer with an input error. A CMFB pair twice as wide brought it back to
522 mV, but put the common-mode crossover (61 MHz at ss_cold) above the
differential one. The 1:10 mirror was kept. This confirms that the output
boost is not what limits the slew: the first stage and the boost delay are.
Both rows stay in ``signoff/pending``.

Steered boost, first attempt: late release and ringing
------------------------------------------------------

Runs: a scratch copy of the ``slew`` deck at ss_cold on the schematic with
the first steered circuit (one mirror a sign, push and equal sink at the
outputs, a small tail boost, the landed single-pair replica split into two
rectified outputs, rate capacitors into the subtractor nodes). The ratio was
2.44, with 18.5 % overshoot and 0.5 % settling in 85 to 91 ns against 54 ns
for the tied loop. Two causes were seen. The replica's folded copy and the
subtractor node, which swings from near vdd to the cascode's level, delayed
the boost to about 8 ns after the edge. And the boost stayed at the clamp
while the pins still showed more than 50 mV of error, because the pins lag
the outputs through the input pole, so the outputs overshot. The rate
capacitors on the subtractor nodes made the onset later (2.03 x at 24 fF)
without curing the overshoot, because they load the node that must swing.

Fix: two replica pairs, each feeding its subtractor directly from one drain
and mirroring the other, so the folded copy is gone (2.54 x, then 3.27 x with
10 uA tails, 4.02 x with 15 uA tails, all with 16 to 18 % overshoot).

Steered boost, second attempt: overshoot and the Miller charge
--------------------------------------------------------------

Runs: the same scratch deck. Settling stayed near 90 ns because the output
boost moves the outputs faster than the 30 uA first stage can charge the
Miller capacitors, so the first-stage outputs were dragged (``o1p`` fell to
0.12 V) and recovered slowly. Three ways of releasing the boost early were
tried and left out: a first-stage injection of 40 uA from the lines (it
oscillated with the path's delay, supply at idle 658 uA), an active reset of
the mirror input that let the subtractor's surplus pull ``adapt`` up (a tied
input then drove the replica pair backwards, 157 uA in the tie), and a
charge reservoir on the scaled copy's source (the reservoir's drop weakened
the mirror, 1.36 x).

Fix: source degeneration of 10.4 kOhm in each replica device keeps the drive
proportional to the error out to about 150 mV, so the boost tapers as the
step closes; the rate capacitors (37 fF) moved to the side diodes, which are
low-impedance nodes, so they no longer delay the onset; and a 10 uA
first-stage share of each push charges the Miller capacitors. On the
schematic with the estimated wire loads (``make signoff`` before the layout
existed) this gave 3.25 x at ss_cold and 5.11 x at ss_hot, overshoot about
10 %, and settling 0.98 to 1.07 times the tied loop's except 1.54 at ff_hot.

Slew ratio on the drawn layout, third attempt
---------------------------------------------

Runs: ``slew`` at ss_cold on the extracted netlist (``signoff sim`` with the
layout key). The ratio fell from 3.25 on the schematic to 2.67, and the boost
onset grew from 6.8 ns to 11.6 ns. The drawn wiring is larger than the
estimates: 78 to 90 fF on the boost lines against 30 fF, 73 fF on ``o1p``
and ``o1n`` against 20 fF, 39 to 44 fF on the subtractor nodes. Scratch edits
of the extracted netlist showed that no one of them explains the loss:
quartering the subtractor nodes' wiring gave 2.71 x, 20 uA replica tails
2.63 x, and a diode clamp on the subtractor node turned the boost on at idle
(429 uA at ss_cold).

Fix tried: ``iclamp`` is taken from a copy at the vbp diode's own length, so
the clamp no longer moves with the length mismatch of the copy, and each line
clamps at 25 uA instead of 20 uA. On the extracted netlist ``make signoff``
gives 2.84 x at ss_cold and 3.98 x at ss_hot, with a peak of 0.943 mA at
ff_hot in ``overload`` (1.011 mA in the worst of 30 samples). A stronger
clamp would take the peak row past its margin at ff_hot, where the clamp is
1.34 times its ss_cold value. The boost onset (14.0 ns worst) and the boosted
settling (2.44 times the tied loop's at ff_hot, where the boost rings after
the step) miss the project's rows for the same reason: the boost arrives late
and, at the fast corners, strong. All three rows stay in ``signoff/pending``.
What is left to try is a replica whose subtractor node idles near the
rectifier's threshold without turning the boost on, and a clamp that follows
the corner (the later release's clamp-steering loop).

First-stage common-mode conductance
-----------------------------------

Runs: ``loop`` at every corner on scratch copies of the schematic. To bring
the positive common-mode loop through the tail below 1 at every corner, the
fixed loads were made a common-mode diode (their gates at the mid-point of
two 1.2 MOhm rhigh resistors across ``o1p`` and ``o1n``), a copy of the output
device. At 1:11 the common-mode loop gain fell to 1.06 at ff_hot (crossover
0.17 MHz) and the output common mode sat at 714 mV; at 1:22 the gain was 10.6
at ff_hot and 15.9 to 101 elsewhere, one sign at every corner, but the
output common mode still sat 40 to 110 mV high at ff_hot. The conductance
lowers the common-mode feedback's gain exactly as much as the positive
loop's, because both act through the first stage's common mode.

Fix: the fixed loads went back to 4 uA copies of ``vbn``. The positive loop
stays above 1 at four corners, and its effect is covered by runs instead:
the held boost, the burst and the start-up with 30 mismatch samples (own
rows, and the record in the design review).

Output common mode 642 mV at ff_hot after the overhead trims
------------------------------------------------------------

Runs: operating point of the closed loop at every corner. With the common-
mode amplifier's tail cut to 20 uA and its standing current to 5 uA, its
output diode set a balance that the first stage did not need, and the output
common mode read 597 to 642 mV. A smaller diode moved it the wrong way.

Fix: the ``vcmfb`` diode is 2.0/2, which centres the output common mode at
585 to 625 mV over the corners.

Quiescent power of 0.478 mW with the steered boost
--------------------------------------------------

Run: ``quiescent`` at tt. Two replica tails of 15 uA, the lines' idle current
(16 uA, multiplied by the push and sink copies) and the landed overheads took
the supply to 398.7 uA.

Fix: the pre-bias stack of each mirror input is ten devices long instead of
five, the common-mode amplifier runs at 20 uA plus 5 uA, and the bias
reference's vbp diode was moved to the output sources' length. The quiescent
power is now 0.417 mW at tt on the extracted layout, and at most 0.429 mW
over 30 samples (``make signoff``).

Held-boost runs that could not run on the drawn netlist
-------------------------------------------------------

Run: ``clamp`` with the layout key in ``signoff/ota.toml``. The deck placed
the bias, mirror and replica blocks alone beside the whole OTA, and the
extracted netlist holds only ``ota``.

Fix: the whole-OTA part moved to its own bench, ``held``, which runs on the
extracted netlist; ``clamp`` includes the block files itself and is simulated
from the schematic.

Slow settling tail at ff_hot (fourth attempt on the boosted settling)
-----------------------------------------------------------------------

Run: ``settle`` at ff_hot on the extracted layout, 98.1 ns for the falling
input against 49.8 ns for the rising one. After the step the mirror input
diode, held by only 10 to 20 nA of pre-bias, takes some 250 ns to charge its
node back, so the line current decays slowly. Through the first-stage share
of the push, that residue acts as an input error, and the output crept 2.5 mV
past its final value at 80 ns, which put the last crossing of the 0.5 % band
(4 mV) exactly at the band's edge. A settling time that sits on such an edge
jumps with any small change (DR9 of the design review), and no model can be
held to 15 % of it.

Tried first, on scratch copies of the extracted netlist: a current sink of
0.5 to 2 uA from ``vbn`` at each copy drain, so that a residue below it never
reaches the line. It removed the tail (52.6 to 63.4 ns at ff_hot) but delayed
the onset, took the slew ratio at ss_cold from 2.84 to 2.42 to 2.51 x, and
took ``opposite_mv`` at ss_hot to 60.5 mV (row limit 60 mV).

Fix: the pre-bias stack is three devices long instead of ten (30 to 60 nA),
which pulls the input node back within tens of ns. On the extracted layout
(``make signoff``) the settling at ff_hot is 52.7 ns, the boosted settling is
1.05 to 1.32 times the tied loop's (it was up to 2.44), the slew ratio is
2.75 x at ss_cold (it was 2.84 x) and 3.96 x at ss_hot, the onset is 8.7 to
13.2 ns and ``opposite_mv`` is 39.3 mV at worst. The operating point of the
closed loop at ss_cold now converges only through ngspice's transient
fallback in ``settle`` and in the ``model`` bench's step; both record from
1 us, and the output there is flat to 0.1 nV before the first step. The costs: the quiescent power rises from
0.417 to 0.431 mW at tt (``quiescent``, 0.441 mW worst of 30 samples), and
the input diodes of the two mirrors, whose current the copies multiply by 9,
become the largest noise sources (a ``.noise`` run with per-device
contributions at tt: 7.7 nV/rtHz each, input-referred). The input noise at
1 MHz rises from 16.8 to 20.6 nV/rtHz at tt and from 20.4 to 27.6 nV/rtHz at
ff_hot (``noise``, extracted). The pushes and sinks at the outputs carry ten
times the larger idle line current, which lowers the output resistance: the
second stage gives 33.8 dB at ff_hot instead of 37.8 dB, and the DC gain is
63.8 dB there instead of 68.3 dB (``openloop``, extracted, against 60 dB). The noise row is a stretch row, and was
already missed. A sink at the copy drains that is just larger than the
copies' idle current would keep that noise off the lines at idle, at the cost
in onset shown above; it is not built.

Model settling 26 % long with a first-order boost
-------------------------------------------------

Run: ``model`` at tt on the extracted layout, first cut. The boost path of the model was one lag from
the input error to the line, fitted to a step of the held boost. The model
boosted from the first nanosecond, overshot to 0.78 V instead of 0.65 V, and
then boosted the opposite way, so its settling was 70 ns against 55.6 ns.

Fix: the replica is a node that follows the input error with a lag within a
range, and the line follows the clamped curve of that node, rising and
falling with their own time constants. A slew limit on the replica node was
fitted too, but the fit left it where it never limits at four corners, so it
was dropped. The release capacitors are
in the model too: the other output's slope moves the replica node, beyond the
replica pair's range, with a gain fitted to a held run in which the outputs
are swept apart while the boost is on its ramp. With the release put before
the range instead of beyond it, the error at ff_hot was 17.0 %; as built it is
12.1 % at ff_hot and 2.2 to 6.0 % at the other corners (scratch runs of the
bench's code on the extracted netlist).

Model peak supply 27 % low
--------------------------

Run: ``model`` at ff_hot, on the extracted layout. The model's supply
current, integrated through the overload burst, peaked at 0.69 mA against
0.948 mA on the transistors. The
transistors' lines overshoot the clamp by about a third for a few ns when the
boost steps on, which is where the peak is, and the model's line does not.
A clamp that catches the line with a lag was tried and fitted to 0.4 ns,
which leaves no overshoot.

Fix: the peak supply is taken statically, as the idle current plus one
sign's push at the clamp times the supply per unit of push, with the
overshoot measured in the held step. It gives 0.909 mA at ff_hot, 4.2 % under
the transistors' 0.948 mA, and 1.215 mA when the clamp replica's copy is 1:1
(the ``iclamp_ratio`` fault), where the transistors give 1.106 mA.

Layout build failed when two faults drew at once
------------------------------------------------

Run: ``make signoff`` with the ``rz_short`` and ``iclamp_ratio`` faults, each
of which rebuilds the layout in its own copy of the project. The kit's PCell
library writes a preprocessed module under a fixed name in the temporary
folder as it loads, and deletes it; the second build found the file already
gone and stopped, and the fault was reported as not caught.

Fix: ``layout/ota.py`` points Python's temporary folder at a folder of its
own before it loads the library, and removes it at exit. Three builds started
together in separate copies all finished.

HD3 of the extracted layout 12.9 dB above the model at ss_hot
-------------------------------------------------------------

Run: ``make hd3`` on the extracted layout, against ``signoff sim
signoff/ota.toml model`` at each corner. The transistors give -75.2 dBc at
ss_hot and -85.7 dBc at ff_hot, where the model gives -88.1 and -95.5 dBc. At
ss_hot HD3 rises by 17.9 dB when the amplitude doubles, against 12 dB for a
cubic term alone: -93.1, -75.2 and -66.5 dBc for 0.4, 0.8 and 1.0 Vpp
(scratch runs of the same deck), with HD5 at -86.3 dBc for 0.8 Vpp. A
nonlinearity sets in towards the ends of the swing.

Cause: the output stage. With the inputs and the first-stage outputs held at
rest, the outputs were swept apart over ±0.3 V, and the first-stage outputs
and the outputs were swept together (±60 mV in 2 mV steps against ±0.2 V in
50 mV steps), on the extracted netlist of each corner. At ss_hot the output
conductance of a side rises from 13.3 uS at rest to 22.5 uS at 0.2 V from
rest and 40.5 uS at 0.25 V. Most of the excess comes while the output rises
towards the 1.08 V supply, where the 80/2 PMOS source is left with about
0.3 V. The common source's transconductance also changes with the output
voltage. The model holds a constant output conductance and a square law in
the gate alone, and a square law gives no odd harmonic in the differential
output. With the odd terms of a polynomial fitted to the swept currents
(gate cubed, gate squared times output, gate times output squared, gate times
output cubed, output cubed and output to the fifth) added to the model's
output stage, the model gives -75.1 dBc at ss_hot, -85.6 dBc at ff_hot,
-91.2 dBc at tt and -95.6 dBc at ff_cold, within 0.5 dB of the transistors,
but -97.3 dBc at ss_cold against -91.5 dBc.

Also tried, with the model's code in scratch scripts:

- The network alone. The four rppd resistors around an ideal amplifier
  (gain 1e5) give HD3 below -240 dBc at tt, ss_hot and ff_hot, so the
  resistors are linear.
- The pair. In the model bench's held DC run, the cubic term of the pair's
  differential current is 0.54 to 0.64 times that of the model's tanh law at
  every corner, so the model overstates the pair's share. Corrected alone,
  the pair moves the model 2.8 to 4.9 dB further from the transistors. With both
  the pair and the output stage corrected, the model lies within 2.4 dB of
  the transistors at every corner.
- The output-stage terms that the model bench's own runs can give, the
  gate's cubic from its held gate sweep (±80 mV) and the output's cubic from
  its held output sweep (±50 mV). They bring the model to -84.9 dBc at ss_hot
  and -92.3 dBc at ff_hot, but take it to -97.4 dBc at tt against -90.7 dBc.

The figures above are from the circuit before the regulated input tail.

Fix: the model bench runs a plane of held DC points on each side, the gate
swept over ±30 mV in 2 mV steps and the output over ±0.2 V in 25 mV steps
about rest, with the other output at rest. The model fits the linear terms,
every even term up to the sixth order and the odd terms gate cubed, gate
squared times output, gate times output squared, output cubed and output to
the fifth (``kudzu.model.fit_output_terms``, rms residual 1.6 nA at ff_hot),
and adds the odd terms to the current drawn from each output, held at the
edges of the plane because the polynomial runs away beyond them while the
loop slews. The pair's tanh law is bent so that its cubic at balance is the
one measured in the held input sweep (``kudzu.model.pair_bend``), while gm1
and the tail keep the plain law's fit over the whole sweep. On the circuit with the regulated input tail the model
(``signoff sim signoff/ota.toml model`` at each corner) then gives -88.8
(tt), -87.9 (ss_cold), -72.2 (ss_hot), -93.6 (ff_cold) and -82.6 dBc
(ff_hot), against -91.9, -89.2, -73.7, -97.4 and -85.1 dBc from ``make hd3``
on the same layout: within 3.8 dB at every corner, and the model now lies on
the pessimistic side. Tests: each odd term read back from a plane with
linear, square-law and even terms in either order; each coefficient on its
own powers and held beyond the spans; the bent law's cubic read back and kept
for a model with another gm1; and the model's HD3 for a gate cubic alone
against a third-order closed form at 1 MHz, both signs.

HD2 of the extracted layout lies at -80 to -85 dBc on this circuit, against
-98 to -103 dBc before it. ``hd3`` on the schematic at tt gives HD2 of
-232 dBc and HD3 of -92.8 dBc, against -82.1 and -91.9 dBc on the extracted
layout, so the second harmonic comes from a difference between the drawn
halves; which wiring makes it was not traced. The model, symmetric, has none.

Common-mode loop held by a right-half-plane pole (first attempt)
----------------------------------------------------------------

Run: a Tian probe in the ``vcmfb`` line of a scratch copy of the schematic,
every corner, before any change. The return ratio at DC was -1113 (tt), -135
(ss_cold), -152 (ss_hot), -6582 (ff_cold) and +472 (ff_hot). With the line
held at AC, the loop through the feedback network, the input common mode and
the tail's output conductance measured -1.52, -7.57, -4.30, -1.10 and -0.62,
so it stood above 1 at four corners and the common-mode loop was stable only
by encircling its open-loop pole.

Tried: the fixed loads as diodes to the common mode, their gates on the
midpoint of two 1.8 MOhm rhigh resistors across ``o1p`` and ``o1n``, which
leaves them current sources to the difference. The positive loop fell to 0.10
to 0.23 at tt and the fast corners, but stayed at 1.17 at ss_cold and reached
3.4 at ss_cold with ``vcm`` at 0.7 V, where the tail leaves saturation, and the
resistors cost the first stage 0.6 dB of gain. Dropped.

Regulated tail (second attempt)
-------------------------------

Run: the same probe, scratch schematic, with ``vcm`` at 0.6 V and 0.7 V. A
replica of the tail feeds a replica of the pair on the same inputs, so its
drain follows the pair's common source, and two mirrors return its current to
the tail gate ``tg`` against a sink on ``vbn``. The tail current then moved by
0.07 % over 50 mV of common source at ss_cold, and the positive loop fell to
0.05 to 0.37 at the rest point, but stayed at 0.82 to 1.06 at ss_cold with
``vcm`` at 0.7 V for plain, long and self-cascoded sinks. With an ideal sink
it was 0.19: the sink's 0.05 uS of output conductance, multiplied by the
tail's ratio to its replica, is what remained.

Fix: the sink is cascoded on ``vbc``. The positive loop at DC is then 0.12 at
ss_cold and 0.23 with ``vcm`` at 0.7 V.

Positive loop above 1 at 250 kHz (third attempt)
------------------------------------------------

Run: ``loop`` on the extracted layout at ss_cold with ``vcm`` at 0.7 V. The
positive loop read 0.175 at 1 kHz, but its magnitude rose to 1.28 near
250 kHz with its phase near 180 deg, and the phase of the vcmfb probe's
return ratio rose from 0 to 180 deg between 1 kHz and 1 MHz: two open-loop
poles in the right half-plane above DC. The regulation holds the tail only
within its own bandwidth, which the 192 um2 gate of a 48/4 tail set near
1 MHz; above it the tail follows the common source as before.

Fix: ``loop`` now reports ``cm_pos_gain`` as the largest positive-feedback
part of the held loop over the whole sweep, not its value at DC. The tail
became 24/2 in twelve fingers, a quarter of the gate, with a one-finger
replica: the peak fell to 0.36 on the schematic. A 12/1 tail made the
regulation ring at wake (the output common mode moved by 90 to 490 mV) and was
dropped. On the extracted layout (``make signoff``) the peak is 0.11 to 0.27
at the rest point and 0.87 at ss_cold with ``vcm`` at 0.7 V.

Common-mode amplifier with a half in triode
-------------------------------------------

Run: operating point of the closed loop, scratch schematic. The sense-side
device of the CMFB pair drained into the ``vcmfb`` diode, 0.38 V, while its
source sat at 0.37 V at ff_hot, so that half was in triode. The pair's
common-mode gain was a third of its differential gain, ``v(sense)/v(vcm)`` was
1.49, and the output rested at 618 mV.

Fix: both halves drain into PMOS diodes at equal voltages, both are copied
out, and the sense half is folded through an NMOS mirror and subtracted, so a
common move cancels. The ``vcmfb`` diode carries a standing current at
balance. Taken from ``vbp``, the standing current left the rest level at 584
to 620 mV over the corners, because it did not track the tail. Taken as a
copy of the tail's replica current it still spread by 11 %, because the copy
in the return mirror drained 0.4 V higher than its diode. With that copy
cascoded, and the fixed loads made copies of the replica's diode, the rest
level is 594 to 600 mV on the schematic (``function``).

Schematic and layout with different finger widths
-------------------------------------------------

Run: operating point at ss_cold, schematic and extracted layout side by side.
``vbn`` sat 16 mV higher on the extracted netlist and the output common mode
35 mV lower. The schematic's reference diode was one 8/4 finger while the
layout draws two 4/4 fingers, and the kit's model gives narrower fingers a
different threshold; seventeen other devices differed the same way.

Fix: every schematic device drawn in fingers gives its ``ng``, and the
mirrors of the new circuits pair devices of equal finger width. The rest
levels of schematic and extracted layout now agree within 0.1 mV
(``function``, every corner).

Slow common-mode tail through the sense network
-----------------------------------------------

Run: ``cmstep`` on the extracted layout. A 20 mV step on ``vcm`` left the
output common mode 3.3 to 4.3 mV from its final value 200 ns later, and 1 us
after a wake it was 17 to 24 mV from ``vcm``. With the sense network replaced
by an ideal average in a scratch copy, the same figures were 0.16 mV and
2.5 mV.

Cause: the sense node's own capacitance against the bypass capacitors. The
kit's rhigh model puts about 26 fF at each end of a 560 um resistor, the
``sense`` wire crossed the whole block to reach the CMFB (75 fF), and the
bypass was 0.22 pF a side. The capacitive division then differs from the
resistive one by about 15 %, and the difference settles with R/2 times the
node's capacitance, 0.4 to 0.7 us.

Fix: both halves of the sense network now sit beside the CMFB above the
right output stage, so ``sense`` has no strap (28 fF), and the CMFB pair is
2/1. The resistors were shortened to 1.05 MOhm at bcs and 85 C, still above
the specification's 1 MOhm, and the bypass capacitors grew to 0.34 pF with
their top plates on ``sense``. Larger bypass capacitors lower the step error
but slow the tail, which the wake figure at 1 us does not allow.

Held boost pulled the output common mode to 456 mV
--------------------------------------------------

Run: ``held`` at ff_hot with 30 samples, extracted layout. With the CMFB
rebuilt, the output common mode with both mirrors held at the clamp was
505 mV, and 456 to 542 mV over 30 samples, against the 500 mV of the
project's rows. The held boost injects about 5 uA a side into the first-stage
outputs (the tail boost's share above its sinks, and the two first-stage
shares of an output stage, 15.6 uA and 12.4 uA). The CMFB needs an input
error of that current over its transconductance to deliver it, and the
rebuilt amplifier had half the old transconductance.

Fix: the copies of the CMFB became 3:4 of its diode loads instead of 1:2.
Copies of 1:1 gave the held loop 550 mV but left ``pm_cm`` at 44.6 deg at
ff_hot on the extracted layout. The non-dominant pole is the ``vcmfb`` node:
moving the standing-current device into the CMFB took its wire from 90 fF to
66 fF, and common-mode loads of 3/1.5 instead of 4/2 cut its gate load.
``pm_cm`` is then 60.3 deg at ff_hot, and the held common mode 536 mV
(513 to 564 mV over 30 samples). The offset's 3 sigma grew from 4.45 to
4.93 mV with the smaller loads.

Off current of 4.9 uA at ff_hot
-------------------------------

Run: operating point of the closed loop with ``en`` low at ff_hot, scratch
schematic, every device's current sorted. The push copies of the output
stages drew 1.74 uA each, the sinks 0.57 uA and the push diodes 0.31 uA: the
boost lines floated at 77 mV and the short-channel copies on them leaked at
85 C. Nothing else drew more than 0.16 uA.

Fix: each line is parked at ``vss`` by a 0.3/2 switch on ``enb`` (long, so it
steals none of the keep-alive when on), and each push mirror's gate at
``vdd`` by a 0.3/0.5 switch on ``en``. The off current at ff_hot fell to
0.59 uA on the schematic. The ``off_current`` row is now judged at every
corner against the 1 uA that the datasheet states.

Slew ratio of 2.68 at ss_cold after the common-mode changes
-----------------------------------------------------------

Run: ``make signoff``, extracted layout. With the common-mode loop rebuilt,
the slew ratio at ss_cold moved from 2.75 to 2.68: the tied loop's largest
slope fell from 57.3 to 55.1 V/us and the boosted loop's from 157.6 to
147.8 V/us. Each output now carries 0.34 pF of bypass capacitance to the sense
node instead of 0.22 pF, which a differential step sees as load. The cause of
the larger drop in the boosted loop was not isolated: the boost's circuit is
unchanged and is rebuilt against its timing budget in the next revision, so
the row stays in ``signoff/pending`` with this figure.

Model settling at ss_cold beside a ripple of its approach
---------------------------------------------------------

Run: the model's settling test (``tests/test_model.py``, every parameter
moved by 5 % either way) on the parameters that ``signoff sim
signoff/ota.toml model --corner ss_cold`` fitted to the extracted layout of
the circuit with the regulated input tail. The model settles in 59.1 ns; with
Cc 5 % lower it settles in 49.9 ns (15.6 %, against the test's 10 %). The
test passed on the parameters of the circuit before it.

Cause: the model's linearised loop at ss_cold has two complex pole pairs, at
42.6 and 61.4 MHz, each damped at about 16 MHz, so the step's approach ripples
with a period of about 16 ns. Its ripple at 53 to 56 ns lies 0.63 % short of
the step, just outside the 0.5 % band, and 0.49 % short with Cc 5 % lower. With
the boost held off the model settles in 55.4 ns, so the ripple belongs to the
loop and not to the boost. The transistors settle in 54.2 and 56.5 ns at the
same corner and the ``model_settle`` row is met there (9.0 %), but a figure
this close to a jump can move by a ripple's period between two fits.

Not fixed: the ripple's damping is set by the compensation and the output
stage, which this revision leaves as they were. The test stays in as
a strict expected failure at ss_cold and stands in ``signoff/pending``
(``test-model-settling-jump-ss_cold``); at ff_cold it passes.

Wake figure of 0.02 mV taken for a wrong unit
---------------------------------------------

Run: ``make signoff``, extracted layout. The ``wake_dm`` row failed at ss_hot
with 0.0215 mV against at most 5 mV, 233 times under its limit, which
``signoff`` read as a figure not printed in mV. The figure is true: the
``cmstep`` deck measures the differential output 1 us after ``en`` rises
against its value at rest, 1.4 to 21.5 uV over the corners (``signoff sim
signoff/ota.toml cmstep``), because the nominal circuit has no offset to
carry through the wake.

Fix: the ``cmstep`` bench lists ``wake_dm_mv`` as printed in both
configurations that run it. The row and its limit are unchanged.

Error budget without its fixed loads
------------------------------------

Run: ``make datasheet`` after ``make signoff`` on the circuit with the
regulated input tail. ``scripts/budget.py`` stopped with "no device of the
fixed loads on vbn group": it grouped the first-stage loads by the gate net
``vbn``, and the fixed loads now take their gate from the replica's diode
(``xinput_rd``). The new branches of the tail's regulation had no names in
its supply table either.

Fix: the script groups the fixed loads on ``xinput_rd`` and names the tail,
its replica, the return mirror, the standing current of the common-mode loop
and the common-mode amplifier's halves. At tt the sum of the groups reads
1.31 mV against 1.58 mV from the 50 samples (``doc/budget.rst``).

Tail regulation with 25 deg of margin
-------------------------------------

Run: ``signoff sim signoff/ota.toml loop`` with the new Tian probe at tg, which
moves every gate on tg (the tail's twelve fingers and its replica) onto the
probe's far side and leaves the return mirror's copy, the cascoded sink and
the off switch on the driver's side. On the extracted layout of the landed
circuit the tail regulation read a return ratio of 173, a crossover of
3.9 MHz and 25.3 deg of margin at ff_hot, alike at ``vcm`` of 0.5, 0.6 and
0.7 V. A 50 mV step of both sources (scratch deck on the same extracted
netlist, ff_hot) rang tg at 4.3 MHz, each half-cycle 0.52 of the one before.

Cause: an operating point of the closed loop (scratch, schematic, ff_hot)
puts the regulation's crossover at ``gm`` of the replica tail (17 uS) over
the 0.42 pF on tg, and two poles close above it. The return mirror's node
``re`` carried its diode, its copy and the standing-current copy of the
common-mode loop, 74 um2 of gate at 17 uS. The replica's diode node ``rd``
carries its diode, the copy, both fixed loads and 225 fF in all at 19.6 uS,
a pole near 14 MHz.

Attempt 1: the standing-current copy ``xstand`` takes its gate from a PMOS
diode of its own (``rs``), fed by a half-size cascoded copy of ``rd``. On the
schematic at ff_hot the margin rose from 26.3 to 38.7 deg and the crossover
from 4.2 to 5.1 MHz: the pole at ``re`` moved up, but the one at ``rd`` was
left.

Attempt 2: the return mirror's diode and copy drawn at 2/2 instead of 4/4,
the same density with a quarter of the gate, which puts the pole at ``re``
near 40 MHz by hand. Margin 56.8 to 61.4 deg over the corners (schematic), still
short of the 60 deg target at three corners with the pole at ``rd`` in
place.

Attempt 3, kept: the copy into tg is half the diode (1/2 at 2 um), and the
sink is halved, so the replica still carries 2.5 uA and the crossover halves.
The pole at ``rd`` is left alone, because shortening the fixed loads would
cost first-stage gain. Schematic: 72.6 to 76.0 deg at 2.9 to 3.6 MHz. No
capacitance was added at tg. The sink's halving went wrong first (next
entry). With it and the copy of the standing current mended (the entry
after next), ``make signoff`` on the extracted layout reads a return ratio of
116 to 172, a crossover of 2.5 to 3.4 MHz and 68.3 (ff_hot) to 73.9 deg of
margin over the corners and the three ``vcm`` levels. The same 50 mV step of
both sources (scratch deck on the extracted netlist of that run, every
corner) moves tg by one excursion of 0.7 to 1.9 mV with an undershoot of at
most 0.01 mV, and the output common mode's rebound after its first excursion
is 0.09 (ff_cold) to 0.20 (ss_hot) of it. The positive common-mode loop at
ss_cold with ``vcm`` at 0.7 V reads 0.89, against 0.87 on the landed layout;
it read 0.77 while the narrow copy starved the standing current.

The standing-current branch adds 1.25 uA and the halved sink and copy take
1.25 uA away, so the supply is about where it was: 0.4451 mW at tt against
0.4454 mW. ``quiescent_samples`` (30 samples, tt, extracted) reads 0.462 mW at
the worst sample (sample 9), against 0.459 mW on the landed layout, with a
mean of 0.446 mW and a sigma of 6.1 uW. The new devices change which draw each
device takes, so the samples are not the landed ones. An operating point of
sample 9 against the nominal circuit (scratch, extracted netlist) shows
14.3 uA more from the supply, with the output stages' bias ``vbp`` 4.8 mV
lower and the output common mode 10 mV higher; tg moved by 4.8 mV and the
regulation's inner nodes by 9 mV at most. The room under 0.48 mW at the worst sample is 14.8 uA.

Tail current 13 % low at ss_cold with a narrow sink
---------------------------------------------------

Run: ``make signoff``, extracted layout, after attempt 3 above with the sink
drawn 1.7/8 (half the width of the 3.4/8 before). The tied loop's 10 to 90 %
slope at ss_cold fell from 28.0 to 24.0 V/us (``signoff sim signoff/ota.toml
slew --corner ss_cold`` on the landed layout, against the same run here),
and the slew ratio rose to 3.02 because its reference had slowed. An
operating point of the closed loop (scratch, schematic) showed the sink at
1.06 uA instead of 1.21 uA, so the tail carried 26.8 uA instead of 30.7 uA at
ss_cold: the narrow device sat further into the kit's narrow-width effect
than the 3.4 um one it halved. A single 3.4/16 device went the other way
(1.46 uA at ss_cold), because the long device has a lower threshold than the
8 um ones of the ``vbn`` mirror.

Fix: the sink is two 3.4/8 devices in series, drawn on one active area. The
tail current is within 0.4 % of the landed circuit's at every corner
(schematic operating points): 28.5 uA at tt, 30.7 uA at ss_cold and 27.1 uA at
ff_hot.

Output common mode 16 mV low at ss_cold from a narrow copy
----------------------------------------------------------

Run: ``make crossings`` and ``signoff sim signoff/ota.toml function``,
extracted layout, with the standing current on its own diode. Under the 1 MHz
tone the output common mode sat at 583.6 mV at ss_cold against 595.2 mV on
the landed layout, and 590.2 mV against 597.6 mV at ss_hot. The standing
current's half-size copy of ``rd`` was drawn 0.85/4, and, as with the sink
above, the narrow device carried less than half of the 1.7/4 copy. The
common-mode amplifier then balanced off its centre, which moved the output
common mode with the corner.

Fix: the copy is two 1.7/4 devices in series, the width of the copy it
halves. On the schematic the output common mode under the tone is then
594.3 to 598.7 mV over the corners, against 595.0 to 598.7 mV for the landed
circuit (``signoff sim`` of ``function`` on a configuration without the
layout). ``make signoff`` on the extracted layout then reads 594.5 mV at
ss_cold, 596.8 mV at ss_hot and 594.5 to 598.7 mV over the corners.

Held common mode of 490 mV over 30 samples
------------------------------------------

Run: ``make signoff``, extracted layout, with the tail regulation above.
``held_cm_samples`` read 490.4 mV at ff_hot (sample 27) against at least
500 mV. The 30 samples had a mean of 536.2 mV and a sigma of 13.7 mV, against
513.1 to 564.1 mV and 13.1 mV on the landed layout (``signoff sim
signoff/ota.toml held --corner ff_hot --samples 30``). The new devices change
which draw each device takes, so the samples are not the landed ones. The
landed samples had a mean of 537.8 mV, so their mean less three sigma
(498.6 mV) already lay below 500 mV.

Cause: the branch currents of sample 27 against the nominal circuit, with
both mirrors held (scratch, extracted netlist of the run): the first-stage
shares of the push carried 35.7 uA against 31.2 uA, and the tail boost
21.8 uA against 18.4 uA, while the NMOS halves of the share grew by only
1.7 uA. The common-mode loads took the rest, 5.6 uA more, and ``vcmfb``
rose to 439 mV. The standing current moved by 0.24 uA. So the spread comes
from the boost's clamp level and the two halves of the share. Even in the
nominal circuit the PMOS half, its drain at ``o1`` 0.39 V below its diode's,
read 15.6 uA against the NMOS half's 12.4 uA. With the tail boost's 2.8 uA a
side above its load sinks, that left about 6 uA a side of surplus for the
common-mode loop to absorb before any mismatch.

Fix: the PMOS half is drawn a fifth of the push diode (1.2/0.3 instead of
1.5/0.3), which balances the two halves at ff_hot. This trims the ratio and
leaves the drain condition as it is, so the halves still part at other
corners and with the clamp's spread. With it, and with the copy of the
standing current mended (the entry before), ``make signoff`` reads the held
common mode at 568.4 to 586.7 mV over the corners, and 534.7 to 598.3 mV over
the 30 samples at ff_hot (mean 569.6 mV, sigma 13.4 mV). The slew ratio at
ss_cold reads 2.65 against 2.68, and the boosted loop settles 1.10 to 1.30
times slower than the tied one, against 1.09 to 1.26 before, worst at
ff_hot.

Boost delay, node by node, before the timing rework
---------------------------------------------------

Run: the ``slew`` deck of the last ``make signoff`` at ss_cold and ff_hot, on
its extracted netlist, with the tied copy removed, the inner nodes of the
negative sign saved and the drain currents of the rectifier, the mirror input,
the line diode and the push mirror summed over their fingers (scratch decks).
Each node's capacitance is read at the rest point from a 1 A AC current
injected into it, at 1 GHz. The same deck on the schematic, without wiring,
gives the figures in parentheses. Each step is the time between the 50 %
points of successive nodes' excursions, after the 0.8 V input edge at 0 ns.

.. list-table:: ss_cold
   :header-rows: 1

   * - node
     - swing (V)
     - capacitance (fF)
     - peak current (uA)
     - 50 % point (ns)
     - step (ns)
   * - pin error
     - 0.321
     -
     -
     - 1.65 (1.50)
     -
   * - subtractor ``sub_n``
     - 0.578
     - 57 (23)
     - 5.9, charging
     - 4.25 (2.40)
     - 2.60 (0.90)
   * - rectifier into ``adapt_n``
     -
     -
     - 4.9
     - 7.05
     - 2.80
   * - mirror input ``adapt_n``
     - 0.196
     - 45 (17)
     - 3.6, input diode
     - 7.60 (3.80)
     - 0.55
   * - line ``vboost_n``
     - 0.182
     - 227 (129)
     - 22.4, line diode
     - 9.45 (4.75)
     - 1.85 (0.95)
   * - push mirror ``bo``
     - 0.221
     - 88 (61)
     - 39.6, push diode
     - 10.20 (5.25)
     - 0.75 (0.50)
   * - push into ``outn``
     -
     -
     - 187
     - 10.60 (5.40)
     - 0.40 (0.15)

.. list-table:: ff_hot
   :header-rows: 1

   * - node
     - swing (V)
     - capacitance (fF)
     - peak current (uA)
     - 50 % point (ns)
     - step (ns)
   * - pin error
     - 0.351
     -
     -
     - 1.60 (1.45)
     -
   * - subtractor ``sub_n``
     - 0.562
     - 53 (17)
     - 6.7, charging
     - 3.55 (2.05)
     - 1.95 (0.60)
   * - rectifier into ``adapt_n``
     -
     -
     - 5.9
     - 5.40
     - 1.85
   * - mirror input ``adapt_n``
     - 0.261
     - 45 (18)
     - 4.2, input diode
     - 6.20 (3.40)
     - 0.80
   * - line ``vboost_n``
     - 0.241
     - 224 (122)
     - 28.9, line diode
     - 8.05 (4.40)
     - 1.85 (1.00)
   * - push mirror ``bo``
     - 0.295
     - 97 (71)
     - 63.0, push diode
     - 8.70 (4.80)
     - 0.65 (0.40)
   * - push into ``outn``
     -
     -
     - 314
     - 9.10 (4.95)
     - 0.40 (0.15)

The push reaches 90 % 11.4 ns after the edge at ss_cold and 10.1 ns at ff_hot
on the extracted netlist, 9.8 and 8.5 ns after the pin error's 50 % point,
against the budget of 3 ns (5.95 and 5.60 ns after the edge on the schematic).
The subtractor's swing before its rectifier conducts takes the largest share,
5.4 ns at ss_cold from the pin error to the rectifier's 50 % point. The
wiring roughly doubles the chain: it adds 34 fF at the subtractor, 28 fF at the mirror
input and 99 fF on the line against the schematic's devices, where the budget
allows about 15, 15 and 40 fF in all. The current charging the subtractor,
5.9 uA at ss_cold, is the replica's net current, and the mirror input carries
at most 3.6 uA of the 4.9 uA that the rectifier delivers while its node
charges. The push mirror already meets its 0.5 ns.

At rest the push into each output is 3.3 uA at ss_cold and 13.1 uA at ff_hot,
from the lines' idle current, and the rectifier carries under 5 pA.

A first look at the subtractor's idle level on the schematic without wiring
(scratch, ss_cold):
an NMOS diode of 0.3/2 from each subtractor to ``vss`` holds it at 0.67 V
instead of 0.92 V, with 6 pA through the rectifier at rest, and moves the push's
90 % point from 5.95 to 5.50 ns after the edge. A 1/1 diode holds it at 0.49 V
and gives 4.75 ns, but passes 46 nA through the rectifier at rest, above the
10 nA a sign that the supply allows. Both raise the schematic's overshoot of
the 0.8 V step from 5.2 % to 6.2 % and 8.1 %, because the release still waits
for the pins. Neither is in the circuit.

Slow boost on the drawn wiring
------------------------------

Runs: ``slew`` at ss_cold and ff_hot on the extracted netlist (``signoff sim
signoff/ota.toml slew``), before and after the redrawing below. The boost
reached 90 % 11.8 ns (ss_cold) and 10.5 ns (ff_hot) after the edge, against
10 ns. Summing the extracted capacitors on each node of the boost (tt) gave
85 and 95 fF on the lines, 31 and 34 fF on the mirror inputs, 39 and 44 fF on
the subtractor nodes and 32 and 33 fF on the push diodes. Each line ran the
height of the centre column and out to both output stages, and every track of
the right half of the replica and the clamp crossed the left half to reach the
channel.

Fix: every device gated by a line is drawn next to its line diode, in the
clamp half of that line, and carries its drain current to ``outp``, ``outn``,
``o1p``, ``o1n`` and ``bt`` instead. The right halves of the replica and the
clamp have a channel of their own, and the boost's nodes take the spine slots
nearest the devices. The same sums read 23 and 27 fF on the lines, 12 fF on
the mirror inputs, 13 and 14 fF on the subtractor nodes and 23 fF on the push
diodes, while ``o1p`` and ``o1n`` grew from 73 to 87 and 90 fF. The boost
onset reads 7.7 ns (ss_cold) and 7.0 ns (ff_hot), the slew ratio 3.13 and
7.81 against 2.65 and 6.44, and the overshoot 14.5 % and 36.5 % against
20.3 % and 43.9 %. The boosted settling stays 1.10 and 1.23 times the tied
loop's, and the output common mode moves by 62 mV at ss_cold during the
steps against 42 mV before. The other corners were not run.

Subtractor held near its rectifier's turn-on
--------------------------------------------

Runs: scratch copies of ``slew`` on the schematic, with 15 fF on each
subtractor and mirror input, 40 fF on each line and 20 fF on each push diode
(the wiring budgets), at ss_cold. An idle subtractor rose to 0.92 V, so a step
had to swing it 0.58 V before its rectifier conducted.

Fix: a 1/1 NMOS catch diode on each subtractor takes the dead-zone surplus at
rest and holds the node at 0.49 V (ss_cold) to 0.39 V (ff_hot). The rectifier's
gate bias is a series pair of a catch copy (8/1) and a rectifier copy (1/0.5)
at 1 uA, so the rectifier's rest current follows the catch level: 0.5 nA at
ss_cold, 1.7 nA at tt and 3.3 nA at ff_hot on the schematic. A DC check of
the bias alone (scratch) gave 0.3, 1.1 and 2.1 nA. The subtractor's 50 % point
moved from 3.1 to 2.1 ns after the edge, the mirror input's from 5.5 to 3.5 ns,
and the push's 90 % point from 8.3 to 6.3 ns. With the catch diode at 0.3/2
the node sat at 0.73 V, within 70 mV of the mirror input's rest level, which
left the rectifier no drain-source voltage at ss_cold.

Rate release into the subtractor
--------------------------------

The release capacitors (37 fF) ran from the outputs into the replica's side
diodes, so a rising output fed the other sign's key and the capacitor loaded
the side node. Each sign now has a 40 fF capacitor from its falling output
into a small PMOS diode held on by about 0.4 uA, and a 1:k copy into its
subtractor. A
rising output turns the diode off, so the release can only cut the sign that
is pushing, and the diode's pole stays near 0.5 ns. Its rest current (1.3 uA at tt
with k = 3) is part of the dead zone, so the dead-zone source shrank from 5.3
to 4.3 uA.

Attempts, on the same scratch schematic runs (ratio, overshoot of the 0.8 V
step, boosted settling over the tied loop's):

.. list-table::
   :header-rows: 1

   * - attempt
     - ss_cold
     - ff_hot
   * - k = 1
     - 3.42, 9.7 %, 1.02
     - 6.14, 19.6 %, 1.26
   * - k = 3
     - 2.81, 0.03 %, 0.98
     - 4.24, 0.03 %, 1.21
   * - k = 5
     - 1.22, 0.03 %, 0.98 (with the first catch diode, 0.3/2)
     - 2.67, 0.03 %, 1.17
   * - k = 1, the copy into the mirror input instead
     - 3.30, 5.6 %, 0.98
     - 5.95, 11.6 %, 9.43

Into the mirror input, the release left the input diode above its rest level
after each step, and the push drifted back over the next microsecond. With no
overshoot left, the boosted loop at ff_hot still settled 1.2 times slower. The
push's tail was not the cause: the Miller capacitors dragged the first-stage
outputs along with the boosted outputs (with k = 3 at ff_hot, ``o1p`` fell to
0.28 V and ``o1n`` rose to 0.42 V 15 ns after the edge, against 0.38 and 0.24 V
in the tied loop), and after the release the
first stage had to walk them back, so the outputs retreated by 7 % of the step
before they settled.

Fix: the first-stage share doubles to 25 uA a half at the clamp (50 uA in
all), which holds the first-stage outputs while the push acts, with k = 3.
Three times the share with k = 3 settled ss_cold at 0.66 but overshot ff_hot
by 12.5 % (1.79). Twice the share gave, on the scratch schematic runs:

.. list-table::
   :header-rows: 1

   * - corner
     - ratio
     - overshoot
     - settling ratio
     - push 90 % after the edge
   * - ss_cold
     - 2.14
     - 0.16 %
     - 0.82
     - 7.1 ns
   * - ss_hot
     - 3.52
     - 0.32 %
     - 0.83
     - 8.9 ns
   * - tt
     - 4.15
     - 1.83 %
     - 0.81
     - 7.1 ns
   * - ff_cold
     - 4.12
     - 1.48 %
     - 0.77
     - 5.7 ns
   * - ff_hot
     - 4.50
     - 4.36 %
     - 0.89
     - 8.3 ns

The share is twice the 25 uA in all that the plan holds to, because at 25 uA
the settling row is missed at ff_hot by 20 % on the schematic. Its two halves
keep their drain conditions, and the held common mode over 30 samples is given
below.

On the extracted layout of the redrawn OTA (single-corner ``slew`` runs),
k = 3 gave 2.40 x, 0.15 % and 0.83 at ss_cold and 4.59 x, 8.7 % and 1.09 at
ff_hot. k = 4 gave 1.70 x at ss_cold and 3.77 x, 1.5 % and 1.065 at ff_hot,
so the settling at ff_hot is not the overshoot's, and k stays at 3. The
steered clamp changed neither figure, because the release cuts the push at
ss_cold near 130 uA on the schematic, below the clamp: the boosted slope settles where the
replica's key equals the release current, about 10 uA against
3 x 40 fF x the output's slope, near 80 V/us. That is what holds the ratio at
ss_cold under 3.

Clamp steering loop
-------------------

A replica of one push chain at an eighth of its current (series device 3.12/0.5
on the clamp gate, line diode 0.3/0.3, push NMOS 0.3/0.3, push diode and copy
0.38/0.3) drives its copy's drain into ``compare``, where a 3.0 uA sink from
``vbn`` takes it. An NMOS pair holds ``compare`` at ``vcm``, so the copy drains
at the output common mode, and drives the clamp gate through a 0.7 pF Miller
capacitor with a 30 kOhm zero resistor. A 2 uA load from ``vbp`` and a 5 uA tail
from ``vbn`` set the gate's slew. While ``en`` is low the gate is held at
``vss``, so a wake starts at the low end of the clamp range and can only
under-boost. It replaces the clamp reference (10 uA) and the clamp replica
(5 uA).

Failure 1: a single comparison node on the clamp gate lost its loop gain at
ss_cold, where the gate sits within 60 mV of vdd and the PMOS reference leaves
saturation (return ratio 0.9). The two-stage form lets the load leave
saturation while the currents are still compared on ``compare`` (return ratio
23 at ss_cold).

Failure 2: the steering replica's mismatch. Over 30 samples at ff_hot the push
at the clamp spread 188 to 346 uA (sigma 38.3 uA, 15.4 %) with a 270 uA target,
and the overload run's worst sample drew 1.158 mA against 1.1 mA. The two
0.09 um2 NMOS devices dominate (sigma Vt 13 mV). Replica devices four times the
area at the same W/L (0.6/0.6 and 0.76/0.6) no longer tracked the 0.3 um long
devices of the real chain: the push spread 147.6 to 192.3 uA over the corners.
Fix: the target is 250 uA (reference 2.37/4), the areas stay, and the mismatch
target is 50 % of the target over 30 samples (3 sigma of 15.9 %). ``steer``
(block alone, schematic, every corner): push at the clamp 230.0 (ff_hot) to
269.2 uA (ss_cold) against 250 uA, -8.0 to +7.7 %; return ratio 27.7 to 643;
phase margin 60.6 (ff_hot) to 98.8 deg; start-up from ``en`` 320 to 561 ns;
13.1 to 13.5 uA. Over 30 samples at ff_hot: 172.1 to 322.3 uA (sigma 36.5 uA,
15.9 %). The old clamp, on the same bench, spread 182.7 (ss_cold) to
292.1 uA (ff_hot).

Quiescent budget of the rebuilt boost at tt, branch by branch, from the
supply table of the last ``make signoff`` (``doc/budget.rst``, extracted
layout, nominal) against the branches that it removed. The worst of 30 samples
before the rebuild drew 0.462 mW, 14.8 uA under 0.48 mW.

.. list-table::
   :header-rows: 1

   * - branch
     - change (uA)
   * - clamp reference ``xicl``, removed
     - -10.0
   * - clamp replica ``xrseries``, removed
     - -5.0
   * - steering replica: series device, push diode and push copy
     - +8.5
   * - steering amplifier: vcm side and load
     - +4.8
   * - dead-zone sources, 5.3 to 4.3 uA a sign (design values)
     - -2.0
   * - release diodes, 0.4 uA a sign
     - +0.8
   * - release copies at rest, 1.3 uA a sign
     - +2.6
   * - catch diodes and rectifier bias
     - 0
   * - sum of the lines above
     - -0.3

The quiescent row reads 0.4459 mW at tt against 0.4451 mW before the rebuild
(+0.7 uA), and the worst of 30 samples 0.4573 mW (``quiescent_samples``),
18.9 uA under the limit. The 1 uA that the table does not place is mostly the
doubled first-stage share, which carries the lines' idle current.

Model of the rebuilt boost
--------------------------

Run: ``model`` at every corner on the extracted layout of the rebuilt OTA.
Fitted as before, the model missed ``model_settle`` at four corners, settling the
0.8 V step 17.9 to 26.4 % slower than the transistors. Two causes:

- The held boost showed the release only once, against a small key that any
  release larger than about 2 ns cuts whole, so the fit wandered to 67 ns and
  the model's boost never acted. Sweeping the held outputs apart under each
  full key as well brought it to 4.3 ns and the error at ss_cold to 21.8 %.
- The AC runs leave the output node's own capacitance undecided under the
  2 pF load, and the fit put it on its floor (0.1 fF). With it the model
  settled a small step in 52.3 ns against 42.3 ns for the transistors
  (ss_cold); 150 fF gave 41.6 ns.

Fix: after the AC fit, the output capacitance, the release, the replica lag,
the line's rise and fall and the first-stage share are fitted to two closed-loop
steps of the transistors, 40 mV and 1.0 V, with the approach to the final value
weighed five times. The judged step is 0.8 V, so its settling stays a
prediction. The release comes out at 2.3 to 3.8 ns, where 3 x 40 fF over the
replica's transconductance (47 to 67 uS) gives 1.8 to 2.6 ns, and the dynamic
share at 0.24 to 0.33 of the push, above the 0.11 of the DC sweep. The output
capacitance is still poorly held: it comes out at 180 and 241 fF at ff_cold and
ss_cold and on its floor (10 fF) at the other three corners. A fit to a 0.5 V
step instead put the dead zone at 0.56 to 1.1 V and switched the boost off, and a joint fit to 0.6 V and
1.0 V steps missed ff_cold by 22.4 %. The model's release is now clipped as
the circuit's is: only a falling output cuts the boost.

The model does not overshoot: its first overshoot after the 0.8 V step is at
most 2.4 % where the transistors' reaches 7.0 % (tt), 7.6 % (ff_cold) and
8.3 % (ff_hot), so ``model_overshoot`` is missed and pending.

Boost delay, node by node, after the rebuild
--------------------------------------------

Run: the ``slew`` deck of the last ``make signoff`` on its extracted netlist,
at ss_cold and ff_hot, with the inner nodes of the negative sign saved (scratch
copies, one per corner). Each node's capacitance is read at the rest point from
a 1 A AC current injected into it at 1 GHz, and its peak current is that
capacitance times the node's fastest slope. Times are the 50 % points of each
node's excursion after the 0.8 V input edge at 0 ns, with the figures before
the rebuild (the earlier entry "Boost delay, node by node, before the timing
rework") in parentheses.

.. list-table:: ss_cold
   :header-rows: 1

   * - node
     - swing (V)
     - capacitance (fF)
     - peak charging current (uA)
     - 50 % point (ns)
     - step (ns)
   * - subtractor ``sub_n``
     - 0.231 (0.578)
     - 41 (57)
     - 4.2
     - 2.37 (4.25)
     -
   * - mirror input ``adapt_n``
     - 0.174 (0.196)
     - 30 (45)
     - 2.5
     - 4.02 (7.60)
     - 1.65
   * - line ``vboost_n``
     - 0.163 (0.182)
     - 167 (227)
     - 13.2
     - 5.47 (9.45)
     - 1.45
   * - push mirror ``bo``
     - 0.195 (0.221)
     - 81 (88)
     - 9.5
     - 6.17 (10.20)
     - 0.70
   * - output ``outn``
     - 0.411
     -
     -
     - 8.47
     - 2.30

.. list-table:: ff_hot
   :header-rows: 1

   * - node
     - swing (V)
     - capacitance (fF)
     - peak charging current (uA)
     - 50 % point (ns)
     - step (ns)
   * - subtractor ``sub_n``
     - 0.258 (0.562)
     - 40 (53)
     - 4.4
     - 2.27 (3.55)
     -
   * - mirror input ``adapt_n``
     - 0.199 (0.261)
     - 31 (45)
     - 2.0
     - 4.37 (6.20)
     - 2.10
   * - line ``vboost_n``
     - 0.184 (0.241)
     - 165 (224)
     - 10.0
     - 6.27 (8.05)
     - 1.90
   * - push mirror ``bo``
     - 0.223 (0.295)
     - 90 (97)
     - 7.8
     - 6.97 (8.70)
     - 0.70
   * - output ``outn``
     - 0.461
     -
     -
     - 9.57
     - 2.60

The push mirror reaches its 50 % point 6.2 ns (ss_cold) and 7.0 ns (ff_hot)
after the edge, against 10.2 and 8.7 ns before, and the supply current reaches
90 % of its boost 5.2 to 8.8 ns after the edge (``boost_onset``, every corner).
From the pin error's 50 % point, about 1.6 ns after the edge, that is about
4.5 to 5.4 ns to the push mirror's 50 % point against the 3 ns budget. The
subtractor and the mirror input now take 1.8 and 1.7 to 2.1 ns, the line 1.5
to 1.9 ns and the push mirror 0.7 ns, against budgets of 1, 0.7, 1 and
0.5 ns. The line still carries 165 fF, its devices' gates for the most part
(the sink copies are 7.2 um2 of gate a line), and the mirror input is driven
by 2 to 2.5 uA while the copy's gate still sits on it: the replica feeding a
low-swing input (T1 in the review) was not built. The B1 bound was not re-run
at this delay.

Results of the rebuilt boost
----------------------------

The last ``make signoff`` (extracted layout, every corner) holds every row
but three: ``slew_boost`` 2.40 x at ss_cold (3.77 x at ss_hot),
``boost_settle`` 1.069 at ff_hot (0.82 to 0.86 elsewhere) and
``model_overshoot`` 7.6 % at ff_cold, all three in ``signoff/pending``. The
boosted step overshoots by 0.15 % (ss_cold) to 8.35 % (ff_hot), against
20.3 to 43.9 % before, under the new ``step_overshoot`` row of 10 %. The boost
reaches 90 % 5.2 to 8.8 ns after the edge (``boost_onset`` met, against 8.7
to 13.4 ns). The peak supply under the 1.6 Vpp burst fell from 0.957 to
0.761 mA at ff_hot and from 1.023 to 0.817 mA over 30 samples, because the
release now cuts the push below its clamp. The held common mode over 30
samples at ff_hot reads 572.4 mV at its lowest (534.7 mV before), with the
doubled share.

The lines' idle current reaches the first-stage outputs through the doubled
share: the noise stretch row reads 43.3 nV/rtHz at ff_hot against 28.2 before,
and the DC gain 63.0 dB at ff_hot against 63.8 dB.
