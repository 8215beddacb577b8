ota hd3: third harmonic of the unity-gain loop at 1 MHz
* closed loop, unity-gain inverting, 20 kOhm rppd
xdut inp inn outp outn vcm ibias en vdd vss ota
vdd vdd 0 {vdd}
vss vss 0 0
ven en 0 {vdd}
vcm vcm 0 0.6
ib vdd ibias 10u

* source, 0.1 V common mode, 0.8 Vpp differential from the operating point
vsp sp 0 sin(0.1 0.2 1meg)
vsn sn 0 sin(0.1 -0.2 1meg)
xrsp sp inn vss rppd w=1u l=75u
xrsn sn inp vss rppd w=1u l=75u
xrfp outp inn vss rppd w=1u l=75u
xrfn outn inp vss rppd w=1u l=75u
cloadp outp 0 2p
cloadn outn 0 2p

* Tighten the tolerances so the numerical floor stays far below -100 dBc, and check it with the halved step below.
.options reltol=1e-6 abstol=1e-15 vntol=1e-9 method=gear
.control
set num_threads=1
save v(outp) v(outn) v(sp) v(sn)

* run the record, then again at half the step to show the numerical floor
tran 1n 12u 0 1n
write hd3.raw v(outp) v(outn) v(sp) v(sn)
tran 0.5n 12u 0 0.5n
write hd3_half.raw v(outp) v(outn) v(sp) v(sn)
.endc
.end
