# kudzu-tail: adaptive-bias fully differential OTA on IHP SG13G2

kudzu-tail is a fully differential two-stage Miller OTA hard block for the
active-RC baseband filter of a low-power receiver, built from the 1.2 V
`sg13_lv` devices of IHP SG13G2. On its extracted layout it idles at 0.43 mW
with an untrimmed offset of 4.1 mV (3 sigma), both from `make signoff`. When a strong blocker drives a
large error across its inputs, two replica pairs steer current through one
scaling-and-clamping nonlinear current mirror a sign. The mirror of the
error's sign pushes current into the output that must rise, sinks as much
from the other output, helps the first stage and boosts the input tail, and
clamps the boost at a level set by the reference current. The block runs from
1.08 V to 1.32 V between -40 C and 85 C, takes a 10 uA reference at `ibias`
and is powered down by `en`.

The circuit exists as schematics (hand-written SPICE, one block a file under
`cells/`) and as a layout drawn by a script (see Layout below). A behavioural
model in Python (`python/kudzu/model.py`), fitted to short runs of the
extracted layout at each corner, predicts the settling of a full-scale step
within 12.1 % of the extracted layout (`model` bench, `make signoff`), the distortion of the loop and the peak
supply current. The datasheet, `doc/datasheet.rst`, gives every figure with
its source and run, the error budget and the main curves.

## Block diagram

```
             ibias  en                                vcm
               |    |                                  |
          +----v----v---+ vbn vbp vbc   +--------------v-+  sense  +-------------+
          |  ota_bias   |-------------->|    ota_cmfb    |<--------| ota_cmsense |<--+--+
          +------+------+               +-------+--------+         +-------------+   |  |
                 | iclamp                       | vcmfb                              |  |
                 v                              v                                    |  |
  inp --+-->+-----------+   o1p, o1n   +-------------------+  outp ------------------+--|--> outp
        |   | ota_input |------------->| ota_output (x2)   |  outn ---------------------+--> outn
  inn --+-->+-----^-----+              +---------^---------+    |
        |         | tail boost, sinks            | push, sink,  |
        |         |                              | o1 share     |
        |   +-----+------+ adapt_p, adapt_n +----+------------+ |
        +-->| ota_replica|----------------->|   ota_clamp     | |
            +-----^------+                  +-----------------+ |
                  |  output rate (outp, outn)   vboost_p, vboost_n
                  +---------------------------------------------+
```

| block | function |
|---|---|
| `ota_bias` | reference diode, `vbn`, `vbp`, wide-swing cascode bias `vbc`, the clamp reference `iclamp`, and the switches that put every bias at its rail when `en` is low |
| `ota_input` | PMOS pair (4 x 10/0.5 a side), 30 uA tail, NMOS loads split into a fixed part and a CMFB part, a tail boost of 7.5 uA a sign and load sinks of 0.7 of its half |
| `ota_output` | cascoded NMOS common source, 100 uA PMOS source, Cc = 0.94 pF with Rz = 6.2 kOhm (rppd); while its output must rise, a push of up to 250 uA and a 12.5 uA share into each first-stage output; while the other output rises, an equal sink |
| `ota_cmsense` | two 1.19 MOhm (ff_hot) rhigh resistors with 0.22 pF bypass capacitors |
| `ota_cmfb` | NMOS pair comparing `sense` with `vcm`, mirror load, difference current into the `vcmfb` diode |
| `ota_replica` | two degenerated replica pairs (15 uA tails), each with a rectified subtractor and a dead zone of 0.35 of its tail, one output a sign (`adapt_p`, `adapt_n`), and the release capacitors from the outputs |
| `ota_clamp` | one scaling-and-clamping mirror a sign in the complementary weak-inversion form, with its keep-alive and input pre-bias, and one shared replica-biased clamp; lines `vboost_p` and `vboost_n` |

