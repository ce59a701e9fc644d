* ==============================================================================
* bias.spice -- beta-multiplier bias with start-up and power-down
* ==============================================================================

.subckt bias pd vbn vbp vbcn vbcp vbtail vbncol vdd vss

* ------------------------------------------------------------------------------
* Beta-multiplier core, 5 uA a side
* ------------------------------------------------------------------------------

xcn1   ng     ng     vss    vss  sky130_fd_pr__nfet_01v8
+ w=4    l=1     ad=1.16  as=1.16  pd=8.58   ps=8.58
* K = 4
xcn2   pg     ng     nr     vss  sky130_fd_pr__nfet_01v8
+ w=16   l=1     ad=4.64  as=4.64  pd=32.58  ps=32.58  nf=4
xcp1   ng     pg     vdd    vdd  sky130_fd_pr__pfet_01v8
+ w=10   l=1     ad=2.9   as=2.9   pd=20.58  ps=20.58
xcp2   pg     pg     vdd    vdd  sky130_fd_pr__pfet_01v8
+ w=10   l=1     ad=2.9   as=2.9   pd=20.58  ps=20.58
xres   nr     vss    vss         sky130_fd_pr__res_high_po
+ w=0.69 l=26

* ------------------------------------------------------------------------------
* Start-up and power-down
* ------------------------------------------------------------------------------

* start-up
* The weak pull-up holds st high until the core conducts, then vbcn takes
* it low. Its current flows for as long as the bias runs.
xsup   st     pd     vdd    vdd  sky130_fd_pr__pfet_01v8
+ w=0.42 l=20    ad=0.12  as=0.12  pd=1.42   ps=1.42
xsdn   st     vbcn   vss    vss  sky130_fd_pr__nfet_01v8
+ w=1    l=0.5   ad=0.29  as=0.29  pd=2.58   ps=2.58
xkick  pg     st     vss    vss  sky130_fd_pr__nfet_01v8
+ w=1    l=0.5   ad=0.29  as=0.29  pd=2.58   ps=2.58

* pd inverter
xpdp   pdb    pd     vdd    vdd  sky130_fd_pr__pfet_01v8
+ w=1    l=0.15  ad=0.29  as=0.29  pd=2.58   ps=2.58
xpdn   pdb    pd     vss    vss  sky130_fd_pr__nfet_01v8
+ w=0.5  l=0.15  ad=0.15  as=0.15  pd=1.58   ps=1.58

* clamps to the off rails
xoffst st     pd     vss    vss  sky130_fd_pr__nfet_01v8
+ w=0.42 l=0.15  ad=0.12  as=0.12  pd=1.42   ps=1.42
xoffng ng     pd     vss    vss  sky130_fd_pr__nfet_01v8
+ w=0.42 l=0.15  ad=0.12  as=0.12  pd=1.42   ps=1.42
xoffpg pg     pdb    vdd    vdd  sky130_fd_pr__pfet_01v8
+ w=0.42 l=0.15  ad=0.12  as=0.12  pd=1.42   ps=1.42
xoffn  vbn    pd     vss    vss  sky130_fd_pr__nfet_01v8
+ w=0.42 l=0.15  ad=0.12  as=0.12  pd=1.42   ps=1.42
xoffcn vbcn   pd     vss    vss  sky130_fd_pr__nfet_01v8
+ w=0.42 l=0.15  ad=0.12  as=0.12  pd=1.42   ps=1.42
xofft  vbtail pd     vss    vss  sky130_fd_pr__nfet_01v8
+ w=0.42 l=0.15  ad=0.12  as=0.12  pd=1.42   ps=1.42
xoffcl vbncol pd     vss    vss  sky130_fd_pr__nfet_01v8
+ w=0.42 l=0.15  ad=0.12  as=0.12  pd=1.42   ps=1.42
xoffp  vbp    pdb    vdd    vdd  sky130_fd_pr__pfet_01v8
+ w=0.42 l=0.15  ad=0.12  as=0.12  pd=1.42   ps=1.42
xoffcp vbcp   pdb    vdd    vdd  sky130_fd_pr__pfet_01v8
+ w=0.42 l=0.15  ad=0.12  as=0.12  pd=1.42   ps=1.42
xofftf tfold  pdb    vdd    vdd  sky130_fd_pr__pfet_01v8
+ w=0.42 l=0.15  ad=0.12  as=0.12  pd=1.42   ps=1.42

