* ==============================================================================
* wake_schedule.spice -- wake-up and repeated lit reads, pins and light
* ==============================================================================

* ------------------------------------------------------------------------------
* Schedule, in ph2 rising edges t(n) = 25.5 ns + n x 50 ns
* ------------------------------------------------------------------------------
* PD falls 0.7 ns after t(4), the worst case for the synchroniser, and row is
* held high across the release. The sequencer holds the pixel in reset until
* t(7) and the first read is held at t(20). Each later read is requested as
* soon as the previous hold starts: row falls 10 ns after valid and rises one
* cycle later, so every read takes 14 cycles. The including deck sets how
* many reads are taken by where its run stops.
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

* ------------------------------------------------------------------------------
* Light
* ------------------------------------------------------------------------------
* 80 ns from 10 ns after each pixel reset release: the PRE release for the
* first read, the first hold cycle's for the next. The servo sets the first
* window's charge and every later window repeats it.
vlight   light    light_on pwl(0 -0.1 {tpre+10n} -0.1 {tpre+10n+tedge} {csettle} {tpre+90n} {csettle} {tpre+90n+tedge} -0.1)
vlighton light_on 0        pulse(0 {csettle+0.1} {h1+60n} {tedge} {tedge} {80n-tedge} {period})
vfirst   first    0        pwl(0 0 {tpre+5n} 0 {tpre+5n+tedge} 1 {tpre+85n} 1 {tpre+85n+tedge} 0)
xlight diode_sig diode_ref light first vrst vddpix bench_light_repeat

