* ota bias generator
.subckt ota_bias ibias en enb vbn vbp vbc vdd vss

* enable inverter
xinvp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u $ minimum length, logic only
xinvn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u $ minimum length, logic only

* reference diode
* The series switch opens the reference path when en is low and the pin is parked
* at vdd, so the bench current circulates outside the supply and the off current
* stays below 1 uA.
xswref vbn en ibias vss sg13_lv_nmos w=4u l=0.13u $ wide, under 10 mV in series with the diode
xpark ibias en vdd vdd sg13_lv_pmos w=1u l=0.13u $ carries the 10 uA reference when off
xref vbn vbn vss vss sg13_lv_nmos w=8u l=4u ng=2 $ 32 um2, W/L of the NMOS unit, so mismatch does not move every current
xvbnoff vbn enb vss vss sg13_lv_nmos w=1u l=0.13u $ switch only

* vbp diode, 10 uA
xnp vbp vbn vss vss sg13_lv_nmos w=8u l=4u ng=2 $ matches xref, 10 uA into the vbp diode
xpd vbp vbp vdd vdd sg13_lv_pmos w=8u l=2u ng=2 $ 16 um2, W/L of the PMOS unit at the length of the output sources
xvbpoff vbp en vdd vdd sg13_lv_pmos w=1u l=0.13u $ switch only

* wide-swing cascode bias for the output stages
* The lower device has the current density of the output common-source device, so
* that device keeps its saturation voltage plus a few tens of mV at every corner.
xpbc vbc vbp vdd vdd sg13_lv_pmos w=4u l=1u $ one PMOS unit, 10 uA
xbctop vbc vbc nbc vss sg13_lv_nmos w=0.45u l=0.5u $ narrow, sets vbc a saturation voltage above the cascode's need
xbcbot nbc vbc vss vss sg13_lv_nmos w=2u l=1u $ 5 uA/um, the output common-source density
xvbcoff vbc enb vss vss sg13_lv_nmos w=1u l=0.13u $ switch only
.ends ota_bias
