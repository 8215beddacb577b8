* generated test input (tests/cases/make_cases.py): unity-gain inverting steps, writes settle.raw
* Input: vid -0.4 V, +0.4 V from 100 ns (1 ns edge), -0.4 V from 1100 ns;
* edges (50 %) at 100.5 ns and 1100.5 ns. Output: minus the input step, as a
* ramp at the slew rate over 90 % of the 0.8 V step, then an exponential
* tail tau = 0.08 V / SR whose slope at the joint equals the slew rate.
* After the rising input edge SR = 5 V/us: settles to 0.5 % in
* 0.72/5 us + 16 ns * ln(0.1/0.005) = 191.93 ns; after the falling one
* SR = 2.5 V/us: 288 ns + 32 ns * ln(20) = 383.86 ns.
.func resp(x, sr) {x < 0 ? 0 : (x < 0.72/sr ? sr*x : 0.8 - 0.08*exp(-(x - 0.72/sr)/(0.08/sr)))}
vinp inp 0 pwl(0 0.4 100n 0.4 101n 0.8 1100n 0.8 1101n 0.4 2100n 0.4)
vinn inn 0 pwl(0 0.8 100n 0.8 101n 0.4 1100n 0.4 1101n 0.8 2100n 0.8)
bop outp 0 v = 0.6 + (0.4 - resp(time - 100.5n, 5e6) + resp(time - 1100.5n, 2.5e6))/2
bon outn 0 v = 0.6 - (0.4 - resp(time - 100.5n, 5e6) + resp(time - 1100.5n, 2.5e6))/2
.control
set num_threads=1
tran 2n 2.1u 0 2n
let vid = v(inp) - v(inn)
let vod = v(outp) - v(outn)
write settle.raw vid vod
.endc
.end
