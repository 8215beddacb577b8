* ota input stage
.subckt ota_input inp inn o1p o1n vbp vbn vcmfb vboost_p vboost_n vdd vss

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

* common-mode loads, about 10 uA a side at balance
xcmp o1p vcmfb vss vss sg13_lv_nmos w=4u l=2u $ 8 um2 for offset, saturated down to 0.23 V
xcmn o1n vcmfb vss vss sg13_lv_nmos w=4u l=2u $ 8 um2 for offset, saturated down to 0.23 V

* tail boost, one copy a sign into a shared PMOS diode
xbtnp bt vboost_p vss vss sg13_lv_nmos w=0.72u l=0.3u $ 0.3 line unit, 7.5 uA at the clamp
xbtnn bt vboost_n vss vss sg13_lv_nmos w=0.72u l=0.3u $ matches xbtnp
xbtd bt bt vdd vdd sg13_lv_pmos w=8u l=1u $ low source-gate voltage for the tail headroom
xbtc cs bt vdd vdd sg13_lv_pmos w=8u l=1u $ 1:1 into the tail, gm1 rises about 1.25 times for one sign

* boost load sinks, 0.7 of half the tail share
* The surplus of the delivered tail boost stays upward, inside the range of the
* common-mode loads, so a short tail boost cannot latch the outputs.
xbspp o1p vboost_p vss vss sg13_lv_nmos w=0.25u l=0.3u $ 2.6 uA at the clamp
xbspn o1p vboost_n vss vss sg13_lv_nmos w=0.25u l=0.3u $ 2.6 uA at the clamp
xbsnp o1n vboost_p vss vss sg13_lv_nmos w=0.25u l=0.3u $ 2.6 uA at the clamp
xbsnn o1n vboost_n vss vss sg13_lv_nmos w=0.25u l=0.3u $ 2.6 uA at the clamp
.ends ota_input