* ------------------------------------------------------------------------------
* OTA references
* ------------------------------------------------------------------------------

* vbn, 5 uA
* Cascoded and switched as the OTA sinks, so their drain voltages match.
xvnp   vbn    pg     vdd    vdd  sky130_fd_pr__pfet_01v8
+ w=10   l=1     ad=2.9   as=2.9   pd=20.58  ps=20.58
xvnc   vbn    vbcn   vnc    vss  sky130_fd_pr__nfet_01v8
+ w=4    l=1     ad=1.16  as=1.16  pd=8.58   ps=8.58
xvnn   vnc    vbn    vns    vss  sky130_fd_pr__nfet_01v8
+ w=4    l=1     ad=1.16  as=1.16  pd=8.58   ps=8.58
xvns   vns    pdb    vss    vss  sky130_fd_pr__nfet_01v8
+ w=1    l=0.15  ad=0.29  as=0.29  pd=2.58   ps=2.58

* vbp, 10 uA
* Cascoded and switched as the OTA sources, whose drain sits 1 V off the
* diode level. The OTA sources carry 100 uA against a 45 uA controlled tail,
* so the Vth mismatch of xvpp and xvpn set most of the output CM spread at
* 5 uA. The replica follows vbp, so four times the area gave no less spread
* than twice (DC output CM sigma 2.98 against 3.00 mV at sf, 1.62 V, -20 C).
xvpn   vpn    vbn    vpns   vss  sky130_fd_pr__nfet_01v8
+ w=8    l=1     ad=2.32  as=2.32  pd=16.58  ps=16.58  nf=2
xvpns  vpns   pdb    vss    vss  sky130_fd_pr__nfet_01v8
+ w=2    l=0.15  ad=0.58  as=0.58  pd=4.58   ps=4.58   nf=2
xvpnc  vbp    vbcn   vpn    vss  sky130_fd_pr__nfet_01v8
+ w=8    l=1     ad=2.32  as=2.32  pd=16.58  ps=16.58  nf=2
xvpc   vbp    vbcp   vpc    vdd  sky130_fd_pr__pfet_01v8
+ w=32   l=1     ad=9.28  as=9.28  pd=64.58  ps=64.58  nf=4
xvpp   vps    vbp    vdd    vdd  sky130_fd_pr__pfet_01v8
+ w=10   l=0.5   ad=2.9   as=2.9   pd=20.58  ps=20.58  nf=2
xvps   vpc    pd     vps    vdd  sky130_fd_pr__pfet_01v8
+ w=4    l=0.15  ad=1.16  as=1.16  pd=8.58   ps=8.58   nf=2

* vbcn, 2.5 uA
* Long enough to give the OTA sinks 0.2 V or more at ss, which the low end
* of the output swing (0.625 V) leaves room for.
xcnp   vbcn   pg     vdd    vdd  sky130_fd_pr__pfet_01v8
+ w=5    l=1     ad=1.45  as=1.45  pd=10.58  ps=10.58
xcnd   vbcn   vbcn   vss    vss  sky130_fd_pr__nfet_01v8
+ w=1    l=8     ad=0.29  as=0.29  pd=2.58   ps=2.58

* vbcp, 5 uA
* vbcp drives the OTA cascode gates, and vbp follows it through xvpc. At
* 2.5 uA it slewed for 300 ns at ss and held the tail replica out of 1%,
* so xcpn is two fingers of the old device.
xcpn   vbcp   vbn    vss    vss  sky130_fd_pr__nfet_01v8
+ w=4    l=1     ad=1.16  as=1.16  pd=8.58   ps=8.58   nf=2
* A diode at the cascodes' density over a resistor puts the folding nodes
* one IR drop (about 0.2 V) below vdd. The beta-multiplier current makes IR
* rise with temperature, as the sources' saturation voltage does. A dense
* diode alone left the sources 0.28 V and the cascodes 0.15 V at 1.62 V and
* 85 C.
* Two segments of the resistor hold IR at half the current. One of twice
* the length left vbcp 3 mV high, because its end resistance is not doubled.
xcpr1  vdd    vcpm   vss          sky130_fd_pr__res_high_po
+ w=0.69 l=40
xcpr2  vcpm   vcpr   vss          sky130_fd_pr__res_high_po
+ w=0.69 l=40
xcpd   vbcp   vbcp   vcpr   vdd  sky130_fd_pr__pfet_01v8
+ w=16   l=1     ad=4.64  as=4.64  pd=32.58  ps=32.58  nf=2

