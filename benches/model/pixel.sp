model pixel -- pixel with its column load, replica pixel, model block run
* ==============================================================================
* pixel.sp -- pixel and column load for the channel model
* ==============================================================================
* scripts/model.tcl puts the corner header and the cells ahead of this text.

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------
vvdd    vdd      0  {vdd}
vvddpix vddpix   0  {vddpix}
vvcm    vcm      0  0.9
vvrst   vrst_src 0  2.5
rvrst   vrst_src vrst 50
vlo     lo       0  0
vhi     hi       0  {vdd}

* column sinks from the bias block
xbias    lo vbn vbp vbcn vbcp vbtail vbncol vdd 0 bias
cwvbncol vbncol 0 25f

* ------------------------------------------------------------------------------
* Read pixels: reset, release, then a constant photocurrent
* ------------------------------------------------------------------------------
* Row select stays on; the reset is released at 100 ns. The signal diode
* is discharged by 300 nA, the bench light's largest current, from 150 to
* 210 ns.
vsrst s_rst 0 pwl(0 {vdd} 100n {vdd} 100.5n 0)
xrow  hi s_rst lo sel_pix rst_b_pix vdd vddpix 0 row_driver
cwsel sel_pix   0 20f
cwrst rst_b_pix 0 20f

xpixsig rst_b_pix sel_pix col_sig diode_sig vrst vddpix 0 pixel
xpixref rst_b_pix sel_pix col_ref diode_ref vrst vddpix 0 pixel
xldsig  col_sig vbncol 0 col_load
xldref  col_ref vbncol 0 col_load
ccolsig col_sig 0 1p
ccolref col_ref 0 1p

xdsig 0 diode_sig sky130_fd_pr__diode_pw2nd_05v5 area=25 perim=20
xdref 0 diode_ref sky130_fd_pr__diode_pw2nd_05v5 area=25 perim=20
iph   diode_sig 0 pwl(0 0 150n 0 150.5n 300n 210n 300n 210.5n 0)

* Cs tracking both columns, the summing nodes held as in auto-zero
xcapsa col_sig col_ref spa sna vcm vcm vcm hi lo hi lo lo hi lo hi lo hi
+      vdd 0 pga_caps

* Third pixel, lit for 19 ns to stop near the full-scale read's diode
* level. Its column lags far behind when the light stops, and the diode
* follows the column's settling through the follower's gate capacitance.
xpixst rst_b_pix sel_pix col_st diode_st vrst vddpix 0 pixel
xldst  col_st vbncol 0 col_load
ccolst col_st 0 1p
xdst   0 diode_st sky130_fd_pr__diode_pw2nd_05v5 area=25 perim=20
iphst  diode_st 0 pwl(0 0 150n 0 150.5n 300n 169.5n 300n 170n 0)
xcapst col_st vcm spt snt vcm vcm vcm hi lo hi lo lo hi lo hi lo hi
+      vdd 0 pga_caps

.ic v(diode_sig)=2.5 v(diode_ref)=2.5 v(diode_st)=2.5

* ------------------------------------------------------------------------------
* Forced diode: column and replica column against the diode voltage
* ------------------------------------------------------------------------------
* The DC sweep takes the forced level; the transient steps it down by 10 mV
* at 600 ns for the column time constant.
vdiode diode_f 0 dc 2.45 pwl(0 2.45 600n 2.45 600.5n 2.44)

xpixf vddpix sel_pix col_f diode_f vrst vddpix 0 pixel
xldf  col_f vbncol 0 col_load
ccolf col_f 0 1p
xcapsf col_f vcm spf snf vcm vcm vcm hi lo hi lo lo hi lo hi lo hi
+      vdd 0 pga_caps

* the bench light's replica pixel, its column on an ideal 10 uA sink
xrep  vddpix vddpix col_rep diode_f vrst vddpix 0 pixel
irep  col_rep 0 10u

* ------------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

dc vdiode 1.9 2.6 1m
wrdata pixel_dc.dat v(col_f) v(col_rep)

tran 0.1n 1000n
wrdata pixel_tran.dat v(diode_sig) v(diode_ref) v(col_sig) v(rst_b_pix) v(col_f) v(diode_f) v(diode_st) v(col_st)
quit 0
.endc
.end
