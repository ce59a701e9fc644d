read_g1 -- dark and two lit reads at gain 1
* ==============================================================================
* read_g1.sp -- channel reads at gain 1
* ==============================================================================

.include cells/channel.spice
.include cells/sequencer_rtl.spice
.include benches/include/harness.spice

* ------------------------------------------------------------------------------
* Schedule, in ph2 rising edges t(n) = 25.5 ns + n x 50 ns
* ------------------------------------------------------------------------------
.param tc = 50n
.param t0 = 25.5n
.param trel = {t0 + 4*tc + 0.7n}
.param h1 = {t0 + 20*tc}
.param h2 = {h1 + 14*tc}
.param h3 = {h2 + 14*tc}
.param tedge = 0.5n

* column steps of about 0.1 V and 0.45 V at every corner
.param corner_light = {vddpix < 3.15 ? 1.13 : (vddpix > 3.45 ? 0.87 : 1.0)}
.param ilow  = {30.6n * corner_light}
.param ihigh = {137n * corner_light}

* ------------------------------------------------------------------------------
* Pins
* ------------------------------------------------------------------------------
vpd  pd_src  0 pwl(0 0 2n 0 {2n+tedge} {vdd} {trel} {vdd} {trel+tedge} 0)
vg4  g4_src  0 pwl(0 {vdd} 20n {vdd} {20n+tedge} 0)
vrow row_src 0 pwl(0 0 20n 0 {20n+tedge} {vdd}
+ {h1+10n} {vdd} {h1+10n+tedge} 0 {h1+60n} 0 {h1+60n+tedge} {vdd}
+ {h2+10n} {vdd} {h2+10n+tedge} 0 {h2+60n} 0 {h2+60n+tedge} {vdd}
+ {h3+10n} {vdd} {h3+10n+tedge} 0)

iphsig diode_sig 0 pwl(0 0
+ {h1+60n} 0 {h1+60n+tedge} {ilow}  {h1+140n} {ilow}  {h1+140n+tedge} 0
+ {h2+60n} 0 {h2+60n+tedge} {ihigh} {h2+140n} {ihigh} {h2+140n+tedge} 0)
iphref diode_ref 0 0

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
.control
set num_threads=1
save v(outp) v(outn) v(col_sig) v(col_ref) v(vcm) v(valid) v(row) v(pd) v(xchan.s_az) v(xchan.s_col) v(xchan.s_rst) v(xchan.s_g4) v(xchan.col)
tran 0.5n 2.6u
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata read_g1.dat v(outp) v(outn) v(col_sig) v(col_ref) v(vcm) v(valid) v(row) v(pd) v(xchan.s_az) v(xchan.s_col) v(xchan.s_rst) v(xchan.s_g4) v(xchan.col)
.endc
.end
