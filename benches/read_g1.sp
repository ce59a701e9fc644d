read_g1 -- dark and two lit reads at gain 1
* ==============================================================================
* read_g1.sp -- channel reads at gain 1
* ==============================================================================

.include cells/channel.spice
.include cells/sequencer_rtl.spice
.include benches/include/harness.spice
.include benches/include/witness.spice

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

* column differences of the lit reads
.param clow  = 0.10
.param chigh = 0.44

* ------------------------------------------------------------------------------
* Pins
* ------------------------------------------------------------------------------
vpd  pd_src  0 pwl(0 0 2n 0 {2n+tedge} {vdd} {trel} {vdd} {trel+tedge} 0)
vg4  g4_src  0 pwl(0 {vdd} 20n {vdd} {20n+tedge} 0)
vrow row_src 0 pwl(0 0 20n 0 {20n+tedge} {vdd}
+ {h1+10n} {vdd} {h1+10n+tedge} 0 {h1+60n} 0 {h1+60n+tedge} {vdd}
+ {h2+10n} {vdd} {h2+10n+tedge} 0 {h2+60n} 0 {h2+60n+tedge} {vdd}
+ {h3+10n} {vdd} {h3+10n+tedge} 0)

vlight light 0 pwl(0 -0.1
+ {h1+60n} -0.1 {h1+60n+tedge} {clow}  {h1+140n} {clow}  {h1+140n+tedge} -0.1
+ {h2+60n} -0.1 {h2+60n+tedge} {chigh} {h2+140n} {chigh} {h2+140n+tedge} -0.1)
xlight diode_sig diode_ref light vrst vddpix bench_light

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
.control
set num_threads=1
save v(outp) v(outn) v(col_sig) v(col_ref) v(vcm) v(valid) v(row) v(pd) v(xchan.s_az) v(xchan.s_col) v(xchan.s_rst) v(xchan.s_g4) v(xchan.az) v(wit_sig) v(wit_ref)
tran 0.5n 2.6u
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata read_g1.dat v(outp) v(outn) v(col_sig) v(col_ref) v(vcm) v(valid) v(row) v(pd) v(xchan.s_az) v(xchan.s_col) v(xchan.s_rst) v(xchan.s_g4) v(xchan.az) v(wit_sig) v(wit_ref)
.endc
.end
