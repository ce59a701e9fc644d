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
* The release and the first read are those of the wake bench. Each later read
* is requested as soon as the previous hold starts: row falls 10 ns after
* valid and rises one cycle later, so every read takes 14 cycles and the
* holds fall at h1 + k x 700 ns. The run stops after the twelfth sample.
.param tc = 50n
.param t0 = 25.5n
.param trel = {t0 + 4*tc + 0.7n}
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

* Light during power-down for the first read, and for 80 ns after each pixel
* reset release for the next, so every read sees the same column step.
vlight   light    light_on pwl(0 -0.1 50n -0.1 {50n+tedge} {csettle} 200n {csettle} {200n+tedge} -0.1)
vlighton light_on 0        pulse(0 {csettle+0.1} {h1+60n} {tedge} {tedge} {80n-tedge} {period})
xlight diode_sig diode_ref light vrst vddpix bench_light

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
