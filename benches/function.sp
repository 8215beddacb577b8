ota function: wake from en, then 1 MHz at unity gain
* closed loop, unity-gain inverting, 20 kOhm rppd
xdut inp inn outp outn vcm ibias en vdd vss ota
vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 0.6
ib vdd ibias 10u

* enable through 1 kOhm with 2 ns edges
ven enx 0 pulse(0 {vdd} 0.2u 2n 2n 1 2)
ren enx en 1k

* source, 0.1 V common mode, 0.8 Vpp differential from 1 us
vsp sp 0 sin(0.1 0.2 1meg 1u)
vsn sn 0 sin(0.1 -0.2 1meg 1u)
xrsp sp inn vss rppd w=1u l=75u
xrsn sn inp vss rppd w=1u l=75u
xrfp outp inn vss rppd w=1u l=75u
xrfn outn inp vss rppd w=1u l=75u
cloadp outp 0 2p
cloadn outn 0 2p

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(outp) v(outn) v(sp) v(sn)
tran 1n 5u 0 1n uic
linearize v(outp) v(outn) v(sp) v(sn)

* project both signals on 1 MHz over the last two periods
let t = time
let window = (t ge 3u) & (t le 5u)
let vod = v(outp) - v(outn)
let vid = v(sp) - v(sn)
let c = cos(2*pi*1e6*t)
let s = sin(2*pi*1e6*t)
let odc = mean(vod*c*window)
let ods = mean(vod*s*window)
let idc = mean(vid*c*window)
let ids = mean(vid*s*window)
let gain = sqrt((odc*odc + ods*ods)/(idc*idc + ids*ids))
let gain_db = 20*log10(gain)
let vocm = (v(outp) + v(outn))/2
let vocm_mv = 1000*mean(vocm*window)/mean(window)
echo "gain_db = $&gain_db"
echo "vocm_mv = $&vocm_mv"
.endc
.end
