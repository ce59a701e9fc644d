power -- supply current in power-down and while reading rows
* ==============================================================================
* power.sp -- power-down and active current, synthesised sequencer
* ==============================================================================

.include cells/channel.spice
.include build/sequencer_gl.spice
.include benches/include/harness.spice

* ------------------------------------------------------------------------------
* Schedule, in ph2 rising edges t(n) = 25.5 ns + n x 50 ns
* ------------------------------------------------------------------------------
* 2 us of power-down with the clock running, release just after t(40), a read
* from wake-up held at t(56), then two reads a row period (14 cycles) apart.
.param tc = 50n
.param t0 = 25.5n
.param trel = {t0 + 40*tc + 0.7n}
.param h1 = {t0 + 56*tc}
.param h2 = {h1 + 14*tc}
.param h3 = {h2 + 14*tc}
.param tedge = 0.5n
.param ilight = 20n

* ------------------------------------------------------------------------------
* Pins
* ------------------------------------------------------------------------------
vpd  pd_src  0 pwl(0 0 2n 0 {2n+tedge} {vdd} {trel} {vdd} {trel+tedge} 0)
vg4  g4_src  0 pwl(0 0 20n 0 {20n+tedge} {vdd})
vrow row_src 0 pwl(0 0 20n 0 {20n+tedge} {vdd}
+ {h1+10n} {vdd} {h1+10n+tedge} 0 {h1+60n} 0 {h1+60n+tedge} {vdd}
+ {h2+10n} {vdd} {h2+10n+tedge} 0 {h2+60n} 0 {h2+60n+tedge} {vdd}
+ {h3+10n} {vdd} {h3+10n+tedge} 0)

iphsig diode_sig 0 pwl(0 0
+ {h1+80n} 0 {h1+80n+tedge} {ilight} {h1+230n} {ilight} {h1+230n+tedge} 0
+ {h2+80n} 0 {h2+80n+tedge} {ilight} {h2+230n} {ilight} {h2+230n+tedge} 0)
iphref diode_ref 0 0

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
* Power-down current is the mean over the last 200 ns of the 2 us, from both
* supplies and from the vcm and vrst references. Active current is the mean
* from both supplies over the two row periods h1 to h3 (2.825 to 4.225 us).
* KLU factors the transistor-level sequencer's matrix in about two thirds of
* the time of the default solver, with the same currents.
* The bias block's share is the sum of its branches from vdd: the beta
* multiplier's two sides, the start-up pull-up, the vbn, vbp, vbcn, vbtail and
* vbncol references, and the vbcp branch through its sink. The rest of vdd
* feeds the OTA, the CMFB, the phase driver, the row driver and the sequencer.
.options klu

.control
set num_threads=1
save i(vvdd) i(vvddpix) i(vvcm) i(vvrst) v(valid)
+ @m.xchan.xbias.xcp1.msky130_fd_pr__pfet_01v8[id] @m.xchan.xbias.xcp2.msky130_fd_pr__pfet_01v8[id]
+ @m.xchan.xbias.xsup.msky130_fd_pr__pfet_01v8[id] @m.xchan.xbias.xvnp.msky130_fd_pr__pfet_01v8[id]
+ @m.xchan.xbias.xvpp.msky130_fd_pr__pfet_01v8[id] @m.xchan.xbias.xcnp.msky130_fd_pr__pfet_01v8[id]
+ @m.xchan.xbias.xtpp.msky130_fd_pr__pfet_01v8[id] @m.xchan.xbias.xclp.msky130_fd_pr__pfet_01v8[id]
+ @m.xchan.xbias.xcpn.msky130_fd_pr__nfet_01v8[id]
tran 0.5n 4.25u
let ibias_core = abs(@m.xchan.xbias.xcp1.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xchan.xbias.xcp2.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xchan.xbias.xsup.msky130_fd_pr__pfet_01v8[id])
let ibias_ota = abs(@m.xchan.xbias.xvnp.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xchan.xbias.xvpp.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xchan.xbias.xcnp.msky130_fd_pr__pfet_01v8[id])
let ibias_rest = abs(@m.xchan.xbias.xtpp.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xchan.xbias.xclp.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xchan.xbias.xcpn.msky130_fd_pr__nfet_01v8[id])
let ibias = ibias_core + ibias_ota + ibias_rest
let act_bias = -1e99
let pd_vdd = -1e99
let pd_pix = -1e99
let pd_vcm = -1e99
let pd_vrst = -1e99
let act_vdd = -1e99
let act_pix = -1e99
meas tran pd_vdd avg i(vvdd) from=1.8u to=2.0u
meas tran pd_pix avg i(vvddpix) from=1.8u to=2.0u
meas tran pd_vcm avg i(vvcm) from=1.8u to=2.0u
meas tran pd_vrst avg i(vvrst) from=1.8u to=2.0u
meas tran act_vdd avg i(vvdd) from=2.8255u to=4.2255u
meas tran act_pix avg i(vvddpix) from=2.8255u to=4.2255u
meas tran act_bias avg ibias from=2.8255u to=4.2255u
if ( pd_vdd = -1e99 | pd_pix = -1e99 | pd_vcm = -1e99 | pd_vrst = -1e99 | act_vdd = -1e99 | act_pix = -1e99 | act_bias = -1e99 )
  echo "ERROR: a current measure failed"
  quit 1
end
let pd_ua = 1e6 * (abs(pd_vdd) + abs(pd_pix) + abs(pd_vcm) + abs(pd_vrst))
let active_ua = -1e6 * (act_vdd + act_pix)
let pd_vdd_ua = -1e6 * pd_vdd
let pd_ref_ua = 1e6 * (abs(pd_vcm) + abs(pd_vrst))
echo "pd_ua = $&pd_ua"
echo "active_ua = $&active_ua"
echo "pd_vdd_ua = $&pd_vdd_ua"
echo "pd_ref_ua = $&pd_ref_ua"
let active_vdd_ua = -1e6 * act_vdd
let active_pix_ua = -1e6 * act_pix
let active_bias_ua = 1e6 * act_bias
let active_rest_ua = active_vdd_ua - active_bias_ua
if active_bias_ua < 1 | active_rest_ua < 1
  echo "ERROR: the bias block's share is not inside the vdd current"
  quit 1
end
echo "active_vdd_ua = $&active_vdd_ua"
echo "active_pix_ua = $&active_pix_ua"
echo "active_bias_ua = $&active_bias_ua"
echo "active_rest_ua = $&active_rest_ua"
.endc
.end
