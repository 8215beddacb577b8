ota clamp: transfer, step and supply of the scaling-and-clamping mirror
* mirror alone, fed by the bias block, with a unit copy and the line load
vdd vdd 0 {vdd}
vss vss 0 0
ven en 0 {vdd}
ib vdd ibias 10u
xbias ibias en vbn vbp vbc iclamp vdd vss ota_bias
xclamp adapt_in vboost iclamp vbp vbn vdd vss ota_clamp
iin adapt_in 0 dc 0 pulse(0 5.2u 1u 1n 1n 1u 2u)
xunit dunit vboost vss vss sg13_lv_nmos w=2u l=1u
vunit dunit 0 0.55
xline dline vboost vss vss sg13_lv_nmos w=56u l=1u ng=6
vline dline 0 0.55

* replica alone, its output held where the mirror's input diode sits
xrep inp inn adapt_rep vbp vbn vdd vss ota_replica
vrep vdd adapt_rep 0.3
vdiff diff 0 0
einp inp 0 vol='0.35 + v(diff)/2'
einn inn 0 vol='0.35 - v(diff)/2'

* whole OTA in closed loop, current pulled from its mirror input
xdut inpd innd outp outn vcm2 ibias2 en vdd2 vss ota
vdd2 vdd2 0 {vdd}
ib2 vdd2 ibias2 10u
vcm2 vcm2 0 0.6
ipull xdut.adapt_in 0 dc 0 pwl(0 0 2u 0 2.01u 10u)
vsp sp 0 0.1
vsn sn 0 0.1
xrsp sp innd vss rppd w=1u l=75u
xrsn sn inpd vss rppd w=1u l=75u
xrfp outp innd vss rppd w=1u l=75u
xrfn outn inpd vss rppd w=1u l=75u
cloadp outp 0 2p
cloadn outn 0 2p

.options method=gear reltol=1e-4
.control
set num_threads=1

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

* replica output against the differential input
dc vdiff -0.2 0.2 2.5m
let irep = i(vrep)
meas dc rep_neg find irep at=-0.2
meas dc rep_pos find irep at=0.2
meas dc rep_in_neg find irep at=-0.01
meas dc rep_in_pos find irep at=0.01
let adapt_pos_ua = rep_pos*1e6
let adapt_neg_ua = rep_neg*1e6
let adapt_dead_na = 1e9*max(abs(rep_in_neg), abs(rep_in_pos))
let adapt_asym_pct = 200*(rep_pos - rep_neg)/(rep_pos + rep_neg)
echo "adapt_pos_ua = $&adapt_pos_ua"
echo "adapt_neg_ua = $&adapt_neg_ua"
echo "adapt_dead_na = $&adapt_dead_na"
echo "adapt_asym_pct = $&adapt_asym_pct"

* step of the mirror, and the whole OTA's boost supply
tran 0.2n 4u 0 0.2n
let iu = -i(vunit)
let idd2 = -i(vdd2)
meas tran idle avg iu from=0.5u to=0.99u
meas tran full avg iu from=1.5u to=1.99u
let lo = idle + 0.1*(full - idle)
let hi = idle + 0.9*(full - idle)
meas tran t10 when iu=lo rise=1 from=1u
meas tran t90 when iu=hi rise=1 from=1u
let rise_ns = (t90 - t10)*1e9
meas tran quiet avg idd2 from=1.5u to=1.99u
meas tran boosted avg idd2 from=3u to=4u
let boost_supply_ua = (boosted - quiet)*1e6
echo "rise_ns = $&rise_ns"
echo "boost_supply_ua = $&boost_supply_ua"

* output common mode and CMFB gate with the boost held on
let vocm = (v(outp) + v(outn))/2
meas tran held_cm avg vocm from=3u to=4u
meas tran held_gate avg v(xdut.vcmfb) from=3u to=4u
meas tran quiet_gate avg v(xdut.vcmfb) from=1.5u to=1.99u
let held_vocm_mv = held_cm*1e3
let held_vcmfb_mv = held_gate*1e3
let quiet_vcmfb_mv = quiet_gate*1e3
echo "held_vocm_mv = $&held_vocm_mv"
echo "held_vcmfb_mv = $&held_vcmfb_mv"
echo "quiet_vcmfb_mv = $&quiet_vcmfb_mv"
.endc
.end
