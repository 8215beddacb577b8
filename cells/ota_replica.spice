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
xdead_n sub_n vbp vdd vdd sg13_lv_pmos w=2.1u l=1u ng=1 $ 5.3 uA, 0.35 of the tail
xdead_p sub_p vbp vdd vdd sg13_lv_pmos w=2.1u l=1u ng=1 $ matches dead_n

* Rectifying cascodes
* Each conducts only while its subtractor sinks more than it is fed, and pulls
* the excess out of its mirror input. An idle subtractor rises and its cascode
* turns off.
xcascode_n adapt_n cascode sub_n vss sg13_lv_nmos w=2u l=0.5u ng=1 $ short for a small node at sub_n
xcascode_p adapt_p cascode sub_p vss sg13_lv_nmos w=2u l=0.5u ng=1 $ matches cascode_n

* Cascode bias
xcbias cascode vbp vdd vdd sg13_lv_pmos w=0.4u l=1u ng=1 $ 0.1 vbp unit, 1 uA
xcupper cascode cascode cmid vss sg13_lv_nmos w=0.5u l=0.5u ng=1 $ a quarter cascode at a quarter of its current
xclower cmid cmid vss vss sg13_lv_nmos w=2u l=1u ng=1 $ wider than the side diodes, the cascodes stay off at idle

* Release ahead of the output
* The falling output draws current out of the side diode of the sign that is
* pushing, which cuts that boost before the pins, lagging behind the outputs
* through the input pole, show the error closing.
xrate_p outn side_p cap_cmim w=5u l=5u $ 37 fF, about 3 uA at 90 V/us
xrate_n outp side_n cap_cmim w=5u l=5u $ matches rate_p
.ends ota_replica
