* ==============================================================================
* pga_core.spice -- drawn core: OTA with its SC CMFB
* ==============================================================================

.subckt pga_core inp inn outp outn cmfb en en_b vbn vbp vbcn vbcp vcm vbtail
+ pre pre_b crs crs_b crr crr_b pd pd_b vdd vss

xota    inp inn outp outn cmfb en en_b vbn vbp vbcn vbcp vdd vss ota
xcmfb   outp outn cmfb vcm vbtail pre pre_b crs crs_b crr crr_b pd pd_b
+       vdd vss cmfb

.ends pga_core
