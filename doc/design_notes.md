# oricol design notes

Each design failure met while building the channel, with its cause and fix. Figures come from
`signoff sim` runs of the schematic at the corner named.

## 1. Analog blocks

| # | Block | Failure | Cause | Fix |
|---|---|---|---|---|
| 1 | `ota` | Output CM 32 mV low | PMOS sources ran at Vsd 0.2 V against a reference diode at 1.1 V, so channel-length modulation left them 11% short | Wide-swing cascoded references matching the OTA drain voltages |
| 2 | `ota`, `bias` | 8% ratio error in mirrors | Single-finger 4 um and 20 um devices fell in different model bins | Every ratio built from fingers of one unit width |
| 3 | `bias` | Start-up device half on, 1.2 uA injected into the core | The start-up sense gate was too weak against its pull-up | Start-up senses `vbcn`, with a weaker pull-up (L = 20 um) |
| 4 | `ota` | `vbp` kicked to 1.52 V on enable, still 0.1 V off 400 ns later | The enable switched the current-source gates | Source switches in every branch, matching switches in the bias references |
| 5 | `ota` | Output CM 25 mV high after fix 4 | The `vbp` reference lacked the switch copy the `vbn` reference had | Switch copy added |
| 6 | `loop_dm`, `loop_cm` | Summing node at 0.52 V, outputs at 1.56 V at ff | Picoamps of switch leakage across the 1 Tohm DC closure of the plan | Cf bridged by 1 GH instead, a DC short that is open at the loop crossover |
| 7 | `bias_start` | 0.8 mA from vcm in power-down | The Cr refresh switch fought the CMFB discharge switch | `crr` gated off by `pd` in the phase driver |
| 8 | `pga_caps` | 375 fF extra load on each output at gain 4 | The gain-1 section of Cf was parked from the output to vcm | Its summing-node plate is parked on its own output, which shorts the section |
| 9 | `phase_driver` | 0.63 uA in power-down from the row driver | `pfet_01v8` at L = 0.15 um leaks about 80 nA/um at ff, 85 C | 1.8 V logic PMOS moved to `pfet_01v8_hvt` |
| 10 | `phase_driver` | Late phase 1.66 ns at ss, little margin | Delay chain at L = 0.6 um | L = 0.4 um: 0.64 ns at ff, 1.37 ns at ss |

## 2. Channel

| # | Failure | Cause | Fix |
|---|---|---|---|
| 11 | First read not started on waking; latched gain unknown | d_cosim passes only input changes to Icarus, so a pin constant from time zero reads unknown and the RTL never leaves an unknown state | Benches raise `pd` after time zero and give `row` and `g4` an edge during power-down |
| 12 | Read schedule one cycle off | With `pd` released while ph2 is high, the gated clock gives the synchroniser an edge at the release itself | Schedules count from that edge: first hold at t(20) |
| 13 | Output CM 309 mV off at the first auto-zero (tt) | Cs bottom plates and summing nodes came out of power-down at 0 V; closing them onto the column and vcm kicked the column by 0.4 V and the just-enabled OTA | Precharge also closes the auto-zero and column switches, so the summing nodes sit at vcm and Cs follows the column before the first read; the OTA is enabled for the last three PRE cycles while the outputs are still held |
| 14 | Gain 3.82 at tt, error growing with signal | Cs bottom plate held the previous reset level; reconnecting it to the column in auto-zero kicked the column, whose follower settles with a 15 ns time constant, so the sample was taken on a moving column | The column switches also close in SEL, so Cs tracks the column for two cycles before auto-zero |
| 15 | `crs` runt pulse at the RST to AMP edge | `s_crclk` changes on the ph2 edge that gated `crs` | Cr sense moved to ph1 and refresh to ph2 |

## 3. Bias start in the channel

The `bias_start` row (PD release to the tail replica current within 1% of its final value, at most
300 ns) missed at ss three times before it was met; each attempt is a `signoff sim ... bias_start`
run of the schematic.

| # | Failure | Cause | Fix |
|---|---|---|---|
| 16 | Replica current out of 1% for 150 ns after the OTA enable in PRE | The vbtail replica was one fifth of the OTA tail; enabling the OTA in PRE pulled vbtail through the CMFB precharge switch, out of 1% for 150 ns | Full-size replica of the controlled tail and its enable switch, a fifth of the impedance |
| 17 | 351 ns at ss after fix 16 | The OTA PMOS source switches sat between the supply and the sources; off, the sources floated low, and the step at enable kicked `vbp` by 0.17 V through Cgs, which rang for 150 ns | Enable switches moved to the drain side of the PMOS sources, and the `vbp` reference reordered to match |
| 18 | 327 ns at ss after fix 17, with `vbp` at 0.02 V 75 ns after release and 0.3 V short 100 ns later | `vbcp` ran at 2.5 uA into the OTA cascode gates and slewed for 300 ns; `vbp` follows it through the reference cascode | `vbcp` branch at 10 uA (four fingers of the old pair, same level): 197 ns tt, 230 ns ss, 156 ns ff |

## 4. Benches

| # | Failure | Cause | Fix |
|---|---|---|---|
| 19 | `loop_dm` phase margin -262 deg at ff, and a plausible but false 112 deg at tt, in the whole `signoff run` | ngspice's default SPARSE 1.3 solver returned a loop gain of noise above about 1 MHz at tt and ff with the 1 GH closure and the 1 F injection capacitors; the first 0 dB crossing of the noise was taken | Both loop benches solve with KLU (clean roll-off at every corner: `pm_dm` 82.8 deg tt, 81.4 deg ff, 81.6 deg ss), and fail when the loop gain crosses 0 dB more than once |

## 5. Review repairs

The figures are `signoff sim` runs of the schematic (`--schematic`) unless they say extracted.

| # | Block | Failure | Cause | Fix |
|---|---|---|---|---|
| 20 | `cmfb` | Output CM 16.9 mV (g1) and 19.9 mV (g4) off vcm at tt, 23.4 mV at ff, though the precharge left it within 1 mV | About 1 fC a period of charge injection from the W = 2.5 and 5.5 um lvt gates, which only Cr removes again (8.2 mV of the 13.4 mV at tt in a CMFB-alone run), and a `vbp` reference cascode at twice the OTA cascodes' density, which left the sources 3.5% high | Cr switches near minimum, NMOS only on the `cmfb` side with half-width dummies on `cmfb`; reference cascode at the OTA's density: 2.8/3.7 mV tt, 1.1/3.2 mV ss, 4.1/5.2 mV ff |
| 21 | `cmfb` | Output CM -9 mV (tt) and -12 mV (ff) after fix 20 | Dummies on the refresh switches too: a dummy acts on a 50 fF plate and overcompensated | Dummies on the `cmfb` node only |
| 22 | `cmfb` | Output CM about 4 mV low at every corner (-8.5 mV at gain 1, ff) | Refresh switches at minimum width injected less than the sense switches | Refresh switches at the sense switches' width, 0.84 um |
| 23 | `ota`, `bias` | Output CM sigma 14 to 16 mV at ff under mismatch (finding D6) | A 1 mV threshold shift of each device in a DC model of bias and OTA, weighted by the kit's mismatch, gave 14.5 mV: the `vbp` diode (W 5, L 0.5) 12.3 mV and its feed 6.5 mV, every error divided by the gm of a 25 uA controlled tail balancing 100 uA | Tail 5 uA fixed and 45 uA controlled; `vbp` reference at 20 uA with four times the area: sigma of the signed CM 6.6 to 7.3 mV |
| 24 | `bias` | OTA gain 71.7 dB at the upper swing end at ss with a 2-finger `vbcp` diode | The PMOS cascodes ran out of headroom | 3 fingers: 72.9 dB at ss (`ota_gain.min_db`) |
| 25 | `sequencer` | Differential output -1.0 V in `sel` at ss, and the next `az` kicked both columns (finding D3) | Column switches closed, pedestal stepped and auto-zero open, so the column's fall was amplified by 4 | `sel` precharges as `idle` does and the pedestal returns at its start: largest output between reads 14 mV at ss. A first try closed auto-zero in `sel` on ph1 only, as in `az`, and still left the OTA without feedback in each ph2 half while the column fell |
| 26 | benches | Settle step 0.468 V at ss after fix 25, and outside 0.475 to 0.525 V at six of seven crossings (finding D4) | The light was picked from the pixel supply, not from what sets the conversion gain | The light stops when the column difference of two replica pixels, whose gates copy the diodes, reaches the wanted level |

