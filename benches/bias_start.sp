bias_start -- PD release to the vbtail replica current, in the channel
* ==============================================================================
* bias_start.sp -- bias start-up in the channel, precharge load connected
* ==============================================================================

.include cells/channel.spice
.include cells/sequencer_rtl.spice
.include benches/include/harness.spice

* ------------------------------------------------------------------------------
* Pins
* ------------------------------------------------------------------------------
* PD falls 0.7 ns after the ph2 edge at 225.5 ns. No row is requested, so the
* sequencer runs PRE, where the CMFB precharge ties cmfb to vbtail, enables
* the OTA for the last three PRE cycles and stays in IDLE.
.param trel  = 226.2n
.param tedge = 0.5n
vpd  pd_src  0 pwl(0 0 2n 0 {2n+tedge} {vdd} {trel} {vdd} {trel+tedge} 0)
vg4  g4_src  0 pwl(0 0 20n 0 {20n+tedge} {vdd})
vrow row_src 0 pwl(0 {vdd} 20n {vdd} {20n+tedge} 0)
iphsig diode_sig 0 0
iphref diode_ref 0 0

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
.control
set num_threads=1
save v.xchan.xbias.vmeas#branch v(pd)
tran 0.5n 1.5u

* replica current, final value and last exit from the 1 % band
let ireplica = v.xchan.xbias.vmeas#branch
let ifinal = -1e99
meas tran ifinal avg ireplica from=1.3u to=1.5u
if ifinal = -1e99
  quit 1
end
let band = abs(ireplica / ifinal - 1)
let tsettle = -1e99
meas tran tsettle when band=0.01 cross=last
let trelease = -1e99
meas tran trelease when v(pd)=0.8 fall=1
if tsettle = -1e99 | trelease = -1e99
  quit 1
end
let settle_ns = (tsettle - trelease) * 1e9
let ifinal_ua = ifinal * 1e6
echo "ifinal_ua = $&ifinal_ua"
echo "settle_ns = $&settle_ns"
quit 0
.endc
.end
