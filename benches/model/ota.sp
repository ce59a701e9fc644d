model ota -- OTA with its capacitors, open loop, model block run
* ==============================================================================
* ota.sp -- OTA gain, transconductance, slew current and load
* ==============================================================================
* scripts/model.tcl puts the corner header and the cells ahead of this text.
* Each of the three cores below is in amplify at gain 4: CMFB parked (Cr on
* its refresh levels), pedestal stepped, column switches closed on a held
* column. The CMFB is the converged level vbtail plus the output CM error,
* as in the loop benches, because the SC CMFB holds no DC level of its own.

* ------------------------------------------------------------------------------
* Supplies, references and switch levels
* ------------------------------------------------------------------------------
vvdd  vdd 0 {vdd}
vvcm  vcm 0 0.9
vhi   hi  0 {vdd}
vlo   lo  0 0
vcol  col 0 1.2

xbias lo vbn vbp vbcn vbcp vbtail vbncol vdd 0 bias

* inputs at the auto-zero level, split by the swept differential voltage
vid   vid 0 0
einp  inp vcm vid 0  0.5
einn  inn vcm vid 0 -0.5

* ------------------------------------------------------------------------------
* Gain: outputs free on 1 pF
* ------------------------------------------------------------------------------
xcore1 inp inn outp1 outn1 cmfb1 hi lo vbn vbp vbcn vbcp vcm vbtail
+      lo hi lo hi hi lo lo hi vdd 0 pga_core
xcaps1 col col inp inn outp1 outn1 vcm lo hi hi lo lo hi hi lo lo hi
+      vdd 0 pga_caps
coutp1 outp1 0 1p
coutn1 outn1 0 1p
ecmfb1 cmfb1 0 vol='v(vbtail) + (v(outp1)+v(outn1))/2 - v(vcm)'

* ------------------------------------------------------------------------------
* Transconductance and slew current: outputs held at the reference
* ------------------------------------------------------------------------------
xcore2 inp inn outp2 outn2 cmfb2 hi lo vbn vbp vbcn vbcp vcm vbtail
+      lo hi lo hi hi lo lo hi vdd 0 pga_core
xcaps2 col col inp inn outp2 outn2 vcm lo hi hi lo lo hi hi lo lo hi
+      vdd 0 pga_caps
voutp2 outp2 0 0.9
voutn2 outn2 0 0.9
ecmfb2 cmfb2 0 vbtail 0 1

* ------------------------------------------------------------------------------
* Load: OTA inputs held for AC, summing nodes on their capacitors
* ------------------------------------------------------------------------------
* The inputs follow the outputs at DC through 1 Gohm, as in auto-zero, and
* 1 uF holds them still at 1 MHz; the summing nodes keep the same DC path.
xcore3 in3p in3n outp3 outn3 cmfb3 hi lo vbn vbp vbcn vbcp vcm vbtail
+      lo hi lo hi hi lo lo hi vdd 0 pga_core
xcaps3 col col sp3 sn3 outp3 outn3 vcm lo hi hi lo lo hi hi lo lo hi
+      vdd 0 pga_caps
coutp3 outp3 0 1p
coutn3 outn3 0 1p
ecmfb3 cmfb3 0 vol='v(vbtail) + (v(outp3)+v(outn3))/2 - v(vcm)'
rin3p  outn3 in3p 1g
rin3n  outp3 in3n 1g
cin3p  in3p  vcm  1u
cin3n  in3n  vcm  1u
rsp3   outn3 sp3  1g
rsn3   outp3 sn3  1g
iacp   0 outp3 dc 0 ac 1
iacn   0 outn3 dc 0 ac 1 180

* ------------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* balance point, then 0.25 mV either side of it in 0.25 uV steps
dc vid -5m 5m 10u
let vod = v(outp1) - v(outn1)
let vbal = -1e99
meas dc vbal find v(vid) when vod=0
if vbal = -1e99
  echo "ERROR: the outputs never balance"
  quit 1
end
let low = vbal - 0.25m
let high = vbal + 0.25m
dc vid $&low $&high 0.25u
wrdata ota_fine.dat v(outp1) v(outn1) i(voutp2) i(voutn2)

* whole tail steered to either side
dc vid -0.4 0.4 10m
wrdata ota_slew.dat i(voutp2) i(voutn2)

ac lin 1 1meg 1meg
let yp = 1 / v(outp3)
let yn = -1 / v(outn3)
let c_outp = imag(yp) / (2 * pi * 1meg)
let c_outn = imag(yn) / (2 * pi * 1meg)
echo "c_outp = $&c_outp"
echo "c_outn = $&c_outn"
quit 0
.endc
.end

