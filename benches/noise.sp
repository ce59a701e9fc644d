noise -- input-referred noise from the column line at gain 4
* ==============================================================================
* noise.sp -- input-referred channel noise estimate, gain 4
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies, references and controls
* ------------------------------------------------------------------------------
vvdd    vdd      0  {vdd}
vvcm    vcm_src  0  0.9
rvcm    vcm_src  vcm  50
* The column is driven through 100 ohm with no wire capacitance, so the
* column's own kT/C (pixel noise) stays out of the figure.
vcolsig colsig_src 0  dc 1.2 ac 1
vcolref colref_src 0  dc 1.2
rcolsig colsig_src col_sig  100
rcolref colref_src col_ref  100

* amplify at gain 4
vhi     hi  0  {vdd}
vlo     lo  0  0

* ------------------------------------------------------------------------------
* Bias, OTA, capacitors and CMFB
* ------------------------------------------------------------------------------
xbias lo vbn vbp vbcn vbcp vbtail vbncol vdd 0 bias
xota  sp sn outp outn cmfb hi lo vbn vbp vbcn vbcp vdd 0 ota
xcaps col_sig col_ref sp sn outp outn vcm lo hi hi lo lo hi hi lo lo hi vdd 0
+     pga_caps
xcmfb outp outn cmfbs vcm vbtail lo hi lo hi hi lo lo hi vdd 0 cmfb

.include benches/include/cmfb_wires.spice

* bias line wiring
cwvbn    vbn    0  20f
cwvbp    vbp    0  20f
cwvbcn   vbcn   0  20f
cwvbcp   vbcp   0  20f
cwvbtail vbtail 0  20f

* next ADC's sampling network
coutp outp 0 1p
coutn outn 0 1p

* ------------------------------------------------------------------------------
* DC closure
* ------------------------------------------------------------------------------
* The summing nodes see only capacitors in amplify, so each Cf is bridged
* for DC and cmfb gets the converged SC CMFB level, vbtail plus the output
* CM error. A 1 Tohm bridge lets pA of switch leakage at ff and 85 C move
* a summing node by volts, so 1 GH is used. Both are open at the crossover.
ldcp  sp  outn  1g
ldcn  sn  outp  1g
ecmfb cmfbd 0 vol='v(vbtail) + (v(outp)+v(outn))/2 - v(vcm)'
lcmfb cmfbd cmfb  1g
lcms  cmfbd cmfbs 1g

* ------------------------------------------------------------------------------
* Sampled kT/C
* ------------------------------------------------------------------------------
* ngspice has no periodic noise analysis, so the figure is an estimate: the
* amplify-phase noise from .noise, counted twice because the auto-zero phase
* samples the same OTA noise onto Cs, plus the kT/C charge sampled on each
* summing node (Cs + Cf + OTA input, about 705 fF) referred through Cs.
btemp tempc 0 v='temper'

.control
set num_threads=1

op
let op_cm_error_mv = 1000 * abs(v(outp) - v(vcm))
let errn = 1000 * abs(v(outn) - v(vcm))
if errn > op_cm_error_mv
  let op_cm_error_mv = errn
end
let tkelvin = v(tempc) + 273.15
echo "op_cm_error_mv = $&op_cm_error_mv"
if op_cm_error_mv > 40
  quit 1
end

* mid-band gain from the signal column
ac lin 1 100k 100k
let gain = abs(v(outp) - v(outn))
echo "gain = $&gain"

* amplify-phase output noise
noise v(outp,outn) vcolsig dec 20 1k 1g
setplot noise2
let vout_rms = onoise_total
let ota_uv = 1e6 * vout_rms / ac1.gain
let kt = 1.380649e-23 * op1.tkelvin
let ktc_uv = 1e6 * sqrt(2 * kt * 705e-15) / 500e-15
let input_uv = sqrt(2 * ota_uv^2 + ktc_uv^2)
echo "ota_uv = $&ota_uv"
echo "ktc_uv = $&ktc_uv"
echo "input_uv = $&input_uv"
quit 0
.endc

.end
