* ==============================================================================
* pixel.spice -- 3T pixel: PMOS reset, follower, row select
* ==============================================================================

.subckt pixel rst_b sel col diode vrst vddpix vss

* reset
* PMOS so the diode reaches the full 2.5 V reset level at vddpix = 3.0 V
xreset diode rst_b vrst vddpix sky130_fd_pr__pfet_g5v0d10v5
+ w=0.84 l=0.5  ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1

* source follower
* column reset level 1.17 V at ss, 1.38 V at ff: inside the 1.8 V switch range
xfollow vddpix diode mid vss sky130_fd_pr__nfet_g5v0d10v5
+ w=1.5 l=0.5  ad=0.44 as=0.44 pd=3.58 ps=3.58 nf=1

* row select
* as wide as the follower, so its drop stays small
xselect mid sel col vss sky130_fd_pr__nfet_g5v0d10v5
+ w=1.5 l=0.5  ad=0.44 as=0.44 pd=3.58 ps=3.58 nf=1

.ends pixel
