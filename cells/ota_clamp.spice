* Scaling-and-clamping boost mirrors

* One mirror a sign. The input current enters a PMOS diode at adapt, its scaled
* copy runs through the series NMOS into the line diode, and the series device
* saturates once its source reaches vclamp less its gate-source voltage.
.subckt ota_clamp_mirror adapt vboost vclamp vbp vbn enb vdd vss

* Input diode and scaled copy
xin adapt adapt vdd vdd sg13_lv_pmos w=1.2u l=0.3u ng=2 $ short and narrow, adapt stays light
xcopy drain adapt vdd vdd sg13_lv_pmos w=10.8u l=0.3u ng=18 $ gain 9, the knee near 2.2 uA

* Series device and line diode
xseries drain vclamp vboost vss sg13_lv_nmos w=25u l=0.5u ng=5 $ eight steering replicas, clamps near 25 uA
xdiode vboost vboost vss vss sg13_lv_nmos w=2.4u l=0.3u ng=2 $ line unit, W/L 8, eight steering replicas

* Keep-alive from vbp
xkeep1 keep vbp vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1 $ two long devices in series, 20 to 40 nA
xkeep2 vboost vbp keep vdd sg13_lv_pmos w=0.15u l=10u ng=1 $ second half of the stack

* Line parked at vss while en is low
* Otherwise the line floats near 80 mV, and the push and sink copies that hang on
* it leak about 4 uA at ff_hot.
xlineoff vboost enb vss vss sg13_lv_nmos w=0.3u l=2u ng=1 $ long, leaks nothing from the keep-alive when on

* Input pre-bias from vbn
* Tens of nA hold the input diode near its threshold, so a step does not start
* from vdd, and pull the diode back to that level within tens of ns after a step,
* so the boost leaves no slow tail in the settling.
xprebias1 adapt vbn prebias1 vss sg13_lv_nmos w=0.15u l=10u ng=1 $ three long devices in series, 30 to 60 nA
xprebias2 prebias1 vbn prebias2 vss sg13_lv_nmos w=0.15u l=10u ng=1 $ stack device 2
xprebias3 prebias2 vbn vss vss sg13_lv_nmos w=0.15u l=10u ng=1 $ stack device 3
.ends ota_clamp_mirror

.subckt ota_clamp adapt_p adapt_n vboost_p vboost_n iclamp vbp vbn enb vdd vss
xmirror_p adapt_p vboost_p iclamp vbp vbn enb vdd vss ota_clamp_mirror
xmirror_n adapt_n vboost_n iclamp vbp vbn enb vdd vss ota_clamp_mirror
.ends ota_clamp
