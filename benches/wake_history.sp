wake_history -- a read cut by PD, the read again after the wake, and a read from idle
* ==============================================================================
* wake_history.sp -- reads after an interrupted read and after the hold limit
* ==============================================================================

.include cells/channel.spice
.include cells/sequencer_rtl.spice
.include benches/include/harness.spice
.include benches/include/witness.spice

* ------------------------------------------------------------------------------
* Schedule, in ph2 rising edges t(n) = 25.5 ns + n x 50 ns
* ------------------------------------------------------------------------------
* The wake and the first two reads are those of the wake bench (holds h1,
* h2). The third read is cut by PD from 76 ns into its amplify phase for
* 76 ns; row stays high, so the same read is taken again after the wake
* (hold h4), then twice more (h5, h6). Row then stays low past the 40-cycle
* hold limit, and a read is requested on the first idle cycle.
.param tc = 50n
.param t0 = 25.5n
.param tedge = 0.5n
.param trel = {t0 + 4*tc + 0.7n}
.param tpre = {t0 + 7*tc}
.param h1 = {t0 + 20*tc}
.param h2 = {h1 + 14*tc}
.param tcut = {t0 + 42*tc + 76n}
.param tres = {tcut + 76n}
.param tpre2 = {t0 + 48*tc}
.param h4 = {t0 + 61*tc}
.param h5 = {h4 + 14*tc}
.param h6 = {h5 + 14*tc}
.param treq = {h6 + 40*tc + 10n}


.param csettle = 0.232

* ------------------------------------------------------------------------------
* Pins
* ------------------------------------------------------------------------------
vpd  pd_src  0 pwl(0 0 2n 0 {2n+tedge} {vdd} {trel} {vdd} {trel+tedge} 0
+ {tcut} 0 {tcut+tedge} {vdd} {tres} {vdd} {tres+tedge} 0)
vg4  g4_src  0 pwl(0 0 20n 0 {20n+tedge} {vdd})
vrow row_src 0 pwl(0 0 20n 0 {20n+tedge} {vdd}
+ {h1+10n} {vdd} {h1+10n+tedge} 0 {h1+60n} 0 {h1+60n+tedge} {vdd}
+ {h2+10n} {vdd} {h2+10n+tedge} 0 {h2+60n} 0 {h2+60n+tedge} {vdd}
+ {h4+10n} {vdd} {h4+10n+tedge} 0 {h4+60n} 0 {h4+60n+tedge} {vdd}
+ {h5+10n} {vdd} {h5+10n+tedge} 0 {h5+60n} 0 {h5+60n+tedge} {vdd}
+ {h6+10n} {vdd} {h6+10n+tedge} 0 {treq} 0 {treq+tedge} {vdd})

* ------------------------------------------------------------------------------
* Light
* ------------------------------------------------------------------------------
* 80 ns from 10 ns after each pixel reset release, the PRE releases included;
* the servo sets the first window's charge and every later one repeats it.
* The read from idle integrates from the release of the sixth read's reset.
vlight light 0 pwl(0 -0.1
+ {tpre+10n}  -0.1 {tpre+10n+tedge}  {csettle} {tpre+90n}  {csettle} {tpre+90n+tedge}  -0.1
+ {h1+60n}    -0.1 {h1+60n+tedge}    {csettle} {h1+140n}   {csettle} {h1+140n+tedge}   -0.1
+ {h2+60n}    -0.1 {h2+60n+tedge}    {csettle} {h2+140n}   {csettle} {h2+140n+tedge}   -0.1
+ {tpre2+10n} -0.1 {tpre2+10n+tedge} {csettle} {tpre2+90n} {csettle} {tpre2+90n+tedge} -0.1
+ {h4+60n}    -0.1 {h4+60n+tedge}    {csettle} {h4+140n}   {csettle} {h4+140n+tedge}   -0.1
+ {h5+60n}    -0.1 {h5+60n+tedge}    {csettle} {h5+140n}   {csettle} {h5+140n+tedge}   -0.1
+ {h6+60n}    -0.1 {h6+60n+tedge}    {csettle} {h6+140n}   {csettle} {h6+140n+tedge}   -0.1)
vfirst first 0 pwl(0 0 {tpre+5n} 0 {tpre+5n+tedge} 1 {tpre+85n} 1 {tpre+85n+tedge} 0)
xlight diode_sig diode_ref light first vrst vddpix bench_light_repeat

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
.control
set num_threads=1
save v(outp) v(outn) v(col_sig) v(col_ref) v(vcm) v(valid) v(row) v(pd) v(xchan.s_az) v(xchan.s_col) v(xchan.s_rst) v(xchan.s_g4) v(xchan.az) v(xlight.qwin) v(wit_sig) v(wit_ref)
tran 0.5n 7.23u
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata wake_history.dat v(outp) v(outn) v(col_sig) v(col_ref) v(vcm) v(valid) v(row) v(pd) v(xchan.s_az) v(xchan.s_col) v(xchan.s_rst) v(xchan.s_g4) v(xchan.az) v(xlight.qwin) v(wit_sig) v(wit_ref)
.endc
.end
