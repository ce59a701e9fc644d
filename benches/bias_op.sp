bias_op -- bias operating point under its channel loads, branch currents
* ==============================================================================
* bias_op.sp -- bias levels and branch currents from vdd
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies and controls
* ------------------------------------------------------------------------------
* The bias block has a supply of its own, so its whole vdd current can be
* checked against the sum of its branches.
vvdd  vdd     0 {vdd}
vvddb vdd_bias 0 {vdd}
vvcm  vcm     0 0.9
vhi   hi      0 {vdd}
vlo   lo      0 0

* ------------------------------------------------------------------------------
* Bias and its loads
* ------------------------------------------------------------------------------
xbias lo vbn vbp vbcn vbcp vbtail vbncol vdd_bias 0 bias

* OTA enabled and CMFB in precharge, as in the last cycles of PRE and in
* IDLE: cmfb tied to vbtail, outputs and summing nodes at vcm
xcore sp sn outp outn cmfb hi lo vbn vbp vbcn vbcp vcm vbtail
+     hi lo lo hi hi lo lo hi vdd 0 pga_core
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
op

* bias levels
let vbtail_v = v(vbtail)
let vbp_v    = v(vbp)
let vbn_v    = v(vbn)
let vbcp_v   = v(vbcp)
let vbcn_v   = v(vbcn)
let vbncol_v = v(vbncol)
echo "vbtail_v = $&vbtail_v"
echo "vbp_v = $&vbp_v"
echo "vbn_v = $&vbn_v"
echo "vbcp_v = $&vbcp_v"
echo "vbcn_v = $&vbcn_v"
echo "vbncol_v = $&vbncol_v"

* branch currents from vdd
* The vbcp branch reaches vdd through its resistor, so it is read at its sink.
let i_replica_ua = 1e6 * abs(@m.xbias.xtpp.msky130_fd_pr__pfet_01v8[id])
let i_vbp_ua     = 1e6 * abs(@m.xbias.xvpp.msky130_fd_pr__pfet_01v8[id])
let i_vbcp_ua    = 1e6 * abs(@m.xbias.xcpn.msky130_fd_pr__nfet_01v8[id])
let i_core_ua    = 1e6 * (abs(@m.xbias.xcp1.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xbias.xcp2.msky130_fd_pr__pfet_01v8[id]))
let i_vbn_ua     = 1e6 * abs(@m.xbias.xvnp.msky130_fd_pr__pfet_01v8[id])
let i_vbcn_ua    = 1e6 * abs(@m.xbias.xcnp.msky130_fd_pr__pfet_01v8[id])
let i_vbncol_ua  = 1e6 * abs(@m.xbias.xclp.msky130_fd_pr__pfet_01v8[id])
let i_startup_ua = 1e6 * abs(@m.xbias.xsup.msky130_fd_pr__pfet_01v8[id])
let i_total_ua   = i_replica_ua + i_vbp_ua + i_vbcp_ua + i_core_ua + i_vbn_ua + i_vbcn_ua + i_vbncol_ua + i_startup_ua
let i_supply_ua  = -1e6 * i(vvddb)
echo "i_replica_ua = $&i_replica_ua"
echo "i_vbp_ua = $&i_vbp_ua"
echo "i_vbcp_ua = $&i_vbcp_ua"
echo "i_core_ua = $&i_core_ua"
echo "i_vbn_ua = $&i_vbn_ua"
echo "i_vbcn_ua = $&i_vbcn_ua"
echo "i_vbncol_ua = $&i_vbncol_ua"
echo "i_startup_ua = $&i_startup_ua"
echo "i_total_ua = $&i_total_ua"
echo "i_supply_ua = $&i_supply_ua"

* every branch is counted once
let i_unlisted_ua = abs(i_supply_ua - i_total_ua)
if i_unlisted_ua > 0.01 * i_supply_ua
  echo "ERROR: the branches miss $&i_unlisted_ua uA of the bias supply"
  quit 1
end
quit 0
.endc
.end
