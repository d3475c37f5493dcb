* MDAC
.subckt mdac VHOLDP VHOLDN RESP RESN VREFP VCM VREFN VCMI_MDAC DP DPB DZ DZB DM DMB
+ MDAC_VBN MDAC_VBNC MDAC_VBP MDAC_VBPC MDAC_VCMREF MDAC_VCLAMP MDAC_EN1 MDAC_EN1B MDAC_EN2 MDAC_EN2B
+ PH1 PH1B PH1E PH1EB PH2 PH2B VDD VDDA VSS

XCORE VHOLDP VHOLDN SUMP SUMN RESP RESN VREFP VCM VREFN VCMI_MDAC DP DPB DZ DZB DM DMB
+ PH1 PH1B PH1E PH1EB PH2 PH2B VDD VSS mdac_core

* Each side's feedback capacitor returns to the OTA input that inverts toward
* that side's output, so SUMP drives INN and SUMN drives INP.
* the OTA has its own supply pin, so its current can be read apart
XOTA SUMN SUMP RESP RESN CMS CMS MDAC_VBN MDAC_VBNC MDAC_VBP MDAC_VBPC MDAC_VCMREF MDAC_VCLAMP
+ MDAC_EN1 MDAC_EN1B MDAC_EN2 MDAC_EN2B VCM VDDA VSS mdac_ota

* wire estimate, summing nodes from the array center to the input pair, 60 um
Cw_SUMP SUMP VSS 6f
Cw_SUMN SUMN VSS 6f

* wire estimate, residue from the OTA to the flip switches and the block edge, 120 um
Cw_RESP RESP VSS 12f
Cw_RESN RESN VSS 12f

* wire estimate, held value from the block edge to the sampling switches, 40 um
Cw_VHOLDP VHOLDP VSS 4f
Cw_VHOLDN VHOLDN VSS 4f

* wire estimate, references along the switch column, 80 um, VCM on to the OTA, 120 um
Cw_VREFP VREFP VSS 8f
Cw_VCM VCM VSS 12f
Cw_VREFN VREFN VSS 8f
Cw_VCMI_MDAC VCMI_MDAC VSS 4f

* wire estimate, phases across the switch column and the OTA, 60 to 150 um
Cw_PH1 PH1 VSS 15f
Cw_PH1B PH1B VSS 15f
Cw_PH1E PH1E VSS 6f
Cw_PH1EB PH1EB VSS 6f
Cw_PH2 PH2 VSS 6f
Cw_PH2B PH2B VSS 6f

* wire estimate, reference selects along the switch column, 60 um
Cw_DP DP VSS 6f
Cw_DPB DPB VSS 6f
Cw_DZ DZ VSS 6f
Cw_DZB DZB VSS 6f
Cw_DM DM VSS 6f
Cw_DMB DMB VSS 6f

* wire estimate, bias and enable lines across the OTA, 80 um
Cw_MDAC_VBN MDAC_VBN VSS 8f
Cw_MDAC_VBNC MDAC_VBNC VSS 8f
Cw_MDAC_VBP MDAC_VBP VSS 8f
Cw_MDAC_VBPC MDAC_VBPC VSS 8f
Cw_MDAC_VCMREF MDAC_VCMREF VSS 8f
Cw_MDAC_VCLAMP MDAC_VCLAMP VSS 8f
Cw_MDAC_EN1 MDAC_EN1 VSS 8f
Cw_MDAC_EN1B MDAC_EN1B VSS 8f
Cw_MDAC_EN2 MDAC_EN2 VSS 8f
Cw_MDAC_EN2B MDAC_EN2B VSS 8f
.ends mdac
