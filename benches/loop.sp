ota loop: differential loop gain by Tian probes, common-mode loop from vcm
* closed loop, unity-gain inverting, 20 kOhm rppd
xdut inp inn outp outn vcm ibias en vdd vss ota
vdd vdd 0 {vdd}
vss vss 0 0
ven en 0 {vdd}
ib vdd ibias 10u
vcm vcm 0 dc 0.6 ac {cmac}
vsp sp 0 0.1
vsn sn 0 0.1
xrsp sp inn vss rppd w=1u l=75u
xrsn sn inp vss rppd w=1u l=75u
xrfp loadp inn vss rppd w=1u l=75u
xrfn loadn inp vss rppd w=1u l=75u
cloadp loadp 0 2p
cloadn loadn 0 2p

* probes in both output lines, driven in antiphase
vprobep outp loadp dc 0 ac {vac}
vproben outn loadn dc 0 ac {vac} 180
iprobep 0 outp dc 0 ac {iac}
iproben 0 outn dc 0 ac {iac} 180

* AC-only hold on sense, open at DC so the operating point is the closed loop's
vforce force 0 dc 0 ac {fac}
cforce force xdut.sense {cforce}

.param vac=1 iac=0 cmac=0 fac=0 cforce=1e-24
.control
set num_threads=1
* voltage injection
ac dec 40 1k 1g
let vx = (v(outp) - v(outn))/2
let ix = (i(vprobep) - i(vproben))/2

* current injection
alterparam vac=0
alterparam iac=1
reset
ac dec 40 1k 1g
let vy = (v(outp) - v(outn))/2
let iy = (i(vprobep) - i(vproben))/2

* common-mode drive on vcm, sense free
alterparam iac=0
alterparam cmac=1
reset
ac dec 40 1k 1g
let hcm = v(xdut.sense)/v(vcm)

* vcm driven, sense held at AC ground
* The two held runs give the pair's common-mode gain against its differential gain.
alterparam cforce=1
reset
ac dec 40 1k 1g
let ycm_vcm = (v(outp) + v(outn))/2

* vcm and sense driven together
alterparam fac=1
reset
ac dec 40 1k 1g
let ycm_both = (v(outp) + v(outn))/2

let tdm = -1/(1 - 1/(2*(ac1.ix*ac2.vy - ac1.vx*ac2.iy) + ac1.vx + ac2.iy))
let hcm = ac3.hcm
let ycm_vcm = ac4.ycm_vcm
write loop.raw tdm hcm ycm_vcm ycm_both
.endc
.end