* ------------------------------------------------------------------------------
* Tail replica and column reference
* ------------------------------------------------------------------------------

* vbtail, 15 uA
* A copy of part of one OTA side on vbp, six source fingers (30 uA) with
* their switch and cascode, feeds three sink fingers on vbn (15 uA) at its
* folding node, as the OTA's 20 source fingers feed 11 sink and fixed tail
* fingers. The 15 uA left for the diode follows the OTA sources and sinks,
* so the errors of the vbp and vbn references reach the replica as they
* reach the tail, and at sf and fs the two skew apart in both alike.
* Scaled by finger count, never by finger width: at half the widths the
* diode carried 80% rather than 50% at ss and vbtail rose 35 mV.
xtpp   tps    vbp    vdd    vdd  sky130_fd_pr__pfet_01v8
+ w=30   l=0.5   ad=8.7   as=8.7   pd=60.58  ps=60.58  nf=6
xtps   tfold  pd     tps    vdd  sky130_fd_pr__pfet_01v8
+ w=12   l=0.15  ad=3.48  as=3.48  pd=24.58  ps=24.58  nf=6
xtpc   vbtail vbcp   tfold  vdd  sky130_fd_pr__pfet_01v8
+ w=48   l=1     ad=13.92 as=13.92 pd=96.58  ps=96.58  nf=6
xtnc   tfold  vbcn   tsink  vss  sky130_fd_pr__nfet_01v8
+ w=12   l=1     ad=3.48  as=3.48  pd=24.58  ps=24.58  nf=3
xtnn   tsink  vbn    tsw    vss  sky130_fd_pr__nfet_01v8
+ w=12   l=1     ad=3.48  as=3.48  pd=24.58  ps=24.58  nf=3
* The switch is made of single-finger devices because one w=6 nf=6 device
* made the operating point of the bias fail in ngspice's default mode.
xtns1  tsw    pdb    vss    vss  sky130_fd_pr__nfet_01v8
+ w=1    l=0.15  ad=0.29  as=0.29  pd=2.58   ps=2.58
xtns2  tsw    pdb    vss    vss  sky130_fd_pr__nfet_01v8
+ w=1    l=0.15  ad=0.29  as=0.29  pd=2.58   ps=2.58
xtns3  tsw    pdb    vss    vss  sky130_fd_pr__nfet_01v8
+ w=1    l=0.15  ad=0.29  as=0.29  pd=2.58   ps=2.58

* Three of the nine fingers of the OTA controlled tail and its enable
* switch. At one fifth of the old 25 uA tail the OTA enable in PRE pulled
* vbtail out of 1% for 150 ns through the precharge switch. With the vbp
* and vbcp references at half, three fingers start in 259 ns at ss and one
* finger in 283 ns.
* vmeas reads the replica drain current for the start-up testbench.
vmeas  vbtail rd     0
* xtn and xts are drawn as fingers of xtailc and xtails, junctions included
xtn    rd     vbtail ts     vss  sky130_fd_pr__nfet_01v8
+ w=12   l=1     ad=3.48  as=3.48  pd=24.58  ps=24.58  nf=3
xts    ts     pdb    vss    vss  sky130_fd_pr__nfet_01v8
+ w=3    l=0.15  ad=0.87  as=0.87  pd=6.58   ps=6.58   nf=3

* vbncol, 2.5 uA
* One quarter of a column load
xclp   vbncol pg     vdd    vdd  sky130_fd_pr__pfet_01v8
+ w=5    l=1     ad=1.45  as=1.45  pd=10.58  ps=10.58
xcln   vbncol vbncol clr    vss  sky130_fd_pr__nfet_01v8
+ w=2    l=2     ad=0.58  as=0.58  pd=4.58   ps=4.58   nf=2
xclr   clr    vss    vss         sky130_fd_pr__res_high_po
+ w=0.69 l=240

.ends bias
