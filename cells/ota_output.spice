* ota output stage, one side
.subckt ota_output o1 o1x out vbp vbc vpush vsink en vdd vss

* common source under a cascode, 87.5 uA in closed loop
xcs nc o1 vss vss sg13_lv_nmos w=20u l=1u ng=2 $ gm2 about 1 mS, gate at 0.35 V or more at ff_hot
xcas out vbc nc vss sg13_lv_nmos w=20u l=0.5u ng=2 $ short for a low saturation voltage, lifts rout for 60 dB

* current source, 100 uA
xsrc out vbp vdd vdd sg13_lv_pmos w=80u l=2u ng=8 $ ten units at L = 2 um, low gds for the DC gain

* push while this output rises
xpn bo vpush vss vss sg13_lv_nmos w=4.8u l=0.3u ng=4 $ two line units, 50 uA at the clamp
xpd bo bo vdd vdd sg13_lv_pmos w=6u l=0.3u ng=4 $ PMOS diode of the push mirror
xpc out bo vdd vdd sg13_lv_pmos w=30u l=0.3u ng=20 $ 1:5, 250 uA at the clamp
xbooff bo en vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 $ switch only, parks the push mirror at vdd while en is low

* first-stage share of the push
* While this output rises its own first-stage output is pulled down and the
* other one pushed up, so the Miller capacitors take part of their charge at once.
xo1s o1 vpush vss vss sg13_lv_nmos w=2.4u l=0.3u ng=1 $ one line unit, 25 uA at the clamp
xo1p o1x bo vdd vdd sg13_lv_pmos w=2.4u l=0.3u ng=1 $ two fifths of the push diode, 25 uA at the clamp with its drain 0.4 V below the diode's

* sink while the other output rises
xsk out vsink vss vss sg13_lv_nmos w=24u l=0.3u ng=16 $ ten line units, 250 uA at the clamp, equal to the push

* Miller compensation with a nulling resistor
xcc out nz cap_cmim w=25u l=25u $ 0.94 pF, loop crossover above 15 MHz at ss_hot
xrz nz o1 vss rppd w=1u l=24u $ 6.2 kOhm, zero near the second pole
.ends ota_output
