ota noise: input-referred noise of the OTA alone in open loop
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
noise v(outp,outn) vin dec 10 100k 10meg
setplot noise1
* the grid holds 1 MHz exactly, at the eleventh point
let f_1m = frequency[10]
let en_nv = inoise_spectrum[10]*1e9
echo "f_check_hz = $&f_1m"
echo "en_nv = $&en_nv"
.endc
.end
