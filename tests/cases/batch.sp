* generated test input (tests/cases/make_cases.py): RC low-pass in batch mode, ngspice -b -r batch.raw
* Three plots in the order ngspice runs them: AC, operating point, transient.
vin in 0 pwl(0 0 1u 0 1.1u 1 3u 1) ac 1
r1 in out 1k
c1 out 0 1n
.options num_threads=1
.ac dec 2 1k 1meg
.op
.tran 100n 3u 0 100n
.end
