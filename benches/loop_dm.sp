loop_dm -- differential loop phase margin at gain 1, amplify state
* ==============================================================================
* loop_dm.sp -- differential loop gain by loop break
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies, references and controls
* ------------------------------------------------------------------------------
vvdd    vdd      0  {vdd}
vvcm    vcm_src  0  0.9
rvcm    vcm_src  vcm  50
vcol    col_src  0  1.2
rcolsig col_src  col_sig  10k
rcolref col_src  col_ref  10k
ccolsig col_sig  0  1p
ccolref col_ref  0  1p

* amplify at gain 1
vhi     hi  0  {vdd}
vlo     lo  0  0

* ------------------------------------------------------------------------------
* Bias, OTA, capacitors and CMFB
* ------------------------------------------------------------------------------
xbias lo vbn vbp vbcn vbcp vbtail vbncol vdd 0 bias
xota  inp inn outp outn cmfb hi lo vbn vbp vbcn vbcp vdd 0 ota
xcaps col_sig col_ref sp sn outp outn vcm lo hi hi lo hi lo hi lo lo hi vdd 0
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
* Loop break at the OTA inputs
* ------------------------------------------------------------------------------
* The summing nodes lose the OTA gate load here, which raises beta a little
* and so errs towards a lower margin.
lbrkp sp  inp  1g
lbrkn sn  inn  1g
vinjp injp 0  dc 0 ac  0.5
vinjn injn 0  dc 0 ac -0.5
cinjp injp inp  1
cinjn injn inn  1

* SPARSE 1.3 returns a loop gain of noise above 1 MHz at tt and ff with the
* 1 GH and 1 F loop elements (a false 0 dB crossing gave pm -262 deg at ff);
* KLU solves the same matrix cleanly at every corner.
.options klu

.control
set num_threads=1
save v(outp) v(outn) v(vcm) v(sp) v(sn) v(inp) v(inn) v(vbtail) v(cmfb)

* operating point against the hold state
op
let op_cm_error_mv = 1000 * abs(v(outp) - v(vcm))
let errn = 1000 * abs(v(outn) - v(vcm))
if errn > op_cm_error_mv
  let op_cm_error_mv = errn
end
let vbtail_v = v(vbtail)
echo "op_cm_error_mv = $&op_cm_error_mv"
echo "vbtail_v = $&vbtail_v"
if op_cm_error_mv > 40
  echo "operating point is not the hold state"
  quit 1
end

* loop gain
ac dec 50 100 10g
let loop = -(v(sp) - v(sn)) / (v(inp) - v(inn))
let loop_db = db(loop)
let loop_ph = 180/pi * cph(loop)
set wr_singlescale
set wr_vecnames
wrdata loop_dm.dat loop_db loop_ph

let dc_gain_db = -1e99
let fc = -1e99
let ph_c = -1e99
meas ac dc_gain_db find loop_db at=1e3
meas ac fc when loop_db=0
meas ac ph_c find loop_ph when loop_db=0
if dc_gain_db = -1e99
  quit 1
end
if fc = -1e99
  quit 1
end
if ph_c = -1e99
  quit 1
end
* a second 0 dB crossing means the curve is not one loop's roll-off
let npts = length(loop_db)
let above_lo = loop_db[0,npts-2] gt 0
let above_hi = loop_db[1,npts-1] gt 0
let n_cross = mean(abs(above_lo - above_hi)) * length(above_lo)
echo "n_cross = $&n_cross"
if n_cross > 1.5
  echo "loop gain crosses 0 dB more than once"
  quit 1
end
let pm_deg = 180 + ph_c
let gbw_mhz = fc / 1e6
echo "dc_gain_db = $&dc_gain_db"
echo "gbw_mhz = $&gbw_mhz"
echo "pm_deg = $&pm_deg"
quit 0
.endc

.end
