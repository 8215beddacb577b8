# kudzu-tail: adaptive-bias fully differential OTA on IHP SG13G2

kudzu-tail is a fully differential two-stage Miller OTA hard block for the
active-RC baseband filter of a low-power receiver, built from the 1.2 V
`sg13_lv` devices of IHP SG13G2. It idles at under 0.48 mW with an untrimmed
offset under 6 mV (3 sigma). When a strong blocker drives a large error
across its inputs, two replica pairs steer current through one
scaling-and-clamping nonlinear current mirror a sign. The mirror of the
error's sign pushes current into the output that must rise, sinks as much
from the other output, helps the first stage and boosts the input tail, and
clamps the boost at a level set by the reference current. The block runs from
1.08 V to 1.32 V between -40 C and 85 C, takes a 10 uA reference at `ibias`
and is powered down by `en`.

The circuit exists as schematics (hand-written SPICE, one block a file under
`cells/`) and as a layout drawn by a script (see Layout below). Every figure
below comes from the netlist extracted from that layout unless its source
says otherwise. A behavioural model in Python (`python/kudzu/model.py`),
fitted to short runs of the extracted layout at each corner, predicts the
settling of a full-scale step, the distortion of the loop and the peak supply
current. The datasheet, `doc/datasheet.rst`, gives every figure with its
source and run, the error budget and the main curves.

## Results

The specification's rows, from the last `make signoff`, written by
`make datasheet`. The datasheet tables every row of the specification and of
the project the same way.

<!-- results: written by scripts/results.py --readme from the last make signoff; do not edit -->

Run: `make signoff` (signoff 1.6c, verdict OPEN), finished 2026-12-26 12:00 UTC.

| row | limit | worst | corner | source | bench |
|---|---|---|---|---|---|
| function_tt | -0.2 to 0.2 dB | -0.04321 dB | tt | extracted | function |
| function | -0.2 to 0.2 dB | -0.05679 dB | ff_hot | extracted | function |
| dc_gain | 60 dB min | 62.99 dB | ff_hot | extracted | openloop |
| ugb | 15 MHz min | 18.52 MHz | ss_hot | extracted | loop |
| pm_dm | 55 deg min | 69.31 deg | ff_cold | extracted | loop |
| pm_cm | 45 deg min | 59.91 deg | ff_hot | extracted | loop |
| offset | -6 to 6 mV | -5.819 mV | tt, 3sigma of 50 samples | extracted | offset |
| slew_boost | 3 x min | 2.402 x | ss_cold | extracted | slew |
| peak_current | 1.1 mA max | 0.7608 mA | ff_hot | extracted | overload |
| quiescent | 0.48 mW max | 0.4459 mW | tt | extracted | quiescent |
| model_settle | 15 % max | 12.93 % | ff_cold | model | model |
| noise (stretch) | 20 nV/rtHz max | 43.33 nV/rtHz | ff_hot | extracted | noise |
| hd3 (stretch) | -50 dBc max | -71.8 dBc | ss_hot | model | model |
| startup | 550 to 650 mV | 596.4 mV | ff_cold | extracted | startup |
| cm_return | 10  min | 281.9  | ff_hot | extracted | loop |
| cm_return_low | 10  min | 278.2  | ff_hot | extracted | loop |
| cm_return_high | 10  min | 277  | ff_hot | extracted | loop |
| cm_positive | 1  max | 0.2577  | ss_cold | extracted | loop |
| cm_positive_low | 1  max | 0.1199  | ss_cold | extracted | loop |
| cm_positive_high | 1  max | 0.8465  | ss_cold | extracted | loop |

<!-- end of results -->

What is not met or not built is listed in `signoff/pending`, which CI prints.
`signoff` is the project's sign-off tool, and only a last line of
`SIGNOFF PASS` is signed off.

## Block diagram

```
             ibias  en                                vcm
               |    |                                  |
          +----v----v---+ vbn vbp vbc   +--------------v-+  sense  +-------------+
          |  ota_bias   |-------------->|    ota_cmfb    |<--------| ota_cmsense |<--+--+
          +------+------+               +-------+--------+         +-------------+   |  |
                 |                              | vcmfb                              |  |
                 v                              v                                    |  |
  inp --+-->+-----------+   o1p, o1n   +-------------------+  outp ------------------+--|--> outp
        |   | ota_input |------------->| ota_output (x2)   |  outn ---------------------+--> outn
  inn --+-->+-----^-----+              +---------^---------+    |
        |         | tail boost, sinks            | push, sink,  |
        |         |                              | o1 share     |
        |   +-----+------+ adapt_p, adapt_n +----+------------+ |       +-----------+
        +-->| ota_replica|----------------->|   ota_clamp     |<|-------| ota_steer |<-- vcm
            +-----^------+                  +-----------------+ | iclamp +-----------+
                  |  output rate (outp, outn)   vboost_p, vboost_n
                  +---------------------------------------------+
```

