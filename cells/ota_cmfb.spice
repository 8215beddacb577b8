* ota common-mode feedback amplifier
.subckt ota_cmfb sense vcm vcmfb vbn vdd vss

* tail, 10 uA
xtail ct vbn vss vss sg13_lv_nmos w=5.8u l=2u ng=2 $ L = 2 um for its output resistance

* pair, sense against vcm
xsen ds sense ct vss sg13_lv_nmos w=2u l=1u ng=2 $ small gate on sense, against the bypass capacitors
xref dr vcm ct vss sg13_lv_nmos w=2u l=1u ng=2 $ matches xsen

* diode loads at equal drain voltages
* Both drains sit a PMOS diode below vdd, so a common move of sense and vcm
* changes both halves alike. Each half is copied out, and the copies subtract.
xlds ds ds vdd vdd sg13_lv_pmos w=4u l=1u ng=2 $ PMOS unit diode
xldr dr dr vdd vdd sg13_lv_pmos w=4u l=1u ng=2 $ PMOS unit diode

* difference into the vcmfb diode
* The vcm half adds and the sense half is folded through an NMOS mirror and
* subtracts, so at balance the diode carries only the standing current that the
* input stage feeds in.
xldm vcmfb dr vdd vdd sg13_lv_pmos w=3u l=1u ng=2 $ 3:4 copy of the vcm half, sets the loop's crossover and its DC accuracy
xlsm nd ds vdd vdd sg13_lv_pmos w=3u l=1u ng=2 $ 3:4 copy of the sense half
xnd nd nd vss vss sg13_lv_nmos w=3u l=2u ng=2 $ folds the sense half
xnm vcmfb nd vss vss sg13_lv_nmos w=3u l=2u ng=2 $ 1:1, takes the sense half out of vcmfb
xdiode vcmfb vcmfb vss vss sg13_lv_nmos w=1.5u l=1.5u $ one finger of a common-mode load, which takes twice its current
.ends ota_cmfb
