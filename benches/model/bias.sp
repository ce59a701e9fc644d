model bias -- bias start from PD release, model block run
* ==============================================================================
* bias.sp -- bias start-up with the OTA and column loads on its lines
* ==============================================================================
* scripts/model.tcl puts the corner header and the cells ahead of this text.

* ------------------------------------------------------------------------------
* Supplies and pins
* ------------------------------------------------------------------------------
vvdd  vdd 0 {vdd}
vvcm  vcm 0 0.9
vlo   lo  0 0

* PD falls 0.7 ns after a ph2 edge, as in the channel benches. The sequencer
* leaves reset two clock edges later and enables the OTA on the third edge
* after that, 150 ns after the release; the precharge holds from the release.
.param trel  = 226.2n
.param ten   = {trel + 150n}
.param tedge = 0.5n
vpd   pd_src  0 pwl(0 0 2n 0 {2n+tedge} {vdd} {trel} {vdd} {trel+tedge} 0)
vpdb  pdb_src 0 pwl(0 {vdd} 2n {vdd} {2n+tedge} 0 {trel} 0 {trel+tedge} {vdd})
vpre  pre_src 0 pwl(0 0 {trel} 0 {trel+tedge} {vdd})
vpreb preb_src 0 pwl(0 {vdd} {trel} {vdd} {trel+tedge} 0)
ven   en_src  0 pwl(0 0 {ten} 0 {ten+tedge} {vdd})
venb  enb_src 0 pwl(0 {vdd} {ten} {vdd} {ten+tedge} 0)
rpd   pd_src  pd   100
rpdb  pdb_src pd_b 100
rpre  pre_src pre  100
rpreb preb_src pre_b 100
ren   en_src  en   100
renb  enb_src en_b 100

* ------------------------------------------------------------------------------
* Bias and its loads
* ------------------------------------------------------------------------------
xbias pd vbn vbp vbcn vbcp vbtail vbncol vdd 0 bias

* OTA and CMFB in precharge, Cr on its refresh levels
xcore sp sn outp outn cmfb en en_b vbn vbp vbcn vbcp vcm vbtail
+     pre pre_b lo pd_b pre pre_b pd pd_b vdd 0 pga_core
coutp outp 0 1p
coutn outn 0 1p
vsp   sp 0 0.9
vsn   sn 0 0.9

* column sinks
xldsig col_sig vbncol 0 col_load
xldref col_ref vbncol 0 col_load
vcolsig col_sig 0 1.2
vcolref col_ref 0 1.2

* estimated wire loads of the bias lines
cwvbn    vbn    0 15f
cwvbp    vbp    0 15f
cwvbcn   vbcn   0 15f
cwvbcp   vbcp   0 15f
cwvbtail vbtail 0 15f
cwvbncol vbncol 0 25f

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save v.xbias.vmeas#branch v(pd)
tran 0.5n 1.5u
wrdata bias.dat v.xbias.vmeas#branch v(pd)
quit 0
.endc
.end
