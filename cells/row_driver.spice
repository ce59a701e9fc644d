* ==============================================================================
* row_driver.spice -- pixel select and reset level shifters
* ==============================================================================

* ------------------------------------------------------------------------------
* Gates
* ------------------------------------------------------------------------------
* Junction areas follow ad = as = 0.29 W and pd = ps = 2 (W + 0.29), W in um.

.subckt rowd_inv a y vdd vss
xn  y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp  y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends rowd_inv

.subckt rowd_nand2 a b y vdd vss
xna y  b n1  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnb n1 a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpa y  a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpb y  b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends rowd_nand2

* Cross-coupled shifter, out follows a at vddpix. The pull-downs see only the
* 1.8 V gate drive (1.62 V at ss, -20 C) against the full vddpix on the
* latch PMOS, so they are 10 times wider and the PMOS twice as long.
.subckt rowd_shift a a_b out vddpix vss
xna y_b a   vss    vss    sky130_fd_pr__nfet_g5v0d10v5 w=2.0  l=0.5 ad=0.58   as=0.58   pd=4.58 ps=4.58
xnb y   a_b vss    vss    sky130_fd_pr__nfet_g5v0d10v5 w=2.0  l=0.5 ad=0.58   as=0.58   pd=4.58 ps=4.58
xpa y_b y   vddpix vddpix sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb y   y_b vddpix vddpix sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* output stage, 50 fF of pixel gate and row wire in a few ns
xno out y_b vss    vss    sky130_fd_pr__nfet_g5v0d10v5 w=1.0  l=0.5 ad=0.29   as=0.29   pd=2.58 ps=2.58
xpo out y_b vddpix vddpix sky130_fd_pr__pfet_g5v0d10v5 w=2.0  l=0.5 ad=0.58   as=0.58   pd=4.58 ps=4.58
.ends rowd_shift

* ------------------------------------------------------------------------------
* Row driver
* ------------------------------------------------------------------------------
.subckt row_driver s_sel s_rst pd sel_pix rst_b_pix vdd vddpix vss

* gating by raw pd
xpdn   pd       pdn       vdd vss rowd_inv
xsel_n s_sel    pdn       sel_n  vdd vss rowd_nand2
xsel   sel_n    sel       vdd vss rowd_inv
xrst_n s_rst    pdn       rst_n  vdd vss rowd_nand2
xrst   rst_n    rst       vdd vss rowd_inv

* select high and reset low at vddpix
xshs   sel      sel_n     sel_pix   vddpix vss rowd_shift
xshr   rst_n    rst       rst_b_pix vddpix vss rowd_shift

.ends row_driver
