* ota input stage
.subckt ota_input inp inn o1p o1n vbn vbc vcmfb vboost_p vboost_n en vdd vss

* tail, 30 uA, gate set by the regulation below
xtail cs tg vdd vdd sg13_lv_pmos w=24u l=2u ng=12 $ 0.2 V of saturation voltage at ss_cold, short for a small gate and a fast regulation

* tail regulation
* A replica of the tail feeds a replica of the pair on the same inputs, so its
* drain follows the pair's common source. Two mirrors return the replica's current
* to tg against a fixed sink, which sets tg so that the replica carries twice the
* sink's current wherever its drain sits. The tail copies it, so its current no longer
* follows the input common mode, even where it leaves saturation.
xrtail rcs tg vdd vdd sg13_lv_pmos w=2u l=2u $ one tail finger, 2.5 uA
xrpairp rd inp rcs rcs sg13_lv_pmos w=3.3u l=0.5u $ 1/12 of a pair side, same density
xrpairn rd inn rcs rcs sg13_lv_pmos w=3.3u l=0.5u $ matches xrpairp
xrdiode rd rd vss vss sg13_lv_nmos w=1.7u l=4u $ the density of the output common source, so rd sits near o1
xrcopy rc rd vss vss sg13_lv_nmos w=1.7u l=4u $ 1:1
xrcas re vbc rc vss sg13_lv_nmos w=4.8u l=1u $ cascode, keeps the copy's drain near the diode's as the supply moves
xrpdiode re re vdd vdd sg13_lv_pmos w=2u l=2u ng=2 $ PMOS diode of the return mirror, two fingers about the push, 2 um long so its pole sits far above the crossover
xrpush tg re vdd vdd sg13_lv_pmos w=1u l=2u $ 1:2 into tg, halves the crossover for the pole at rd
xrsink tg vbc rsink vss sg13_lv_nmos w=4.8u l=1u $ cascode on the output stages' bias, holds the sink as tg swings
xrsinkl rsink vbn rsinkm vss sg13_lv_nmos w=3.4u l=8u $ two 3.4/8 in series for 1.25 uA at the width of the vbn copies, doubled by the 1:2 push
xrsinkm rsinkm vbn vss vss sg13_lv_nmos w=3.4u l=8u $ the lower half of the series pair
xtgoff tg en vdd vdd sg13_lv_pmos w=1u l=0.13u $ switch only, tail off while en is low

* standing current of the common-mode loop
* A copy of the replica's current, so the common-mode loads are centred on half
* the tail less the fixed loads at every corner, and the common-mode amplifier
* balances there. Its large gate hangs on a diode of its own, because on re it
* put a pole under the crossover of the tail regulation.
xscopy sc rd scm vss sg13_lv_nmos w=1.7u l=4u $ two of xrcopy in series, 1.25 uA at the copy's own width
xscopym scm rd vss vss sg13_lv_nmos w=1.7u l=4u $ the lower half of the series pair
xscas rs vbc sc vss sg13_lv_nmos w=2.4u l=1u $ half of xrcas, the same drain condition as xrcopy
xsdiode rs rs vdd vdd sg13_lv_pmos w=2u l=4u $ the length of xstand, which copies it 5.3 times
xstand vcmfb rs vdd vdd sg13_lv_pmos w=10.6u l=4u ng=5 $ 2.65 replica currents into the vcmfb diode, about five over the load ratio of 1.98

* input pair, n-well at the common source
xpairp o1p inp cs cs sg13_lv_pmos w=40u l=0.5u ng=4 $ 4 x 10/0.5, weak inversion for gm and 20 um2 for offset
xpairn o1n inn cs cs sg13_lv_pmos w=40u l=0.5u ng=4 $ 4 x 10/0.5, weak inversion for gm and 20 um2 for offset

* fixed loads, copies of the replica's diode
* The replica's current is a twelfth of the tail, so half the tail less these
* loads is five replica currents at every corner, which the standing current of
* the common-mode loop matches. With the outputs stuck high the replica starves
* and these loads turn off, so the pair can pull the outputs back.
xfixp o1p rd vss vss sg13_lv_nmos w=1.7u l=4u $ 1:1 with the replica's diode, 2.5 uA at the same drain voltage
xfixn o1n rd vss vss sg13_lv_nmos w=1.7u l=4u $ matches xfixp

* common-mode loads, about 12 uA a side at balance
xcmp o1p vcmfb vss vss sg13_lv_nmos w=3u l=1.5u ng=2 $ 4.5 um2, a small gate on vcmfb for the common-mode margin against offset
xcmn o1n vcmfb vss vss sg13_lv_nmos w=3u l=1.5u ng=2 $ matches xcmp

* tail boost, one copy a sign into a shared PMOS diode
xbtnp bt vboost_p vss vss sg13_lv_nmos w=0.72u l=0.3u $ 0.3 line unit, 7.5 uA at the clamp
xbtnn bt vboost_n vss vss sg13_lv_nmos w=0.72u l=0.3u $ matches xbtnp
xbtd bt bt vdd vdd sg13_lv_pmos w=8u l=1u ng=2 $ low source-gate voltage for the tail headroom
xbtc cs bt vdd vdd sg13_lv_pmos w=8u l=1u ng=2 $ 1:1 into the tail, gm1 rises about 1.25 times for one sign

* boost load sinks, 0.7 of half the tail share
* The surplus of the delivered tail boost stays upward, inside the range of the
* common-mode loads, so a short tail boost cannot latch the outputs.
xbspp o1p vboost_p vss vss sg13_lv_nmos w=0.25u l=0.3u $ 2.6 uA at the clamp
xbspn o1p vboost_n vss vss sg13_lv_nmos w=0.25u l=0.3u $ 2.6 uA at the clamp
xbsnp o1n vboost_p vss vss sg13_lv_nmos w=0.25u l=0.3u $ 2.6 uA at the clamp
xbsnn o1n vboost_n vss vss sg13_lv_nmos w=0.25u l=0.3u $ 2.6 uA at the clamp
.ends ota_input
