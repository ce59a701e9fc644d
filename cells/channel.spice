* ==============================================================================
* channel.spice -- oricol column readout channel, top level
* ==============================================================================
* The subcircuit `sequencer` is not defined here: a bench includes either the
* RTL in d_cosim (cells/sequencer_rtl.spice) or the synthesised netlist.

.subckt channel ph1 ph2 pd row g4 vcm vrst outp outn valid
+ diode_sig diode_ref col_sig col_ref vddpix vdd vss

* ------------------------------------------------------------------------------
* Logic and drivers
* ------------------------------------------------------------------------------
xseq    clk pd row g4 s_pre s_sel s_ota s_az s_rst s_col s_ped s_crclk s_g4 valid
+       vdd vss sequencer

xphase  ph1 ph2 pd s_pre s_ota s_az s_col s_ped s_crclk s_g4 clk
+       pre pre_b en en_b az az_b col col_b g1 g1_b ped ped_b
+       crs crs_b crr crr_b pdsw pdsw_b vdd vss phase_driver

xrow    s_sel s_rst pd sel_pix rst_b_pix vdd vddpix vss row_driver

* ------------------------------------------------------------------------------
* Pixel and dark reference columns
* ------------------------------------------------------------------------------
xpixsig rst_b_pix sel_pix col_sig diode_sig vrst vddpix vss pixel
xpixref rst_b_pix sel_pix col_ref diode_ref vrst vddpix vss pixel
xldsig  col_sig vbncol vss col_load
xldref  col_ref vbncol vss col_load

* ------------------------------------------------------------------------------
* Bias, PGA and CMFB
* ------------------------------------------------------------------------------
xbias   pd vbn vbp vbcn vbcp vbtail vbncol vdd vss bias

xcaps   col_sig col_ref sp sn outp outn vcm az az_b col col_b g1 g1_b ped ped_b
+       pdsw pdsw_b vdd vss pga_caps

xcore   sp sn outp outn cmfb en en_b vbn vbp vbcn vbcp vcm vbtail
+       pre pre_b crs crs_b crr crr_b pdsw pdsw_b vdd vss pga_core

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
* bias lines run about 150 um from the bias block to the OTA and the column loads
cwvbn    vbn    vss 15f
cwvbp    vbp    vss 15f
cwvbcn   vbcn   vss 15f
cwvbcp   vbcp   vss 15f
cwvbtail vbtail vss 15f
cwvbncol vbncol vss 25f

* row wires to the two pixels
cwsel    sel_pix   vss 20f
cwrst    rst_b_pix vss 20f

* sequencer clock and state lines
cwclk    clk    vss 10f

.ends channel