The Cr switches of fix 20 are sized for their own 50 fF, not for the 5 kohm of the PGA's 0.5 pF
nodes, and the `switch` bench does not sweep them. A one-off `signoff sim` deck of the two kinds
(not committed) gave, as the worst over the range each sees: the output-side pair
(0.42/0.15 um and 0.42/0.35 um) 20 kohm at tt, 68 kohm at ss and 41 kohm at ss, 85 C over 0.5 to
1.3 V, a time constant of 3.4 ns on Cr at ss, 6.5 of them in a 22 ns phase; the `cmfb`-side NMOS
(0.84/0.15 um) 2.8 kohm at tt, 26 kohm at ss and 35 kohm at fs, -20 C over 0.5 to 0.8 V.

## 6. Drawn core

`pga_core` is drawn by `layout/pga_core.tcl` from the kit's device generators, 51.7 x 132.4 um.
Each failure below was found by `signoff extract` or a channel run on the extracted core.

| # | Failure | Cause | Fix |
|---|---|---|---|
| 27 | Hold CM error 26.9 mV (g1) and 31.2 mV (g4) at tt on the extracted core, against 2.8 and 3.7 mV on the schematic | Devices split into other finger widths than the schematic's (sources 3.13 um for 5 um, sinks 2.5 for 4, input pair 3.75 for 5), which moved the mirror ratios | Every device drawn at the schematic's W/nf, units and interleaving worked out from nf: 4.9 and 2.2 mV |
| 28 | Gate contacts alternating top and bottom on L = 0.15 um devices | The generator staggers contacts for short gates with several fingers, even with `botc 0` | Short-gate devices drawn one finger a unit, checked by the script |
| 29 | 16 KLayout m1.2 and 48 Magic met1.2 errors | 3.125 um fingers rounded to 3.13 um left notches beside the gate contacts | Fingers on the 10 nm grid, gate bar over the contacts |
| 30 | LVS refused the schematic | Estimated wire capacitors in `cmfb.spice` are ideal elements with nothing drawn | Moved to the schematic benches that instantiate `cmfb` alone; the channel takes the extraction |
| 31 | `inp` coupled 0.137 fF to `outn` (finding L1) | Input pair rows in the middle of the stack, crossed by other nets' vertical wires | Input pair rows at the bottom: no coupling from the inputs to the outputs |
| 32 | `outn` 89 fF against `outp` 78 fF of wiring | Track order put `outn` beside `foldp` | Mirror-ordered tracks, ABBA BAAB rows and a flipped capacitor array: 60 against 56 fF |
| 33 | CM 22.8/28.7 mV at ff and wake CM 51 mV at the first `az`, while the schematic and the drawing differed | The drawn tail kept the old split while the `vbtail` replica followed the new one | The layout's size table follows the cells; channel runs while they differ use `--schematic` |
| 34 | `make layout` failed in the shell that sets `PDK=sky130A` | `PDK ?=` kept the kit's name, not its path, for Magic's rc file | The rc file is taken from `PDK_ROOT` |

## 7. Gain at the slow corner

`gain_g4` read 3.9693 and `gain_g1` 0.99087 at ss on the schematic, against the aim of 0.5% gain
error (finding D2). The OTA was not the cause: with an ideal OTA (gain 5e5) the figures were
3.9749 and 0.9914, and the OTA's gain at the ends of the read's swing is 72.9 dB or more at every
corner (`ota_gain.min_db`). Probing the summing nodes, the bottom plates and the columns around
the end of auto-zero at ss showed the auto-zero switches fully off 0.3 ns after their gate edge,
and the column switch's turn-off kicking the column wire by 0.4 mV at 0.98 V and 2.8 mV at 1.22 V.
That kick never reaches the sample, because the summing-node charge is frozen once auto-zero
opens, but the read measurement took the signal level at the column gate's edge, where part of
it was on the wire. The three attempts below were made on the circuit before the measurement was
mended, each a `read_g4` run at ss.

| # | Attempt | gain_g4 at ss | Outcome |
|---|---|---|---|
| 35 | Half-size dummy switches on the column side of each column switch | 3.9612 | Worse: the extra gate load moved the edges, so more kick fell before the reading |
| 36 | Six delay stages instead of four (auto-zero to column gap 1.16 to 1.56 ns) | 3.9689 | No change: the gap was never the cause |
| 37 | A 6 um pull-up on `col_b` | 3.9859 | Rejected: it only delays the kick past the reading by about 30 ps; read 1 ns after the edge the gain is 3.9611 as before |

The fix is in the measurement: the signal level is read 0.5 ns before the last auto-zero gate
falls, where bottom-plate sampling freezes the charge. On the same waveforms this gives
3.9954, 3.9936 and 3.9947 at gain 4 and 0.99942, 0.99911 and 0.99941 at gain 1 (tt, ss, ff),
inside the 0.5% aim. The measurement's known-answer test carries a kick of a tenth of the step
on the column after the sample, which a reading at the column edge turns into a gain of 4.42.
Section 14 now judges the reads against undisturbed copies of the columns instead, and removes
the kick that the columns still carried at the sample.

## 8. Output common mode under mismatch

`make mismatch` runs `cm` with 30 mismatch samples at ss, at ff, and at sf and fs at 1.62 V and
-20 C (`sweeps/mismatch.toml`, the corners of the crossings sf_low_cold and fs_low_cold), on the
extracted core. It was run with the replica of note 48 and the sequence of sections 13 and 14, on
commits e4cf6a6 to d535e5e, whose cells, sequencer and `cm` bench are those of 78ade23, in two
halves of 3 jobs each (ss then ff, sf then fs, about 4000 s each). The figures are given below,
and every sample lies within 40 mV.

| Figure | Corner | Mean (mV) | Sigma (mV) | Worst (mV) | Mean + 3 sigma (mV) |
|---|---|---|---|---|---|
| `cm.error_g1_mv` | ss | 5.17 | 2.80 | 13.13 | 13.56 |
| `cm.error_g4_mv` | ss | 6.03 | 3.15 | 14.83 | 15.47 |
| `cm.error_g1_mv` | ff | 5.98 | 2.92 | 12.46 | 14.73 |
| `cm.error_g4_mv` | ff | 7.05 | 2.85 | 14.92 | 15.58 |
| `cm.error_g1_mv` | sf, 1.62 V, -20 C | 14.97 | 5.03 | 24.42 | 30.05 |
| `cm.error_g4_mv` | sf, 1.62 V, -20 C | 12.86 | 5.04 | 22.46 | 27.97 |
| `cm.error_g1_mv` | fs, 1.62 V, -20 C | 14.91 | 4.86 | 23.94 | 29.49 |
| `cm.error_g4_mv` | fs, 1.62 V, -20 C | 16.80 | 4.88 | 25.73 | 31.44 |

The run on commit 862828b, with the replica fed from the beta multiplier, had given mean + 3
sigma of 21.28 to 27.14 mV at ss and ff, and a 16-sample run of other seeds at sf had given
40.9 mV at gain 1 (mean 23.6 mV, sigma 5.8 mV).

