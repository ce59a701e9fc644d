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

.control
set num_threads=1

* Find the input that balances the outputs, then sweep 0.6 mV either side
* of it in 0.2 uV steps.
dc vid -5m 5m 10u
let vod = v(outp) - v(outn)
let vbal = -1e99
meas dc vbal find v(vid) when vod=0
if vbal = -1e99
  echo "ERROR: the outputs never balance"
  quit 1
end
let lo = vbal - 0.6m
let hi = vbal + 0.6m
dc vid $&lo $&hi 0.2u

let vod = v(outp) - v(outn)
let gain = deriv(vod)
let gain_db = db(gain)
let cm_mv = 1000 * ((v(outp) + v(outn))/2 - v(vcm))
let low_db = -1e99
let mid_db = -1e99
let high_db = -1e99
let low_outn_v = -1e99
let high_outp_v = -1e99
meas dc low_db find gain_db when vod=-0.45
meas dc mid_db find gain_db when vod=0
meas dc high_db find gain_db when vod=0.55
meas dc low_outn_v find v(outn) when vod=-0.45
meas dc high_outp_v find v(outp) when vod=0.55
if low_db = -1e99 | mid_db = -1e99 | high_db = -1e99
  echo "ERROR: the sweep does not reach the ends of the output swing"
  quit 1
end
if low_outn_v = -1e99 | high_outp_v = -1e99
  quit 1
end

let min_db = low_db
if high_db lt min_db
  let min_db = high_db
end
echo "low_db = $&low_db"
echo "mid_db = $&mid_db"
echo "high_db = $&high_db"
echo "min_db = $&min_db"
echo "low_outn_v = $&low_outn_v"
echo "high_outp_v = $&high_outp_v"
quit 0
.endc

.end
