linearity -- reads at five gain-4 and three gain-1 photocharges, for the model
* ==============================================================================
* linearity.sp -- channel reads lit by fixed photocurrent pulses
* ==============================================================================

.include cells/channel.spice
.include cells/sequencer_rtl.spice
.include benches/include/harness.spice

* ------------------------------------------------------------------------------
* Schedule, in ph2 rising edges t(n) = 25.5 ns + n x 50 ns
* ------------------------------------------------------------------------------
* PD is released 0.7 ns after t(4), while ph2 is high. The wake read (dark,
* gain 4) is held at t(20), and read k is requested 60 ns after hold h(k),
* lit for tpulse from then on, and held 14 cycles after h(k).
.param tc = 50n
.param t0 = 25.5n
.param trel = {t0 + 4*tc + 0.7n}
.param h1 = {t0 + 20*tc}
.param h2 = {h1 + 14*tc}
.param h3 = {h2 + 14*tc}
.param h4 = {h3 + 14*tc}
.param h5 = {h4 + 14*tc}
.param h6 = {h5 + 14*tc}
.param h7 = {h6 + 14*tc}
.param h8 = {h7 + 14*tc}
.param h9 = {h8 + 14*tc}
.param tedge = 0.5n
.param tpulse = 40n

* ------------------------------------------------------------------------------
* Photocharges
* ------------------------------------------------------------------------------
* Full scale is the charge that moves the model's signal column 0.25 V below
* the dark one (gain 4) or 0.5 V (gain 1); the linearity script sets both
* from the model's parameters. Reads 1 to 5 are at gain 4 and 0, 16, 32, 48
* and 63 of 63 steps of full scale, reads 6 to 8 at gain 1 and 21, 42 and 63.
.param full_scale_g4 = 4.9f
.param full_scale_g1 = 10f
.param charge1 = 0
.param charge2 = {full_scale_g4 * 16 / 63}
.param charge3 = {full_scale_g4 * 32 / 63}
.param charge4 = {full_scale_g4 * 48 / 63}
.param charge5 = {full_scale_g4}
.param charge6 = {full_scale_g1 * 21 / 63}
.param charge7 = {full_scale_g1 * 42 / 63}
.param charge8 = {full_scale_g1}

.meas tran charge1_fc param = 'charge1 * 1e15'
.meas tran charge2_fc param = 'charge2 * 1e15'
.meas tran charge3_fc param = 'charge3 * 1e15'
.meas tran charge4_fc param = 'charge4 * 1e15'
.meas tran charge5_fc param = 'charge5 * 1e15'
.meas tran charge6_fc param = 'charge6 * 1e15'
.meas tran charge7_fc param = 'charge7 * 1e15'
.meas tran charge8_fc param = 'charge8 * 1e15'

* ------------------------------------------------------------------------------
* Pins
* ------------------------------------------------------------------------------
vpd  pd_src  0 pwl(0 0 2n 0 {2n+tedge} {vdd} {trel} {vdd} {trel+tedge} 0)
vg4  g4_src  0 pwl(0 0 20n 0 {20n+tedge} {vdd} {h6+10n} {vdd} {h6+10n+tedge} 0)
vrow row_src 0 pwl(0 0 20n 0 {20n+tedge} {vdd}
+ {h1+10n} {vdd} {h1+10n+tedge} 0 {h1+60n} 0 {h1+60n+tedge} {vdd}
+ {h2+10n} {vdd} {h2+10n+tedge} 0 {h2+60n} 0 {h2+60n+tedge} {vdd}
+ {h3+10n} {vdd} {h3+10n+tedge} 0 {h3+60n} 0 {h3+60n+tedge} {vdd}
+ {h4+10n} {vdd} {h4+10n+tedge} 0 {h4+60n} 0 {h4+60n+tedge} {vdd}
+ {h5+10n} {vdd} {h5+10n+tedge} 0 {h5+60n} 0 {h5+60n+tedge} {vdd}
+ {h6+10n} {vdd} {h6+10n+tedge} 0 {h6+60n} 0 {h6+60n+tedge} {vdd}
+ {h7+10n} {vdd} {h7+10n+tedge} 0 {h7+60n} 0 {h7+60n+tedge} {vdd}
+ {h8+10n} {vdd} {h8+10n+tedge} 0 {h8+60n} 0 {h8+60n+tedge} {vdd}
+ {h9+10n} {vdd} {h9+10n+tedge} 0)

* Photocurrent out of the signal diode; each trapezoid holds charge k
* exactly. The reference diode stays dark.
.param i1 = {charge1 / tpulse}
.param i2 = {charge2 / tpulse}
.param i3 = {charge3 / tpulse}
.param i4 = {charge4 / tpulse}
.param i5 = {charge5 / tpulse}
.param i6 = {charge6 / tpulse}
.param i7 = {charge7 / tpulse}
.param i8 = {charge8 / tpulse}
iphoto diode_sig 0 pwl(0 0
+ {h1+60n} 0 {h1+60n+tedge} {i1} {h1+60n+tpulse} {i1} {h1+60n+tpulse+tedge} 0
+ {h2+60n} 0 {h2+60n+tedge} {i2} {h2+60n+tpulse} {i2} {h2+60n+tpulse+tedge} 0
+ {h3+60n} 0 {h3+60n+tedge} {i3} {h3+60n+tpulse} {i3} {h3+60n+tpulse+tedge} 0
+ {h4+60n} 0 {h4+60n+tedge} {i4} {h4+60n+tpulse} {i4} {h4+60n+tpulse+tedge} 0
+ {h5+60n} 0 {h5+60n+tedge} {i5} {h5+60n+tpulse} {i5} {h5+60n+tpulse+tedge} 0
+ {h6+60n} 0 {h6+60n+tedge} {i6} {h6+60n+tpulse} {i6} {h6+60n+tpulse+tedge} 0
+ {h7+60n} 0 {h7+60n+tedge} {i7} {h7+60n+tpulse} {i7} {h7+60n+tpulse+tedge} 0
+ {h8+60n} 0 {h8+60n+tedge} {i8} {h8+60n+tpulse} {i8} {h8+60n+tpulse+tedge} 0)

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
.control
set num_threads=1
save v(outp) v(outn) v(col_sig) v(col_ref) v(diode_sig) v(valid) v(row) v(pd) v(xchan.s_az) v(xchan.s_col) v(xchan.s_rst) v(xchan.s_g4) v(xchan.az)
tran 0.5n 6.8u
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata linearity.dat v(outp) v(outn) v(col_sig) v(col_ref) v(diode_sig) v(valid) v(row) v(pd) v(xchan.s_az) v(xchan.s_col) v(xchan.s_rst) v(xchan.s_g4) v(xchan.az)
.endc
.end