| # | Block | Failure | Cause | Fix |
|---|---|---|---|---|
| 48 | `bias` | Output CM in hold 21.8 mV (g1) and 17.2 mV (g4) at sf, 1.62 V, -20 C, and 13.6 and 17.5 mV at fs, against 4.9 and 2.2 mV at tt (commit 1e0719a, `signoff sim sweeps/mismatch.toml cm --corner sf_low_cold`) | The `vbtail` replica, a diode fed from the beta multiplier, did not follow the mismatch of the `vbp` and `vbn` references, which the tail must balance: in a DC run of bias, OTA, CMFB and capacitors under the loop benches' closure, the output CM sigma was 5.26 mV at sf over 30 samples. It did not set the nominal error, though: under that closure it balanced the tail within 0.55 mV at sf and 4.84 mV at fs | The replica's current is a copy of one OTA side on `vbp` (11 source fingers with their switch and cascode) less 6 cascoded sink fingers on `vbn` at its folding node (bbbb48b): DC sigma 2.98 mV at sf, nominal `cm` 19.2/14.6 mV at sf and 11.5/15.5 mV at fs. It costs 28 uA (`i_active` 232.5 uA at tt against 204.3 uA) and 34 ns of `bias_start` at ss (235.6 ns) |
| 49 | `bias` | The model bench's OTA block run found no operating point at tt, ss and ff with fix 48 (bbbb48b), and 1 of 30 DC samples at sf had none | The replica's sink switch as one w = 6 um, nf = 6 device; the same switch as five fingers, twelve um wide or six single fingers converges, and the cause inside the kit's model was not found | Six single-finger switches (f20a3a2) |

The systematic part at sf and fs is set elsewhere. In the `cm` hold at sf on 1e0719a, `cmfb` sat
9.1 mV below `vbtail`, which is the OTA's balance with its summing nodes at 1.008 V rather than the
0.9 V of auto-zero, because the columns' common step reaches them through Cs. The charge held on
Cc made the other 12.6 mV, and the sign turns between sf (-21.7 mV) and fs (+10.9 mV), as a
mismatch of the CMFB's NMOS and PMOS switch charge would. Both lie in the drawn core, which was not
redrawn, so the systematic part stays; the population meets the row with the margin above.

## 9. Crossings

`make crossings` runs each block's shortest bench and `read_g4`, `wake` and `cm` once at each
crossing of the specification's ranges, on the extracted core. The crossings are given below.

| Crossing | Process | vdd (V) | Temperature (C) | Resistors and capacitors | vddpix (V) |
|---|---|---|---|---|---|
| ss_hot | ss | 1.62 | 85 | high | 3.6 |
| ff_low_hot | ff | 1.62 | 85 | low | 3.0 |
| ff_low_cold | ff | 1.62 | -20 | low | 3.3 |
| sf_low_cold | sf | 1.62 | -20 | nominal | 3.0 |
| fs_low_cold | fs | 1.62 | -20 | nominal | 3.6 |
| ss_rc_low | ss | 1.62 | -20 | low | 3.3 |
| ff_rc_high | ff | 1.98 | 85 | high | 3.0 |

The run on commit c417267 (1474 s on 4 jobs), whose circuits are those of 11fb4ab with the `vbcp`
diode of note 41 and the bench light of note 42, gave the figures below. A miss is marked in bold.

| Figure | Limit | ss_hot | ff_low_hot | ff_low_cold | sf_low_cold | fs_low_cold | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|---|---|---|
| `switch.ron_max_kohm` | at most 5 | 3.81 | 2.82 | 2.49 | 3.06 | 3.11 | 4.38 | 1.98 |
| `phase_driver.early_late_ns` | 0.3 to 2 | 1.31 | 0.92 | 0.92 | 1.22 | 1.02 | 1.37 | 0.64 |
| `phase_driver.crs_crr_gap_ns` | at least 0.1 | 2.21 | 2.31 | 2.28 | 2.15 | 2.28 | 2.14 | 2.32 |
| `bias_start.settle_ns` | at most 300 | 194.4 | 181.8 | 184.4 | 210.6 | 191.2 | 190.8 | 168.0 |
| `loop_dm.pm_deg` | at least 60 | 83.4 | 82.2 | 82.0 | 82.8 | 82.4 | 79.8 | 84.6 |
| `loop_cm.pm_deg` | at least 50 | 73.9 | 72.1 | 69.5 | 69.9 | 70.9 | 70.0 | 73.1 |
| `ota_gain.min_db` | at least 66 | 66.8 | **64.6** | 69.0 | 68.9 | 70.3 | 68.1 | 74.1 |
| `read_g4.gain` | 3.96 to 4.04 | 3.9955 | 3.9958 | 3.9970 | 3.9947 | 3.9987 | 3.9996 | 3.9984 |
| `read_g4.fs_error_pct` | at most 1 | 0.17 | 0.21 | 0.18 | 0.22 | 0.10 | 0.09 | 0.11 |
| `read_g4.settle_ns` | at most 300 | 223.9 | 174.1 | 153.3 | 202.8 | 160.8 | 151.4 | 228.7 |
| `read_g4.col_max_v` | at most 1.62 | 1.289 | 1.364 | 1.376 | 1.414 | 1.203 | 1.214 | 1.406 |
| `read_g4.step_v` | 0.475 to 0.525 | 0.490 | 0.484 | 0.499 | 0.509 | 0.491 | 0.489 | 0.498 |
| `read_g4.hold_move_mv` | at most 0.5 | 0.0003 | 0.0147 | 0.0002 | 0.0005 | 0.0001 | 0.0001 | 0.0002 |
| `read_g4.between_max_v` | at most 1 | 0.014 | 0.017 | 0.017 | 0.016 | 0.016 | 0.020 | 0.015 |
| `wake.settle_ns` | at most 1000 | 723.2 | 673.4 | 652.6 | 701.8 | 660.3 | 651.0 | 727.6 |
| `wake.step_v` | 0.475 to 0.525 | 0.495 | 0.494 | 0.507 | 0.513 | 0.502 | 0.503 | 0.503 |
| `wake.cm_at_enable_mv` | | 0.72 | -0.12 | -0.12 | -0.22 | 0.18 | 0.18 | -1.05 |
| `wake.cm_at_rst_end_mv` | | 5.30 | -2.38 | -1.67 | -14.67 | 18.39 | 7.26 | -1.65 |
| `cm.error_g1_mv` | at most 40 | 1.47 | 10.37 | 9.96 | 21.77 | 13.57 | 1.52 | 6.59 |
| `cm.error_g4_mv` | at most 40 | 4.98 | 5.59 | 4.75 | 17.16 | 17.50 | 4.35 | 2.67 |

The first run of this table, on commit 6b381ec before notes 41 and 42, gave 60.3 and 53.1 dB for
`ota_gain.min_db` at ss_hot and ff_low_hot and otherwise figures within a few percent of these.
The first report of the run on c417267 marked the `ota_gain` cells at ff_low_cold, fs_low_cold
and ss_rc_low as misses, because `scripts/crossings.tcl` took the miss of the row
`ota_gain_swing_hot`'s own run at 85 C and 1.62 V for the crossing's. The script now marks a miss only where the row's run is the
crossing itself, with a test.

Two cases were found and kept as project rows of `signoff/oricol.toml`:

- The CMFB discharge switches reached 5.16 kohm at ss_hot in the first crossing run (commit
  02bd3db), so they were widened (note 38) and the case is the row `switch_ron_hot`.
