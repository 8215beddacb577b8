ota openloop: DC gain with 2 pF and the sense network, feedback network out
xdut inp inn outp outn vcm ibias en vdd vss ota
vdd vdd 0 {vdd}
vss vss 0 0
ven en 0 {vdd}
vcm vcm 0 0.6
ib vdd ibias 10u
cloadp outp 0 2p
cloadn outn 0 2p

* DC servo fixture: the application's unity-gain network closes through
* 1 GH chokes, which sets the operating point of the closed loop and opens the
* loop above a few tens of mHz. The resistors are noiseless.
vin vin 0 dc 0 ac 1
esp sp 0 vol='0.1 + v(vin)/2'
esn sn 0 vol='0.1 - v(vin)/2'
rsp sp inn 20k noisy=0
rsn sn inp 20k noisy=0
lfp outp chokep 1g
lfn outn choken 1g
rfp chokep inn 20k noisy=0
rfn choken inp 20k noisy=0

.control
set num_threads=1
op
ac dec 20 10 1g
let a = (v(outp) - v(outn))/(v(inp) - v(inn))
let a1 = (v(xdut.o1p) - v(xdut.o1n))/(v(inp) - v(inn))
let gain_db = db(a[2])
let stage1_db = db(a1[2])
let stage2_db = gain_db - stage1_db
let adb = db(a)
meas ac gbw when adb=0
let gbw_mhz = gbw/1e6
echo "gain_db = $&gain_db"
echo "stage1_db = $&stage1_db"
echo "stage2_db = $&stage2_db"
echo "gbw_mhz = $&gbw_mhz"
.endc
.end
