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

.param csettle = 0.232

* ------------------------------------------------------------------------------
* Pins
* ------------------------------------------------------------------------------
vpd  pd_src  0 pwl(0 0 2n 0 {2n+tedge} {vdd} {trel} {vdd} {trel+tedge} 0)
vg4  g4_src  0 pwl(0 0 20n 0 {20n+tedge} {vdd})
vrow row_src 0 pwl(0 0 20n 0 {20n+tedge} {vdd} {h1+10n} {vdd} {h1+10n+tedge} 0)

vlight light 0 pwl(0 -0.1 50n -0.1 {50n+tedge} {csettle} 200n {csettle} {200n+tedge} -0.1)
xlight diode_sig diode_ref light vrst vddpix bench_light

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
.control
set num_threads=1
save v(outp) v(outn) v(col_sig) v(col_ref) v(vcm) v(valid) v(row) v(pd) v(xchan.s_az) v(xchan.s_col) v(xchan.s_rst) v(xchan.s_g4) v(xchan.az) v(xchan.en) v(xchan.cmfb) v(xchan.vbtail)
tran 0.5n 1.2u
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata wake.dat v(outp) v(outn) v(col_sig) v(col_ref) v(vcm) v(valid) v(row) v(pd) v(xchan.s_az) v(xchan.s_col) v(xchan.s_rst) v(xchan.s_g4) v(xchan.az) v(xchan.en) v(xchan.cmfb) v(xchan.vbtail)
.endc
.end
