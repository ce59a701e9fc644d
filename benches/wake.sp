wake -- PD release, then the same lit gain-4 read until the samples agree
* ==============================================================================
* wake.sp -- wake-up read against the converged read
* ==============================================================================

.include cells/channel.spice
.include cells/sequencer_rtl.spice
.include benches/include/harness.spice
.include benches/include/wake_schedule.spice

* The first read decides the wake figure; the later two give the converged
* sample.

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
.control
set num_threads=1
save v(outp) v(outn) v(col_sig) v(col_ref) v(vcm) v(valid) v(row) v(pd) v(xchan.s_az) v(xchan.s_col) v(xchan.s_rst) v(xchan.s_g4) v(xchan.az) v(xchan.en) v(xchan.cmfb) v(xchan.vbtail) v(xlight.qwin)
tran 0.5n 2.53u
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata wake.dat v(outp) v(outn) v(col_sig) v(col_ref) v(vcm) v(valid) v(row) v(pd) v(xchan.s_az) v(xchan.s_col) v(xchan.s_rst) v(xchan.s_g4) v(xchan.az) v(xchan.en) v(xchan.cmfb) v(xchan.vbtail) v(xlight.qwin)
.endc
.end