- The OTA's gain at the upper end of the read's swing (`outp` at 1.18 V) falls to 60.3 dB at
  ss_hot and 53.1 dB at ff_low_hot, against the plan's 66 dB. At ss_hot the PMOS source keeps
  0.28 V and the cascode only 0.15 V, against 0.19 V and 0.24 V at ss and -20 C: the `vbcp`
  diode's overdrive over the cascode's grows with temperature. The read's gain at those
  crossings stays within 0.2%, but the case is the row `ota_gain_swing_hot` and stands open in
  `signoff/pending`. Two resizings of the `vbcp` diode were tried with `ota_gain` alone (not
  kept, each from `signoff sim` of a private copy of `bias.spice`):

  | # | `vbcp` diode | ss_hot | ff_low_hot | ss (-20 C) | Outcome |
  |---|---|---|---|---|---|
  | 39 | W = 4 um, L = 2 um, 4 fingers | 66.3 dB | 62.4 dB | 70.8 dB | ff_low_hot still short, and the cold corner loses 2 dB |
  | 40 | W = 3 um, L = 1.5 um, 3 fingers | 66.6 dB | 63.3 dB | 70.4 dB | as 39 |
  | 41 | W = 32 um, L = 1 um, 4 fingers (the cascodes' density) over 40 um of high-resistance poly | 66.8 dB | 64.6 dB | 70.2 dB | kept; ff_low_hot still short |

  The diode's offset over the cascode grows with absolute temperature, as a density ratio in
  weak inversion does, so a resizing only trades the hot end against the cold one. Attempt 41
  stops the diode tracking anything but the cascode, and sets the sources' drain voltage by the
  resistor's IR drop, which the beta-multiplier current makes rise with temperature as the
  sources' saturation voltage does. Resistor lengths of 30 and 50 um gave 61.4 and 60.9 dB at
  ff_low_hot, so 40 um is near the best that this OTA can have there: at 1.62 V the upper end of
  the swing (`outp` 1.18 V) leaves 0.44 V for the source and the cascode, and the ff devices at
  85 C need more than that for 66 dB. Wider sources or cascodes would change the drawn core. The
  row stands unmet with its best figure, 64.6 dB, and carries the three attempts as its
  `out_of_reach` records. Attempt 41 was run with `signoff sim` of `ota_gain` at ss and ff at
  1.62 V and 85 C, and at tt, ss and ff (73.1, 70.2 and 72.9 dB against 75.1, 72.9 and 72.9 dB
  before), and `read_g4`, `wake`, `cm`, `bias_start` and `power` at tt, ss and ff on the
  extracted core, every row met: `bias_start` 201.9 ns at ss (was 191.8 ns), `cm` under
  mismatch 17.9 mV worst (was 19.8 mV).

The skewed processes move the output CM most: 21.8 mV at sf and 17.5 mV at fs, against 10 mV or
less at the three corners. Section 8 gives what a later run found to set it.

| # | Block | Failure | Cause | Fix |
|---|---|---|---|---|
| 38 | `cmfb` | Discharge switch 5.16 kohm at ss, 1.62 V, 85 C | W = 1 um standard NMOS with its drain swept to 1.5 V | W = 1.3 um: 3.81 kohm there, row `switch_ron_hot` |

## 10. Wake without the precharge

`make wake-compare` runs the `wake_reads` bench on the extracted core at tt, ss and ff, once on
the channel and once on a copy with `tests/compare/conventional_cmfb.patch` applied. The patch
holds the CMFB's precharge switches open, so Cc, `cmfb` and the outputs start from the power-down
discharge as in the conventional switched-capacitor CMFB, and it changes nothing else.
`wake_reads` wakes as `wake` does, with the same repeated photocharge (section 13), and repeats the
read back to back, twelve reads in 8.85 us, so that the conventional circuit is seen converged.
Cr is clocked for four periods a read, in AZ and RST, and each period leaves Cc / (Cc + Cr) = 2/3
of the CM error.

The final values are the output CM and the differential sample at the held sample of the last
read, and the last two reads of every run differ by at most 0.007 mV in CM and 0.001 mV in the
sample. The CM time runs from the PD release to the held sample of the first read from which every
read's CM stays within 1 mV of the final CM. The sample time runs to the point where the first read
from which every sample lies within 0.1 % of the last read's step of the final sample settled into
that band inside its own amplify phase, as the `wake` bench measures it. The first read's errors are
taken against the final values. The run on commit 265027a (1121 s on 2 jobs) gave the figures
below.

| Corner | Circuit | CM within 1 mV (ns) | Sample within 0.1% (ns) | First read CM error (mV) | First read sample error (mV) | First read column step error (mV) | Final CM less vcm (mV) | Final sample (V) |
|---|---|---|---|---|---|---|---|---|
| tt | precharged | 890.0 (read 1) | 692.9 (read 1) | 0.00 | 0.019 | 0.005 | -0.41 | 0.4965 |
| tt | conventional | 2990.0 (read 4) | 1439.3 (read 2) | 77.31 | -1.467 | -0.567 | -1.03 | 0.4972 |
| tt | ratio conventional / precharged | 3.360 | 2.077 | | | | | |
| ss | precharged | 890.1 (read 1) | 714.9 (read 1) | -0.01 | 0.025 | 0.007 | 1.53 | 0.4991 |
| ss | conventional | 2990.1 (read 4) | 2107.9 (read 3) | 66.15 | 3.772 | -0.692 | -0.01 | 0.4998 |
| ss | ratio conventional / precharged | 3.359 | 2.948 | | | | | |
| ff | precharged | 889.9 (read 1) | 685.1 (read 1) | 0.00 | 0.016 | 0.004 | -0.91 | 0.4956 |
| ff | conventional | 2989.9 (read 4) | 2139.1 (read 3) | 97.39 | -3.210 | -0.596 | -0.89 | 0.4964 |
| ff | ratio conventional / precharged | 3.360 | 3.123 | | | | | |

With the precharge the first read's output CM and sample are already within 1 mV and 0.1 % of the
converged read at every corner, 0.69 to 0.71 us after the release. Without it the OTA is enabled
with `cmfb` about 0.5 V below `vbtail` and the output CM 0.5 V below vcm. The first read then holds
its CM 66 to 97 mV from the final value, the CM comes within 1 mV only at the fourth read, 2.99 us
after the release, and the sample within 0.1 % at the second read at tt and the third at ss and ff.
The unconverged CM moves the first read's sample by 1.5 to 3.8 mV, and its column step is 0.6 to
0.7 mV short, because the summing nodes and the Cs bottom plates settle from another state. The
precharge makes the first accurate sample 2.1 to 3.1 times sooner and the converged CM 3.4 times
sooner. The final CM differs between the circuits by up to 1.5 mV (ss), because the precharged
circuit is precharged again in SEL of every read, so each read's CM is set by four Cr periods from
the precharge and not by the CMFB's own fixed point.

The run on commit 9f0d75e, before the pixel reset in PRE and the repeated photocharge, had found
neither circuit's first sample within 0.1 % of its final value (section 13).

## 11. Linearity of the model

`make linearity` reads the real-number model through the sequencer RTL at 64 light levels a gain,
from dark to full scale, and compares it with the transistors at a few of them. Each read is a
normal sequencer read whose signal diode is lit after the pixel reset release by a 40 ns
photocurrent pulse of swept amplitude, with the reference diode dark. Full scale is the
photocharge that moves the model's signal column 0.25 V below the dark one at gain 4 and 0.5 V at
gain 1, which is 1 V of differential output at either gain. The run on commit 347d231 (whose
circuits and model are those of 11fb4ab, only the script's reading of the parameters file's
header differing) used the parameters generated at tt by the model bench. The least-squares lines
of the model's samples are given below, with their largest deviation in % of the 1 V full scale.

| Gain | Full scale | Slope | Column-referred gain | Largest deviation | At | Against column difference |
|---|---|---|---|---|---|---|
| 4 | 6.041 fC | 0.16550 V/fC | 3.9997 | -2.79 mV (-0.279 %) | dark | -0.0003 mV |
| 1 | 12.283 fC | 0.04071 V/fC | 1.0004 | -2.74 mV (-0.274 %) | dark | -0.0002 mV |

The deviation is a bow that comes from the pixel: the diode capacitance falls as the diode
discharges, and the follower gain has a small curvature. Against the column difference the model's
samples lie on a line within a microvolt.

The same target runs `benches/linearity.sp` with `signoff sim` on the extracted core at tt
(`sweeps/linearity.toml`, outside `signoff/`), giving the channel the same pulses at 0, 16, 32, 48
and 63 of 63 steps of full scale at gain 4, and 21, 42 and 63 at gain 1. The model is run again
with the same read sequence. The last column takes the model's column-referred line at the
column difference that the transistors produced, which leaves the pixel out.

| Gain | Charge (fC) | Model sample (V) | Transistor sample (V) | Model - transistors (mV) | Model at the transistor column - transistors (mV) |
|---|---|---|---|---|---|
| 4 | 0 | -0.44991 | -0.44962 | -0.29 | -0.30 |
| 4 | 1.534 | -0.19276 | -0.19314 | 0.38 | -0.25 |
| 4 | 3.069 | 0.06216 | 0.06183 | 0.34 | -0.21 |
| 4 | 4.603 | 0.31492 | 0.31492 | 0.00 | -0.16 |
| 4 | 6.041 | 0.54998 | 0.55026 | -0.28 | -0.10 |
| 1 | 4.094 | 0.05786 | 0.05764 | 0.22 | 0.02 |
| 1 | 8.189 | 0.22448 | 0.22418 | 0.31 | 0.07 |
| 1 | 12.283 | 0.38761 | 0.38609 | 1.52 | 0.12 |

The model follows the transistors within 0.4 mV at gain 4 and 1.5 mV at gain 1, where the
transistor column falls 1.4 mV short of the model's at full scale. Lines through the transistor
reads give 0.16553 V/fC at gain 4 and 0.04011 V/fC at gain 1, and leave at most 1.83 and 1.54 mV,
but five and three reads are too few for a deviation of their own. A first run with parameters
estimated from the cell sizes (commit d26403d) read 182 mV high at gain-4 full scale, because its
diode capacitance was 16.2 fF where the pixel run gives 19.5 fF. The ss and ff corners and the
schematic core were not run.

## 12. Model against transistors

The `model` bench (`scripts/model.tcl`) makes its block runs at the corner it is called at, writes
`model_params.svh` from them, runs the model through the schedule and light of `read_g4` in Icarus,
runs `read_g4` on transistors with the extracted core, and prints `agree_mv`, the difference of the
settle read's held samples. The row `model_agree` allows 3 mV at tt. It missed twice before it was
met; each figure is a `signoff sim signoff/oricol.toml model` run.

| # | Failure | Cause | Fix |
|---|---|---|---|
| 42 | `agree_mv` 24.1 mV at tt (ss 10.95, ff 33.0), commit 87641d8 | The bench light's servo fell over a 2 mV band, which it crossed within one 0.5 ns step of the transistor run, so the replica column difference stopped at 0.2363 V against the settle read's 0.229 V. The model's servo, renewed every 20 ps, stopped where it should | 20 mV band in `benches/include/harness.spice` and in the model's light (commit 6444cf2): 16.7 mV at tt |
| 43 | `agree_mv` 16.7 mV at tt after fix 42 | With the light off the signal diode kept falling while the channel's column, slowed by Cs, caught up: the follower's gate-source capacitance couples the column's lag back onto the diode, 0.6 mV of diode for 11.3 mV of column. The model's column also settled exponentially, 170 mV too fast after a large step, where the column load's current limits its fall | Pixel block run measures `CGS_RATIO` (0.055 at tt) and `SLEW_COL` (6.98 V/us), and the model couples the column's lag onto the diode and settles the column square-law with a slew-limited fall (commit 581acf2): 1.60 mV tt, 0.74 mV ss, 3.30 mV ff |

The transistors' output at the start of amplify lies up to 16.7 mV below the model's. That is
not an offset of the OTA: it scales with the read's column step (0.17 mV dark, -15.9 mV for the
settle read) and comes from the pixel reset step coupling onto the floating Cs bottom plates
until the column switches close, after which it is gone. The dark read, which shows the true
zero-signal difference, agrees within 0.55 mV. What remains at tt and ff is the auto-zero switches'
kick on the columns (-4.9 mV on the reference column, -2.3 mV on the signal column at the last
auto-zero close at tt), from which the columns have not fully recovered 20 ns later when auto-zero
opens. The model has no such term. With the switches held closed through AZ (note 47) that kick
is gone, and the CI run on d535e5e gives 0.76, 0.28 and 2.14 mV at tt, ss and ff.

