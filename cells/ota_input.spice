* ota input stage
.subckt ota_input inp inn o1p o1n vbp vbn vcmfb vboost vdd vss

* tail, 30 uA
xtail cs vbp vdd vdd sg13_lv_pmos w=48u l=4u ng=6 $ L = 4 um, its output resistance sets the input common-mode rejection

* input pair, n-well at the common source
xpairp o1p inp cs cs sg13_lv_pmos w=40u l=0.5u ng=4 $ 4 x 10/0.5, weak inversion for gm and 20 um2 for offset
xpairn o1n inn cs cs sg13_lv_pmos w=40u l=0.5u ng=4 $ 4 x 10/0.5, weak inversion for gm and 20 um2 for offset

* fixed loads, 4 uA a side
* Kept below the tail current squeezed at ss_cold, so that outputs stuck high can
* still be pulled back by the pair.
xfixp o1p vbn vss vss sg13_lv_nmos w=0.8u l=1u $ 0.4 NMOS unit, 4 uA
xfixn o1n vbn vss vss sg13_lv_nmos w=0.8u l=1u $ 0.4 NMOS unit, 4 uA

* common-mode loads, 11 uA a side at balance
xcmp o1p vcmfb vss vss sg13_lv_nmos w=4u l=2u $ 8 um2 for offset, saturated down to 0.23 V
xcmn o1n vcmfb vss vss sg13_lv_nmos w=4u l=2u $ 8 um2 for offset, saturated down to 0.23 V

* tail boost, three vboost units into a 1:3 PMOS mirror
xbtn bt vboost vss vss sg13_lv_nmos w=6u l=1u $ three boost units, 15 uA at the clamp
xbtd bt bt vdd vdd sg13_lv_pmos w=8u l=1u $ two PMOS units, low source-gate voltage for the tail headroom
xbtc cs bt vdd vdd sg13_lv_pmos w=24u l=1u ng=3 $ 1:3, 45 uA into the tail at the clamp

* boost load sinks, 3 vboost units a side
* Two thirds of half the tail boost, so that the surplus stays inside the upper
* range of the common-mode loads where the tail boost is full (ff), and the deficit
* inside their lower range where the tail runs out of headroom (ss_cold).
xbsp o1p vboost vss vss sg13_lv_nmos w=6u l=1u $ 15 uA at the clamp
xbsn o1n vboost vss vss sg13_lv_nmos w=6u l=1u $ 15 uA at the clamp
.ends ota_input
