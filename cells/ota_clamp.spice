* Scaling-and-clamping boost mirror

.subckt ota_clamp adapt_in vboost iclamp vbp vbn vdd vss

* Input diode and scaled copy
* short and narrow, so adapt_in is light and follows the replica within a few ns
xin adapt_in adapt_in vdd vdd sg13_lv_pmos w=1.2u l=0.3u ng=2
* nine fingers against the diode's two set a gain of 4.5, so the knee sits near 2 uA
xcopy drain adapt_in vdd vdd sg13_lv_pmos w=5.4u l=0.3u ng=9

* Series device and boost diode
* wide for weak inversion at the clamp, short to keep its channel off the vboost line
xseries drain iclamp vboost vss sg13_lv_nmos w=10u l=0.5u ng=2
* one unit of the receiving blocks' copies
xdiode1 vboost vboost vss vss sg13_lv_nmos w=2u l=1u ng=1
* second unit, so each copy carries half the diode current
xdiode2 vboost vboost vss vss sg13_lv_nmos w=2u l=1u ng=1

* Keep-alive from vbp
* two long minimum-width devices in series give 20 to 40 nA
xkeep1 keep vbp vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1
* second half of the stack
xkeep2 vboost vbp keep vdd sg13_lv_pmos w=0.15u l=10u ng=1

* Input pre-bias from vbn
* Tens of nA hold the input diode near its threshold, so a step does not start
* from vdd. Through the copy they add about 0.15 uA of keep-alive to the diode.
* five long minimum-width devices in series give 24 to 40 nA
xprebias1 adapt_in vbn prebias1 vss sg13_lv_nmos w=0.15u l=10u ng=1
* stack device 2
xprebias2 prebias1 vbn prebias2 vss sg13_lv_nmos w=0.15u l=10u ng=1
* stack device 3
xprebias3 prebias2 vbn prebias3 vss sg13_lv_nmos w=0.15u l=10u ng=1
* stack device 4
xprebias4 prebias3 vbn prebias4 vss sg13_lv_nmos w=0.15u l=10u ng=1
* stack device 5
xprebias5 prebias4 vbn vss vss sg13_lv_nmos w=0.15u l=10u ng=1

* Clamp replica at half scale
* The replica's drain sits at vdd, as the series device's drain does in clamp.
* Its diode current is compared with iclamp by a cascoded 2:1 copy whose drain
* is the gate line (the iclamp pin), so the boost diode clamps at iclamp.
* half the series device, so the replica draws 5 uA
xrseries vdd iclamp rsource vss sg13_lv_nmos w=5u l=0.5u ng=1
* one unit, half the boost diode
xrdiode rsource rsource vss vss sg13_lv_nmos w=2u l=1u ng=1
* diode-connected cascode drops the copies' drains to the diode's level
xcascode iclamp iclamp compare vss sg13_lv_nmos w=4u l=1u ng=1
* first unit of the 2:1 copy
xcompare1 compare rsource vss vss sg13_lv_nmos w=2u l=1u ng=1
* second unit of the 2:1 copy
xcompare2 compare rsource vss vss sg13_lv_nmos w=2u l=1u ng=1
.ends
