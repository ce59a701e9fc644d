wake_reads -- PD release, then twelve lit gain-4 reads back to back
* ==============================================================================
* wake_reads.sp -- wake-up followed by repeated reads
* ==============================================================================

.include cells/channel.spice
.include cells/sequencer_rtl.spice
.include benches/include/harness.spice
.include benches/include/wake_schedule.spice

* The reads are those of the wake bench, twelve in place of three, so that a
* circuit that converges more slowly is seen converged. The run stops after
* the twelfth sample.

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