The replica pairs sense the error at the pins. While `inp` - `inn` is above
the dead zone (92 to 113 mV over the corners, fitted to the `model` bench's DC run
on the extracted layout with the outputs held), the positive subtractor
draws current from `adapt_p`, and its mirror raises `vboost_p`. That line
pushes current into `outp`, sinks an equal current from `outn`, pulls the
first-stage output `o1p` down and pushes `o1n` up, and adds its share to the
input tail. The negative sign does the same the other way round. The push and
the sink are equal, so a boost carries no common mode. Each mirror scales its
input until the series device of the complementary branch saturates, which
clamps the line at 25 uA (five times half of `iclamp`). The falling output
draws current out of the pushing sign's replica through a 37 fF capacitor,
which releases the boost before the pins, lagging the outputs through the
input pole, show the error closing.

## Ports

Subcircuit `ota`, port order `inp inn outp outn vcm ibias en vdd vss`.

| port | direction | level | use |
|---|---|---|---|
| inp, inn | in | common mode 0.35 V | PMOS gates; `outp` is on the `inp` side, vout = A (inp - inn) |
| outp, outn | out | common mode 0.6 V | 2 pF each, plus the feedback network |
| vcm | in | 0.6 V | output common-mode reference, gate only |
| ibias | in | 10 uA into the pin | reference current |
| en | in | CMOS, high = on | low: every bias at its rail, outputs high impedance, supply below 1 uA |
| vdd, vss | supply | 1.08 V to 1.32 V | one supply, -40 C to 85 C |

The mirror inputs `adapt_p` and `adapt_n`, the boost lines `vboost_p` and
`vboost_n`, the first-stage outputs `o1p` and `o1n`, the CMFB gate `vcmfb`
and the sensed common mode `sense` are named at the top level and labelled in
the layout, so that benches reach them as `xdut.adapt_p` and so on, on the
schematic and on the extracted netlist.

## Application

The block is meant for unity-gain inverting stages with 20 kOhm rppd input and
feedback resistors. The driving stage's common mode must be 0.1 V, or the
inputs must be brought to 0.35 V by other means, because the input tail has
too little headroom at the slow, cold corner with its inputs at 0.6 V.

## Results

Every row of the specification and of the project is tabled in the datasheet
(`doc/datasheet.rst`) with its limit, typical value, worst corner and worst
value, its source (extracted layout, schematic or model) and the bench that
printed it. The table is generated from the last `make signoff` run by
`make datasheet`, which also writes the error budget (`doc/budget.rst`,
`scripts/budget.py`) and redraws the curves (`scripts/plots.py`).

What is not met or not built is listed in `signoff/pending`, which CI prints:
the slew ratio, the boost onset and the boosted settling against the tied
loop's, each after three or more recorded attempts. The design failures met
so far, with their causes and fixes, are in `doc/design_notes.rst`, and the
reviews of the plan and of the circuit with the run that covers each finding
are in `doc/design_review.rst`.

`make mismatch` runs the held boost, the start-up and the burst with 30
samples at each of the five corners on the extracted layout, outside CI. Its
last run, on the present circuit, found no latch: with both mirrors held the
output common mode stayed within 521 to 576 mV and the overshoot of a 20 mV
step under 4.4 % (ff_cold), the start-up ended at 569 to 631 mV, and the
burst moved the common mode by at most 94.7 mV (ss_cold). Peak currents over
those samples reached 1.041 mA at ff_cold, which the `peak_current` row does
not judge. CI runs each of those benches with 30 samples at one corner (rows
`held_cm_samples`, `startup_samples` and `peak_samples`).

## Layout

`layout/ota.py` draws the whole OTA flat as cell `ota` into
`build/gds/ota.gds`, from the kit's PCells (`nmos`, `pmos`, `rhigh`, `rppd`,
`cmim`, `ptap1`, `ntap1`, `via_stack`) and explicit metal. The drawn block
measures 186.6 x 203.8 um.

![Layout of the OTA](doc/ota_layout.png)

The input stage, the two replica pairs and the two clamping mirrors are
stacked in a centre column. The two output stages, each with its Miller
capacitor, nulling resistor and half of the sense network, are mirrored about
the centre column's axis. The bias generator sits above the left output stage
(`outp`) and the common-mode feedback above the right one (`outn`).

