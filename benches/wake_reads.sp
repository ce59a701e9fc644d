wake_reads -- PD release, then twelve lit gain-4 reads back to back
* ==============================================================================
* wake_reads.sp -- wake-up followed by repeated reads
* ==============================================================================

.include cells/channel.spice
.include cells/sequencer_rtl.spice
.include benches/include/harness.spice

* ------------------------------------------------------------------------------
* Schedule, in ph2 rising edges t(n) = 25.5 ns + n x 50 ns
* ------------------------------------------------------------------------------
* The release, the light and the reads are those of the wake bench, twelve
* reads in place of three, so that a circuit that converges more slowly is
* seen converged. The run stops after the twelfth sample.
.param tc = 50n
.param t0 = 25.5n
.param trel = {t0 + 4*tc + 0.7n}
.param tpre = {t0 + 7*tc}
.param h1 = {t0 + 20*tc}
.param period = {14*tc}
.param tedge = 0.5n

.param csettle = 0.232

* ------------------------------------------------------------------------------
* Pins
* ------------------------------------------------------------------------------
vpd  pd_src  0 pwl(0 0 2n 0 {2n+tedge} {vdd} {trel} {vdd} {trel+tedge} 0)
vg4  g4_src  0 pwl(0 0 20n 0 {20n+tedge} {vdd})

* row rises at 20 ns and drops for 50 ns after every hold
vrow     row_src row_on pulse({vdd} 0 {h1+10n} {tedge} {tedge} {50n-tedge} {period})
vrowon   row_on  0      pwl(0 {-vdd} 20n {-vdd} {20n+tedge} 0)

* 80 ns from 10 ns after each pixel reset release: the PRE release for the
* first read, the first hold cycle's for the next. The servo sets the first
* window's charge and every later window repeats it.
vlight   light    light_on pwl(0 -0.1 {tpre+10n} -0.1 {tpre+10n+tedge} {csettle} {tpre+90n} {csettle} {tpre+90n+tedge} -0.1)
vlighton light_on 0        pulse(0 {csettle+0.1} {h1+60n} {tedge} {tedge} {80n-tedge} {period})
vfirst   first    0        pwl(0 0 {tpre+5n} 0 {tpre+5n+tedge} 1 {tpre+85n} 1 {tpre+85n+tedge} 0)
xlight diode_sig diode_ref light first vrst vddpix bench_light_repeat

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
.control
set num_threads=1
save v(outp) v(outn) v(col_sig) v(col_ref) v(vcm) v(valid) v(row) v(pd) v(xchan.s_az) v(xchan.s_col) v(xchan.s_rst) v(xchan.s_g4) v(xchan.az) v(xchan.en) v(xchan.cmfb) v(xchan.vbtail)
tran 0.5n 8.85u
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata wake_reads.dat v(outp) v(outn) v(col_sig) v(col_ref) v(vcm) v(valid) v(row) v(pd) v(xchan.s_az) v(xchan.s_col) v(xchan.s_rst) v(xchan.s_g4) v(xchan.az) v(xchan.en) v(xchan.cmfb) v(xchan.vbtail)
.endc
.end
