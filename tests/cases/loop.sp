* generated test input (tests/cases/make_cases.py): known loop gains, writes loop.raw
* tdm: single pole, A0 = 1000, pole 10 kHz (gm = A0 / 1 MEG into 1 MEG || C).
* Common-mode loop whose rest is unstable at DC. The common-mode amplifier
* gives y = gd (vcm - s) + gc (vcm + s)/2 with gc/gd = 0.02 and gd - gc/2 = 1;
* the forward path has a right-half-plane pole (a negative resistor):
*   Z = 500 / ((s/p1 - 1)(1 + s/p2)), p1 = 10 kHz, p2 = 5 MHz,
* so the return ratio of the sense loop is T = Z (T(0) = -500) and
* k = gc / (gd + gc/2) = 0.02/1.01.
* hcm: v(sense)/v(vcm) with the loop closed.
* ycm_vcm: output of the forward path with s held at AC ground.
* ycm_both: the same with s driven by vcm.
.param twopi=6.283185307179586
.param a0dm=1000 fdm=10k
.param gd={1/0.99} gc={0.02/0.99}
.param ra=50k rb=10k fp1=10k fp2=5meg
.subckt cmamp vcm s y
ey y 0 vol='gd*(v(vcm)-v(s)) + gc*(v(vcm)+v(s))/2'
.ends
* 50 / (s/p1 - 1) then 10 / (1 + s/p2)
.subckt fwd y out
g1 0 n1 y 0 1m
r1 n1 0 {-ra}
c1 n1 0 {1/(twopi*fp1*ra)}
g2 0 out n1 0 1m
r2 out 0 {rb}
c2 out 0 {1/(twopi*fp2*rb)}
.ends
vdm dmin 0 dc 0 ac 1
gdm 0 dmout dmin 0 {a0dm/1meg}
rdm dmout 0 1meg
cdm dmout 0 {1/(twopi*fdm*1meg)}
vcm vcm 0 dc 0 ac 1
xamp vcm sense y cmamp
xfwd y sense fwd
xampv vcm 0 yv cmamp
xfwdv yv outv fwd
xampb vcm vcm yb cmamp
xfwdb yb outb fwd
.control
set num_threads=1
ac dec 40 1 1g
let tdm = v(dmout)/v(dmin)
let hcm = v(sense)/v(vcm)
let ycm_vcm = v(outv)/v(vcm)
let ycm_both = v(outb)/v(vcm)
write loop.raw tdm hcm ycm_vcm ycm_both
.endc
.end
