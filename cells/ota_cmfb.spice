* ota common-mode feedback amplifier
.subckt ota_cmfb sense vcm vcmfb vbn vbp vdd vss

* tail, 20 uA
xtail ct vbn vss vss sg13_lv_nmos w=5.8u l=2u $ 20 uA, sets the upper range of the loads, L = 2 um for its output resistance

* pair, sense against vcm
xsen vcmfb sense ct vss sg13_lv_nmos w=4u l=2u $ strong inversion, keeps the common-mode crossover below the differential one
xref dr vcm ct vss sg13_lv_nmos w=4u l=2u $ strong inversion, keeps the common-mode crossover below the differential one

* mirror load, the vcm-side current into the sense side
* The difference of the two drain currents drives the vcmfb diode, so a change of
* the tail current cancels and the loop does not see the pair's common mode.
xldr dr dr vdd vdd sg13_lv_pmos w=4u l=1u $ PMOS unit diode
xldm vcmfb dr vdd vdd sg13_lv_pmos w=4u l=1u $ PMOS unit copy

* vcmfb diode with its standing current
xstand vcmfb vbp vdd vdd sg13_lv_pmos w=2u l=1u $ half a PMOS unit, 5 uA at balance
xdiode vcmfb vcmfb vss vss sg13_lv_nmos w=2u l=2u $ 5 uA gives 10 uA in each 4/2 load, the output common mode centred over the corners
.ends ota_cmfb