| # | Failure | Cause | Fix |
|---|---|---|---|
| 51 | A CI run from a clone under `/tmp/tmp.6J1uopcLFG` stopped the `model` bench at tt after its 10 minutes, so `model_agree` and `model_gain_g4` gave no value and the fault `cf_quarter_short` could not be judged; the same commit had passed from `/work/ci-run` | ngspice folds the case of the d_cosim path that the bench writes into its transistor read, so the sequencer's co-simulator could not open `build/sequencer.vvp` ("Unable to open input file") and the read never ended. signoff's own decks point d_cosim at a lower-case link in the run folder | The bench does the same (`model::cosim_links`, with a test): from a copy under `/tmp/UpperCase` the bench finished at tt in 2 min with `agree_mv` 0.763 mV, as before |

The OTA block run (`benches/model/ota.sp`) is simulated in ngspice's default compatibility mode,
from a start-up file of its own in the run folder, while every other block run and the transistor
read use the HSPICE-compatible mode of signoff's start-up file. In that mode each point of the
OTA's open-loop sweep starts again from gmin stepping, and a run at tt had not finished after
15 minutes. The OTA's gain enters the settled sample only through 1/(A0 beta), about 0.1%, and its
transconductance and slew current only the settling, so the difference of mode is far below the
3 mV of the row. The column level at one DC point differs by 18 mV between the modes, which is why
the pixel run must keep signoff's mode.

The planted fault `cf_quarter_short` (`tests/faults/cf_quarter_short.patch`) leaves one Cf
quarter unit of the signal half out of `pga_caps`. The capacitor block run reads CF_P 93.6 fF
against 124.85 fF, the model's gain at gain 4 becomes 4.661 and fails the project row
`model_gain_g4` (3.96 to 4.04), and `agree_mv` moves from 24.1 to 35.9 mV (on commit 87641d8,
before fixes 42 and 43).

## 13. Wake accuracy

The wake row asks for a sample settled to 0.1 % within 1 us of the PD release. The `wake` bench
now wakes the channel and repeats the same lit gain-4 read until the last two samples agree within
0.01 %, and times the release to the first sample within 0.1 % of the converged one. The same
light is the same photocharge: the bench light's servo sets the first window's charge and every
later window delivers exactly that charge again (`bench_light_repeat` in
`benches/include/harness.spice`). Each figure below is a `signoff sim` run on the extracted core.

