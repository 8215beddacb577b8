ota held: the closed loop with both boost mirrors held at the clamp
vss vss 0 0
ven en 0 {vdd}
* closed loop, current pulled from both mirror inputs from 2 us
xdut inpd innd outp outn vcm2 ibias2 en vdd2 vss ota
vdd2 vdd2 0 {vdd}
ib2 vdd2 ibias2 10u
vcm2 vcm2 0 0.6
ipullp xdut.adapt_p 0 dc 0 pwl(0 0 2u 0 2.01u 10u)
ipulln xdut.adapt_n 0 dc 0 pwl(0 0 2u 0 2.01u 10u)

* 20 mV differential steps, quiet at 1.2 us and held at 3.2 us
vsp sp 0 pwl(0 0.1 1.2u 0.1 1.201u 0.11 1.7u 0.11 1.701u 0.1 3.2u 0.1 3.201u 0.11 3.7u 0.11 3.701u 0.1)
vsn sn 0 pwl(0 0.1 1.2u 0.1 1.201u 0.09 1.7u 0.09 1.701u 0.1 3.2u 0.1 3.201u 0.09 3.7u 0.09 3.701u 0.1)
xrsp sp innd vss rppd w=1u l=75u
xrsn sn inpd vss rppd w=1u l=75u
xrfp outp innd vss rppd w=1u l=75u
xrfn outn inpd vss rppd w=1u l=75u
cloadp outp 0 2p
cloadn outn 0 2p

.options method=gear reltol=1e-4
.control
set num_threads=1
save i(vdd2) v(outp) v(outn) v(xdut.vcmfb)
tran 0.1n 4.5u 0 0.1n
let idd2 = -i(vdd2)
meas tran quiet avg idd2 from=1.9u to=1.99u
meas tran boosted avg idd2 from=2.8u to=3.15u
let boost_supply_ua = (boosted - quiet)*1e6
echo "boost_supply_ua = $&boost_supply_ua"
* output common mode and CMFB gate with the boost held on
let vocm = (v(outp) + v(outn))/2
meas tran held_cm avg vocm from=2.8u to=3.15u
meas tran held_gate avg v(xdut.vcmfb) from=2.8u to=3.15u
meas tran quiet_gate avg v(xdut.vcmfb) from=1.9u to=1.99u
let held_vocm_mv = held_cm*1e3
let held_vcmfb_mv = held_gate*1e3
let quiet_vcmfb_mv = quiet_gate*1e3
echo "held_vocm_mv = $&held_vocm_mv"
echo "held_vcmfb_mv = $&held_vcmfb_mv"
echo "quiet_vcmfb_mv = $&quiet_vcmfb_mv"

* overshoot of a 20 mV step, quiet and held
let vod = v(outp) - v(outn)
meas tran q0 avg vod from=1.1u to=1.2u
meas tran q1 avg vod from=1.6u to=1.7u
meas tran qpk min vod from=1.2u to=1.7u
meas tran h0 avg vod from=3.1u to=3.2u
meas tran h1 avg vod from=3.6u to=3.7u
meas tran hpk min vod from=3.2u to=3.7u
let quiet_overshoot_pct = 100*(q1 - qpk)/(q0 - q1)
let held_overshoot_pct = 100*(h1 - hpk)/(h0 - h1)
let held_step_mv = 1e3*(h0 - h1)
echo "quiet_overshoot_pct = $&quiet_overshoot_pct"
echo "held_overshoot_pct = $&held_overshoot_pct"
echo "held_step_mv = $&held_step_mv"
.endc
.end