The replica and the clamp are drawn about the axis of the centre column's
devices. The half for the negative error (`xpair_na` and `xpair_nb` with their
subtractor, and `xmirror_n`) lies on the left, the half for the positive error
lies on the right as its mirror image, finger by finger, and the shared devices
(the cascode bias and the clamp replica) sit on the axis. Only the devices are
mirrored. Every track still leaves the column on the left, so the wiring of
the two halves is not. The replica's rectifying cascodes form its top row,
right under the clamp's input rows, to keep `adapt_p` and `adapt_n` short.

Each block is a stack of rows, and each row holds devices of one kind on one
body net. A row carries its substrate tie (`ptap1`) or well tie (`ntap1`)
along its whole length, the gate tracks below the devices and the source and
drain tracks above them, all in Metal2. Devices in series with one gate (the
pre-bias and keep-alive stacks) share one active area, so their inner nodes
need no wiring. A net that leaves its row runs as a vertical Metal3 spine in a
channel beside its column, and Metal4 straps join the spines of the side
columns to those of the centre column. The partner nets `inp` and `inn`, `o1p`
and `o1n`, `adapt_p` and `adapt_n`, and `vboost_p` and `vboost_n` are kept a
free track, spine slot or strap apart to limit their coupling.

| group | arrangement |
|---|---|
| input pair (`xpairp`, `xpairn`) | 10/0.5 fingers as ABBA over BAAB, dummies at both ends, own n-well tied to `cs` |
| first-stage loads (`xcmp`, `xcmn`, `xfixp`, `xfixn`) | one common-centroid row with dummies |
| CMFB pair (`xsen`, `xref`) | ABBA with dummies |
| replica pairs | each device as two 5/0.13 fingers, ABBA for each pair, the two pairs mirror images |
| replica source resistors (`xdegen_*`) | lying in pairs with their common ends at the axis, mirror images |
| side diodes and their copies (`xdiode_n`, `xsink_n`, `xdiode_p`, `xsink_p`) | ABBA in 1/1 units |
| mirror input diode and copy (`xin`, `xcopy`) | 2 input fingers among 18 copy fingers on a common centroid, each mirror |
| line diodes (`xdiode`) and clamp replica (`xrdiode`, `xcompare1`, `xcompare2`) | one row, the replica diode and its 2:1 copy on the axis between the two line diodes |
| series devices (`xseries`) and their replica (`xrseries`) | one row, the replica on the axis |
| tail boost copies and load sinks (`xbtnp`, `xbtnn`, `xbs*`) | one row, the `vboost_n` copies mirroring the `vboost_p` copies, the `o1p` and `o1n` sinks on a common centroid |
| tail boost mirror (`xbtd`, `xbtc`) | ABBA |
| push mirror (`xpd`, `xpc`, `xo1p`) | 25 fingers of 1.5/0.3, the diode and share fingers on the copy's centroid |
| line copies of an output stage (`xpn`, `xo1s`, `xsk`) | one row on a common centroid |
| output stages, sense resistors and capacitors | mirrored about one vertical axis |

The copies of the boost lines sit in the blocks that use them, so each line
diode is matched to the clamp replica's quarter diode in its own row, and the
copies within each block are interdigitated with each other.

The ports and the nets `adapt_p`, `adapt_n`, `vboost_p`, `vboost_n`, `sense`,
`o1p`, `o1n` and `vcmfb` are labelled on their spines as Metal3 text (30/25),
so that benches reach the inner nets of the extracted netlist as `xdut.sense`
and so on.

Results of `make layout` followed by `signoff run signoff/ota_layout.toml` and
`make rules`:

| check | result |
|---|---|
| DRC, kit's KLayout deck | 0 errors |
| LVS | matched, 108 devices and 9 ports |
| function_drawn, gain at 1 MHz (-0.2 to 0.2 dB) | -0.042 dB (tt), -0.034 dB (ss_cold), -0.054 dB (ff_hot) |
| LU.b, farthest N+ point from a substrate tie (20 um allowed) | 7.8 um |
| wide-metal spacing | no violation |

The extracted wiring of the inner nets is listed below as the sum of every
extracted capacitor on the net, coupling to other nets included. The schematic
estimated 20 to 30 fF for each of them before the layout was drawn.

