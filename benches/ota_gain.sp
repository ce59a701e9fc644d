ota_gain -- OTA DC gain at the ends of the read's output swing
* ==============================================================================
* ota_gain.sp -- open-loop OTA gain over the output swing
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------
vvdd    vdd      0  {vdd}
vvcm    vcm      0  0.9
vhi     hi       0  {vdd}
vlo     lo       0  0

* inputs at the auto-zero level, split by the swept differential voltage
vid     vid      0  0
einp    inp      vcm  vid 0  0.5
einn    inn      vcm  vid 0 -0.5

* ------------------------------------------------------------------------------
* Bias and OTA
* ------------------------------------------------------------------------------
xbias lo vbn vbp vbcn vbcp vbtail vbncol vdd 0 bias
xota  inp inn outp outn cmfb hi lo vbn vbp vbcn vbcp vdd 0 ota

* next ADC's sampling network
coutp outp 0 1p
coutn outn 0 1p

* The SC CMFB holds the output CM at vcm; its converged level is vbtail plus
* the output CM error, as in the loop benches.
ecmfb cmfb 0 vol='v(vbtail) + (v(outp)+v(outn))/2 - v(vcm)'

.include benches/include/ota_gain_measure.spice

.end
