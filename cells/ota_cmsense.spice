* ota output common-mode sense
.subckt ota_cmsense outp outn sense vss
xrp outp sense vss rhigh w=0.5u l=497u $ 1.05 MOhm at bcs and 85 C, the shortest above 1 MOhm, for the fastest sense node
xrn outn sense vss rhigh w=0.5u l=497u $ matches xrp
xcp sense outp cap_cmim w=15u l=15u $ 0.34 pF bypass, top plate on sense; with the resistors' own capacitance it sets how fast a common-mode step settles
xcn sense outn cap_cmim w=15u l=15u $ matches xcp
.ends ota_cmsense
