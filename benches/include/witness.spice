* ==============================================================================
* witness.spice -- undisturbed copies of the two columns
* ==============================================================================
* A pixel whose gate copies each diode drives a column load of its own, on a
* copy of vbncol, and the 1 pF of column wire, with its select copied from the
* row driver. Its column is the one that the channel's pixel drives before
* the PGA's switches and Cs act on it. The copies load no channel node.

ewitdsig witdsig 0 diode_sig         0 1
ewitdref witdref 0 diode_ref         0 1
ewitsel  witsel  0 xchan.sel_pix     0 1
ewitvb   witvb   0 xchan.vbncol      0 1

xwitsig vddpix witsel wit_sig witdsig vrst vddpix 0 pixel
xwitref vddpix witsel wit_ref witdref vrst vddpix 0 pixel
xwitldsig wit_sig witvb 0 col_load
xwitldref wit_ref witvb 0 col_load
cwitsig wit_sig 0 1p
cwitref wit_ref 0 1p