| block | function |
|---|---|
| `ota_bias` | reference diode, `vbn`, `vbp`, wide-swing cascode bias `vbc`, and the switches that put every bias at its rail when `en` is low |
| `ota_input` | PMOS pair (4 x 10/0.5 a side), 30 uA tail regulated by a replica of itself and of the pair, NMOS loads split into a fixed part and a CMFB part, the CMFB's standing current, a tail boost of 7.5 uA a sign and load sinks of 0.7 of its half |
| `ota_output` | cascoded NMOS common source, 100 uA PMOS source, Cc = 0.94 pF with Rz = 6.2 kOhm (rppd); while its output must rise, a push of up to 250 uA and a 25 uA share into each first-stage output; while the other output rises, an equal sink |
| `ota_cmsense` | two rhigh resistors of 1.05 MOhm at ff_hot (the fewest squares above 1 MOhm) with 0.34 pF bypass capacitors |
| `ota_cmfb` | NMOS pair comparing `sense` with `vcm`, PMOS diode loads at equal drain voltages, both halves copied and subtracted into the `vcmfb` diode on top of a standing current |
| `ota_replica` | two degenerated replica pairs (15 uA tails), each with a rectified subtractor held near its rectifier's turn-on by a catch diode and a dead zone of about 0.37 of its tail, one output a sign (`adapt_p`, `adapt_n`), and a rate release a sign: 40 fF from the falling output into a PMOS diode copied 1:3 into the subtractor |
| `ota_clamp` | one scaling-and-clamping mirror a sign in the complementary weak-inversion form, with its keep-alive and input pre-bias; lines `vboost_p` and `vboost_n` |
| `ota_steer` | the clamp steering loop: an eighth-scale replica of one push chain at its clamp, draining at `vcm`, compared with 3.0 uA from `vbn` by an integrating amplifier that sets the clamp gate `iclamp`, which is held at `vss` while `en` is low |

The replica pairs sense the error at the pins. While `inp` - `inn` is above
the dead zone (92 to 118 mV over the corners, fitted to the `model` bench's DC run
on the extracted layout with the outputs held), the positive subtractor
draws current from `adapt_p`, and its mirror raises `vboost_p`. That line
pushes current into `outp`, sinks an equal current from `outn`, pulls the
first-stage output `o1p` down and pushes `o1n` up, and adds its share to the
input tail. The negative sign does the same the other way round. The push and
the sink are equal, so a boost carries no common mode. Each mirror scales its
input until the series device of the complementary branch saturates, which
clamps the line. The steering loop sets the clamp gate so that the push at
the clamp is 248 uA at tt and 230 to 269 uA over the corners (blocks alone).
The falling output draws current through a 40 fF capacitor out of a PMOS
diode, whose 1:3 copy feeds the pushing sign's subtractor, which releases
the boost before the pins, lagging the outputs through the input pole, show
the error closing. A rising output only turns that diode off, so the release
never fires the other sign.

The common-mode loop senses the outputs through the rhigh resistors of
`ota_cmsense`, compares `sense` with `vcm` in `ota_cmfb`, and steers the
common-mode loads of the first stage through `vcmfb`. In the application the
outputs also set the input common mode through the feedback network, and a
tail whose current followed the pair's common source would close a second,
positive loop around the first stage. The tail is therefore regulated: a
one-finger replica of the tail feeds a replica of the pair on the same
inputs, so its drain follows the pair's common source, and two mirrors
return its current to the tail gate against a cascoded sink on `vbn`. The
tail copies the replica's current wherever its drain sits, even where it
leaves saturation. This regulation is a loop of its own, with a crossover of
2.5 to 3.4 MHz and 68 to 74 deg of margin. The fixed loads and the CMFB's
standing current are copies of the same replica current, so the common-mode
loads sit at the centre of their range at every corner. The standing current
takes its gate from a diode of its own, off the return mirror, to keep that
mirror's pole far above the regulation's crossover.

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

## Records

