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

* sense phase
xsop      outp   crlp   crs    crs_b  vdd vss tgate
xson      outn   crln   crs    crs_b  vdd vss tgate
xscp      cmfb   crtp   crs    crs_b  vdd vss tgate
xscn      cmfb   crtn   crs    crs_b  vdd vss tgate

* refresh levels
xrvp      vcm    crlp   crr    crr_b  vdd vss tgate
xrvn      vcm    crln   crr    crr_b  vdd vss tgate
xrbp      vbtail crtp   crr    crr_b  vdd vss tgate
xrbn      vbtail crtn   crr    crr_b  vdd vss tgate

* ------------------------------------------------------------------------------
* Wake precharge
* ------------------------------------------------------------------------------
* Cc starts at vcm - vbtail, the converged charge.
xpop      vcm    outp   pre    pre_b  vdd vss tgate
xpon      vcm    outn   pre    pre_b  vdd vss tgate
xpcm      vbtail cmfb   pre    pre_b  vdd vss tgate

* ------------------------------------------------------------------------------
* Power-down discharge
* ------------------------------------------------------------------------------
* Standard devices leak about 15 pA each at ff and 85 C, where lvt would leak
* about 60 pA. The cmfb node floats on 0.2 pF through a hold.
xdop      outp   pd     vss    vss  sky130_fd_pr__nfet_01v8
+ w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
xdon      outn   pd     vss    vss  sky130_fd_pr__nfet_01v8
+ w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
xdcm      cmfb   pd     vss    vss  sky130_fd_pr__nfet_01v8
+ w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
xdlp      crlp   pd     vss    vss  sky130_fd_pr__nfet_01v8
+ w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
xdln      crln   pd     vss    vss  sky130_fd_pr__nfet_01v8
+ w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
xdtp      crtp   pd     vss    vss  sky130_fd_pr__nfet_01v8
+ w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
xdtn      crtn   pd     vss    vss  sky130_fd_pr__nfet_01v8
+ w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58

* ------------------------------------------------------------------------------
* Estimated wire and bottom-plate loads
* ------------------------------------------------------------------------------
cwcmfb    cmfb   vss  5f
cwoutp    outp   vss  3f
cwoutn    outn   vss  3f
cwcrlp    crlp   vss  2f
cwcrln    crln   vss  2f
cwcrtp    crtp   vss  1f
cwcrtn    crtn   vss  1f

.ends cmfb
