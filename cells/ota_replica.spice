* Replica pairs and rectified subtractors

.subckt ota_replica inp inn adapt_p adapt_n outp outn vbp vbn vdd vss

* Replica pair for the negative error
* Its inn side feeds the subtractor directly and its inp side is mirrored out of
* it, so the difference needs no folded copy. The source resistors keep the
* pair's current proportional to the error out to about 150 mV, so the boost
* tapers as the step closes instead of switching.
xtail_n common_n vbp vdd vdd sg13_lv_pmos w=6u l=1u ng=1 $ 1.5 vbp units, 15 uA
xdegen_na common_n source_na vss rppd w=0.5u l=20u $ 10.4 kOhm
xdegen_nb common_n source_nb vss rppd w=0.5u l=20u $ matches degen_na
xpair_na side_n inp source_na vdd sg13_lv_pmos w=10u l=0.13u ng=1 $ short and wide, about 12 fF on inp
xpair_nb sub_n inn source_nb vdd sg13_lv_pmos w=10u l=0.13u ng=1 $ matches pair_na on inn
xdiode_n side_n side_n vss vss sg13_lv_nmos w=2u l=1u ng=2 $ 1 um long, the copy drains at another voltage
xsink_n sub_n side_n vss vss sg13_lv_nmos w=2u l=1u ng=2 $ 1:1 copy of the inp side

* Replica pair for the positive error
xtail_p common_p vbp vdd vdd sg13_lv_pmos w=6u l=1u ng=1 $ 1.5 vbp units, 15 uA
xdegen_pa common_p source_pa vss rppd w=0.5u l=20u $ 10.4 kOhm
xdegen_pb common_p source_pb vss rppd w=0.5u l=20u $ matches degen_pa
xpair_pa sub_p inp source_pa vdd sg13_lv_pmos w=10u l=0.13u ng=1 $ short and wide, about 12 fF on inp
xpair_pb side_p inn source_pb vdd sg13_lv_pmos w=10u l=0.13u ng=1 $ matches pair_pa on inn
xdiode_p side_p side_p vss vss sg13_lv_nmos w=2u l=1u ng=2 $ 1 um long, the copy drains at another voltage
xsink_p sub_p side_p vss vss sg13_lv_nmos w=2u l=1u ng=2 $ 1:1 copy of the inn side

* Dead-zone current
* The release copies below add about 1.3 uA a sign at rest, so the dead zone is
* about 5.6 uA at tt.
xdead_n sub_n vbp vdd vdd sg13_lv_pmos w=1.7u l=1u ng=1 $ 4.3 uA, with the release's rest 0.37 of the tail
xdead_p sub_p vbp vdd vdd sg13_lv_pmos w=1.7u l=1u ng=1 $ matches dead_n

* Catch diodes
* The dead-zone surplus at rest holds each subtractor here, about 0.1 V above its
* rectifier's turn-on, instead of letting it rise to vdd. A step then moves the node
* about 0.25 V before the rectifier conducts, not 0.58 V.
xcatch_n sub_n sub_n vss vss sg13_lv_nmos w=1u l=1u ng=1 $ wide enough for 0.5 V at ss_cold, so the rectifier keeps its drain-source voltage
xcatch_p sub_p sub_p vss vss sg13_lv_nmos w=1u l=1u ng=1 $ matches catch_n

* Rectifying cascodes
* Each conducts only while its subtractor sinks more than it is fed, and pulls
* the excess out of its mirror input.
xcascode_n adapt_n cascode sub_n vss sg13_lv_nmos w=2u l=0.5u ng=1 $ short for a small node at sub_n
xcascode_p adapt_p cascode sub_p vss sg13_lv_nmos w=2u l=0.5u ng=1 $ matches cascode_n

* Cascode bias
* A catch diode and a rectifier in series, each a scaled copy, so the rectifier's
* rest current tracks the catch level: 0.5 nA at ss_cold to 3.3 nA at ff_hot.
xcbias cascode vbp vdd vdd sg13_lv_pmos w=0.4u l=1u ng=1 $ 0.1 vbp unit, 1 uA
xcupper cascode cascode cmid vss sg13_lv_nmos w=1u l=0.5u ng=1 $ half a rectifier at a fifth of the catch current, sets the rest current
xclower cmid cmid vss vss sg13_lv_nmos w=8u l=1u ng=1 $ eight catch diodes, 8 um2 for the match of the rest current

* Rate release
* The falling output draws current through a small capacitor out of a PMOS
* diode, and a 1:3 copy feeds it into the subtractor of the sign that is pushing,
* which cuts that boost before the pins, lagging behind the outputs through the
* input pole, show the error closing. A rising output only turns the diode off,
* so the release cannot fire the other sign.
xrate_p outn rel_p cap_cmim w=5.2u l=5.2u $ 40 fF, 3.6 uA at 90 V/us
xrate_n outp rel_n cap_cmim w=5.2u l=5.2u $ matches rate_p
xreld_p rel_p rel_p vdd vdd sg13_lv_pmos w=0.6u l=0.3u ng=1 $ small, its pole near 0.5 ns stays under a quarter of the release time
xreld_n rel_n rel_n vdd vdd sg13_lv_pmos w=0.6u l=0.3u ng=1 $ matches reld_p
xrelc_p sub_p rel_p vdd vdd sg13_lv_pmos w=1.8u l=0.3u ng=3 $ gain 3, the release time near 2 ns
xrelc_n sub_n rel_n vdd vdd sg13_lv_pmos w=1.8u l=0.3u ng=3 $ matches relc_p
xrelb_p rel_p vbn vss vss sg13_lv_nmos w=0.32u l=4u ng=1 $ about 0.4 uA at tt, narrow, keeps the diode on
xrelb_n rel_n vbn vss vss sg13_lv_nmos w=0.32u l=4u ng=1 $ matches relb_p
.ends ota_replica