Every row of the specification and of the project is tabled in the datasheet
(`doc/datasheet.rst`) with its limit, typical value, worst corner and worst
value, its source (extracted layout, schematic or model) and the bench that
printed it. The table is generated from the last `make signoff` run by
`make datasheet`, which also writes the error budget (`doc/budget.rst`,
`scripts/budget.py`) and redraws the curves (`scripts/plots.py`).

What is not met or not built is listed in `signoff/pending`, which CI prints:
the slew ratio and the boosted settling against the tied loop's (at ff_hot),
each after three or more recorded attempts, the model's first overshoot
against the transistors', and one test of the model's settling sensitivity
that fails at ss_cold. The design failures met
so far, with their causes and fixes, are in `doc/design_notes.rst`, and the
reviews of the plan and of the circuit with the run that covers each finding
are in `doc/design_review.rst`.

Runs outside CI. Their last runs were made on the layout before the boost was
rebuilt (catch diodes, clipped release, doubled share, clamp steering) and
have not been repeated on the present one:

- `make crossings` runs the short benches at four crossings of the ranges
  that CI does not run; every bench worked at every crossing
  (`doc/crossings.rst`).
- `make mismatch` runs the held boost, the start-up and the burst with 30
  samples at each of the five corners. Its last run found no latch: with both mirrors held the output common mode
  stayed within 534.7 (ff_hot) to 615.9 mV (ss_cold) and the overshoot of
  a 20 mV step under 3.9 % (ff_cold), the start-up ended at 575.2 to
  617.0 mV, and the burst moved the output common mode by at most 94.9 mV
  (ss_cold). Peak currents over those samples reached 1.051 mA at ff_cold,
  which the `peak_current` row does not judge. CI runs each of
  those benches with 30 samples at one corner (rows `held_cm_samples`,
  `startup_samples` and `peak_samples`).
- `make hd3` applies the 0.8 Vpp differential 1 MHz tone to the transistors
  in the unity-gain loop at every corner. Its last run gave HD3 of -73.7 dBc
  at ss_hot (worst) to -97.3 dBc at ff_cold; the datasheet tables it beside
  the present model's figures under Behavioural model.

## Layout

`layout/ota.py` draws the whole OTA flat as cell `ota` into
`build/gds/ota.gds`, from the kit's PCells (`nmos`, `pmos`, `rhigh`, `rppd`,
`cmim`, `ptap1`, `ntap1`, `via_stack`) and explicit metal. The drawn block
measures 214.3 x 228.7 um.

![Layout of the OTA](doc/ota_layout.png)

The input stage with its tail regulation, the two replica pairs and the two
clamping mirrors are stacked in a centre column. The two output stages, each
with its common-source device, cascode, current source, Miller capacitor and
nulling resistor, are mirrored about the centre column's axis. The bias generator sits above the left output stage (`outp`).
The common-mode feedback and both halves of the sense network are stacked
above the right one (`outn`), so that `sense` stays within one channel and
needs no strap: its capacitance against the bypass capacitors sets how fast
the output common mode settles. The CMFB's standing-current device sits in
the CMFB block too, to keep `vcmfb` short, and takes its gate `rs` from its
diode in the input stage.

The replica and the clamp are drawn in two halves about the axis of the centre
column's devices. The half for the negative error (`xpair_na` and `xpair_nb`
with their subtractor, and `xmirror_n` with the devices on `vboost_n`) lies on
the left beside the centre column's channel. The half for the positive error
lies on the right as its mirror image, finger by finger and track by track,
beside a channel of its own. The shared devices (the cascode bias and the clamp
replica) sit on the axis and are wired to the left channel. Metal4 straps join
the nets that the right half shares with the rest of the OTA to the left
channel. The replica's rectifying cascodes form its top row, right under the
clamp's input rows, so `adapt_p`, `adapt_n` and the subtractor nodes stay
within a few rows.

Every device whose gate is on a boost line is drawn in the clamp half of that
line, next to the line diode, although the schematic places it in an output
stage or in the input stage. The half of `vboost_p` holds the push mirror of
`xoutp` (`xpn`, `xpd`, `xpc`, `xbooff`), its first-stage share (`xo1s`,
`xo1p`), the sink of `xoutn` (`xsk`), the tail boost copy `xbtnp` and the
boost load sinks `xbspp` and `xbsnp`. The half of `vboost_n` holds the same
devices for the other sign. Each line therefore stays within its own half, and
`bo` of each push mirror within two rows. The drain currents are carried to
`outp`, `outn`, `o1p`, `o1n` and `bt` instead. The tail boost diode and copy
(`xbtd`, `xbtc`) stay in the input stage, because `bt` drives their 16 um2 of
gate and its wiring adds little there, whereas `cs` would have to be brought
up from the input pair.

