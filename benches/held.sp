ota held: the closed loop with both boost mirrors held at the clamp
vss vss 0 0
ven en 0 {vdd}
* closed loop, current pulled from both mirror inputs from 1 us
xdut inpd innd outp outn vcm2 ibias2 en vdd2 vss ota
vdd2 vdd2 0 {vdd}
ib2 vdd2 ibias2 10u
vcm2 vcm2 0 0.6
ipullp xdut.adapt_p 0 dc 0 pwl(0 0 1u 0 1.01u 10u)
ipulln xdut.adapt_n 0 dc 0 pwl(0 0 1u 0 1.01u 10u)

* 20 mV differential steps, quiet at 0.6 us and held at 1.6 us
vsp sp 0 pwl(0 0.1 0.6u 0.1 0.601u 0.11 0.9u 0.11 0.901u 0.1 1.6u 0.1 1.601u 0.11)
vsn sn 0 pwl(0 0.1 0.6u 0.1 0.601u 0.09 0.9u 0.09 0.901u 0.1 1.6u 0.1 1.601u 0.09)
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
tran 0.2n 2u 0 0.2n
let idd2 = -i(vdd2)
meas tran quiet avg idd2 from=0.95u to=0.99u
meas tran boosted avg idd2 from=1.4u to=1.6u
let boost_supply_ua = (boosted - quiet)*1e6
echo "boost_supply_ua = $&boost_supply_ua"

* output common mode and CMFB gate with the boost held on
let vocm = (v(outp) + v(outn))/2
meas tran held_cm avg vocm from=1.4u to=1.6u
meas tran held_gate avg v(xdut.vcmfb) from=1.4u to=1.6u
meas tran quiet_gate avg v(xdut.vcmfb) from=0.95u to=0.99u
let held_vocm_mv = held_cm*1e3
let held_vcmfb_mv = held_gate*1e3
let quiet_vcmfb_mv = quiet_gate*1e3
echo "held_vocm_mv = $&held_vocm_mv"
echo "held_vcmfb_mv = $&held_vcmfb_mv"
echo "quiet_vcmfb_mv = $&quiet_vcmfb_mv"

* overshoot of a 20 mV step, quiet and held
let vod = v(outp) - v(outn)
meas tran q0 avg vod from=0.5u to=0.6u
meas tran q1 avg vod from=0.8u to=0.9u
meas tran qpk min vod from=0.6u to=0.9u
meas tran h0 avg vod from=1.5u to=1.6u
meas tran h1 avg vod from=1.9u to=2u
meas tran hpk min vod from=1.6u to=2u
let quiet_overshoot_pct = 100*(q1 - qpk)/(q0 - q1)
let held_overshoot_pct = 100*(h1 - hpk)/(h0 - h1)
let held_step_mv = 1e3*(h0 - h1)
echo "quiet_overshoot_pct = $&quiet_overshoot_pct"
echo "held_overshoot_pct = $&held_overshoot_pct"
echo "held_step_mv = $&held_step_mv"
.endc
.end
