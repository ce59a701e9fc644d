* ==============================================================================
* col_load.spice -- NMOS column current sink, 10 uA
* ==============================================================================

.subckt col_load col vbncol vss

* 4 x the vbncol diode in the bias block
* Long L for output resistance, saturated from a 0.4 V column at ss
xsink  col    vbncol vss    vss  sky130_fd_pr__nfet_01v8
+ w=4    l=4     ad=1.16  as=1.16  pd=8.58   ps=8.58  nf=4

.ends col_load
