cm -- output common mode through full-scale reads and whole holds
* ==============================================================================
* cm.sp -- output common mode at gain 1 and gain 4
* ==============================================================================

.include cells/channel.spice
.include cells/sequencer_rtl.spice
.include benches/include/harness.spice

* ------------------------------------------------------------------------------
* Schedule, in ph2 rising edges t(n) = 25.5 ns + n x 50 ns
* ------------------------------------------------------------------------------
* A gain-1 read from wake-up is held from t(20) until the sequencer drops
* valid after 40 cycles (t(60)); a gain-4 read is then requested from idle,
* accepted at t(62), held from t(74) and dropped at t(114).
.param tc = 50n
.param t0 = 25.5n
.param trel = {t0 + 4*tc + 0.7n}
.param tpre = {t0 + 7*tc}
.param h1 = {t0 + 20*tc}
.param tedge = 0.5n

* column differences of the two full-scale reads
.param cg1 = 0.468
.param cg4 = 0.241

* ------------------------------------------------------------------------------
* Pins
* ------------------------------------------------------------------------------
vpd  pd_src  0 pwl(0 0 2n 0 {2n+tedge} {vdd} {trel} {vdd} {trel+tedge} 0)
vg4  g4_src  0 pwl(0 {vdd} 20n {vdd} {20n+tedge} 0 {h1+20*tc} 0 {h1+20*tc+tedge} {vdd})
vrow row_src 0 pwl(0 0 20n 0 {20n+tedge} {vdd} {h1+10n} {vdd} {h1+10n+tedge} 0
+ {h1+41*tc+10n} 0 {h1+41*tc+10n+tedge} {vdd} {h1+54*tc+10n} {vdd} {h1+54*tc+10n+tedge} 0)

* light for the gain-1 read after the PRE reset release, for the gain-4 read
* in the first read's hold, after its reset release
vlight light 0 pwl(0 -0.1 {tpre+10n} -0.1 {tpre+10n+tedge} {cg1} {tpre+90n} {cg1} {tpre+90n+tedge} -0.1
+ {h1+34*tc} -0.1 {h1+34*tc+tedge} {cg4} {h1+37*tc} {cg4} {h1+37*tc+tedge} -0.1)
xlight diode_sig diode_ref light vrst vddpix bench_light

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
.control
set num_threads=1
save v(outp) v(outn) v(col_sig) v(col_ref) v(vcm) v(valid) v(row) v(pd) v(xchan.s_az) v(xchan.s_col) v(xchan.s_rst) v(xchan.s_g4) v(xchan.az)
tran 0.5n 5.8u
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata cm.dat v(outp) v(outn) v(col_sig) v(col_ref) v(vcm) v(valid) v(row) v(pd) v(xchan.s_az) v(xchan.s_col) v(xchan.s_rst) v(xchan.s_g4) v(xchan.az)
.endc
.end
