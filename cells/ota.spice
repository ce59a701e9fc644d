* ==============================================================================
* ota.spice -- folded-cascode fully differential OTA
* ==============================================================================

.subckt ota inp inn outp outn cmfb en en_b vbn vbp vbcn vbcp vdd vss

* ------------------------------------------------------------------------------
* Input pair and split tail
* ------------------------------------------------------------------------------

* input pair
* lvt for tail headroom at 1.62 V and -20 C, moderate inversion for gm
xin1   foldn inp   tail  vss  sky130_fd_pr__nfet_01v8_lvt
+ w=30   l=0.5   ad=8.7   as=8.7   pd=60.58  ps=60.58  nf=6
xin2   foldp inn   tail  vss  sky130_fd_pr__nfet_01v8_lvt
+ w=30   l=0.5   ad=8.7   as=8.7   pd=60.58  ps=60.58  nf=6

* fixed tail, 5 uA
* one finger of the sinks, so the tail never starves while cmfb starts
xtailf tail  vbn   fsrc  vss  sky130_fd_pr__nfet_01v8
+ w=4    l=1     ad=1.16  as=1.16  pd=8.58   ps=8.58   nf=1
xtailg fsrc  en    vss   vss  sky130_fd_pr__nfet_01v8
+ w=1    l=0.15  ad=0.29  as=0.29  pd=2.58   ps=2.58   nf=1

* controlled tail, 45 uA on cmfb
* Nine tenths of the tail is controlled: every current error of the sources,
* sinks and bias references reaches the output CM divided by this device's
* gm, so a 25 uA share gave 14 mV sigma under mismatch. Same finger and
* density as the vbtail replica.
xtailc tail  cmfb  tsrc  vss  sky130_fd_pr__nfet_01v8
+ w=36   l=1     ad=10.44 as=10.44 pd=72.58  ps=72.58  nf=9
xtails tsrc  en    vss   vss  sky130_fd_pr__nfet_01v8
+ w=9    l=0.15  ad=2.61  as=2.61  pd=18.58  ps=18.58  nf=9

* ------------------------------------------------------------------------------
* Folded cascode branches
* ------------------------------------------------------------------------------

* PMOS sources, 50 uA each
* 5 x the bias vbp reference and its switch. Short L keeps the gate load
* on vbp small for the bias start. The enable switch sits on the drain side:
* a source switch let the source float low when off, and the source step
* at enable kicked vbp by 0.17 V through Cgs, which rang for 150 ns.
xsrcn  psrcn vbp   vdd   vdd  sky130_fd_pr__pfet_01v8
+ w=50   l=0.5   ad=14.5  as=14.5  pd=100.58 ps=100.58  nf=10
xsrcp  psrcp vbp   vdd   vdd  sky130_fd_pr__pfet_01v8
+ w=50   l=0.5   ad=14.5  as=14.5  pd=100.58 ps=100.58  nf=10
xswpn  foldn en_b  psrcn vdd  sky130_fd_pr__pfet_01v8
+ w=20   l=0.15  ad=5.8   as=5.8   pd=40.58  ps=40.58   nf=10
xswpp  foldp en_b  psrcp vdd  sky130_fd_pr__pfet_01v8
+ w=20   l=0.15  ad=5.8   as=5.8   pd=40.58  ps=40.58   nf=10

* PMOS cascodes
xcasn  outn  vbcp  foldn vdd  sky130_fd_pr__pfet_01v8
+ w=80   l=1     ad=23.2  as=23.2  pd=160.58 ps=160.58  nf=10
xcasp  outp  vbcp  foldp vdd  sky130_fd_pr__pfet_01v8
+ w=80   l=1     ad=23.2  as=23.2  pd=160.58 ps=160.58  nf=10

* NMOS cascodes
xcnn   outn  vbcn  sinkn vss  sky130_fd_pr__nfet_01v8
+ w=20   l=1     ad=5.8   as=5.8   pd=40.58  ps=40.58  nf=5
xcnp   outp  vbcn  sinkp vss  sky130_fd_pr__nfet_01v8
+ w=20   l=1     ad=5.8   as=5.8   pd=40.58  ps=40.58  nf=5

* NMOS sinks, 25 uA each
* Every branch is cut at its source by en, so the bias lines see the same
* gate load whether the OTA is on or off and take no kick at enable.
xsnkn  sinkn vbn   nsrcn vss  sky130_fd_pr__nfet_01v8
+ w=20   l=1     ad=5.8   as=5.8   pd=40.58  ps=40.58  nf=5
xsnkp  sinkp vbn   nsrcp vss  sky130_fd_pr__nfet_01v8
+ w=20   l=1     ad=5.8   as=5.8   pd=40.58  ps=40.58  nf=5
xswnn  nsrcn en    vss   vss  sky130_fd_pr__nfet_01v8
+ w=5    l=0.15  ad=1.45  as=1.45  pd=10.58  ps=10.58  nf=5
xswnp  nsrcp en    vss   vss  sky130_fd_pr__nfet_01v8
+ w=5    l=0.15  ad=1.45  as=1.45  pd=10.58  ps=10.58  nf=5

.ends ota