| net | wiring |
|---|---|
| `o1p`, `o1n` | 73 fF, 73 fF |
| `inp`, `inn` | 32 fF, 35 fF |
| `adapt_p`, `adapt_n` | 34 fF, 31 fF |
| `vboost_p`, `vboost_n` | 90 fF, 78 fF |

The first-stage outputs reach both output stages, because each drives the
other side's first-stage share (`xo1p`), and each boost line reaches the input
stage and both output stages. The p and n nets differ because every track of
the centre column leaves on its left.

Each sense resistor is drawn with 13 bends, and the PCell's stripe length is
chosen so that the centre line is the schematic's 560 um, which is what LVS
compares. The kit's model counts each bend as shorter than its centre line, so
the extracted resistor simulates 1.2 % below the schematic's (1.792 against
1.814 MOhm at tt in a one-resistor ngspice run).

### Resizing

The device table `DEVICES` near the top of `layout/ota.py` holds every
device's kind, width, length, number of fingers drawn and nets, block by block.
A name with `{s}` stands for one device of each sign in the replica and the
clamp, its nets filled in from `SIGNS`. `ROWS` places each block's devices,
one word a finger. `name*k` draws k fingers as one device, `a+b` draws devices
in series along one active area, and in the replica and the clamp the words
left of `|` are drawn for the negative sign and mirrored for the positive one
about the words right of it. To resize a device, edit its line in `DEVICES`
and, if its finger count changes, its words in `ROWS`. The script stops when a
block's rows place a different number of fingers than the table asks for.
Rows, blocks and spine channels are placed from their contents, so a larger
device moves whatever lies above it. The passives are sized by `CC`, `RZ`,
`RSENSE`, `CSENSE`, `DEGEN` and `RATE`.

## Running it

The project needs ngspice 45, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3.11
with numpy, scipy, pytest, matplotlib and klayout, and the `signoff` command.
`make layout` runs the Python named by `PYTHON_EXE` (python3 unless you set
it), which must import KLayout's `klayout` module. `signoff` is the project's
sign-off tool: it runs the benches at every corner, compares the locked
specification and prints a verdict on its last line. Only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
stands in `signoff/pending`.

On a fresh machine, from the repository's root:

```
make signoff      # signoff run on the OTA at the five corners
make test         # the pytest suite of the measurement code
make layout       # draw build/gds/ota.gds
signoff run signoff/ota_layout.toml   # DRC, LVS and the extracted function row
```

`make layout-image` renders the drawn OTA into `doc/ota_layout.png`, and
`make datasheet` regenerates the datasheet's results table, error budget and
curves from the last `make signoff` run (`make plots` and `make budget` do one
part each).

`make results` prints the worst figure of every row from the last run
(`scripts/results.py`, which reads `build/signoff/ota/spec/values.csv`).
`make rules` measures the farthest N+ point from a substrate tie (LU.b) and
the space beside wide metal lines on `build/gds/ota.gds` (`scripts/rules.py`),
printing each figure as `name = number` and failing on any violation.
`make BENCH` runs one bench at every corner (`make loop CORNER=tt` at one),
and `make crossings` runs the short benches at the crossings of the ranges
that CI does not cover (results in `doc/crossings.rst`). `make mismatch` runs
the held boost, the start-up and the burst with 30 mismatch samples at every
corner, which CI does only at one corner each (results in
`doc/design_review.rst`). `.ci/run` installs what it uses, runs `make test`,
draws the layout, runs `make rules` and `signoff run` on every configuration
in `signoff/`, and prints `signoff/pending`.

## Benches

Each bench is a plain ngspice deck under `benches/`. Slew, settling and phase
margin are read from ngspice raw files by `benches/post_*.py`, which use the
`kudzu` package under `python/` (`kudzu.raw` reads the raw files,
`kudzu.measure` takes the figures and `kudzu.post` prints them). A post script
reads its raw file from the run folder that `$SIGNOFF_DIR` names. A vector
other than `time` or `frequency` can be saved under its own name or as
`v(name)` or `i(name)`. The script prints each figure as `name = number` as
soon as it has it. A missing crossing, a truncated file or a missing vector
fails the script: it prints the figures it can still take, writes each fault
on stderr behind its own name (for example `post_loop: ...`) and exits with 1.

