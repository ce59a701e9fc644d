read_g4 -- dark, low, settling and full-scale reads at gain 4
* ==============================================================================
* read_g4.sp -- channel reads at gain 4
* ==============================================================================

.include cells/channel.spice
.include cells/sequencer_rtl.spice
.include benches/include/harness.spice
.include benches/include/witness.spice

* ------------------------------------------------------------------------------
* Schedule, in ph2 rising edges t(n) = 25.5 ns + n x 50 ns
* ------------------------------------------------------------------------------
* PD is released 0.7 ns after t(4), while ph2 is high, so the gated clock
* gives the synchroniser an edge at the release itself. The first read (dark)
* is requested before the release and held at t(20); each further read is
* requested one cycle after the previous hold and held 14 cycles later.
.param tc = 50n
.param t0 = 25.5n
.param trel = {t0 + 4*tc + 0.7n}
.param h1 = {t0 + 20*tc}
.param h2 = {h1 + 14*tc}
.param h3 = {h2 + 14*tc}
.param h4 = {h3 + 14*tc}
.param tedge = 0.5n

* column differences of the lit reads
.param clow   = 0.06
.param csettle = 0.234
.param cfull  = 0.24

* ------------------------------------------------------------------------------
* Pins
* ------------------------------------------------------------------------------
vpd  pd_src  0 pwl(0 0 2n 0 {2n+tedge} {vdd} {trel} {vdd} {trel+tedge} 0)
vg4  g4_src  0 pwl(0 0 20n 0 {20n+tedge} {vdd})
vrow row_src 0 pwl(0 0 20n 0 {20n+tedge} {vdd}
+ {h1+10n} {vdd} {h1+10n+tedge} 0 {h1+60n} 0 {h1+60n+tedge} {vdd}
+ {h2+10n} {vdd} {h2+10n+tedge} 0 {h2+60n} 0 {h2+60n+tedge} {vdd}
+ {h3+10n} {vdd} {h3+10n+tedge} 0 {h3+60n} 0 {h3+60n+tedge} {vdd}
+ {h4+10n} {vdd} {h4+10n+tedge} 0)

* light for 80 ns after the pixel reset release, so the column has settled
* when auto-zero starts 200 ns after hold
vlight light 0 pwl(0 -0.1
+ {h1+60n} -0.1 {h1+60n+tedge} {clow}    {h1+140n} {clow}    {h1+140n+tedge} -0.1
+ {h2+60n} -0.1 {h2+60n+tedge} {csettle} {h2+140n} {csettle} {h2+140n+tedge} -0.1
+ {h3+60n} -0.1 {h3+60n+tedge} {cfull}   {h3+140n} {cfull}   {h3+140n+tedge} -0.1)
xlight diode_sig diode_ref light vrst vddpix bench_light

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
.control
set num_threads=1
save v(outp) v(outn) v(col_sig) v(col_ref) v(vcm) v(valid) v(row) v(pd) v(xchan.s_az) v(xchan.s_col) v(xchan.s_rst) v(xchan.s_g4) v(xchan.az) v(wit_sig) v(wit_ref)
tran 0.5n 3.3u
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata read_g4.dat v(outp) v(outn) v(col_sig) v(col_ref) v(vcm) v(valid) v(row) v(pd) v(xchan.s_az) v(xchan.s_col) v(xchan.s_rst) v(xchan.s_g4) v(xchan.az) v(wit_sig) v(wit_ref)
.endc
.end
