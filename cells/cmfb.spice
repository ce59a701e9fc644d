* ==============================================================================
* cmfb.spice -- switched-capacitor CMFB with wake precharge
* ==============================================================================
* MIM c0 is the top plate (capm), c1 the bottom plate (met3). Bottom plates
* face the outputs and vcm, top plates the cmfb and vbtail side.

.subckt cmfb outp outn cmfb vcm vbtail pre pre_b crs crs_b crr crr_b pd pd_b
+ vdd vss

* ------------------------------------------------------------------------------
* Sense capacitors
* ------------------------------------------------------------------------------
* Cc, 100 fF each
xccp      cmfb   outp   sky130_fd_pr__cap_mim_m3_1 w=6.9  l=6.9
xccn      cmfb   outn   sky130_fd_pr__cap_mim_m3_1 w=6.9  l=6.9

* ------------------------------------------------------------------------------
* Refresh capacitors
* ------------------------------------------------------------------------------
* Cr, 50 fF each
xcrp      crtp   crlp   sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcrn      crtn   crln   sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* ------------------------------------------------------------------------------
* Cr switches
* ------------------------------------------------------------------------------
* Each switch charges 50 fF in a 22 ns phase, so every one is near minimum
* size: charge injected onto cmfb or a Cr top plate each period is divided
* only by Cr, about 10 mV of output CM per fC.

* sense, output side
* lvt pair, because the outputs sit near 0.9 V in AZ and RST
xsopn     outp   crs    crlp   vss  sky130_fd_pr__nfet_01v8_lvt
+ w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsopp     outp   crs_b  crlp   vdd  sky130_fd_pr__pfet_01v8_lvt
+ w=0.42  l=0.35  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsonn     outn   crs    crln   vss  sky130_fd_pr__nfet_01v8_lvt
+ w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsonp     outn   crs_b  crln   vdd  sky130_fd_pr__pfet_01v8_lvt
+ w=0.42  l=0.35  ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* sense, cmfb side
* cmfb sits 0.55 to 0.75 V, where an lvt NMOS alone conducts well. The
* half-width dummies take back the channel charge that the switches leave
* on cmfb as they open.
xscp      cmfb   crs    crtp   vss  sky130_fd_pr__nfet_01v8_lvt
+ w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xscn      cmfb   crs    crtn   vss  sky130_fd_pr__nfet_01v8_lvt
+ w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xscdp     cmfb   crs_b  cmfb   vss  sky130_fd_pr__nfet_01v8_lvt
+ w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xscdn     cmfb   crs_b  cmfb   vss  sky130_fd_pr__nfet_01v8_lvt
+ w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* refresh, vcm side
xrvpn     vcm    crr    crlp   vss  sky130_fd_pr__nfet_01v8_lvt
+ w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xrvpp     vcm    crr_b  crlp   vdd  sky130_fd_pr__pfet_01v8_lvt
+ w=0.42  l=0.35  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xrvnn     vcm    crr    crln   vss  sky130_fd_pr__nfet_01v8_lvt
+ w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xrvnp     vcm    crr_b  crln   vdd  sky130_fd_pr__pfet_01v8_lvt
+ w=0.42  l=0.35  ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* refresh, vbtail side
* No dummies here: the charge these leave on the Cr top plates offsets what
* the sense side leaves on cmfb. At the minimum width the output CM sat
* about 4 mV low at every corner; at the sense switches' width it is centred.
xrbp      vbtail crr    crtp   vss  sky130_fd_pr__nfet_01v8_lvt
+ w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xrbn      vbtail crr    crtn   vss  sky130_fd_pr__nfet_01v8_lvt
+ w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26

* ------------------------------------------------------------------------------
* Wake precharge
* ------------------------------------------------------------------------------
* Cc starts at vcm - vbtail, the converged charge.
xpop      vcm    outp   pre    pre_b  vdd vss tgate
xpon      vcm    outn   pre    pre_b  vdd vss tgate
xpcm      vbtail pre    cmfb   vss  sky130_fd_pr__nfet_01v8_lvt
+ w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xpcmd     cmfb   pre_b  cmfb   vss  sky130_fd_pr__nfet_01v8_lvt
+ w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* ------------------------------------------------------------------------------
* Power-down discharge
* ------------------------------------------------------------------------------
* Standard devices leak about 15 pA per um at ff and 85 C, where lvt would
* leak about 60 pA. The cmfb node floats on 0.2 pF through a hold. W = 1.3 um
* keeps 5 kohm at ss, 1.62 V and 85 C, where 1 um gave 5.2 kohm.
xdop      outp   pd     vss    vss  sky130_fd_pr__nfet_01v8
+ w=1.3   l=0.15  ad=0.377  as=0.377  pd=3.18   ps=3.18
xdon      outn   pd     vss    vss  sky130_fd_pr__nfet_01v8
+ w=1.3   l=0.15  ad=0.377  as=0.377  pd=3.18   ps=3.18
xdcm      cmfb   pd     vss    vss  sky130_fd_pr__nfet_01v8
+ w=1.3   l=0.15  ad=0.377  as=0.377  pd=3.18   ps=3.18
xdlp      crlp   pd     vss    vss  sky130_fd_pr__nfet_01v8
+ w=1.3   l=0.15  ad=0.377  as=0.377  pd=3.18   ps=3.18
xdln      crln   pd     vss    vss  sky130_fd_pr__nfet_01v8
+ w=1.3   l=0.15  ad=0.377  as=0.377  pd=3.18   ps=3.18
xdtp      crtp   pd     vss    vss  sky130_fd_pr__nfet_01v8
+ w=1.3   l=0.15  ad=0.377  as=0.377  pd=3.18   ps=3.18
xdtn      crtn   pd     vss    vss  sky130_fd_pr__nfet_01v8
+ w=1.3   l=0.15  ad=0.377  as=0.377  pd=3.18   ps=3.18

.ends cmfb