The `model` bench is a command (`benches/model.py`) instead of a deck. In its
run folder it writes and runs its own decks around the corner's header and
the extracted netlist (the runs that the datasheet lists under Behavioural
model), fits the model's parameters into `model_parameters.json`, runs the
model and the transistors on the same 0.8 V steps of both signs, and prints
its figures. Any ngspice error, a missing raw file or a failed fit makes it
exit with 1, and nothing is kept from one run to the next. It takes about three
minutes a corner on one core.

| bench | figures |
|---|---|
| function | gain_db, vocm_mv |
| openloop | gain_db, stage1_db, stage2_db, gbw_mhz |
| loop | dm_ugb_mhz, dm_pm_deg, cm_dc_gain, cm_ugb_mhz, cm_pm_deg |
| offset | vos_mv (at the pins), vod_mv |
| slew | sr_vus, sr_static_vus, ratio, tie_p_ua, tie_n_ua, tie_ua, tied_rise_pct, tied_idle_pct, onset_ns, step_cm_mv, opposite_mv, line_rise_mv, settle_boost_ns, settle_tied_ns, settle_ratio |
| overload | peak_ma, idle_ma, vocm_high_mv, vocm_low_mv, vocm_burst_mv, recover_ns |
| quiescent | off_ua, idd_ua, power_mw |
| noise | en_nv (input-referred, OTA alone) |
| settle | settle_ns, settle_pos_ns, settle_neg_ns |
| clamp | rsense_mohm, knee_ua, clamp_ua, adapt_pos_ua, adapt_neg_ua, adapt_wrong_na, adapt_dead_na, adapt_asym_pct, rise_ns (blocks alone, from the schematic) |
| held | boost_supply_ua, held_vocm_mv, held_vcmfb_mv, quiet_vcmfb_mv, quiet_overshoot_pct, held_overshoot_pct, held_step_mv (both mirrors held at the clamp) |
| startup | vocm_end_mv, vod_end_mv |
| model | settle_error_pct, settle_model_rise_ns, settle_model_fall_ns, settle_transistor_rise_ns, settle_transistor_fall_ns, hd3_dbc, peak_ma (model), peak_transistor_ma, peak_error_pct, dc_gain_db (model, with the network's load), gbw_mhz, clamp_ua (push at the clamp), dead_zone_mv, offset_mv, noise_1mhz_nv (model's fit) |

### Loop figures

`benches/post_loop.py` reads one AC plot with these vectors from `loop.raw`:

| vector | meaning |
|---|---|
| `frequency` | sweep frequency, Hz |
| `tdm` | differential loop gain, a return ratio that is positive real at DC |
| `hcm` | H = v(sense)/v(vcm) of the common-mode loop |
| `ycm_vcm` | output common mode with `vcm` driven and `sense` held at AC ground |
| `ycm_both` | output common mode with `vcm` and `sense` driven by one unit signal |

The common-mode loop is measured from `vcm`. The pair of the common-mode
amplifier has a small common-mode gain k = `ycm_both` / `ycm_vcm`, so the
return ratio of the loop is T = H (1 - k) / (1 - H (1 - k)). In the
application a positive common-mode loop through the feedback network and the
input tail makes the rest of the loop unstable at DC, so T is negative real at
DC (`cm_dc_gain`) and the margin is read from the principal phase at the
crossover.

| figure | rule |
|---|---|
| dm_ugb_mhz | first frequency at which \|`tdm`\| falls through 1, MHz |
| dm_pm_deg | 180 deg plus the phase of `tdm` there, unwrapped from the lowest frequency, deg |
| cm_dc_gain | real part of T at the lowest frequency, with its sign |
| cm_ugb_mhz | first frequency at which \|T\| falls through 1, MHz |
| cm_pm_deg | phase margin of T, deg, from the principal phase when cm_dc_gain is negative and by the rule of dm_pm_deg otherwise |

The script also fails if the plot is not complex, if the frequencies are not
positive and increasing, if `tdm` is not positive real at the lowest
frequency, or if a loop gain never falls through 1.

### Slew figures

