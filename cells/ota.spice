* ota top level
.include ota_bias.spice
.include ota_input.spice
.include ota_output.spice
.include ota_cmsense.spice
.include ota_cmfb.spice
.include ota_replica.spice
.include ota_clamp.spice
.include ota_steer.spice

.subckt ota inp inn outp outn vcm ibias en vdd vss

* bias
xbias ibias en enb vbn vbp vbc vdd vss ota_bias

* signal path
xinput inp inn o1p o1n vbn vbc vcmfb vboost_p vboost_n en vdd vss ota_input
xoutp o1p o1n outp vbp vbc vboost_p vboost_n en vdd vss ota_output
xoutn o1n o1p outn vbp vbc vboost_n vboost_p en vdd vss ota_output

* common-mode loop
xsense outp outn sense vss ota_cmsense
xcmfb sense vcm vcmfb vbn vdd vss ota_cmfb

* adaptive bias, one mirror a sign
xreplica inp inn adapt_p adapt_n outp outn vbp vbn vdd vss ota_replica
xclamp adapt_p adapt_n vboost_p vboost_n iclamp vbp vbn enb vdd vss ota_clamp

* clamp steering
xsteer iclamp iclamp vbp vbn vcm en enb vdd vss ota_steer

.ends ota
