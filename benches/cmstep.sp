ota cmstep: wake from en, then a 20 mV step on vcm, in the application loop
* closed loop, unity-gain inverting, 20 kOhm rppd
xdut inp inn outp outn vcm ibias en vdd vss ota
vdd vdd 0 {vdd}
vss vss 0 0
ib vdd ibias 10u

* en falls at 0.5 us and stays low for 2 us, then rises, through 1 kOhm with 2 ns edges
ven enx 0 pwl(0 {vdd} 0.5u {vdd} 0.502u 0 2.5u 0 2.502u {vdd})
ren enx en 1k

* vcm steps up by 20 mV at 9 us, once the wake has settled, with a 1 ns edge through 1 kOhm
vvcm vcmx 0 pwl(0 0.6 9u 0.6 9.001u 0.62)
rvcm vcmx vcm 1k

* a differential input held throughout, so the output rests near -100 mV and a
* first stage that does not wake shows in the differential output
vsp sp 0 0.15
vsn sn 0 0.05
xrsp sp inn vss rppd w=1u l=75u
xrsn sn inp vss rppd w=1u l=75u
xrfp outp inn vss rppd w=1u l=75u
xrfn outn inp vss rppd w=1u l=75u
cloadp outp 0 2p
cloadn outn 0 2p

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(outp) v(outn)
tran 1n 11u 0 1n
let vocm = (v(outp) + v(outn))/2
let vod = v(outp) - v(outn)

* wake: common mode against vcm over 1.0 to 1.5 us after en, differential output against its rest at 1 us
meas tran cm_wake_high max vocm from=3.501u to=4.001u
meas tran cm_wake_low min vocm from=3.501u to=4.001u
meas tran od_wake find vod at=3.501u
meas tran cm_rest avg vocm from=8.8u to=9u
meas tran od_rest avg vod from=8.8u to=9u
let wake_cm_mv = max(abs(cm_wake_high - 0.6), abs(cm_wake_low - 0.6))*1e3
let wake_dm_mv = abs(od_wake - od_rest)*1e3
let wake_rest_mv = od_rest*1e3

* vcm step: largest move of the output common mode, and its error 200 ns after the edge
meas tran cm_high max vocm from=9u to=11u
meas tran cm_low min vocm from=9u to=11u
meas tran cm_final avg vocm from=10.8u to=11u
meas tran cm_200 find vocm at=9.2005u
let step_peak_mv = max(abs(cm_high - cm_rest), abs(cm_low - cm_rest))*1e3
let step_error_mv = abs(cm_200 - cm_final)*1e3
let step_final_mv = (cm_final - cm_rest)*1e3
echo "wake_cm_mv = $&wake_cm_mv"
echo "wake_dm_mv = $&wake_dm_mv"
echo "wake_rest_mv = $&wake_rest_mv"
echo "step_peak_mv = $&step_peak_mv"
echo "step_error_mv = $&step_error_mv"
echo "step_final_mv = $&step_final_mv"
.endc
.end
