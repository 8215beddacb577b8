* Replica pair and rectified subtractors

.subckt ota_replica inp inn adapt_in vbp vbn vdd vss

* Replica pair
* 0.8 of the vbp diode gives the 8 uA tail
xtail common vbp vdd vdd sg13_lv_pmos w=3.2u l=1u ng=1
* short and wide for weak inversion while adding only about 12 fF to inp
xpair_a side_a inp common vdd sg13_lv_pmos w=10u l=0.13u ng=1
* matches pair_a on inn
xpair_b side_b inn common vdd sg13_lv_pmos w=10u l=0.13u ng=1

* Side diodes and copies
* 1 um long, because the copies drain at other voltages than the diodes
xdiode_a side_a side_a vss vss sg13_lv_nmos w=2u l=1u ng=1
* matches diode_a
xdiode_b side_b side_b vss vss sg13_lv_nmos w=2u l=1u ng=1
* 1:1 copy of Ia, sunk from subtractor a
xsink_a sub_a side_a vss vss sg13_lv_nmos w=2u l=1u ng=1
* 1:1 copy of Ib, sunk from subtractor b
xsink_b sub_b side_b vss vss sg13_lv_nmos w=2u l=1u ng=1
* half copy of Ia, folded toward subtractor b to save 2 uA
xfold_a fcas_a side_a vss vss sg13_lv_nmos w=1u l=1u ng=1
* half copy of Ib, folded toward subtractor a
xfold_b fcas_b side_b vss vss sg13_lv_nmos w=1u l=1u ng=1

* Folded copies feed the opposite subtractor
* half a rectifying cascode at half its current, so the fold copy drains at the subtractor level
xfcascode_a fold_a cascode fcas_a vss sg13_lv_nmos w=1u l=0.5u ng=1
* matches fcascode_a
xfcascode_b fold_b cascode fcas_b vss sg13_lv_nmos w=1u l=0.5u ng=1
* 1 um long for a PMOS mirror across a 0.5 V drain difference
xpdiode_a fold_a fold_a vdd vdd sg13_lv_pmos w=1u l=1u ng=1
* matches pdiode_a
xpdiode_b fold_b fold_b vdd vdd sg13_lv_pmos w=1u l=1u ng=1
* twice the PMOS diode restores Ia into subtractor b
xfeed_a sub_b fold_a vdd vdd sg13_lv_pmos w=2u l=1u ng=1
* twice the PMOS diode restores Ib into subtractor a
xfeed_b sub_a fold_b vdd vdd sg13_lv_pmos w=2u l=1u ng=1

* Dead-zone current
* a quarter of the vbp diode gives 2.8 uA at the subtractor's drain voltage, 0.35 of the tail
xdead_a sub_a vbp vdd vdd sg13_lv_pmos w=1u l=1u ng=1
* matches dead_a
xdead_b sub_b vbp vdd vdd sg13_lv_pmos w=1u l=1u ng=1

* Rectifying cascodes
* Each conducts only while its node sinks more than it is fed, and pulls the
* excess out of adapt_in. The idle node rises to vdd and its cascode turns off.
* short for a small node at sub_a
xcascode_a adapt_in cascode sub_a vss sg13_lv_nmos w=2u l=0.5u ng=1
* matches cascode_a
xcascode_b adapt_in cascode sub_b vss sg13_lv_nmos w=2u l=0.5u ng=1

* Cascode bias
* 0.1 of the vbp diode gives 1 uA
xcbias cascode vbp vdd vdd sg13_lv_pmos w=0.4u l=1u ng=1
* a quarter of a cascode at a quarter of its current
xcupper cascode cascode cmid vss sg13_lv_nmos w=0.5u l=0.5u ng=1
* wider than the side diodes, so the subtractor nodes sit near 0.3 V and the off cascodes stay off
xclower cmid cmid vss vss sg13_lv_nmos w=2u l=1u ng=1
.ends
