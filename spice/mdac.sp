* MDAC
.subckt mdac VHOLDP VHOLDN RESP RESN VREFP VCM VREFN VCMI_MDAC DP DPB DZ DZB DM DMB
+ MDAC_VBN MDAC_VBNC MDAC_VBP MDAC_VBPC MDAC_VCMREF MDAC_VCLAMP MDAC_EN1 MDAC_EN1B MDAC_EN2 MDAC_EN2B MDAC_HOLD1 MDAC_HOLD1B MDAC_HOLD2 MDAC_HOLD2B
+ PH1 PH1B PH1E PH1EB PH2 PH2B VDD VDDA VSS

XCORE VHOLDP VHOLDN SUMP SUMN RESP RESN VREFP VCM VREFN VCMI_MDAC DP DPB DZ DZB DM DMB
+ PH1 PH1B PH1E PH1EB PH2 PH2B VDD VSS mdac_core

* Each side's feedback capacitor returns to the OTA input that inverts toward
* that side's output, so SUMP drives INN and SUMN drives INP.
* the OTA has its own supply pin, so its current can be read apart
* The resets, the sense reset, the control hold and the clamp take the HOLD pins,
* which the product drives from the enables. A testbench can then tie the enables
* on and keep the holds on their phases, for an OTA biased always on.
XOTA SUMN SUMP RESP RESN CMS CMS MDAC_VBN MDAC_VBNC MDAC_VBP MDAC_VBPC MDAC_VCMREF MDAC_VCLAMP
+ MDAC_EN1 MDAC_EN1B MDAC_EN2 MDAC_EN2B MDAC_HOLD1 MDAC_HOLD1B MDAC_HOLD2 MDAC_HOLD2B VCM VDDA VSS mdac_ota

* Wire estimates of the routes outside the drawn core. The core's own wiring, the
* references and selects along its switch column, the phases to its switches and
* the held value from its edge to the sampling switches, comes from its extracted
* netlist, so those estimates are gone from here.

* summing nodes from the core's edge to the OTA's input pair, 60 um
Cw_SUMP SUMP VSS 6f
Cw_SUMN SUMN VSS 6f

* residue from the OTA to the core's flip switches and the block edge, 120 um
Cw_RESP RESP VSS 12f
Cw_RESN RESN VSS 12f

* VCM and VCMI_MDAC from the core's edge on to the OTA, 40 um
Cw_VCM VCM VSS 4f
Cw_VCMI_MDAC VCMI_MDAC VSS 4f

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

* wire estimate, hold lines to the resets and clamps, 80 um
Cw_MDAC_HOLD1 MDAC_HOLD1 VSS 8f
Cw_MDAC_HOLD1B MDAC_HOLD1B VSS 8f
Cw_MDAC_HOLD2 MDAC_HOLD2 VSS 8f
Cw_MDAC_HOLD2B MDAC_HOLD2B VSS 8f
.ends mdac
