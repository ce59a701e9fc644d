read_g4 -- dark, low, settling and full-scale reads at gain 4
* ==============================================================================
* read_g4.sp -- channel reads at gain 4
* ==============================================================================

.include cells/channel.spice
.include cells/sequencer_rtl.spice
.include benches/include/harness.spice

* ------------------------------------------------------------------------------
* Schedule, in ph2 rising edges t(n) = 25.5 ns + n x 50 ns
* ------------------------------------------------------------------------------
* PD is released just after t(4). The first read (dark) is requested across
* the release and held at t(21); each further read is requested one cycle
* after the previous hold and held 14 cycles later.
.param tc = 50n
.param t0 = 25.5n
.param trel = {t0 + 4*tc + 0.7n}
.param h1 = {t0 + 21*tc}
.param h2 = {h1 + 14*tc}
.param h3 = {h2 + 14*tc}
.param h4 = {h3 + 14*tc}
.param tedge = 0.5n

* light: the pixel conversion gain moves with the corner, so the charge for a
* 0.5 V settling step is set per corner (picked by the pixel supply)
.param corner_light = {vddpix < 3.15 ? 1.13 : (vddpix > 3.45 ? 0.83 : 1.0)}
.param ilow    = {9.75n * corner_light}
.param isettle = {38.6n * corner_light}
.param ifull   = {39.8n * corner_light}

* ------------------------------------------------------------------------------
* Pins
* ------------------------------------------------------------------------------
vpd  pd_src  0 pwl(0 {vdd} {trel} {vdd} {trel+tedge} 0)
vg4  g4_src  0 {vdd}
vrow row_src 0 pwl(0 {vdd}
+ {h1+10n} {vdd} {h1+10n+tedge} 0 {h1+60n} 0 {h1+60n+tedge} {vdd}
+ {h2+10n} {vdd} {h2+10n+tedge} 0 {h2+60n} 0 {h2+60n+tedge} {vdd}
+ {h3+10n} {vdd} {h3+10n+tedge} 0 {h3+60n} 0 {h3+60n+tedge} {vdd}
+ {h4+10n} {vdd} {h4+10n+tedge} 0)

* photocurrent between the pixel reset release and the next auto-zero
iphsig diode_sig 0 pwl(0 0
+ {h1+80n} 0 {h1+80n+tedge} {ilow}    {h1+230n} {ilow}    {h1+230n+tedge} 0
+ {h2+80n} 0 {h2+80n+tedge} {isettle} {h2+230n} {isettle} {h2+230n+tedge} 0
+ {h3+80n} 0 {h3+80n+tedge} {ifull}   {h3+230n} {ifull}   {h3+230n+tedge} 0)
iphref diode_ref 0 0

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
.control
set num_threads=1
save v(outp) v(outn) v(col_sig) v(col_ref) v(vcm) v(valid) v(row) v(pd) v(xchan.s_az) v(xchan.s_col) v(xchan.s_rst) v(xchan.s_g4)
tran 0.5n 3.4u
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata read_g4.dat v(outp) v(outn) v(col_sig) v(col_ref) v(vcm) v(valid) v(row) v(pd) v(xchan.s_az) v(xchan.s_col) v(xchan.s_rst) v(xchan.s_g4)
.endc
.end
