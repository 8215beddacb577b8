ota startup: outputs start at vdd, first-stage outputs at ground
xdut inp inn outp outn vcm ibias en vdd vss ota
vdd vdd 0 {vdd}
vss vss 0 0
ven en 0 {vdd}
vcm vcm 0 0.6
ib vdd ibias 10u
vsp sp 0 0.1
vsn sn 0 0.1
xrsp sp inn vss rppd w=1u l=75u
xrsn sn inp vss rppd w=1u l=75u
xrfp outp inn vss rppd w=1u l=75u
xrfn outn inp vss rppd w=1u l=75u
cloadp outp 0 2p
cloadn outn 0 2p
.ic v(outp)={vdd} v(outn)={vdd} v(xdut.o1p)=0 v(xdut.o1n)=0

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(outp) v(outn)
tran 2n 5u 0 2n uic
let vocm = (v(outp) + v(outn))/2
let vod = v(outp) - v(outn)
meas tran cm_end avg vocm from=4.5u to=5u
meas tran od_end avg vod from=4.5u to=5u
let vocm_end_mv = cm_end*1e3
let vod_end_mv = od_end*1e3
echo "vocm_end_mv = $&vocm_end_mv"
echo "vod_end_mv = $&vod_end_mv"
.endc
.end
