ota offset: input-referred offset at the pins through a DC servo
xdut inp inn outp outn vcm ibias en vdd vss ota
vdd vdd 0 {vdd}
vss vss 0 0
ven en 0 {vdd}
vcm vcm 0 0.6
ib vdd ibias 10u
cloadp outp 0 2p
cloadn outn 0 2p

* DC servo fixture: the unity-gain network of the application with ideal
* resistors, so that the inputs sit at 0.35 V and no resistor mismatch enters
* The offset is read at the pins, where the loop holds it.
vsp sp 0 0.1
vsn sn 0 0.1
rsp sp inn 20k
rsn sn inp 20k
rfp outp inn 20k
rfn outn inp 20k

.control
set num_threads=1
op
let vod_mv = 1e3*(v(outp) - v(outn))
let vos_mv = 1e3*(v(inp) - v(inn))
echo "vod_mv = $&vod_mv"
echo "vos_mv = $&vos_mv"
.endc
.end
