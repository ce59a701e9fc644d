* ==============================================================================
* pixel.spice -- 3T pixel: PMOS reset, follower, row select
* ==============================================================================

.subckt pixel rst_b sel col diode vrst vddpix vss

* reset
* PMOS so the diode reaches the full 2.5 V reset level at vddpix = 3.0 V
xreset diode rst_b vrst vddpix sky130_fd_pr__pfet_g5v0d10v5
+ w=0.84 l=0.5  ad=0.24 as=0.24 pd=2.26  ps=2.26  nf=1

* source follower
* Sixteen times the gate area of a 1.5/0.5 device, for its flicker noise,
* and a wide W/L to keep the column high enough for the load's degeneration.
* Its gate adds 10 fF to the diode and carries 45% of the column's lag back
* onto it.
xfollow vddpix diode mid vss sky130_fd_pr__nfet_g5v0d10v5
+ w=10   l=1.2  ad=2.9  as=2.9  pd=20.58 ps=20.58 nf=1

* row select
* Its channel resistance is in series with the column, so it is wide.
xselect mid sel col vss sky130_fd_pr__nfet_g5v0d10v5
+ w=7    l=0.5  ad=2.03 as=2.03 pd=14.58 ps=14.58 nf=1

.ends pixel
