noise -- input-referred noise from the column line at gain 4
* ==============================================================================
* noise.sp -- input-referred channel noise estimate, gain 4
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies, references and controls
* ------------------------------------------------------------------------------
vvdd    vdd      0  {vdd}
vvddpix vddpix   0  {vddpix}
vvcm    vcm_src  0  0.9
vvrst   vrst_src 0  2.5
rvcm    vcm_src  vcm   50
rvrst   vrst_src vrst  50

* amplify at gain 4, row selected and pixels in reset
vhi     hi   0  {vdd}
vlo     lo   0  0
vsel    sel  0  {vddpix}
vrstb   rstb 0  0

* ------------------------------------------------------------------------------
* Pixel and dark reference columns
* ------------------------------------------------------------------------------
* Each diode is held at the reset level by an ideal source, which is
* noiseless, so the reset transistor's noise and the diode's kT/C (pixel
* reset noise) stay out and everything from the follower on is counted.
vdsig   diode_sig  0  dc 2.5 ac 1
vdref   diode_ref  0  dc 2.5

xpixsig rstb sel col_sig diode_sig vrst vddpix 0 pixel
xpixref rstb sel col_ref diode_ref vrst vddpix 0 pixel
xldsig  col_sig vbncol 0 col_load
xldref  col_ref vbncol 0 col_load

* column wire
ccolsig col_sig 0 1p
ccolref col_ref 0 1p

* row select channel noise
* The kit gives a fully-on nfet_g5v0d10v5 a channel thermal noise that reads
* low, or negative and NaN, so each select's own id generator is left out of
* the sums below. A resistor set to 1/gds of its select after the operating
* point stands in for it, copied across the select by a CCCS, which gives the
* 4kT gds of a channel near Vds = 0 (the selects carry about 30 mV).
rnsig   nsig 0 1k
vnsig   nsig 0 0
fnsig   xpixsig.mid col_sig vnsig 1
rnref   nref 0 1k
vnref   nref 0 0
fnref   xpixref.mid col_ref vnref 1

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
cwvbncol vbncol 0  25f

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
* Estimate
* ------------------------------------------------------------------------------
* ngspice has no periodic noise analysis, so the figure is an estimate from
* .noise plus kT/C. The amplify-phase noise is counted twice, because the
* auto-zero phase samples the same OTA and column noise onto Cs, and the
* kT/C charge sampled on each summing node (Cs + Cf + OTA input, about
* 705 fF) is referred through Cs. cds_input_uv weights the same spectra by
* the CDS response 2 - 2 cos(2 pi f T) over the 400 ns from the end of
* auto-zero to the hold instead, which is the same for white noise and
* removes most of the flicker noise.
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

* select noise resistors at 1/gds
let gds_sig = @m.xpixsig.xselect.msky130_fd_pr__nfet_g5v0d10v5[gds]
let gds_ref = @m.xpixref.xselect.msky130_fd_pr__nfet_g5v0d10v5[gds]
if gds_sig le 0 | gds_ref le 0
  echo "ERROR: a row select is not conducting"
  quit 1
end
let rsel_sig = 1 / gds_sig
let rsel_ref = 1 / gds_ref
alter rnsig $&rsel_sig
alter rnref $&rsel_ref
let column_v = v(col_sig)
echo "column_v = $&column_v"

* mid-band gain from the signal column
ac lin 1 100k 100k
let gain = abs(v(outp) - v(outn)) / abs(v(col_sig))
echo "gain = $&gain"

* amplify-phase output noise, with every device's share
noise v(outp,outn) vdsig dec 50 1k 1g 1

* ------------------------------------------------------------------------------
* Shares from the integrated noise
* ------------------------------------------------------------------------------
setplot noise2
let out_total = onoise_total
let select_kit = sqrt(onoise_total.m.xpixsig.xselect.msky130_fd_pr__nfet_g5v0d10v5.id^2 + onoise_total.m.xpixref.xselect.msky130_fd_pr__nfet_g5v0d10v5.id^2)
let select_out = sqrt(onoise_total_rnsig^2 + onoise_total_rnref^2)
let followers = onoise_total.m.xpixsig.xfollow.msky130_fd_pr__nfet_g5v0d10v5^2 + onoise_total.m.xpixref.xfollow.msky130_fd_pr__nfet_g5v0d10v5^2
let selects = onoise_total.m.xpixsig.xselect.msky130_fd_pr__nfet_g5v0d10v5^2 + onoise_total.m.xpixref.xselect.msky130_fd_pr__nfet_g5v0d10v5^2 - select_kit^2 + select_out^2
let resets = onoise_total.m.xpixsig.xreset.msky130_fd_pr__pfet_g5v0d10v5^2 + onoise_total.m.xpixref.xreset.msky130_fd_pr__pfet_g5v0d10v5^2
let loads = onoise_total.m.xldsig.xsink.msky130_fd_pr__nfet_01v8^2 + onoise_total.m.xldref.xsink.msky130_fd_pr__nfet_01v8^2
let column_out = sqrt(followers + selects + resets + loads)
let channel_out = sqrt(out_total^2 - select_kit^2)
if channel_out^2 - column_out^2 le 0
  echo "ERROR: the column shares exceed the channel's noise"
  quit 1