| # | Failure | Cause | Fix |
|---|---|---|---|
| 44 | First read after the release 8.66 mV (1.69 % of its step) from the converged read at tt and 12.30 mV (2.38 %) at ff, its column step 2.35 and 3.35 mV short, so the first accurate sample came at the second read, 1394 and 1386 ns after the release (the circuits of 1e0719a on this section's `wake` bench) | The first read was the only one not preceded by a pixel reset. Its diodes started from the bench's 2.5 V, and the columns rising from their power-down level when the row was selected coupled them 37 mV lower through the followers' gate-source capacitance, while every later read starts from the 2.56 V that the reset's release leaves. A wake_reads run at tt on 1e0719a put the dark diode at 2.463 V at the sample against 2.560 V in the later reads. At 0.1 V less reverse bias the diode's capacitance is about 1.2 % larger, so the same light moved it less | The sequencer holds the pixel in reset from the release of `pd` through the first two PRE cycles (ff61b00). The column comes up and the bias starts while the diode is held, and the first read integrates from a reset release 248 ns before its sample, as every read from HOLD does. The first read is then 0.004 % or less from the converged one at tt, ss and ff, and the wake figure 693, 715 and 685 ns, before the replica bias of note 48 |
| 45 | With the reset in PRE but the servo light of the earlier benches, the first sample was 5.96 mV (1.2 %) high at tt | The servo stops on the bench replicas' column difference. During the first read's light the channel's column carries Cs, during a later read's it does not for the first 40 ns, so the column lags differently and the diode's coupling to it takes another charge to reach the same replica difference: 5.707 against 5.671 fC | The light repeats the first window's photocharge (commit ff61b00), which is what one light does; the servo still sets that charge, so the wake step stays 0.5 V at every corner |

`wake_history` shows the same on two other reads at tt, ss and ff: the read taken again after PD
cut a read 76 ns into its amplify phase for 76 ns, and a read requested on the first idle cycle
after the 40-cycle hold limit. In the CI run on d535e5e the first read after the interrupted wake
lies 0.009 to 0.019 mV (0.004 % or less) from the converged read. On the circuits of 1e0719a the same bench put it
0.43 mV (0.082 %) low at tt and 0.36 mV at ff, its integration then starting where PD released
the pixel's reset at the cut. A read accepted in idle found two causes.

| # | Failure | Cause | Fix |
|---|---|---|---|
| 46 | Read from idle 0.50 mV (0.097 %) from the converged read at ss, 0.46 mV at ff (commit 1669574) | Requested on the first idle cycle, the read went straight to AZ 50 ns after the precharge had closed the column switches onto Cs, which still held the reset level, so the columns had 148 ns to settle against the 198 ns of a read from HOLD. The columns' residue at the sample was -0.088 mV against -0.025 mV | A read accepted in IDLE starts with SEL, as a read from HOLD does (b11e5fa): 0.14 mV at ss |

What stays of the read from idle is the pixel's. At ff its undisturbed column step is 0.113 mV
smaller than the converged read's and the diodes' difference 0.147 mV smaller, while the columns'
residue at the sample is the same -0.034 mV in both reads (a private run at ff with the diodes
and the undisturbed columns saved): the diodes integrate their leakage for 2.1 us longer. The
bench therefore prints each read's error against the converged read and the channel's part of
it, with four times the change of the undisturbed column step taken out, and the project rows
`wake_resumed_error` and `idle_read_error` hold the channel's part to 0.1 % of the step.

## 14. Reads at the pixel

`read_g4` and `read_g1` judge gain and read error against the column difference that the pixels
drive before the PGA's switches and Cs act on it. Two copies of the pixel, whose gates copy the
two diodes, drive column loads of their own on a copy of `vbncol` and 1 pF of wire each
(`benches/include/witness.spice`). The residue of the PGA's switches is the channel's column
difference at the sampling instant less that of the copies. The runs on the circuits of 1e0719a
with this measure gave 3.9960 at tt and 3.9935 at ss against the undisturbed column, where the
sampled column gave 3.9989 and 3.9951, and a residue of 0.196 and 0.112 mV.

| # | Failure | Cause | Fix |
|---|---|---|---|
| 47 | Residue 0.196 mV at tt, gain 3.9960 against the undisturbed column, full-scale error 0.107 % | The auto-zero and column switches opened on each ph2 of AZ and closed again on the last ph1, 22 ns before the sample. While open, the summing nodes took the auto-zero switches' charge and moved 15 to 20 mV, and the bottom plates with them, so the columns were kicked by a few mV at the close and still recovering from it, with about 20 ns, at the sample | A latch in the phase driver, set by the precharge and cleared by ph1 of the last AZ cycle, holds both switch groups closed from the precharge through AZ (7536c87). `s_az` marks that cycle alone. The switches open once, on the fall of its ph1 and the late copy, and no switch acts on the columns for 100 ns before the sample. Residue 0.0078, 0.025 and 0.0057 mV and gain 3.9991, 3.9979 and 3.9995 at tt, ss and ff; at gain 1, 0.013, 0.039 and 0.0086 mV and 1.0002, 1.0001 and 1.0003 |

The model bench's `agree_mv` fell from 1.60 to 0.76 mV at tt with this change, because the
model has no kick term (section 12).

## 15. Noise of the whole column

`noise` holds both pixels with their row selects, the column loads on `vbncol` and the dark
reference column with 1 pF of wire each. The diodes are held at 2.5 V by ideal sources, which make
no noise, so that only the pixel reset noise stays out. The figure is an estimate from `.noise`
plus kT/C: the amplify-phase noise from 1 kHz to 1 GHz counted twice, because auto-zero samples
the same noise onto Cs, and the kT/C charge of each summing node. `cds_input_uv` weights the same
spectra by the CDS response over the 400 ns from the end of auto-zero to the hold instead. The run
is `signoff sim signoff/oricol.toml noise --corner tt,ss,ff` on commit 0038abb, schematic, in uV
rms referred to the signal column.

| Share | tt | ss | ff |
|---|---|---|---|
| OTA (`ota_uv`) | 104.58 | 93.41 | 122.30 |
| Followers (`follower_uv`) | 299.43 | 262.76 | 337.68 |
| Column loads (`load_uv`) | 77.44 | 69.52 | 88.17 |
| Row selects (`select_uv`) | 26.37 | 24.46 | 29.77 |
| Followers, loads and selects (`column_uv`) | 310.52 | 273.11 | 350.38 |
| kT/C (`ktc_uv`) | 152.88 | 140.40 | 167.00 |
| Total (`input_uv`) | 487.95 | 431.67 | 550.75 |
| Total, CDS-weighted (`cds_input_uv`) | 381.18 | 335.29 | 431.92 |

With the column driven from an ideal 100 ohm source (commit 1e0719a) the total was 218.04 uV at
tt. The estimate now exceeds the 250 uV stretch limit, which gates nothing. The followers' flicker
noise is the cause: in a run of each device alone at tt it was 839 of the 846 uV that each
follower gives at the output, and the column's thermal part is about 79 uV at the input. With the
OTA and kT/C as they are, the column would have to come below about 92 uV (139 uV CDS-weighted).
CDS removes flicker noise only below about 1/T, 2.5 MHz. A larger follower gate area, which costs
column range and adds diode capacitance, a narrower noise bandwidth or a shorter CDS interval would
bring it down. None of them was run.

| # | Block | Failure | Cause | Fix |
|---|---|---|---|---|
| 50 | `noise` | The row selects gave 20.07 uV at tt, against 26.37 uV for 4kT gds at their operating point | The kit gives a fully-on `nfet_g5v0d10v5` a wrong channel thermal noise, low here (low or NaN in general) | The select's own generator is left out of the sums, and a resistor at 1/gds, copied across each select by a current-controlled source, stands in for it; both figures were printed (`select_kit_uv`, `select_uv`) until the estimate of section 17, which prints the stand-in's share alone |

## 16. Benches as loaded, and CI time

The `phase_driver` bench loads each line with the gates that it drives in the channel, at their
own sizes, and 10 fF of wire, in place of 30 fF a line: the `tgate` cells of `pga_caps` and `cmfb`
with their switched nodes held at mid-range levels, the NMOS-only switches, the OTA enable switches
and the eleven discharge switches as kit devices, and the input inverters of the 25 flip-flops on
`clk`. Before and after, on commit 0038abb (schematic), `early_late_ns` went from 0.849 to 0.742 at
tt, 1.367 to 1.224 at ss and 0.638 to 0.553 at ff, and `crs_crr_gap_ns` from 2.26 to 2.23, 2.14
to 2.06 and 2.32 to 2.29, so the driver needed no change. With the auto-zero latch of note 47 the
figures were 0.742, 1.223 and 0.553 ns and 2.23, 2.06 and 2.29 ns.

`ota_gain` found the ends of the read's swing with a 7000-point DC sweep, which ngspice's
HSPICE-compatible mode restarts from gmin stepping at every point (256 s at tt, 383 s at ss). A
101-point sweep now finds the balance point, Newton steps on the input reach each output level to
within 10 uV, and `tf` gives the gain there: 4 and 6 s, with every figure the same to the printed
digits at tt, ss, ff and both hot low-supply crossings. `power` runs its transistor-level
sequencer with KLU: 348 s at tt against 544 s, both currents within 0.2 %. A 2 ns step limit, a
reltol of 1e-3 and Gear integration were tried and not kept, because each moved the nanoamps of
power-down current by 20 to 60 %.

The whole CI run on a clean clone of commit d535e5e, with `wake_history`, the repeated reads of
`wake`, the undisturbed columns and the loaded phase driver added, took 1430 s on 8 cores with
nothing else running, against 1423 and 1534 s recorded for the runs on commits 11fb4ab and 862828b,
which had neither the new benches nor the shorter `power` and `ota_gain`. Its longest phases were
the spec runs of `signoff run signoff/oricol.toml` (1077 s) and its faults (224 s).

The CI run on a clean clone of commit 5858529, with the CDS-weighted noise bench at three corners,
the longer `phase_driver` bench, the larger pixel and the light's charge replica, took 1908 s on 8
cores with nothing else running, 108 s over the 30 minutes that CI aims at. Its spec runs took
1454 s and its faults 259 s. The decks used 10259 s of CPU (`cm` with its 24 mismatch samples
5782 s, `power` 1196 s, `wake_history` 820 s, `seq_gl` 573 s, `phase_driver` 487 s, `read_g4`
457 s), so the spec runs are bound by CPU, and the two `power` runs, the longest (578 and 618 s),
start only after every `cm` run has been dispatched, because signoff takes the benches in the order
of their first row and `power`'s is the locked `i_active`. A `read_g4` run at tt took 178 s with the
charge replica and 155 s with the earlier light on the same cells (both running beside other work,
and the earlier light misses the step there), so the replica costs about 15 % of a channel read
and the larger pixel devices much of the rest. A cheaper light servo or fewer time steps in the
holds of `cm` would bring CI back under 30 minutes; neither was run. A second CI run, on commit
05dea6e with the same circuits and benches, gave the same figures in 2159 s (spec runs 1616 s,
faults 307 s), so the time also varies by some minutes from run to run on this machine.

## 17. Noise as CDS sees it

`noise` runs `.noise` twice on the same channel at gain 4 and combines the two samples of a read
device by device. The auto-zero run closes the auto-zero switches, so the OTA is in unity feedback,
and its output is the charge that Cs keeps when they open, referred to the column: the column
difference less k = (Ctot - Cf)/Cs times the summing-node difference. The amplify run is the
output referred through the mid-band gain. A held copy of the capacitor network and the OTA gives
Cs, Cf and the summing-node total Ctot of the corner from 1 MHz AC currents, and kT/C is
2 kT Ctot / Cs^2. For each device the referred spectra a (auto-zero) and b (amplify) give
a + b - 2 sqrt(a b) cos(2 pi f T) with T = 400 ns, the difference of two samples T apart, which
doubles white noise and removes noise below about 1/(6T). The cosine term assumes that the two
networks are in phase where it matters, below about 1/T = 2.5 MHz. The PGA's switches are left out
of the auto-zero run, because what they sample there is the kT/C term (133.8 uV alone at tt). The
OTA's cross term is shared evenly between its two samples. `scripts/noise_post.tcl` makes the
figures from the spectra that the deck writes, with known-answer tests of the weighting (white
noise, 1/f against its closed form, a low tone).

The table gives the shares of the channel as it stood before the work of sections 18 and 19
(commit 82e9f9d with the circuits of c2aaeaa, schematic), CDS-weighted and, after the slash, in the
earlier flat form, the amplify spectra doubled from 1 kHz to 1 GHz, in uV at the column.

| Share | tt | ss | ff |
|---|---|---|---|
| Followers | 314.95 / 423.55 | 274.56 / 371.67 | 357.42 / 477.65 |
| Column loads | 117.32 / 109.55 | 104.85 / 98.34 | 134.35 / 124.72 |
| Row selects | 45.02 / 39.20 | 42.82 / 37.75 | 50.29 / 43.88 |
| PGA switches, amplify | 19.37 / 27.39 | 18.08 / 25.57 | 36.51 / 51.64 |
| OTA, auto-zero sample | 156.76 / 102.80 | 124.33 / 91.67 | 191.03 / 116.75 |
| OTA, amplify sample | 98.65 / 102.80 | 87.14 / 91.67 | 112.78 / 116.75 |
| kT/C | 158.52 | 133.35 | 190.32 |
| Total | 418.08 / 489.85 | 359.69 / 429.51 | 484.87 / 558.38 |
| Cs, Cf, Ctot (fF) | 499.3, 124.8, 755.8 | 583.8, 146.0, 866.9 | 423.2, 105.8, 656.1 |

The auto-zero sample of the OTA alone is 159.4 uV at tt (k = 1.264). The flat form is no bound on
the weighted one: once the column's flicker noise was gone (section 18) the flat total fell to
238.2 uV at tt and the weighted one to 268.7 uV, because the column's thermal noise reaches Cs in
auto-zero through the column's own pole, about 16 MHz, wider than the amplify loop.

| # | Block | Failure | Cause | Fix |
|---|---|---|---|---|
| 52 | `noise` | The first run of the two-run deck gave no figures: the capacitances, the gain and the integrated totals read as unknown vectors | Every ngspice analysis makes a new plot, and a vector of an earlier plot is not found from a later one, so `let` lines that mixed them failed | Each scalar is kept as a control variable right after its analysis, the spectra are written from the plot before the integrated one (`setplot previous`), and any ngspice error voids the run |

## 18. Column noise shares

The followers, the column loads and the row selects were brought to their budgets of 100, 60 and
30 uV at tt. The follower has 16 times the gate area of the old 1.5/0.5 device at W/L = 8
(10/1.2), the same in the dark pixel, because flicker noise falls with area and a wider device
keeps the column up for the load's degeneration. The select is 7/0.5. The sink is 8/2 over four
`res_high_po` units of 0.69/240 in parallel (about 28 kohm, 0.3 V), which cuts its noise current
by more than half, and the `vbncol` reference diode is 2/2 over one such unit, so that the 4:1
ratio holds at every resistor corner. The shares on commit e7a7d88 (schematic), against those of
section 17, are given in the table in uV at the column. A run of the merged main (29c7640) gave the
same figures.

| Share | Budget (tt) | tt | ss | ff |
|---|---|---|---|---|
| Followers | 100 | 314.95 to 91.80 | 274.56 to 80.09 | 357.42 to 105.21 |
| Column loads | 60 | 117.32 to 42.31 | 104.85 to 36.08 | 134.35 to 49.62 |
| Row selects | 30 | 45.02 to 23.63 | 42.82 to 22.14 | 50.29 to 26.81 |
| Total | | 418.08 to 268.73 | 359.69 to 225.12 | 484.87 to 320.43 |

The follower's gate loads the diode. The pixel block run of the `model` bench at tt gives a diode
capacitance of 29.60 fF at the reset level (19.53 before), a gate-source coupling ratio of 0.451
(0.055) and a column time constant of 10.1 ns (16.9), so the reads settle faster (`settle_g4`
150.5 ns at tt against 181.3) and the switches' residue is smaller. The conversion gain falls from
6.74 to 4.33 uV per electron, so the channel's noise in electrons stays about 62 e- while a 0.5 V
column swing holds 115k rather than 74k electrons, 3.8 dB more range. The pixel's own reset noise
grows in electrons with the diode's capacitance. The column's lowest level, the reset level less
0.5 V, is 0.703, 0.652 and 0.744 V at tt, ss and ff (0.759, 0.686 and 0.836 before), 0.246, 0.268
and 0.192 V above the sink's saturation (from a DC sweep of a scratch copy of the noise deck), and
its highest is 1.236, 1.199 and 1.287 V (`read_g4.col_max_v` in the CI run on 5858529). The reads
on the new cells (commit 3318a1f with the light of 19707be) hold every row at tt, ss and ff.

| # | Block | Failure | Cause | Fix |
|---|---|---|---|---|
| 53 | bench light | With the new follower `read_g4` stopped at tt on a settling step of 0.6295 V | The servo stopped the light on replica pixels that copy each diode as it stands. The follower's gate capacitance, 19.5 fF against 0.95 fF, makes the diode follow 45 % of the column's lag, so after the light stopped the diode fell another 48 mV as the column settled | The replica diodes track the channel's diodes between windows and take the same photocurrent on their own during a window, with a column that never lags, so the servo stops on the level that the charge leaves once the column has settled (19707be). The settle read's target is 0.234 V (a 0.50 V step at every corner), and the model's servo reads the same settled swing |
| 54 | `col_load` | A first sizing (sink 16/4 over 0.69/200 units, select 5 wide) left the loads at 55.8 uV and the selects at 27.8 uV at tt, well above the flat estimate | The long, wide sink's gate capacitance bypassed the degeneration above about 17 MHz, and the auto-zero sample passes that band through the column's pole | A shorter sink, 8/2 |

## 19. Bias at the current it needs

The tail replica is scaled by its finger count at the OTA's finger widths: six source fingers with
their switch and cascode feed three sink fingers at its folding node, and the diode is three of the
nine fingers of the OTA's controlled tail. The vbp and vbcp references run at half their area and
current, and vbcp's resistor is two 40 um segments in series, because one segment of twice the
length left `vbcp` 3 mV high (its end resistance is not doubled). `bias_op` gives the bias block's
levels and its branches from `vdd` under the channel's loads. Before is commit c2aaeaa, after is
commit 4f063c5, schematic, and the table gives `vbtail` at five corners and the branches at tt.

| Figure | Before | After |
|---|---|---|
| `vbtail` at tt, ss, ff (V) | 0.67135, 0.69822, 0.64908 | 0.67136, 0.69816, 0.64914 |
| `vbtail` at sf and fs, 1.62 V, -20 C (V) | 0.65697, 0.71810 | 0.65804, 0.71702 |
| Tail replica (uA) | 52.24 | 28.49 |
| vbp reference (uA) | 19.00 | 9.50 |
| vbcp reference (uA) | 10.18 | 5.09 |
| Beta-multiplier core (uA) | 9.50 | 9.50 |
| vbn, vbcn, vbncol references (uA) | 4.75, 2.71, 2.72 | 4.75, 2.71, 2.72 |
| Start-up (uA) | 0.54 | 0.54 |
| Bias block (uA) | 101.64 | 63.31 |

`vbtail` stays within 1.1 mV of its earlier level at all five corners. In `power` at tt on
4f063c5 the channel draws 194.15 uA from both supplies (232.5 before), 171.96 uA of it from `vdd`,
and 193.8 uA in the CI run on 5858529 with the column of section 18, so the project row
`i_active_aim` (200 uA) is met. A replica of three, two and one fingers doubled the DC
output CM spread at sf (sigma 6.0 against 3.3 mV in a scratch sweep), and four times the vbp
reference's area gave no less spread than twice, because the replica follows `vbp`.

The replica's size was chosen from a scratch DC run of the bias, the OTA, the CMFB and the
capacitors under the loop benches' closure, 30 mismatch samples each, by the sigma of the output CM
at sf and fs (1.62 V, -20 C), with `bias_start` at ss, as the table shows. The smaller replica
starts later, because its diode charges `vbtail` and the precharge load with less current.

| Replica fingers (source, sink, diode) | vbp reference | Sigma at sf, fs (mV) | `bias_start` at ss (ns) |
|---|---|---|---|
| 11, 6, 5 (before) | full | 2.98, 3.10 | 235.6 |
| 6, 3, 3 | full | 3.41, 3.48 | |
| 6, 3, 3 (built) | half | 3.25 to 3.49, 3.43 to 3.69 | 259.3 |
| 5, 3, 2 | half | 3.99, 4.26 | 267.9 |
| 3, 2, 1 | half | 6.00, 6.26 | 283.4 |

On commit 4f063c5 (schematic channel with the extracted core, circuits of c2aaeaa but the bias)
`bias_start` gives 237.4, 259.3 and 222.7 ns at tt, ss and ff (221.1, 235.6 and 208.9 before),
`wake` 693.5, 716.5 and 685.8 ns with the first read 0.0024, 0.0032 and 0.0016 % from the
converged one, `cm` 2.33 and 2.45 mV at tt and at most 4.36 mV (ff, gain 4), and `settle_g4`
181.3, 211.9 and 157.9 ns. `make mismatch` on the same commit, 30 samples a corner on the
extracted core, gives the output CM statistics of the table in mV (section 8 has the earlier
runs). Every sample lies within 40 mV.

| Figure | Corner | Mean | Sigma | Worst | Mean + 3 sigma |
|---|---|---|---|---|---|
| `error_g1_mv` | ss | 5.09 | 3.09 | 13.77 | 14.36 |
| `error_g4_mv` | ss | 5.44 | 3.29 | 14.58 | 15.32 |
| `error_g1_mv` | ff | 6.52 | 3.23 | 15.31 | 16.22 |
| `error_g4_mv` | ff | 7.26 | 3.41 | 16.64 | 17.50 |
| `error_g1_mv` | sf, 1.62 V, -20 C | 13.64 | 5.37 | 26.72 | 29.74 |
| `error_g4_mv` | sf, 1.62 V, -20 C | 11.57 | 5.33 | 24.66 | 27.56 |
| `error_g1_mv` | fs, 1.62 V, -20 C | 11.89 | 5.10 | 24.05 | 27.20 |
| `error_g4_mv` | fs, 1.62 V, -20 C | 13.66 | 5.34 | 25.86 | 29.67 |

The mismatch run had the pixel and column load of c2aaeaa, not those of section 18, which change
the columns' level and noise but not the output CM. `make crossings` on commit 7b5157b, which holds
the bias, the pixel and the column load of this release (its table names d7bc08c, which adds only
documents), ran the block benches, `read_g4`, `wake` and `cm` at the seven crossings of section 9
in 1803 s on 3 jobs. Every row holds at every crossing except `ota_gain_swing_hot` at ff_low_hot
(64.47 dB), as before: `bias_start` at most 248.4 ns (fs_low_cold), `settle_g4` at most 183.7 ns
(ss_hot), `wake` at most 693.4 ns, `cm` at most 14.37 mV (sf_low_cold, gain 1), `pm_dm` at least
79.95 deg and `pm_cm` at least 66.96 deg.

The model's OTA block run gives A0 = 4683 at tt after the bias change (5616 before), while
`ota_gain` still gives 73.1 dB at the ends of the swing; the model's gain at gain 4 is 3.9938 and
`agree_mv` 0.60 mV at tt (`make model-params` on fb213f9). The cause of the change in the block
run's secant gain was not looked into. In the CI run on 5858529 `pm_cm` reads 68.6, 68.7 and 68.9
deg at tt, ss and ff against 71.2 to 71.4 before, still well above its 50 deg; which change of this
release moved it was not run down either.

## 20. Phase driver bench on the sequencer's protocol

`phase_driver` drives the driver with the sequencer's outputs as the RTL gives them, taken from an
Icarus run of `rtl/sequencer.sv`: a read from PRE at gain 1, a read from HOLD through SEL at gain 4,
a third read cut by `pd` 10 ns into its last AZ cycle, and the read taken again after the wake.
`benches/include/az_latch_measure.spice` counts the auto-zero openings of each read (az above half
the supply and `az_b` below it is closed), the openings between the precharge and the last ph1 of
AZ, the delay from that ph1's fall to az's, the early-to-late phase at the one opening of each
read, and the drive left on az in power-down. Tests run it on small decks of known answer in
`tests/cases/az_*.sp`. The figures on commit e3c3d1a (schematic) are given in the table, against
the old bench on c2aaeaa.

| Figure | tt | ss | ff | Row |
|---|---|---|---|---|
| `early_late_ns`, old bench | 0.7417 | 1.2234 | 0.5533 | |
| `early_late_ns`, smallest of the reads | 0.7428 | 1.225 | 0.553 | `early_late` |
| `early_late_max_ns`, largest | 0.743 | 1.226 | 0.5542 | `early_late_slowest` |
| `crs_crr_gap_ns` | 2.227 | 2.059 | 2.291 | `cr_overlap` |
| `az_openings`, most in one read | 1 | 1 | 1 | `az_openings` (exactly 1) |
| `az_early_openings` | 0 | 0 | 0 | `az_early_openings` |
| `az_open_delay_ns` | 0.8455 | 1.194 | 0.69 | `az_open_delay` (at most 2) |
| `az_pd_v`, az drive in power-down | 6.9e-8 | 1.0e-6 | 7.8e-8 | `az_pd_open` (at most 0.1 V) |

Three one-line slips of the latch, each on a scratch copy at tt, fail the new rows: a latch that
never sets (two openings a read, four early), one cleared on every ph1 (the same) and one that
`pd` does not clear (`az_pd_v` 1.8 V). The old bench passed the first. The supply current is now
averaged over 326 to 1776 ns, so `idd_ua` (4.87 uA at tt) is not comparable with the old figure.
The bench takes 155 s at tt against 96 s.

