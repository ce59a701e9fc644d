bias_start -- bias start-up from power-down release into the channel load
* ==============================================================================
* bias_start.sp -- PD release to the vbtail replica current within 1%
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies and pins
* ------------------------------------------------------------------------------
vvdd    vdd      0  {vdd}
vvddc   vddc     0  {vdd}
vvcm    vcm_src  0  0.9
rvcm    vcm_src  vcm  50
vcol    col_src  0  1.0
rcolsig col_src  col_sig  10k
rcolref col_src  col_ref  10k

* pd falls at 100 ns and pre rises once the gated copy follows it. The
* refresh switches follow pre here, so they never fight the discharge.
.param trel = 100n
vpd   pd_src  0  pwl(0 {vdd} {trel} {vdd} {trel+0.5n} 0)
rpd   pd_src  pd  1k
vpdb  pdb_src 0  pwl(0 0 {trel} 0 {trel+0.5n} {vdd})
rpdb  pdb_src pdb 1k
vpre  pre_src 0  pwl(0 0 {trel+1n} 0 {trel+1.5n} {vdd})
rpre  pre_src pre 1k
vpreb preb_src 0 pwl(0 {vdd} {trel+1n} {vdd} {trel+1.5n} 0)
rpreb preb_src preb 1k
vhi   hi  0  {vdd}
vlo   lo  0  0

* ------------------------------------------------------------------------------
* Bias generator and its loads as in the channel
* ------------------------------------------------------------------------------
* The bias and the OTA run from vdd, the CMFB switches from vddc, so the
* power-down leakage of the first two can be read alone.
xbias pd vbn vbp vbcn vbcp vbtail vbncol vdd 0 bias
xota  vcm vcm outp outn cmfb lo hi vbn vbp vbcn vbcp vdd 0 ota
xcmfb outp outn cmfb vcm vbtail pre preb lo hi pre preb pd pdb vddc 0 cmfb
xcls  col_sig vbncol 0 col_load
xclr  col_ref vbncol 0 col_load

* bias line wiring across the channel
cwvbn    vbn    0  20f
cwvbp    vbp    0  20f
cwvbcn   vbcn   0  20f
cwvbcp   vbcp   0  20f
cwvbtail vbtail 0  20f
cwvbncol vbncol 0  40f

coutp outp 0 1p
coutn outn 0 1p

.control
set num_threads=1
save vvdd#branch v.xbias.vmeas#branch v(vbtail) v(vbn) v(vbp) v(vbcn) v(vbcp) v(vbncol) v(cmfb)
tran 0.1n 1.5u

* power-down leakage of bias and OTA, before release
let ileak = -1e99
meas tran ileak avg vvdd#branch from=50n to=95n
if ileak = -1e99
  quit 1
end
let pd_leak_na = -1e9 * ileak
echo "pd_leak_na = $&pd_leak_na"

* replica current, final value and last exit from the 1 % band
let ireplica = v.xbias.vmeas#branch
let ifinal = -1e99
meas tran ifinal avg ireplica from=1.3u to=1.5u
if ifinal = -1e99
  quit 1
end
let band = abs(ireplica / ifinal - 1)
let tsettle = -1e99
meas tran tsettle when band=0.01 cross=last
if tsettle = -1e99
  quit 1
end
let settle_ns = (tsettle - 100n) * 1e9
let ifinal_ua = ifinal * 1e6
echo "ifinal_ua = $&ifinal_ua"
echo "settle_ns = $&settle_ns"
quit 0
.endc

.end
