ota slew: boosted and tied-off loops side by side
* two closed loops from one source, the second with both mirror inputs tied to its vdd
vss vss 0 0
vcm vcm 0 0.6
vdda vdda 0 {vdd}
vddb vddb 0 {vdd}
iba vdda ibiasa 10u
ibb vddb ibiasb 10u
ven en 0 {vdd}

* 0.8 V differential steps, up at 1.5 us and down at 2.5 us
vsp sp 0 pulse(-0.1 0.3 1.5u 1n 1n 1u 10u)
vsn sn 0 pulse(0.3 -0.1 1.5u 1n 1n 1u 10u)

* boosted loop
xa inpa inna outpa outna vcm ibiasa en vdda vss ota
xrspa sp inna vss rppd w=1u l=75u
xrsna sn inpa vss rppd w=1u l=75u
xrfpa outpa inna vss rppd w=1u l=75u
xrfna outna inpa vss rppd w=1u l=75u
cloadpa outpa 0 2p
cloadna outna 0 2p

* tied-off loop: both PMOS input diodes of the mirrors are held off
xb inpb innb outpb outnb vcm ibiasb en vddb vss ota
vtiep vddb xb.adapt_p 0
vtien vddb xb.adapt_n 0
xrspb sp innb vss rppd w=1u l=75u
xrsnb sn inpb vss rppd w=1u l=75u
xrfpb outpb innb vss rppd w=1u l=75u
xrfnb outnb inpb vss rppd w=1u l=75u
cloadpb outpb 0 2p
cloadnb outnb 0 2p

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(sp) v(sn) v(outpa) v(outna) v(outpb) v(outnb) v(xa.vboost_p) v(xa.vboost_n) i(vtiep) i(vtien) i(vddb) i(vdda)
tran 0.2n 3.5u 1u 0.2n
let vid = v(sp) - v(sn)
let vod_boost = v(outpa) - v(outna)
let vod_tied = v(outpb) - v(outnb)
let vcm_boost = (v(outpa) + v(outna))/2
let vline_p = v(xa.vboost_p)
let vline_n = v(xa.vboost_n)
let i_tie_p = i(vtiep)
let i_tie_n = i(vtien)
let i_tied = -i(vddb)
let i_boost = -i(vdda)
settype notype i_tie_p i_tie_n i_tied i_boost
write slew.raw vid vod_boost vod_tied vcm_boost vline_p vline_n i_tie_p i_tie_n i_tied i_boost
.endc
.end
