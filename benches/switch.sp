switch -- on-resistance of the switch kinds over 0.4 to 1.5 V
* ==============================================================================
* switch.sp -- switch on-resistance sweep
* ==============================================================================
* The transmission gate carries 10 mV with both terminals at the sweep voltage.
* The discharge switches in cmfb have their source on vss, so their figure is
* the large-signal V/I from the swept drain.

vvdd      vdd    0      {vdd}

* ------------------------------------------------------------------------------
* Static gate drive
* ------------------------------------------------------------------------------
vhi       hi_src 0      {vdd}
vlo       lo_src 0      0
rhi       hi_src hi     100
rlo       lo_src lo     100

* ------------------------------------------------------------------------------
* Transmission gate
* ------------------------------------------------------------------------------
vsweep    a      0      dc 0.4
vtg       b      a      dc -0.01
xtg       a      b      hi     lo     vdd 0 tgate

* ------------------------------------------------------------------------------
* Discharge switches, through the cmfb cell
* ------------------------------------------------------------------------------
* Every other switch in the cell is held open, so each port's only path is its
* own discharge NMOS.
vmop      a      mop    0
vmon      a      mon    0
vmcm      a      mcm    0
vvcm      vcm    0      0.9
vvbt      vbt    0      0.7
xcmfb     mop mon mcm vcm vbt lo hi lo hi lo hi hi lo vdd 0 cmfb

* wire and bottom-plate loads, carried by the drawn core's extraction
cwcmfb    mcm        0      5f
cwcmoutp  mop        0      3f
cwcmoutn  mon        0      3f
cwcrlp    xcmfb.crlp 0      2f
cwcrln    xcmfb.crln 0      2f
cwcrtp    xcmfb.crtp 0      1f
cwcrtn    xcmfb.crtn 0      1f

.control
set num_threads=1
let ron_tg_kohm  = -1e99
let ron_pd_kohm  = -1e99
let ron_max_kohm = -1e99

dc vsweep 0.4 1.5 0.005

let r_tg = 0.01 / i(vtg) / 1e3
let r_op = v(a) / i(vmop) / 1e3
let r_on = v(a) / i(vmon) / 1e3
let r_cm = v(a) / i(vmcm) / 1e3
let ron_tg_kohm = vecmax(r_tg)
let ron_pd_kohm = vecmax(r_op)
if vecmax(r_on) gt ron_pd_kohm
  let ron_pd_kohm = vecmax(r_on)
end
if vecmax(r_cm) gt ron_pd_kohm
  let ron_pd_kohm = vecmax(r_cm)
end
let ron_max_kohm = ron_tg_kohm
if ron_pd_kohm gt ron_max_kohm
  let ron_max_kohm = ron_pd_kohm
end

* a reversed or missing current fails the figure
if vecmin(r_tg) le 0
  let ron_tg_kohm = -1e99
end
if vecmin(r_op) le 0 | vecmin(r_on) le 0 | vecmin(r_cm) le 0
  let ron_pd_kohm = -1e99
end
if ron_tg_kohm le -1e98
  echo "ERROR: transmission gate sweep failed"
  quit 1
end
if ron_pd_kohm le -1e98
  echo "ERROR: discharge switch sweep failed"
  quit 1
end

echo "ron_tg_kohm = $&ron_tg_kohm"
echo "ron_pd_kohm = $&ron_pd_kohm"
echo "ron_max_kohm = $&ron_max_kohm"
quit 0
.endc

.end
