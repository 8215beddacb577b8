ota settle: 0.8 V differential steps of both signs at unity gain
xdut inp inn outp outn vcm ibias en vdd vss ota
vdd vdd 0 {vdd}
vss vss 0 0
ven en 0 {vdd}
vcm vcm 0 0.6
ib vdd ibias 10u

* 0.8 V differential steps, up at 1.5 us and down at 3 us
vsp sp 0 pulse(-0.1 0.3 1.5u 1n 1n 1.5u 10u)
vsn sn 0 pulse(0.3 -0.1 1.5u 1n 1n 1.5u 10u)
xrsp sp inn vss rppd w=1u l=75u
xrsn sn inp vss rppd w=1u l=75u
xrfp outp inn vss rppd w=1u l=75u
xrfn outn inp vss rppd w=1u l=75u
cloadp outp 0 2p
cloadn outn 0 2p

.options method=gear reltol=1e-5
.control
set num_threads=1
save v(sp) v(sn) v(outp) v(outn)
tran 0.2n 4.5u 1u 0.2n
let vid = v(sp) - v(sn)
let vod = v(outp) - v(outn)
write settle.raw vid vod
.endc
.end