end
let ota_out = sqrt(channel_out^2 - column_out^2)

* ------------------------------------------------------------------------------
* Same spectra, flat and CDS-weighted
* ------------------------------------------------------------------------------
* Each interval takes the mean of the weight over it, because the weight
* swings faster than the log grid above a few MHz.
setplot noise1
let f = frequency
let points = length(f)
let f1 = f[0,points-2]
let f2 = f[1,points-1]
let df = f2 - f1
let tcds = 400n
let weight = 2 - 2 * (sin(2*pi*f2*tcds) - sin(2*pi*f1*tcds)) / (2*pi*tcds*df)
let psd_all = onoise_spectrum^2 - onoise.m.xpixsig.xselect.msky130_fd_pr__nfet_g5v0d10v5.id^2 - onoise.m.xpixref.xselect.msky130_fd_pr__nfet_g5v0d10v5.id^2
let psd_column = onoise.m.xpixsig.xfollow.msky130_fd_pr__nfet_g5v0d10v5^2 + onoise.m.xpixref.xfollow.msky130_fd_pr__nfet_g5v0d10v5^2 + onoise.m.xpixsig.xselect.msky130_fd_pr__nfet_g5v0d10v5^2 + onoise.m.xpixref.xselect.msky130_fd_pr__nfet_g5v0d10v5^2 - onoise.m.xpixsig.xselect.msky130_fd_pr__nfet_g5v0d10v5.id^2 - onoise.m.xpixref.xselect.msky130_fd_pr__nfet_g5v0d10v5.id^2 + onoise_rnsig^2 + onoise_rnref^2 + onoise.m.xpixsig.xreset.msky130_fd_pr__pfet_g5v0d10v5^2 + onoise.m.xpixref.xreset.msky130_fd_pr__pfet_g5v0d10v5^2 + onoise.m.xldsig.xsink.msky130_fd_pr__nfet_01v8^2 + onoise.m.xldref.xsink.msky130_fd_pr__nfet_01v8^2
let band_all = (psd_all[0,points-2] + psd_all[1,points-1]) / 2
let band_column = (psd_column[0,points-2] + psd_column[1,points-1]) / 2
let flat_all = mean(band_all * df) * (points - 1)
let cds_all = mean(band_all * df * weight) * (points - 1)
let cds_column = mean(band_column * df * weight) * (points - 1)

* The trapezoid sum must reproduce ngspice's own integral of the same band.
let integral_error = abs(flat_all / noise2.channel_out^2 - 1)
echo "integral_error = $&integral_error"
if integral_error > 0.05
  echo "ERROR: the band integral does not match the noise analysis"
  quit 1
end

if cds_all - cds_column le 0
  echo "ERROR: the weighted column share exceeds the channel's noise"
  quit 1
end

* ------------------------------------------------------------------------------
* Input-referred figures
* ------------------------------------------------------------------------------
let ota_uv = 1e6 * noise2.ota_out / ac1.gain
let column_uv = 1e6 * noise2.column_out / ac1.gain
let follower_uv = 1e6 * sqrt(noise2.followers) / ac1.gain
let load_uv = 1e6 * sqrt(noise2.loads) / ac1.gain
let select_uv = 1e6 * noise2.select_out / ac1.gain
let select_kit_uv = 1e6 * noise2.select_kit / ac1.gain
let kt = 1.380649e-23 * op1.tkelvin
let ktc_uv = 1e6 * sqrt(2 * kt * 705e-15) / 500e-15
let input_uv = sqrt(2 * ota_uv^2 + 2 * column_uv^2 + ktc_uv^2)
let cds_column_uv = 1e6 * sqrt(cds_column) / ac1.gain
let cds_ota_uv = 1e6 * sqrt(cds_all - cds_column) / ac1.gain
let cds_input_uv = sqrt(cds_ota_uv^2 + cds_column_uv^2 + ktc_uv^2)
echo "ota_uv = $&ota_uv"
echo "column_uv = $&column_uv"
echo "follower_uv = $&follower_uv"
echo "load_uv = $&load_uv"
echo "select_uv = $&select_uv"
echo "select_kit_uv = $&select_kit_uv"
echo "ktc_uv = $&ktc_uv"
echo "input_uv = $&input_uv"
echo "cds_ota_uv = $&cds_ota_uv"
echo "cds_column_uv = $&cds_column_uv"
echo "cds_input_uv = $&cds_input_uv"
quit 0
.endc

.end
