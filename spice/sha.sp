* SHA
.subckt sha VINP VINN RESP RESN SEL_IN VHOLDP VHOLDN VCM VCMI_SHA
+ SHA_VBN SHA_VBNC SHA_VBP SHA_VBPC SHA_VCMREF SHA_EN1 SHA_EN1B SHA_EN2 SHA_EN2B
+ PH1 PH1B PH2 PH2B PH2E PH2EB VDD VDDA VSS

* flip-around around the OTA; each capacitor feeds back to the input of the opposite sign
XCORE VINP VINN RESP RESN SEL_IN SUMP SUMN VHOLDP VHOLDN VCMI_SHA PH1 PH1B PH2 PH2E VDD VSS sha_core
* the OTA has its own supply pin, so its current can be read apart
XOTA SUMN SUMP VHOLDP VHOLDN CMFB CMFB SHA_VBN SHA_VBNC SHA_VBP SHA_VBPC SHA_VCMREF
+ SHA_EN1 SHA_EN1B SHA_EN2 SHA_EN2B VCM PH2 PH2B VDDA VSS sha_ota

* wire estimate
Cw_SUMP SUMP VSS 3f
* wire estimate
Cw_SUMN SUMN VSS 3f
* wire estimate
Cw_VHOLDP VHOLDP VSS 5f
* wire estimate
Cw_VHOLDN VHOLDN VSS 5f
* wire estimate
Cw_CMFB CMFB VSS 2f
.ends sha
