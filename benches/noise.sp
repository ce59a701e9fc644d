noise -- input-referred noise from the column line at gain 4, CDS-weighted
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

* row selected, pixels in reset, gain 4; az is altered between the two samples
vhi     hi   0  {vdd}
vlo     lo   0  0
vsel    sel  0  {vddpix}
vrstb   rstb 0  0
vaz     az   0  0
vazb    az_b 0  {vdd}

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
* the shares. A resistor set to 1/gds of its select after the operating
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
xcaps col_sig col_ref sp sn outp outn vcm az az_b hi lo lo hi hi lo lo hi vdd 0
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
* Auto-zero sample as Cs keeps it
* ------------------------------------------------------------------------------
* When az opens, each summing node keeps Cs (vsp - vcol) + Cp vsp, with Cf
* shorted. Referred to the column through Cs, that is the column difference
* less k = (Ctot - Cf) / Cs times the summing-node difference; eazs takes
* its gain from the capacitor copy below.
eazc  azc   0    col_sig col_ref 1
eazs  azout azc  sp      sn      -1.3

* ------------------------------------------------------------------------------
* Capacitor copy with held nodes
* ------------------------------------------------------------------------------
* The same network and OTA at the amplify levels, every node held by a
* source, give Cs, Cf and the summing-node total of this corner from 1 MHz
* AC currents. Their devices' noise flows into the held sources.
vcs_c  col_c  0  1.2
vsp_c  sp_c   0  0.9
vsn_c  sn_c   0  0.9
vop_c  outp_c 0  0.9
von_c  outn_c 0  0.9
vcm_c  vcm_c  0  0.9
ecm_c  cmfb_c 0  vbtail 0 1
xota_c  sp_c sn_c outp_c outn_c cmfb_c hi lo vbn vbp vbcn vbcp vdd 0 ota
xcaps_c col_c col_c sp_c sn_c outp_c outn_c vcm_c lo hi hi lo lo hi hi lo lo hi
+       vdd 0 pga_caps

btemp tempc 0 v='temper'

.control
set num_threads=1
set filetype=ascii

* ------------------------------------------------------------------------------
* Capacitors of the corner
* ------------------------------------------------------------------------------
* Each value is kept as a variable, because every analysis makes a new plot.
alter @vcs_c[acmag] = 1
ac lin 1 1meg 1meg
let cs_ff = 1e15 * imag(i(vsp_c)) / (2 * pi * 1meg)
set cs_ff = "$&cs_ff"
alter @vcs_c[acmag] = 0
alter @von_c[acmag] = 1
ac lin 1 1meg 1meg
let cf_ff = 1e15 * imag(i(vsp_c)) / (2 * pi * 1meg)
set cf_ff = "$&cf_ff"
alter @von_c[acmag] = 0
alter @vsp_c[acmag] = 1
alter @vsn_c[acmag] = 1
alter @vsn_c[acphase] = 180
ac lin 1 1meg 1meg
let ctot_ff = -1e15 * imag(i(vsp_c)) / (2 * pi * 1meg)
set ctot_ff = "$&ctot_ff"
let cs_ff = $cs_ff
let cf_ff = $cf_ff
if cs_ff < 100 | cf_ff < 20 | ctot_ff < cs_ff + cf_ff
  echo "ERROR: the capacitor copy reads Cs $cs_ff, Cf $cf_ff, total $ctot_ff fF"
  quit 1
end
let k_az = (ctot_ff - cf_ff) / cs_ff
set k_az = "$&k_az"
let eazs_gain = -k_az
alter eazs gain = eazs_gain

* ------------------------------------------------------------------------------
* Amplify sample
* ------------------------------------------------------------------------------
op
let cm_error_mv = 1000 * max(abs(v(outp) - v(vcm)), abs(v(outn) - v(vcm)))
set op_cm_error_mv = "$&cm_error_mv"
let tkelvin = v(tempc) + 273.15
set tkelvin = "$&tkelvin"
let column_v = v(col_sig)
set column_v = "$&column_v"
let high = v(hi)
set high = "$&high"
if cm_error_mv > 40
  echo "ERROR: the amplify operating point is $op_cm_error_mv mV off vcm"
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
alter rnsig = rsel_sig
alter rnref = rsel_ref

* mid-band gain from the signal column
ac lin 1 100k 100k
let gain = abs(v(outp) - v(outn)) / abs(v(col_sig))
set gain = "$&gain"

noise v(outp,outn) vdsig dec 50 1k 1g 1
let total = onoise_total
set amp_total = "$&total"
setplot previous
write noise_amp.raw

* ------------------------------------------------------------------------------
* Auto-zero sample, OTA in unity feedback
* ------------------------------------------------------------------------------
alter vaz dc = $high
alter vazb dc = 0
op
let cm_error_mv = 1000 * max(abs(v(outp) - v(vcm)), abs(v(outn) - v(vcm)))
set az_cm_error_mv = "$&cm_error_mv"
if cm_error_mv > 40
  echo "ERROR: the auto-zero operating point is $az_cm_error_mv mV off vcm"
  quit 1
end
noise v(azout) vdsig dec 50 1k 1g 1
let total = onoise_total
set az_total = "$&total"
setplot previous
write noise_az.raw

* ------------------------------------------------------------------------------
* Scalars for the estimate
* ------------------------------------------------------------------------------
echo "gain = $gain"               >  noise_run.txt
echo "tkelvin = $tkelvin"         >> noise_run.txt
echo "cs_ff = $cs_ff"             >> noise_run.txt
echo "cf_ff = $cf_ff"             >> noise_run.txt
echo "ctot_ff = $ctot_ff"         >> noise_run.txt
echo "amp_total_v = $amp_total"   >> noise_run.txt
echo "az_total_v = $az_total"     >> noise_run.txt
echo "op_cm_error_mv = $op_cm_error_mv"
echo "az_cm_error_mv = $az_cm_error_mv"
echo "column_v = $column_v"
echo "gain = $gain"
echo "cs_ff = $cs_ff"
echo "cf_ff = $cf_ff"
echo "ctot_ff = $ctot_ff"
echo "k_az = $k_az"
quit 0
.endc

.end
