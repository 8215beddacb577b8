ota overload: 1.6 Vpp differential square burst after wake-up
xdut inp inn outp outn vcm ibias en vdd vss ota
vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 0.6
ib vdd ibias 10u
ven enx 0 pulse(0 {vdd} 0.2u 2n 2n 1 2)
ren enx en 1k

* 5 us burst at 1 MHz from 2 us, 1 ns edges, then back to rest
vsp sp 0 pwl(0 0.1 2u 0.1 2.001u 0.5 2.5u 0.5 2.501u -0.3 3u -0.3 3.001u 0.5 3.5u 0.5 3.501u -0.3 4u -0.3
+ 4.001u 0.5 4.5u 0.5 4.501u -0.3 5u -0.3 5.001u 0.5 5.5u 0.5 5.501u -0.3 6u -0.3 6.001u 0.5 6.5u 0.5 6.501u -0.3 7u -0.3 7.001u 0.1)
vsn sn 0 pwl(0 0.1 2u 0.1 2.001u -0.3 2.5u -0.3 2.501u 0.5 3u 0.5 3.001u -0.3 3.5u -0.3 3.501u 0.5 4u 0.5
+ 4.001u -0.3 4.5u -0.3 4.501u 0.5 5u 0.5 5.001u -0.3 5.5u -0.3 5.501u 0.5 6u 0.5 6.001u -0.3 6.5u -0.3 6.501u 0.5 7u 0.5 7.001u 0.1)
xrsp sp inn vss rppd w=1u l=75u
xrsn sn inp vss rppd w=1u l=75u
xrfp outp inn vss rppd w=1u l=75u
xrfn outn inp vss rppd w=1u l=75u
cloadp outp 0 2p
cloadn outn 0 2p

.options method=gear reltol=1e-4
.control
set num_threads=1
save i(vdd) v(outp) v(outn)
tran 0.5n 9u 0 0.5n uic
let idd = -i(vdd)
let vocm = (v(outp) + v(outn))/2
let vodabs = abs(v(outp) - v(outn))
meas tran idle avg idd from=1.5u to=1.99u
meas tran peak max idd from=2u to=7.2u
meas tran cm_high max vocm from=2u to=7u
meas tran cm_low min vocm from=2u to=7u
meas tran settled when vodabs=8m fall=last from=7u to=9u
let peak_ma = peak*1e3
let idle_ma = idle*1e3
let vocm_high_mv = cm_high*1e3
let vocm_low_mv = cm_low*1e3
let vocm_burst_mv = 1e3*max(abs(cm_high - 0.6), abs(cm_low - 0.6))
let recover_ns = (settled - 7.001e-6)*1e9
echo "peak_ma = $&peak_ma"
echo "idle_ma = $&idle_ma"
echo "vocm_high_mv = $&vocm_high_mv"
echo "vocm_low_mv = $&vocm_low_mv"
echo "vocm_burst_mv = $&vocm_burst_mv"
echo "recover_ns = $&recover_ns"
.endc
.end
