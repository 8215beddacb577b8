* ota clamp steering loop
.subckt ota_steer iclamp iclamp_sense vbp vbn vcm en enb vdd vss

* replica push chain at the clamp
* The replica takes its gate from iclamp_sense, which the top level ties to the
* clamp gate line, so a bench can open the loop there.
xrseries vdd iclamp_sense rline vss sg13_lv_nmos w=3.12u l=0.5u ng=1 $ an eighth of a series device, drain at vdd as in the clamp
xrline rline rline vss vss sg13_lv_nmos w=0.3u l=0.3u ng=1 $ an eighth of a line diode
xrpush rbo rline vss vss sg13_lv_nmos w=0.3u l=0.3u ng=1 $ one replica line unit, so the chain keeps one current
xrpd rbo rbo vdd vdd sg13_lv_pmos w=0.38u l=0.3u ng=1 $ the push diode's density at 3.2 uA
xrpc compare rbo vdd vdd sg13_lv_pmos w=0.38u l=0.3u ng=1 $ 1:1 copy at the push copy's density
xrbooff rbo en vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 $ the push diode's off switch, keeps the replica off while en is low

* compare with the reference
xreference compare vbn vss vss sg13_lv_nmos w=2.37u l=4u ng=1 $ the replica's 3.0 uA target, 250 uA of push at typical
xcc iclamp cz cap_cmim w=22u l=22u $ 0.7 pF Miller integrator, crossover 2 to 4 MHz
xrz cz compare vss rhigh w=0.5u l=11u $ 30 kOhm, above 1/gm of xdrive, keeps the Miller zero in the left half-plane

* drive the clamp gate
* The pair balances with compare near vcm, so the replica copy drains at the
* output common mode. At ss_cold the gate sits within 60 mV of vdd and the load
* leaves saturation, which costs loop gain but no accuracy, because the currents
* are compared on compare.
xdrive iclamp compare common vss sg13_lv_nmos w=2u l=1u ng=1 $ weak inversion for gm, matches xfollow
xfollow vdd vcm common vss sg13_lv_nmos w=2u l=1u ng=1 $ the vcm side of the pair
xbypass vdd common vdd vdd sg13_lv_pmos w=10u l=10u ng=1 $ 1.5 pF gate capacitor, grounds common above 1 MHz so xdrive gives its whole gm
xtail common vbn vss vss sg13_lv_nmos w=4u l=4u ng=1 $ 0.5 vbn units, 5 uA, 2.5 loads so the gate is pulled down as fast as up
xload iclamp vbp vdd vdd sg13_lv_pmos w=1.6u l=2u ng=1 $ 0.2 vbp units, 2 uA, the wake slew
xpark iclamp enb vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 $ holds the clamp gate at vss while en is low
.ends ota_steer
