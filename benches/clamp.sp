ota clamp: transfer and step of the scaling-and-clamping mirrors and the replica
.include $ROOT/cells/ota_bias.spice
.include $ROOT/cells/ota_clamp.spice
.include $ROOT/cells/ota_steer.spice
.include $ROOT/cells/ota_replica.spice
.include $ROOT/cells/ota_cmsense.spice
* mirrors alone, fed by the bias block, with a unit copy and the line load
vdd vdd 0 {vdd}
vss vss 0 0
ven en 0 {vdd}
ib vdd ibias 10u
xbias ibias en enb vbn vbp vbc vdd vss ota_bias
vcm vcm 0 0.6
xsteer iclamp iclamp vbp vbn vcm en enb vdd vss ota_steer
xclamp adapt_p adapt_n vboost_p vboost_n iclamp vbp vbn enb vdd vss ota_clamp
iin adapt_n 0 dc 0 pulse(0 5.2u 1u 1n 1n 1u 2u)
xunit dunit vboost_n vss vss sg13_lv_nmos w=2.4u l=0.3u ng=2
vunit dunit 0 0.55
xline dline vboost_n vss vss sg13_lv_nmos w=33u l=0.3u ng=22
vline dline 0 0.55

* replica alone, its outputs held where the mirror input diodes sit
xrep inp inn adapt_rep_p adapt_rep_n vout vout vbp vbn vdd vss ota_replica
vout vout 0 0.6
vrepp vdd adapt_rep_p 0.3
vrepn vdd adapt_rep_n 0.3
vdiff diff 0 0
einp inp 0 vol='0.35 + v(diff)/2'
einn inn 0 vol='0.35 - v(diff)/2'

* sense resistors alone, for their value at this corner
xsensecopy rtop rtop rmid vss ota_cmsense
vrtop rtop 0 0.6
vrmid rmid 0 0.5

.options method=gear reltol=1e-4
.control
set num_threads=1
op
let rsense_mohm = 2*0.1/abs(i(vrmid))/1e6
echo "rsense_mohm = $&rsense_mohm"

* transfer of the mirror
dc iin 0 10u 0.05u
let iu = -i(vunit)
meas dc low1 find iu at=0.25u
meas dc low2 find iu at=1u
meas dc clamp find iu at=10u
let slope = (low2 - low1)/0.75u
let knee_ua = 1e6*(0.25u + (clamp - low1)/slope)
let clamp_ua = clamp*1e6
echo "knee_ua = $&knee_ua"
echo "clamp_ua = $&clamp_ua"

* replica outputs against the differential input
dc vdiff -0.2 0.2 2.5m
let irp = i(vrepp)
let irn = i(vrepn)
meas dc rep_pos find irp at=0.2
meas dc rep_neg find irn at=-0.2
meas dc wrong_pos find irn at=0.2
meas dc wrong_neg find irp at=-0.2
meas dc rep_in_neg find irn at=-0.01
meas dc rep_in_pos find irp at=0.01
let adapt_pos_ua = rep_pos*1e6
let adapt_neg_ua = rep_neg*1e6
let adapt_wrong_na = 1e9*max(abs(wrong_pos), abs(wrong_neg))
let adapt_dead_na = 1e9*max(abs(rep_in_neg), abs(rep_in_pos))
let adapt_asym_pct = 200*(rep_pos - rep_neg)/(rep_pos + rep_neg)
echo "adapt_pos_ua = $&adapt_pos_ua"
echo "adapt_neg_ua = $&adapt_neg_ua"
echo "adapt_wrong_na = $&adapt_wrong_na"
echo "adapt_dead_na = $&adapt_dead_na"
echo "adapt_asym_pct = $&adapt_asym_pct"

* step of the mirror
tran 0.1n 2u 0 0.1n
let iu = -i(vunit)
meas tran idle avg iu from=0.5u to=0.99u
meas tran full avg iu from=1.5u to=1.99u
let lo = idle + 0.1*(full - idle)
let hi = idle + 0.9*(full - idle)
meas tran t10 when iu=lo rise=1 from=1u
meas tran t90 when iu=hi rise=1 from=1u
let rise_ns = (t90 - t10)*1e9
echo "rise_ns = $&rise_ns"
.endc
.end
