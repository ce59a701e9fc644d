model caps -- capacitor network of the PGA and CMFB, model block run
* ==============================================================================
* caps.sp -- PGA and CMFB capacitances from 1 MHz AC currents
* ==============================================================================
* scripts/model.tcl puts the corner header and the cells ahead of this text.
* Every node of the network is held by a source; a capacitance is the
* current that one driven source sends into one held source. The OTA is
* biased and enabled, so its input capacitance counts on the summing nodes.

* ------------------------------------------------------------------------------
* Supplies, references and switch levels
* ------------------------------------------------------------------------------
vvdd  vdd 0 {vdd}
vhi   hi  0 {vdd}
vlo   lo  0 0

xbias lo vbn vbp vbcn vbcp vbtail vbncol vdd 0 bias

* gain and pedestal, changed between runs
vg1   g1   0 0
vg1b  g1_b 0 {vdd}
vped  ped  0 0
vpedb ped_b 0 {vdd}

* ------------------------------------------------------------------------------
* Held nodes
* ------------------------------------------------------------------------------
vcolsig col_sig 0 1.2
vcolref col_ref 0 1.2
vsp     sp      0 0.9
vsn     sn      0 0.9
voutp   outp    0 0.9
voutn   outn    0 0.9
vcmcaps vcm_caps 0 0.9
vcmcore vcm_core 0 0.9

* cmfb and the refresh level at the bias block's vbtail
ebt     vbt     0 vbtail 0 1
vcmfb   cmfb    vbt 0
vbtcore vbtail_core vbt 0

* ------------------------------------------------------------------------------
* Network: amplify, CMFB parked
* ------------------------------------------------------------------------------
xcaps col_sig col_ref sp sn outp outn vcm_caps lo hi hi lo g1 g1_b ped ped_b
+     lo hi vdd 0 pga_caps
xcore sp sn outp outn cmfb hi lo vbn vbp vbcn vbcp vcm_core vbtail_core
+     lo hi lo hi hi lo lo hi vdd 0 pga_core

* ------------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------------
* i(V) is the current into the source's positive node, so a held source
* reads +jwC from a driven one and the driven source reads -jwC. Each
* figure is printed at once, because a new analysis hides the last one's.
.control
set num_threads=1
let w = 2 * pi * 1meg

* the readout supply, for the switch levels altered below
op
let high = v(hi)
set high = "$&high"

* gain 4, sp-side pedestal plate on vcm
alter @vcolsig[acmag] = 1
ac lin 1 1meg 1meg
let cs_p = imag(i(vsp)) / w
echo "cs_p = $&cs_p"
alter @vcolsig[acmag] = 0
alter @vcolref[acmag] = 1
ac lin 1 1meg 1meg
let cs_n = imag(i(vsn)) / w
echo "cs_n = $&cs_n"
alter @vcolref[acmag] = 0
alter @voutn[acmag] = 1
ac lin 1 1meg 1meg
let cf_p = imag(i(vsp)) / w
echo "cf_p = $&cf_p"
let cc_n = imag(i(vcmfb)) / w
echo "cc_n = $&cc_n"
alter @voutn[acmag] = 0
alter @voutp[acmag] = 1
ac lin 1 1meg 1meg
let cf_n = imag(i(vsn)) / w
echo "cf_n = $&cf_n"
let cc_p = imag(i(vcmfb)) / w
echo "cc_p = $&cc_p"
alter @voutp[acmag] = 0
alter @vcmcaps[acmag] = 1
ac lin 1 1meg 1meg
let cped_p = imag(i(vsp)) / w
echo "cped_p = $&cped_p"
alter @vcmcaps[acmag] = 0
alter @vcmcore[acmag] = 1
ac lin 1 1meg 1meg
let cr_both = imag(i(vbtcore)) / w
echo "cr_both = $&cr_both"
alter @vcmcore[acmag] = 0

* summing nodes driven in opposite phase, as the OTA input sees them
alter @vsp[acmag] = 1
alter @vsn[acmag] = 1
alter @vsn[acphase] = 180
ac lin 1 1meg 1meg
let ctot_p = -imag(i(vsp)) / w
echo "ctot_p = $&ctot_p"
let ctot_n = imag(i(vsn)) / w
echo "ctot_n = $&ctot_n"
alter @vsp[acmag] = 0
alter @vsn[acmag] = 0
alter @vsn[acphase] = 0

* sn-side pedestal plate on vcm
alter vped dc = $high
alter vpedb dc = 0
alter @vcmcaps[acmag] = 1
ac lin 1 1meg 1meg
let cped_n = imag(i(vsn)) / w
echo "cped_n = $&cped_n"
alter @vcmcaps[acmag] = 0

* gain 1
alter vg1 dc = $high
alter vg1b dc = 0
alter @voutn[acmag] = 1
ac lin 1 1meg 1meg
let cf1_p = imag(i(vsp)) / w
echo "cf1_p = $&cf1_p"
alter @voutn[acmag] = 0
alter @voutp[acmag] = 1
ac lin 1 1meg 1meg
let cf1_n = imag(i(vsn)) / w
echo "cf1_n = $&cf1_n"

quit 0
.endc
.end
