=========================================
oricol design review
=========================================

1. Findings
===========

The architecture was reviewed before design work by reading it against the
specification, and each finding was fixed in the plan (R1 to R8). The first
transistor-level channel was then reviewed from its netlists and waveforms
(C1 to C4, D1 to D6), and the plan of the drawn core and the model from its
sections on matching, routing and the model (L1 to L4). The built channel with
its drawn core, model, sequencer flow and datasheet was reviewed next (V1 to
V10). The wake and noise work was reviewed from its benches, a reproduced
noise run and an operating point of the bias block (N1 to N4), and the noise
budget and power plan from runs of an auto-zero-configured PGA, the poly
resistor and the column at ss (P1 to P4). Gate-level and transistor runs of
the synthesised sequencer then found two gaps in the datasheet (S1). The table
gives each failing case, its severity, the fix and the test or run that covers
it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Cr clocked at 20 MHz through ``amp`` and ``hold`` loads each output
       with 1 Mohm and kicks a 0.5 V gain-4 sample by about 9 mV a period;
       the gain reads 0.4 to 2.5% low.
     - high
     - Cr is clocked only in ``az`` and ``rst`` (``s_crclk``) and parked on
       vcm and vbtail through ``amp`` and ``hold``, where Cc alone senses.
     - ``read_g4.settle_ns`` and ``read_g4.gain`` at every corner; ``cm``
       holds each sample for the whole 2 us hold and prints its drift.
   * - R2
     - At ss, 1.62 V, -20 C a standard transmission gate leaves a dead band
       from about 0.75 to 1.15 V, so auto-zero, precharge, pedestal and the
       gain-1 section stall.
     - high
     - Every switch on a node between 0.5 and 1.4 V is an lvt transmission
       gate (``tgate``) sized for 5 kohm at that corner.
     - ``switch`` sweeps the on-resistance over 0.4 to 1.5 V at every corner
       and prints the worst; ``read_g4`` and ``read_g1`` at ss.
   * - R3
     - The sequencer current is unseen in an RTL co-simulation, and the clock
       toggling in power-down costs about 11 uA at ff.
     - high
     - ph1 and ph2 are gated with ``pd`` at the phase driver's first gate; the
       sequencer is budgeted 15 uA active and 0.3 uA in power-down; ``power``
       runs the synthesised sequencer as kit cells at transistor level.
     - ``power.pd_ua`` at ff with the clock running; ``power.active_ua`` at
       tt.
   * - R4
     - An asynchronous PD release can let the state flops leave reset on
       different edges and skip ``pre``.
     - high
     - Two-flop synchroniser on ph2; bias and precharge start from the raw
       pin; ``pre`` lasts 5 cycles after the synchronised release.
     - ``wake`` releases PD 0.7 ns after a ph2 rising edge.
   * - R5
     - Two minimum inverters give 40 to 70 ps between early and late phases
       at ff, so a column switch can open while the summing-node switch
       still conducts.
     - medium
     - The late phase is made from the auto-zero switch gate itself
       (interlock) plus a designed delay; true and complement come from
       matched drivers.
     - ``phase_driver`` prints the early-to-late skew at ff and ss.
   * - R6
     - ``bias_start`` probed the OTA tail, which stays off until ``az``.
     - medium
     - The bench probes the bias block's vbtail replica current with the
       precharge load connected.
     - ``bias_start.settle_ns`` at every corner.
   * - R7
     - A pedestal of 0.28 Cu is no unit ratio, and a half-scale wake read
       lands near 0 V, proving nothing about settling.
     - medium
     - Cu is four quarter units and the pedestal is one quarter unit; the
       settle and wake reads move the output 0.5 V.
     - ``read_g4`` and ``wake`` print ``step_v`` and fail outside 0.475 to
       0.525 V.
   * - R8
     - In the AC loop-break benches the summing nodes and ``cmfb`` see only
       capacitors, so the operating point is set by leakage.
     - medium
     - Both loops are closed at DC only: 1 GH across each Cf, a DC short
       that is open at the loop crossover (a 1 Tohm resistor let switch
       leakage set the operating point at ff), and ``cmfb`` at vbtail plus
       the output CM error through 1 GH.
     - ``loop_dm`` and ``loop_cm`` at every corner, failing unless both
       outputs sit within 40 mV of vcm.
   * - C1
     - Settling judged against the held output passes a slow tail that
       ``hold`` freezes: a 45 ns tail reaches 0.1% at 341 ns, yet lies within
       0.1% of its own frozen value at 295 ns.
     - high
     - The final value is extrapolated from three points of the amplify
       tail (150, 200 and 250 ns), and a read not inside the band when held
       is carried on along its own time constant.
     - ``read_g4.settle_ns`` and ``wake.settle_ns``; the test
       ``read_g4_frozen_tail`` of the measurement scripts.
   * - C2
     - An unlimited hold lets ``cmfb`` drift on leakage (5 mV/us for 1 nA),
       past 40 mV after 8 us, while the bench stops at 2 us.
     - high
     - ``hold`` lasts at most 40 cycles (2 us); then ``valid`` falls and the
       channel returns to precharge. The CMFB discharge switches are
       standard (not lvt) devices.
     - ``cm`` holds each read until ``valid`` falls and prints the hold
       length.
   * - C3
     - The sequencer's reset state serves both power-down and sync, so
       ``sel`` and precharge stay on in power-down: the column rises and
       precharge fights the discharge switches from vcm.
     - high
     - The row driver and the phase driver gate ``sel`` and precharge with the
       raw ``pd``; ``power.pd_ua`` adds the vcm and vrst currents;
       ``col_max_v`` covers the power-down interval.
     - ``power.pd_ua`` at ff; ``read_g4.col_max_v`` at every corner.
   * - C4
     - A ``row`` pulse during power-down or sync is lost, because the clock
       is gated and the sequencer is held in reset.
     - medium
     - ``row`` is a level request, held by the host until ``valid`` rises;
       ``g4`` is latched at acceptance, and nothing is kept through
       power-down.
     - ``wake`` holds ``row`` across the release; the read measurement fails
       if ``row`` falls before ``valid``.
   * - D1
     - The clocked CMFB's own equilibrium lay 15 to 20 mV from vcm, so the
       four CMFB clocks of ``az`` and ``rst`` walked the output CM away from
       the precharged state (17 mV at tt, 23 mV at ff).
     - high
     - Two causes, each fixed: about 1 fC of charge injection a period from
       the wide lvt transmission gates, which only Cr removes again, and a
       vbp reference whose cascode ran at twice the OTA cascodes' density.
       The Cr switches are near-minimum lvt devices, NMOS only on the
       ``cmfb`` side with half-width dummies, and the reference cascode
       matches the OTA's density. The nominal CM error is 1 to 5 mV.
     - ``wake`` prints the output CM at the OTA enable and at the end of
       ``rst``; ``cm`` at every corner and crossing.
   * - D2
     - ``read_g4.gain`` read 3.9749 at ss, within 0.07% of the 3.96 limit.
     - high
     - An ideal OTA gave the same gain, so the OTA was not the cause. The
       read measurement took the signal column at the column gate's falling
       edge, under that switch's turn-off kick, which never reaches the
       sample. It now reads the column 0.5 ns before the auto-zero gate
       falls, where bottom-plate sampling freezes the charge. The gain is
       3.997 at ss on the extracted core.
     - ``read_g4.gain`` at every corner and crossing; the test
       ``read_g4_known_answer`` of the measurement scripts, whose column
       carries a kick that a reading at the column edge turns into a gain
       of 4.42; ``ota_gain`` prints the OTA's gain at the ends of the
       read's swing.
   * - D3
     - The OTA saturated in ``sel``: with the column switches closed, the
       pedestal stepped and auto-zero open, the column's fall to the signal
       level was amplified by 4, and the differential output reached -1.0 V
       at ss. The next ``az`` started from saturation and kicked both
       columns, so the sampled signal level moved.
     - medium
     - ``sel`` precharges as ``idle`` does: the outputs sit at vcm, the
       summing nodes follow through the auto-zero switches, and Cs follows
       the column. The pedestal returns at the start of ``sel``.
     - ``read_g4.between_max_v`` (row ``between_reads``, at most 1 V) at
       every corner; the sequencer bench expects precharge in ``sel``.
   * - D4
     - The bench light was picked from the pixel supply, so a crossing whose
       supply does not pair with its process got the wrong light, and the
       settle step left 0.475 to 0.525 V before any figure was measured.
     - medium
     - The light stops when the column difference of two bench replica
       pixels, whose gates copy the two diodes, reaches the wanted level, so
       every corner and crossing gets the same column step.
     - ``make crossings`` prints every figure of ``read_g4``, ``wake`` and
       ``cm`` at each crossing.
   * - D5
     - ``benches/seq_gl_check.sp`` was run by nothing.
     - low
     - It is the bench ``seq_gl``, which compares the synthesised sequencer
       at transistor level with the RTL cycle by cycle.
     - ``seq_gl.mismatches`` (row ``seq_gl_match``) at every corner.
   * - D6
     - The output CM spread under mismatch was 14 to 16 mV sigma at ff, and
       3 or 4 of 16 samples of other seeds lay outside 40 mV.
     - high
     - A threshold-shift sensitivity run of the bias and OTA found the vbp
       reference dominant (its diode 12.3 mV of sigma, its feed 6.5 mV), all
       divided by the gm of a 25 uA controlled tail. The tail is now nine
       tenths controlled (45 of 50 uA), and the vbp reference runs at 20 uA
       with four times the area.
     - ``make mismatch``: 30 samples of ``cm`` at ss and ff, mean + 3 sigma
       under 40 mV at both gains; the CI rows at eight samples.
   * - L1
     - 0.09 fF of net coupling from ``sp`` to ``outn`` in the drawn core
       would fail ``gain_g4``.
     - high
     - In ``pga_core`` the input pair rows lie at the bottom of the stack, so
       no other net's vertical wire passes them, and the inputs and ``cmfb``
       run between VSS tracks. The extraction shows no coupling from the
       inputs to the outputs or to any switch control, and ``cmfb`` couples
       5.17 fF to ``outn`` against 5.16 fF to ``outp``.
     - ``gain_g4`` and ``gain_g1`` on the extracted core at every corner.
   * - L2
     - Unbalanced coupling from ``crr`` and ``crr_b`` onto the parked
       ``cmfb`` stays on Cc after the last refresh edge (about 9 mV of
       output CM per fF).
     - high
     - Each switch control runs on the track and spine beside its
       complement. The extraction gives 0.13 fF (``crr``) against 0.31 fF
       (``crr_b``), 0.24 against 0.34 fF (``crs``, ``crs_b``) and 0.23
       against 0.21 fF (``pre``, ``pre_b``) onto ``cmfb``, about 2 mV of
       output CM at most.
     - ``cm`` with mismatch and ``read_g4`` on the extracted core at every
       corner.
   * - L3
     - A 3 mV model error at gain 4 is 0.75 mV at the column, 0.3% of the
       settle read's column step. The diode's voltage-dependent capacitance
       changes the step by about 1.8%, and a model without the OTA's DC gain
       is 1.6 mV off at tt.
     - high
     - The ``model`` bench makes a pixel and column load run (column and
       replica column against the diode, diode capacitance, reset level,
       column time constant and slew, the column's coupling onto the diode),
       an open-loop OTA run with its capacitors (A0, gm, slew current, load),
       a capacitor network run and a bias run, and the model's gain is
       (Cs/Cf)/(1 + 1/(A0 beta)). Two misses on the way are design notes 42
       and 43.
     - ``model.agree_mv`` at tt (row ``model_agree``), 1.60 mV; the bench
       prints every parameter with the block run that made it.
   * - L4
     - A model without column tracking or Cr clocking gives the same sample
       whatever ``s_col`` and ``s_crclk`` do, so the sequencer bench around
       it cannot see a column switch dropped or Cr clocked in ``amp``.
     - medium
     - The model is driven by every sequencer output and by raw ``pd``; the
       column switches follow auto-zero's late phase or ``s_col``, Cs follows
       the column only while they are closed, and each Cr sense shares the
       differential output. The sequencer bench keeps its cycle compare and
       checks every held sample against the value computed from the light
       and the gain latched at acceptance, within 2 mV. Since ``sel``
       precharges (D3), the precharge closes the column switches there
       through auto-zero, so ``s_col`` in ``sel`` changes no sample and the
       planted fault that drops it is caught by the cycle compare alone.
     - ``seq`` bench (row ``seq_bench``); the planted fault
       ``g4_not_latched`` must fail it (``sel_without_col`` was replaced
       by ``hold_limit_first``, see V8). Private
       variants that clocked Cr in ``amp`` or dropped ``s_col`` from ``amp``
       failed the sample check (7 reads off by 6 to 7.6 mV, and 7 reads off
       with a hung case); they are not kept as faults.
   * - V1
     - The ``wake`` figure timed the first read settling to its own final
       value. Against the converged read of the same light the first sample
       was 8.7 mV (1.7 %) off at tt and 12.3 mV (2.4 %) at ff, and the first
       accurate sample came at the second read, 1.39 us after the release.
     - high
     - The pixel is held in reset from the release of ``pd`` through the
       first two ``pre`` cycles, so the first read integrates from a reset
       release as every later read does (design note 44). The bench light
       repeats one photocharge (note 45).
     - ``wake`` repeats the read until two samples agree within 0.01 % and
       times the first within 0.1 % of the converged one (locked row
       ``wake``); project row ``wake_first_error``; ``wake_history`` for a
       read cut by PD and a read from ``idle`` (rows ``wake_resumed_error``,
       ``idle_read_error``); ``make wake-compare`` on the same measure.
   * - V2
     - The datasheet stopped after its timing section, repeated section 5,
       and gave 1 V full scale at gain 1.
     - high
     - Sections 7 on were rebuilt from the CI run, with full scale given a
       gain.
     - the datasheet's section list, read from top to bottom.
   * - V3
     - The reads' input was taken on columns still carrying the auto-zero
       switches' kick from their close on the last ph1 of ``az``.
     - medium
     - The auto-zero and column switches are held closed from the
       precharge through ``az`` and open once, on the last ph1 fall (note
       47). Gain and read error are judged against undisturbed copies of the
       two columns.
     - ``read_g4`` and ``read_g1`` print ``kick_residue_mv`` and the gain
       against the undisturbed columns at every corner (project rows
       ``kick_residue_g4``, ``kick_residue_g1``, ``gain_g4_aim``,
       ``gain_g1_aim``); known-answer tests ``read_g4_known_answer``,
       ``read_g4_worst_first_on_ref`` and ``read_g4_worst_last_on_sig``.
   * - V4
     - The noise figure drove the column from an ideal source, so the
       followers, the loads and the reference column added nothing.
     - medium
     - ``noise`` holds both pixels with their selects, the column loads on
       ``vbncol`` and the reference column, the diodes held noiselessly so
       that only the reset noise stays out, and prints each part's share.
     - ``noise`` at tt in CI, and at ss and ff in the run of design notes
       section 15; the estimate exceeds the 250 uV stretch limit.
   * - V5
     - The output CM under mismatch was not run at sf and fs, where a
       16-sample run gave mean + 3 sigma of 40.9 mV at gain 1.
     - high
     - The ``vbtail`` replica is fed by a copy of one OTA side on ``vbp``
       less sink copies on ``vbn``, so it tracks the PMOS sources as well
       as the NMOS tail (note 48). That lowered the spread, not the
       systematic part, which runs showed to lie in the drawn core's CMFB
       and OTA; it stays until the core is redrawn.
     - ``make mismatch`` at ss, ff, sf and fs, 30 samples each (design notes
       section 8): mean + 3 sigma at most 31.4 mV, at fs.
   * - V6
     - The ``phase_driver`` bench loaded every line with 30 fF.
     - low
     - Each line drives the gates that it drives in the channel, at their
       own sizes, and 10 fF of wire.
     - ``phase_driver`` at every corner (rows ``early_late``,
       ``cr_overlap``).
   * - V7
     - The capacitor array and its switches stay schematic with estimated
       wire loads.
     - medium
     - Open: the array is to be drawn once it holds every gain section.
     - None yet; ``gain_g4`` and ``gain_g1`` run on the schematic array
       with its estimated wire loads.
   * - V8
     - A slip that tests the hold limit before the request loses a request
       made on the last ``hold`` cycle, and the sequencer bench passed it.
     - high
     - The bench makes a held request on every ``hold`` and ``pre`` cycle
       and on the first ``idle`` cycle after each, against its reference
       model's length table.
     - ``seq`` bench; the planted fault ``hold_limit_first`` replaces
       ``sel_without_col``, which changed no behaviour.
   * - V9
     - ``read::cm`` had no test, so dropping its ``abs()`` or swapping the
       gain order passed.
     - medium
     - Two-hold cases with the worst error of either sign in either hold,
       a gain-order test and missing or garbled signals.
     - ``cm_known_answer``, ``cm_mirrored``, ``cm_gain_order`` and the
       missing-signal tests of ``make test``.
   * - V10
     - The worst-of picks of ``col_max_v`` and ``hold_move`` were untested.
     - medium
     - Cases with the maximum on either column and a hold move of either
       sign in the first or the last read.
     - ``read_g4_worst_first_on_ref``, ``read_g4_worst_last_on_sig``,
       ``read_g4_hold_move_picks`` and ``read_g4_column_max_without_ref`` of
       ``make test``.
   * - N1
     - The noise row's figure doubled the amplify-phase spectra from 1 kHz
       to 1 GHz, so the followers' flicker noise, which CDS largely removes,
       was counted twice, and the figure moved with the band's lower end.
     - high
     - ``noise.input_uv`` is the CDS-weighted estimate, each device's two
       samples combined as a + b - 2 sqrt(a b) cos(2 pi f T) over the 400 ns
       from the auto-zero opening to the hold; the flat doubled figure is
       printed beside it as ``flat_input_uv``, every share in both forms.
     - ``noise`` at tt, ss and ff (rows ``noise`` and ``noise_corners``,
       stretch); known-answer tests ``noise_white_twice``,
       ``noise_flicker_closed_form`` and ``noise_low_tone_removed``, and the
       missing, garbled and incomplete-run tests of ``make test``.
   * - N2
     - The auto-zero sample was weighted through the PGA's closed loop,
       the OTA's auto-zero sample was taken from the amplify run, and kT/C
       used the same capacitors at every corner.
     - medium
     - A second ``.noise`` run in auto-zero, the OTA in unity feedback,
       whose output is the column difference less (Ctot - Cf)/Cs times the
       summing-node difference; Cs, Cf and Ctot of the corner from a held
       copy of the network, for k and for kT/C.
     - ``noise`` at tt, ss and ff, printing ``cs_ff``, ``cf_ff``,
       ``ctot_ff`` and ``k_az`` (design notes section 17).
   * - N3
     - The ``phase_driver`` bench drove the old protocol, so az opened twice
       and a latch that failed to set or hold passed.
     - medium
     - The stimulus is the sequencer's, from an Icarus run of the RTL, with
       a read from HOLD through SEL and a ``pd`` in mid-AZ; a tested include
       counts the openings of each read, the early openings and the drive
       left by ``pd``.
     - ``phase_driver`` at every corner (rows ``az_openings``,
       ``az_early_openings``, ``az_open_delay``, ``az_pd_open``,
       ``early_late``, ``early_late_slowest``, ``cr_overlap``); three latch
       slips on scratch copies fail them (design notes section 20).
   * - N4
     - The datasheet said that CDS removes flicker noise well below
       2.5 MHz; the weight falls below 1 only under about 417 kHz.
     - low
     - The datasheet states the weighting as it is, and the followers, loads
       and selects are sized against the weighted budget.
     - Datasheet section 9; rows ``noise_followers``, ``noise_loads`` and
       ``noise_selects`` at tt.
   * - P1
     - The OTA's auto-zero sample in unity feedback is a share of its own,
       and the OTA's noise comes from its folding sources and sinks more
       than from its pair, so a quieter pair alone cannot reach the budget.
     - high
     - The auto-zero and amplify samples are printed as shares of their own
       (``ota_az_uv``, ``ota_amp_uv``). Open: bringing them to 95 and 75 uV
       goes with the OTA's redesign and the core's redraw.
     - ``noise`` at tt, ss and ff; the stretch rows ``noise`` and
       ``noise_corners`` print the total until then.
   * - P2
     - The tail replica at half its finger widths carried 80 % rather than
       50 % of its diode current at ss and raised ``vbtail`` by 35 mV.
     - high
     - The replica is scaled by its finger count at the OTA's widths.
     - ``bias_op`` at tt, ss, ff, sf and fs; ``cm``, ``bias_start`` and
       ``make mismatch`` (design notes section 19).
   * - P3
     - The power cuts of the plan did not reach the 200 uA aim.
     - medium
     - The replica at six of eleven source fingers, the vbp and vbcp
       references at half their area.
     - ``power`` at tt (row ``i_active_aim``).
   * - P4
     - kT/C was 160 uV with the corner's capacitors, not 153, and each
       100 fF on the summing nodes adds about 10 uV.
     - medium
     - kT/C is taken from Cs and the summing-node total of the same corner.
       Open: the summing-node parasitic is budgeted with the OTA's redesign.
     - ``noise`` at tt, ss and ff (``ktc_uv``).
   * - S1
     - No power-up condition on ``pd``, the only reset, was given, and
       ``row`` and ``g4`` were shown synchronised.
     - medium
     - Documented in datasheet sections 2, 3, 6, 8. Open: the synthesised
       state register keeps a no-exit code.
     - Datasheet read through.