The `slew` deck drives two closed loops from one stepped source. The working
loop runs with its adaptive bias on. In the reference loop both mirror inputs
(`adapt_p`, `adapt_n`) are tied off, each through its own 0 V source.
`benches/post_slew.py` reads these vectors from `slew.raw`:

| vector | meaning |
|---|---|
| `vid` | differential input of the source, V, with steps of either sign |
| `vod_boost`, `vod_tied` | differential output of the working loop and of the reference loop, V |
| `vcm_boost` | output common mode of the working loop, V |
| `vline_p`, `vline_n` | boost lines of the working loop, V |
| `i_tie_p`, `i_tie_n` | current in each 0 V tie source of the reference loop, A |
| `i_tied`, `i_boost` | supply current of the reference loop and of the working loop, A, positive when drawn |

Each input edge is taken at its 50 % crossing. A step's window runs from its
edge to where the input leaves its level for the next edge, or to the end of
the record. The window before it runs from the previous edge (or the start)
to where the input leaves its level for this edge. A level is the mean over
the last 5 % of a window. The steps last from where the input leaves its
level for the first edge to the end of the record, and a quiescent value is
the mean over the 100 ns before that.

The loop inverts, so `vline_n` is the working line after a rising input edge
and `vline_p` after a falling one. The other line is the opposite line. A
line's rise at a step is its largest value in the step's window less its
level before the step.

| figure | rule | fails when |
|---|---|---|
| sr_vus | slew rate of `vod_boost` (largest slope over any 5 % of the step), the smaller of the two signs, V/us | |
| sr_static_vus | the same for `vod_tied`, V/us | |
| ratio | sr_vus / sr_static_vus | |
| tie_p_ua, tie_n_ua | largest \|`i_tie_p`\| and \|`i_tie_n`\| during the steps, uA | either is below 0.1 uA, because that tie does not reach a real node |
| tie_ua | the smaller of tie_p_ua and tie_n_ua | |
| tied_rise_pct | largest rise of `i_tied` during the steps over its quiescent value, % | above 20 % |
| tied_idle_pct | quiescent `i_tied` over quiescent `i_boost`, less 1, % | above 10 %, as when a tie turns the mirror on |
| onset_ns | time from the edge until `i_boost` first reaches its level before the step plus 90 % of its largest rise in the window, the largest over the steps, ns | the supply current does not rise at a step |
| step_cm_mv | largest \|`vcm_boost` - m\| during the steps, where m is the quiescent `vcm_boost`, mV | |
| opposite_mv | largest rise of the opposite line over the steps, mV | the working line rises less than the opposite one at a step (lines or signs mislabelled) |
| line_rise_mv | smallest rise of the working line over the steps, mV | |
| settle_boost_ns, settle_tied_ns | slowest 0.5 % settling of `vod_boost` and of `vod_tied` over the steps of both signs, ns | |
| settle_ratio | settle_boost_ns / settle_tied_ns | |

Settling follows the rule of the `settle` bench. The final value is the
output's level over the step's window and the ideal step is minus the input
step. The settling time runs from the edge until the output enters the band
of 0.5 % of the input step around the final value for the last time, and the
output must stay in the band for at least the last 10 % of the window.

The script also fails if the file or a vector is missing, if the input lacks
a step of either sign, or if an output does not follow the input. An output
follows when it moves at least half the input step (in the opposite
direction, for settling) and reaches 95 % of its step. The script prints
every figure it could before it exits with 1.

### Settling figures

The `settle` deck steps one unity-gain inverting loop.
`benches/post_settle.py` reads `vid`, the differential input of the source
(V, with steps of either sign), and `vod`, the differential output of the
loop (V), from `settle.raw`. Edges, windows and levels are those of the slew
figures above, and each step's settling time is taken by the rule given
there.

| figure | rule |
|---|---|
| settle_pos_ns | slowest settling after a rising input edge, ns |
| settle_neg_ns | slowest settling after a falling input edge, ns |
| settle_ns | the larger of settle_pos_ns and settle_neg_ns |

The script also fails if the input lacks a step of either sign, if the output
moves the wrong way or less than half the ideal step, or if the output does
not stay in its band for the last 10 % of a step's window.