Each block is a stack of rows, and each row holds devices of one kind on one
body net. A row carries its substrate tie (`ptap1`) or well tie (`ntap1`)
along its whole length, the gate tracks below the devices and the source and
drain tracks above them, all in Metal2. Devices in series with one gate (the
pre-bias and keep-alive stacks) share one active area, so their inner nodes
need no wiring. A net that leaves its row runs as a vertical Metal3 spine in a
channel beside its devices. The boost's nodes (`adapt`, `vboost`, the
replica's subtractor and side nodes and `bo`) take the slots nearest the
devices, then the shortest spines. Metal4 straps join the spines of the other
channels to those of the centre column, each at the height of its net's lowest
track in its own channel and a free height away from any other strap. The
partner nets `inp` and `inn`, `o1p` and `o1n`, `adapt_p` and `adapt_n`, and
`vboost_p` and `vboost_n` are kept a free track or spine slot apart to limit
their coupling.

| group | arrangement |
|---|---|
| input pair (`xpairp`, `xpairn`) | 10/0.5 fingers as ABBA over BAAB, dummies at both ends, own n-well tied to `cs` |
| first-stage loads (`xcmp`, `xcmn`, `xfixp`, `xfixn`) | one common-centroid row with dummies |
| CMFB pair (`xsen`, `xref`) | ABBA with dummies |
| replica pairs | each device as two 5/0.13 fingers, ABBA for each pair, the two pairs mirror images |
| replica source resistors (`xdegen_*`) | lying in pairs with their common ends at the axis, mirror images |
| side diodes and their copies (`xdiode_n`, `xsink_n`, `xdiode_p`, `xsink_p`) | ABBA in 1/1 units |
| mirror input diode and copy (`xin`, `xcopy`) | 2 input fingers among 18 copy fingers on a common centroid, each mirror |
| line diodes (`xdiode`), push and sink copies (`xpn`, `xsk`) | one row, each line diode on the centroid of its copies |
| series devices (`xseries`) | one row, five fingers a sign |
| catch diodes and rectifiers (`xcatch_*`, `xcascode_*`) with the release bias (`xrelb_*`) | one row beside the rectifier bias (`xcupper`), each sign's devices next to its subtractor |
| release diodes and copies (`xreld_*`, `xrelc_*`) | in the dead-zone row, the diode beside its three copy fingers |
| clamp steering (`ota_steer`) | above the bias block: its amplifier pair side by side, the replica chain in one row, its 0.7 pF capacitor and 30 kOhm rhigh beside them |
| small line copies (`xo1s`, `xbtn*`, `xbs*`) | the row under the line diode, each half holding its own line's copies, the `o1p` and `o1n` sinks side by side |
| tail boost mirror (`xbtd`, `xbtc`) | ABBA |
| push mirror (`xpd`, `xpc`, `xo1p`) | in the row above the line diode, 20 copy fingers of 1.5/0.3 in two groups about the diode's 4 fingers and the 1.2/0.3 share finger |
| output stages | mirrored about one vertical axis |
| tail and its replica (`xtail`, `xrtail`) | one row of 2/2 fingers, the replica at the end |
| tail return mirror (`xrpdiode`, `xrpush`) | the copy between the diode's two 1/2 fingers |
| tail sink (`xrsinkl`, `xrsinkm`) | two 3.4/8 devices in series on one active area |
| sense resistors and capacitors | stacked above the right output stage, beside the CMFB |

Each line diode is matched in its own row to its copies. The steering
replica is drawn apart from the chain it copies, so its mismatch and any
gradient between the two reach the push at the clamp (the steering loop's
mismatch target allows 50 %).

The ports and the nets `adapt_p`, `adapt_n`, `vboost_p`, `vboost_n`, `sense`,
`o1p`, `o1n` and `vcmfb` are labelled on their spines as Metal3 text (30/25),
so that benches reach the inner nets of the extracted netlist as `xdut.sense`
and so on.

