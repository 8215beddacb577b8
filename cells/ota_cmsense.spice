* ota output common-mode sense
.subckt ota_cmsense outp outn sense vss
xrp outp sense vss rhigh w=0.5u l=560u $ 1.19 MOhm at bcs and 85 C, above 1.1 MOhm
xrn outn sense vss rhigh w=0.5u l=560u $ 1.19 MOhm at bcs and 85 C, above 1.1 MOhm
xcp outp sense cap_cmim w=12u l=12u $ 0.22 pF bypass, keeps the sense pole out of the common-mode loop
xcn outn sense cap_cmim w=12u l=12u $ 0.22 pF bypass, keeps the sense pole out of the common-mode loop
.ends ota_cmsense
