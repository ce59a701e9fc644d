* ==============================================================================
* col_load.spice -- degenerated NMOS column current sink, 10 uA
* ==============================================================================

.subckt col_load col vbncol vss

* sink
* 4 x the vbncol diode and its resistor in the bias block. The 0.3 V across
* the resistors holds the sink's noise current near the resistors' own, and
* the short, wide sink leaves room for it below the column's lowest level.
xsink  col    vbncol src    vss  sky130_fd_pr__nfet_01v8
+ w=8    l=2     ad=2.32  as=2.32  pd=16.58  ps=16.58  nf=8

* degeneration, four units of the reference resistor in parallel
xres1  src    vss    vss         sky130_fd_pr__res_high_po
+ w=0.69 l=240
xres2  src    vss    vss         sky130_fd_pr__res_high_po
+ w=0.69 l=240
xres3  src    vss    vss         sky130_fd_pr__res_high_po
+ w=0.69 l=240
xres4  src    vss    vss         sky130_fd_pr__res_high_po
+ w=0.69 l=240

.ends col_load
