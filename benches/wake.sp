wake -- PD release just after a ph2 edge to a settled read at gain 4
* ==============================================================================
* wake.sp -- wake-up read
* ==============================================================================

.include cells/channel.spice
.include cells/sequencer_rtl.spice
.include benches/include/harness.spice

* ------------------------------------------------------------------------------
* Schedule, in ph2 rising edges t(n) = 25.5 ns + n x 50 ns
* ------------------------------------------------------------------------------
* PD falls 0.7 ns after t(4), the worst case for the synchroniser. row is held
* high across the release, and the light falls during power-down, so the first
* read moves the output by 0.5 V.
.param tc = 50n
.param t0 = 25.5n
.param trel = {t0 + 4*tc + 0.7n}
.param h1 = {t0 + 20*tc}
.param tedge = 0.5n

.param corner_light = {vddpix < 3.15 ? 1.14 : (vddpix > 3.45 ? 0.85 : 1.0)}
.param isettle = {38.0n * corner_light}

* ------------------------------------------------------------------------------
* Pins
* ------------------------------------------------------------------------------
vpd  pd_src  0 pwl(0 0 2n 0 {2n+tedge} {vdd} {trel} {vdd} {trel+tedge} 0)
vg4  g4_src  0 pwl(0 0 20n 0 {20n+tedge} {vdd})
vrow row_src 0 pwl(0 0 20n 0 {20n+tedge} {vdd} {h1+10n} {vdd} {h1+10n+tedge} 0)

iphsig diode_sig 0 pwl(0 0 50n 0 {50n+tedge} {isettle} 200n {isettle} {200n+tedge} 0)
iphref diode_ref 0 0

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
.control
set num_threads=1
save v(outp) v(outn) v(col_sig) v(col_ref) v(vcm) v(valid) v(row) v(pd) v(xchan.s_az) v(xchan.s_col) v(xchan.s_rst) v(xchan.s_g4) v(xchan.col) v(xchan.en) v(xchan.cmfb) v(xchan.vbtail)
tran 0.5n 1.2u
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata wake.dat v(outp) v(outn) v(col_sig) v(col_ref) v(vcm) v(valid) v(row) v(pd) v(xchan.s_az) v(xchan.s_col) v(xchan.s_rst) v(xchan.s_g4) v(xchan.col) v(xchan.en) v(xchan.cmfb) v(xchan.vbtail)
.endc
.end
