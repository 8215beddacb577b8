* generated test input (tests/cases/make_cases.py): RC low-pass R = 1k, C = 1n, tran then AC
* Writes fmt_bin.raw (binary) and fmt_ascii.raw (ASCII), each holding two
* plots: the transient first, the AC sweep second.
vin in 0 pwl(0 0 1u 0 1.1u 1 3u 1) ac 1
r1 in out 1k
c1 out 0 1n
.control
set num_threads=1
tran 100n 3u 0 100n
ac dec 4 1k 10meg
set appendwrite
setplot tran1
write fmt_bin.raw
setplot ac1
write fmt_bin.raw
set filetype=ascii
setplot tran1
write fmt_ascii.raw
setplot ac1
write fmt_ascii.raw
.endc
.end