`make lef` writes the LEF abstract of the block into `build/lef/ota.lef`
(`layout/lef.py`, which reads the drawn GDS). Each port becomes a pin on the
Metal3 spine under its label, `vdd` with USE POWER, `vss` with USE GROUND and
the others as signals, and every other piece of metal from Metal1 to
TopMetal1 lies under OBS. The block is not drawn from the origin, so the
shapes keep their GDS coordinates and ORIGIN moves the lower left corner of
the block (-86.1, 0.18 um in the GDS) to the placement point. The lef check
of `signoff run signoff/ota_layout.toml` judges the size, the pins and the
cover of the abstract. After `make layout` and `make lef` on the present
layout, it passed with a block of 214.3 x 228.66 um and 9 pins.

Results of `make layout` followed by `signoff run signoff/ota_layout.toml` and
`make rules`:

| check | result |
|---|---|
| DRC, kit's KLayout deck | 0 errors |
| LVS | matched, 149 devices and 9 ports (netgen) |
| LEF abstract | size, 9 pins and cover passed |
| function_drawn, gain at 1 MHz (-0.2 to 0.2 dB) | -0.034 to -0.057 dB over tt, ss_cold and ff_hot |
| LU.b, farthest N+ point from a substrate tie (20 um allowed) | 12.3 um |
| wide-metal spacing | no violation |

The extracted wiring of the inner nets is listed below as the sum of every
extracted capacitor on the net, coupling to other nets included, read from the
netlist that the last `make signoff` extracted from the present layout (the
`function` bench at tt). The boost's nodes must stay under about 15 fF (`adapt_p`,
`adapt_n` and the subtractor nodes) and 40 fF (`vboost_p`, `vboost_n`).

