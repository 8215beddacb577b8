ota quiescent: supply current from a transient, off and on
* closed loop with no signal, source common mode 0.1 V
xdut inp inn outp outn vcm ibias en vdd vss ota
vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 0.6
ib vdd ibias 10u
ven enx 0 pulse(0 {vdd} 2u 2n 2n 1 2)
ren enx en 1k
vsp sp 0 0.1
vsn sn 0 0.1
xrsp sp inn vss rppd w=1u l=75u
xrsn sn inp vss rppd w=1u l=75u
xrfp outp inn vss rppd w=1u l=75u
xrfn outn inp vss rppd w=1u l=75u
cloadp outp 0 2p
cloadn outn 0 2p

.options method=gear reltol=1e-4
.control
set num_threads=1
save i(vdd) v(vdd)
tran 2n 6u 0 2n uic
let idd = -i(vdd)
meas tran ioff avg idd from=1.5u to=1.95u
meas tran ion avg idd from=4u to=6u
let off_ua = ioff*1e6
let idd_ua = ion*1e6
let pdd = idd*v(vdd)
meas tran pon avg pdd from=4u to=6u
let power_mw = pon*1e3
echo "off_ua = $&off_ua"
echo "idd_ua = $&idd_ua"
echo "power_mw = $&power_mw"
.endc
.end
