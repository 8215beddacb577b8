* generated test input (tests/cases/make_cases.py): a 1 MHz tone through an ideal inverting loop, writes hd3.raw and hd3_half.raw
* Source: vid = 0.4 sin(w t) about 0.1 V. Output: vod = -a1 (sin(w t) + harmonics),
* a1 = 0.4 at -0.1 dB, with HD2 -90 dBc, HD3 -60 dBc, HD5 -80 dBc, HD7 -100 dBc,
* and a 37 MHz kick that dies out in the first microsecond. hd3_half.raw
* repeats the run at half the step with HD3 at -60.3 dBc.
.param w = 6.283185307179586e6
.param a1 = {0.4*pow(10, -0.1/20)}
.param hd3 = -60
.func level(x) {pow(10, x/20)}
.func tone(t) {a1*(sin(w*t) + level(-90)*cos(2*w*t + 0.3) + level(hd3)*sin(3*w*t + 1.1) + level(-80)*sin(5*w*t - 0.7) + level(-100)*sin(7*w*t + 0.2)) + 0.1*exp(-t/0.1u)*sin(w*37*t)}
vsp sp 0 sin(0.1 0.2 1meg)
vsn sn 0 sin(0.1 -0.2 1meg)
bop outp 0 v = 0.6 - tone(time)/2
bon outn 0 v = 0.6 + tone(time)/2
.control
set num_threads=1
tran 1n 12u 0 1n
write hd3.raw v(outp) v(outn) v(sp) v(sn)
alterparam hd3 = -60.3
reset
tran 0.5n 12u 0 0.5n
write hd3_half.raw v(outp) v(outn) v(sp) v(sn)
.endc
.end
