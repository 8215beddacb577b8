* ota output stage, one side
.subckt ota_output o1 out vbp vbc vboost vdd vss

* common source under a cascode, 87.5 uA in closed loop
xcs nc o1 vss vss sg13_lv_nmos w=20u l=1u ng=2 $ gm2 about 1 mS, gate at 0.35 V or more at ff_hot
xcas out vbc nc vss sg13_lv_nmos w=20u l=0.5u ng=2 $ short for a low saturation voltage, lifts rout for 60 dB

* current source, 100 uA
xsrc out vbp vdd vdd sg13_lv_pmos w=80u l=2u ng=8 $ ten units at L = 2 um, low gds for the DC gain

* output boost, three vboost units into a 1:10 PMOS mirror
xbon bo vboost vss vss sg13_lv_nmos w=6u l=1u $ three boost units, 15 uA at the clamp
xbod bo bo vdd vdd sg13_lv_pmos w=4u l=1u $ PMOS unit diode
xboc out bo vdd vdd sg13_lv_pmos w=40u l=1u ng=4 $ 1:10, 150 uA at the clamp

* Miller compensation with a nulling resistor
xcc out nz cap_cmim w=25u l=25u $ 0.94 pF, loop crossover above 15 MHz at ss_hot
xrz nz o1 vss rppd w=1u l=24u $ 6.2 kOhm, zero near the second pole
.ends ota_output