| net | wiring |
|---|---|
| `xreplica_sub_p`, `xreplica_sub_n` (subtractor nodes) | 24 fF, 25 fF |
| `xreplica_side_p`, `xreplica_side_n` (side diodes) | 13 fF, 15 fF |
| `xreplica_rel_p`, `xreplica_rel_n` (release diodes) | 19 fF, 20 fF |
| `adapt_p`, `adapt_n` | 14 fF, 15 fF |
| `vboost_p`, `vboost_n` | 23 fF, 23 fF |
| `xoutp_bo`, `xoutn_bo` (push mirror diodes) | 24 fF, 24 fF |
| `iclamp` (the clamp gate, steering block to the series devices) | 43 fF |
| `o1p`, `o1n` | 89 fF, 93 fF |
| `outp`, `outn` | 104 fF, 119 fF |
| `inp`, `inn` | 42 fF, 45 fF |
| `sense` | 28 fF |
| `vcmfb` | 61 fF |
| `tg` (the tail gate) | 43 fF |
| `re`, `rd` (the tail regulation's return mirror and replica diode) | 30 fF, 46 fF |
| `rs` (the standing current's gate, input stage to CMFB) | 52 fF |
| `bt` (the tail boost diode) | 41 fF |

The subtractor nodes are over their 15 fF budget, because the release copies
and the catch diodes that hang on them are drawn in two other rows of the
replica block.

The first-stage outputs and the outputs reach both clamp halves as well as the
output stages, because each half sinks and pushes both outputs. The p and n
nets differ because the centre column's own channel lies on its left, so the
right half and the right output stage reach it through longer straps.

Each sense resistor is drawn with 13 bends, and the PCell's stripe length is
chosen so that the centre line is the schematic's 497 um, which is what LVS
compares. The kit's model counts each bend as shorter than its centre line, so
the extracted resistor simulates slightly below the schematic's (1.2 % in a
one-resistor ngspice run of the earlier 560 um resistor).

### Resizing

The device table `DEVICES` near the top of `layout/ota.py` holds every
device's kind, width, length, number of fingers drawn and nets, block by block.
A name with `{s}` stands for one device of each sign in the replica and the
clamp, its nets filled in from `SIGNS`. `ROWS` places each block's devices,
one word a finger. `name*k` draws k fingers as one device, `a+b` draws devices
in series along one active area, and in the replica and the clamp the words
left of `|` are drawn for the negative sign on the left and mirrored for the
positive sign on the right, while the words right of `|` are centred on the
axis. To resize a device, edit its line in `DEVICES` and, if its finger count
changes, its words in `ROWS`. A block of the drawing can hold devices of any
schematic block, because LVS compares the flattened netlist (the clamp holds
the output stages' and the input stage's line copies), and a new device of a
mirrored block needs only its line with `{s}` and its word in one row. New
devices around the clamp can be added above its top row, which is the top of
the centre column. The script stops when a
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
make lef          # write the LEF abstract build/lef/ota.lef
signoff run signoff/ota_layout.toml   # DRC, LVS, the LEF and the extracted function row
```

`make layout-image` renders the drawn OTA into `doc/ota_layout.png`, and
`make datasheet` regenerates the datasheet's results table, error budget and
curves, and the results table at the top of this README, from the last
`make signoff` run (`make plots` and `make budget` do one part each).

`make results` prints the worst figure of every row from the last run
(`scripts/results.py`, which reads `build/signoff/ota/spec/values.csv`).
`make rules` measures the farthest N+ point from a substrate tie (LU.b) and
the space beside wide metal lines on `build/gds/ota.gds` (`scripts/rules.py`),
printing each figure as `name = number` and failing on any violation.
`make BENCH` runs one bench at every corner (`make loop CORNER=tt` at one),
and `make crossings` runs the short benches at the crossings of the ranges
that CI does not cover (results in `doc/crossings.rst`). `make mismatch` runs
the held boost, the start-up and the burst with 30 mismatch samples at every
corner, which CI does only at one corner each (results under Records
below). `make hd3` runs the `hd3` bench
(`records/hd3.toml`) at every corner, one corner at a time, and measures the
harmonics of the 1 MHz tone on the extracted layout outside CI, to back the
model's HD3 (results beside the model's in the datasheet under Behavioural
model, log in `build/hd3.log`). `.ci/run` installs what it uses, runs
`make test`, draws the layout and its LEF abstract, runs `make rules` and
`signoff run` on every configuration in `signoff/`, and prints
`signoff/pending`.

## Benches

Each bench is a plain ngspice deck under `benches/`, except `loop` and `model`,
which are commands. Slew, settling and harmonics are read from ngspice raw files by `benches/post_*.py`, which use the
`kudzu` package under `python/` (`kudzu.raw` reads the raw files,
`kudzu.measure` takes the figures and `kudzu.post` prints them). A post script
reads its raw file from the run folder that `$SIGNOFF_DIR` names. A vector
other than `time` or `frequency` can be saved under its own name or as
`v(name)` or `i(name)`. The script prints each figure as `name = number` as
soon as it has it. A missing crossing, a truncated file or a missing vector
fails the script: it prints the figures it can still take, writes each fault
on stderr behind its own name (for example `post_slew: ...`) and exits with 1.

The `model` bench is a command (`benches/model.py`) instead of a deck. In its
run folder it writes and runs its own decks around the corner's header and
the extracted netlist (the runs that the datasheet lists under Behavioural
model), fits the model's parameters into `model_parameters.json`, runs the
model and the transistors on the same 0.8 V steps of both signs, and prints
its figures. Any ngspice error, a missing raw file or a failed fit makes it
exit with 1, and nothing is kept from one run to the next. It takes a few
minutes a corner on one core.

| bench | figures |
|---|---|
| function | gain_db, vocm_mv |
| openloop | gain_db, stage1_db, stage2_db, gbw_mhz |
| loop | dm_ugb_mhz, dm_pm_deg, cm_dc_gain, cm_pos_gain, cm_ugb_mhz, cm_pm_deg, tail_return, tail_ugb_mhz, tail_pm_deg, and the common-mode and tail figures again with `_low` and `_high` (vcm at 0.5 V and 0.7 V) |
| cmstep | wake_cm_mv, wake_dm_mv, wake_rest_mv, step_peak_mv, step_error_mv, step_final_mv |
| offset | vos_mv (at the pins), vod_mv |
| slew | sr_vus, sr_static_vus, ratio, slope_boost_vus, slope_tied_vus, ratio_1090, overshoot_boost_pct, overshoot_tied_pct, tie_p_ua, tie_n_ua, tie_ua, tied_rise_pct, tied_idle_pct, onset_ns, step_cm_mv, opposite_mv, line_rise_mv, settle_boost_ns, settle_tied_ns, settle_ratio |
| overload | peak_ma, idle_ma, vocm_high_mv, vocm_low_mv, vocm_burst_mv, recover_ns |
| quiescent | off_ua, idd_ua, power_mw |
| noise | en_nv (input-referred, OTA alone) |
| settle | settle_ns, settle_pos_ns, settle_neg_ns |
| clamp | rsense_mohm, knee_ua, clamp_ua, adapt_pos_ua, adapt_neg_ua, adapt_wrong_na, adapt_dead_na, adapt_asym_pct, rise_ns (blocks alone, from the schematic) |
| steer | push_clamp_ua, iclamp_v, steer_return, steer_ugb_mhz, steer_pm_deg, iq_steer_ua, steer_start_ns, push_wake_low_ua, push_wake_high_ua (the steering loop with the mirrors and one output stage, blocks alone, from the schematic; a Tian probe in the replica's gate line) |
| held | boost_supply_ua, held_vocm_mv, held_vcmfb_mv, quiet_vcmfb_mv, quiet_overshoot_pct, held_overshoot_pct, held_step_mv (both mirrors held at the clamp) |
| startup | vocm_end_mv, vod_end_mv |
| hd3 (outside CI, `records/hd3.toml`) | hd3_dbc, hd2_dbc, hd5_dbc, hd7_dbc, gain_db, hd3_half_dbc, hd3_shift_db |
| model | settle_error_pct, settle_model_rise_ns, settle_model_fall_ns, settle_transistor_rise_ns, settle_transistor_fall_ns, overshoot_transistor_pct, overshoot_model_pct, overshoot_error_pct, hd3_dbc, peak_ma (model), peak_transistor_ma, peak_error_pct, dc_gain_db (model, with the network's load), gbw_mhz, clamp_ua (push at the clamp), dead_zone_mv, offset_mv, noise_1mhz_nv (model's fit) |

### Loop figures

The `loop` bench is a command (`benches/loop.py`). It closes the application
(20 kOhm rppd network, 2 pF loads, source common mode 0.1 V) around a copy of
the netlist in which the gates of the first stage's common-mode loads leave
`vcmfb` for a net of their own, `vcmfb_probe` (`kudzu.probe.split_gates`, on
the hierarchical schematic and on the flat extracted netlist alike). A 0 V
source between the two nets, with a current source into `vcmfb`, is a Tian
probe in the `vcmfb` line, and a capacitor from `vcmfb_probe` to ground,
1e-24 F normally and 1 F when asked, holds the loads' side at AC. Two more
probes, in antiphase and in phase, sit in the output lines between the OTA and
the network. A fourth probe opens the tail regulation at `tg`: every gate on
`tg` (the tail's fingers and its replica, whichever way round the extraction
wrote a finger's drain and source) moves to `tg_probe`, and the probe's
source joins it to `tg`, which keeps the return mirror's copy, the cascoded
sink and the off switch. Each probe takes two AC runs from 1 kHz to 1 GHz, a
voltage injection and a current injection, and `kudzu.probe.tian` turns the
four quantities into the return ratio T. The bench runs the common-mode and
tail probes at `vcm` of 0.6 V, 0.5 V (suffix `_low`) and 0.7 V (suffix
`_high`), and the differential probe at 0.6 V.

| figure | rule |
|---|---|
| dm_ugb_mhz | first frequency at which \|T\| of the differential probe falls through 1, MHz |
| dm_pm_deg | 180 deg plus the phase of T there, unwrapped from the lowest frequency, deg |
| cm_dc_gain | real part of T of the `vcmfb` probe at 1 kHz, with its sign; negative when the loop leans on an open-loop pole in the right half-plane |
| cm_ugb_mhz, cm_pm_deg | crossover and margin of the `vcmfb` probe's T, by the rule of the differential loop |
| cm_pos_gain | largest -Re T over the sweep of the in-phase probe in the output lines with the `vcmfb` line held: the positive loop through the network, the input common mode and the tail; 0 when it never feeds back positively |
| tail_return | real part of T of the `tg` probe at 1 kHz, with its sign |
| tail_ugb_mhz, tail_pm_deg | crossover and margin of the `tg` probe's T, by the rule of the differential loop |

The bench fails if a netlist cannot be split (no load gate on `vcmfb`
draining into both `o1p` and `o1n`, or a split subcircuit used more than
once, or no gate on `tg`), if ngspice reports an error or writes no raw file, if the frequencies
are not positive and increasing, if a return ratio is not positive real at
1 kHz, or if it never falls through 1.

### Common-mode step and wake

The `cmstep` deck holds the application with a 0.1 V differential input
throughout (sources at 0.15 V and 0.05 V), so the output rests near -100 mV
and a first stage that fails to wake shows in the differential output. `en` falls
at 0.5 us, stays low for 2 us and rises at 2.5 us, with 2 ns edges through
1 kOhm, and at 9 us, once the wake has settled, `vcm` steps up by 20 mV with a
1 ns edge through 1 kOhm.

| figure | rule |
|---|---|
| wake_cm_mv | largest \|output common mode - 0.6 V\| from 1.0 to 1.5 us after `en` rises, mV |
| wake_dm_mv | \|differential output - its mean over 8.8 to 9 us\| 1 us after `en` rises, mV |
| wake_rest_mv | differential output's mean over 8.8 to 9 us, the rest that wake_dm_mv is judged against, mV |
| step_peak_mv | largest \|output common mode - its mean over 8.8 to 9 us\| from 9 to 11 us, mV |
| step_error_mv | \|output common mode 200 ns after the `vcm` edge - its mean over 10.8 to 11 us\|, mV |
| step_final_mv | output common mode's move from before the step to 10.8 to 11 us, mV |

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
| slope_boost_vus, slope_tied_vus | averaged slope of `vod_boost` and of `vod_tied` from 10 % to 90 % of the output's step, 0.8 times the step over the time between the first crossings of 10 % and 90 %, the smaller of the two signs, V/us | the output never reaches 10 % or 90 % in the window, or is past 10 % at the edge |
| ratio_1090 | slope_boost_vus / slope_tied_vus | |
| overshoot_boost_pct, overshoot_tied_pct | largest excursion of `vod_boost` and of `vod_tied` beyond the final level in the step's window, in % of the output's step, 0 when the output never passes it, the larger of the two signs | |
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

The ratio scores the steepest 5 % of the step, which may lie in a late burst
that overshoots, so the 10 to 90 % slopes and the overshoots are printed
beside it. Their step runs from the output's level in the window before the
step to its level in the step's window, and each crossing is interpolated
between samples.

The last `make signoff` (extracted layout) gave the figures below; each is
the worse of the two signs.

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| sr_vus, sr_static_vus (V/us) | 174.6, 39.9 | 128.1, 53.3 | 129.1, 34.2 | 197.6, 47.8 | 140.7, 30.8 |
| ratio | 4.37 | 2.40 | 3.77 | 4.14 | 4.57 |
| slope_boost_vus, slope_tied_vus (V/us) | 111.5, 25.9 | 72.1, 28.1 | 79.2, 22.9 | 132.1, 29.5 | 96.3, 25.2 |
| ratio_1090 | 4.31 | 2.56 | 3.46 | 4.47 | 3.82 |
| overshoot_boost_pct, overshoot_tied_pct | 7.01, 0.00 | 0.15, 0.00 | 1.79, 0.00 | 7.75, 0.00 | 8.35, 0.49 |
| settle_boost_ns, settle_tied_ns | 43.4, 50.8 | 44.0, 53.0 | 52.9, 60.0 | 35.1, 43.0 | 39.7, 37.2 |
| settle_ratio | 0.855 | 0.831 | 0.880 | 0.817 | 1.069 |

Settling follows the rule of the `settle` bench. The final value is the
output's level over the step's window and the ideal step is minus the input
step. The settling time runs from the edge until the output enters the band
of 0.5 % of the input step around the final value for the last time, and the
output must stay in the band for at least the last 10 % of the window.

The script also fails if the file or a vector is missing, if the input lacks
a step of either sign, or if an output does not follow the input. An output
follows when it moves at least half the input step (in the opposite
direction, for settling, the 10 to 90 % slopes and the overshoots) and
reaches 95 % of its step. The script prints
every figure it could before it exits with 1.

### Harmonic figures

The `hd3` deck runs the unity-gain loop with a 0.8 Vpp differential 1 MHz
tone for 12 us, once with a 1 ns step (`hd3.raw`) and once with a 0.5 ns
step (`hd3_half.raw`). `benches/post_hd3.py` reads `v(outp)`, `v(outn)`,
`v(sp)` and `v(sn)` from both. `kudzu.measure.harmonics` takes the last eight
whole periods of a record, which must start at least 4 us after it does,
resamples them onto 512 points a period by a cubic spline, and projects
them on the sine and cosine of each harmonic.

| figure | rule |
|---|---|
| hd3_dbc, hd2_dbc, hd5_dbc, hd7_dbc | that harmonic of `v(outp)` - `v(outn)` over its fundamental, 1 ns record, dBc |
| gain_db | fundamental of the output over that of `v(sp)` - `v(sn)`, dB |
| hd3_half_dbc | HD3 of the 0.5 ns record, dBc |
| hd3_shift_db | hd3_half_dbc - hd3_dbc, dB |

The script fails if the gain is more than 1 dB from unity, if HD3 moves by
more than 1 dB between the two records, if a record is too short for the
eight periods or has a step longer than a twentieth of a period of the
highest harmonic, or if a file or a vector is missing.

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
