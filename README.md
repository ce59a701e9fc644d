# oricol

oricol is a column readout channel for a 3T CMOS image sensor on SKY130. It reads one pixel
column and a dark reference column through a fully differential switched-capacitor PGA with
correlated double sampling, at gain 1 or 4 by pin, and delivers a differential sample into 1 pF
per side, 1 V full scale at gain 4 and 0.5 V at gain 1. The switched-capacitor common-mode
feedback is precharged between the common-mode reference and the bias generator's own tail-gate
voltage while the bias starts after power-down, and the OTA is enabled only once that precharge
holds, so the first auto-zero starts converged. The pixel is held in reset while the bias starts,
so the first read after a wake is as accurate as every later one. A beta-multiplier bias, a
SystemVerilog row sequencer and a transistor-level phase driver complete the channel.

## 1. Block diagram

```
 VDDPIX                          VDD (1.62 to 1.98 V)
   |                               |
 [pixel]--col_sig--[pga_caps]----[ota]==outp/outn==> ADC (1 pF each)
 [pixel]--col_ref--[pga_caps]      |  ^ cmfb
   |  ^ rst_b/sel    ^ switch gates|  |
 [col_load] x2     [phase_driver]--[cmfb]--vcm (0.9 V)
   ^ vbncol          ^   ^  ^          ^ vbtail
 [row_driver]   ph1/ph2  |  pd    [bias] <- pd (raw pin)
   ^                     |
   +--------[sequencer] <- row, g4 (sampled on ph2), pd (synchronised)
```

The datasheet is `doc/datasheet.md`. The OTA and the CMFB are drawn together as the leaf `pga_core`, which the channel simulates from
its extraction. The blocks, their ports and the sequencer states are given in `doc/blocks.md`. The plan's review
findings and the tests that cover them are in `doc/design_review.rst`, and the design failures met
are in `doc/design_notes.md`.

## 2. Results

The figures come from one whole CI run, `bash .ci/run` on a clean clone of commit 5858529 with an
empty HOME (1908 s on 8 cores, 108 s over the 30 minutes that CI aims at, section 16 of
`doc/design_notes.md`), read from its reports. The commits after it change documents and the
plots, drop an unused vector from the noise bench and tidy a loop of the noise figures' reader and
a comment of the bias block. A second whole CI run, on a clean clone of 05dea6e, gave every row's
figure the same to the printed digit, in 2159 s.
`signoff run signoff/oricol_core.toml` ended SIGNOFF PASS. In `signoff run signoff/oricol.toml` the channel benches (`read_g4`, `read_g1`,
`wake`, `wake_history`, `cm`, `power`, `bias_start`) and the model bench's transistor read simulate
the **extracted** `pga_core` (capacitance only) in a schematic channel. The loop, noise, switch,
phase driver and OTA benches instantiate their blocks by themselves and are **schematic**. The model
column holds what the `model` bench computes from its block runs at the same corner (**model**).
Corners are tt (1.8 V, 27 C), ss (1.62 V, -20 C, resistors and capacitors high) and ff (1.98 V,
85 C, resistors and capacitors low). Gain and read error are judged against the column difference
that the pixels drive before the PGA's switches and Cs act on it, taken from undisturbed copies of
the two columns, and the wake figures against the converged read of the same photocharge.

| Row | Limit | tt | ss | ff | Model (tt / ss / ff) | Bench |
|---|---|---|---|---|---|---|
| `read_tt`, `read` full-scale read error | at most 1 % | 0.023 % | 0.047 % | 0.012 % | | `read_g4` |
| `column_range` highest column voltage | at most 1.62 V | 1.236 V | 1.199 V | 1.287 V | | `read_g4` |
| `settle_g4` 0.5 V step to 0.1 % | at most 300 ns | 150.5 ns | 176.9 ns | 128.9 ns | | `read_g4` |
| `gain_g1` | 0.99 to 1.01 | 1.00018 | 1.00001 | 1.00030 | 0.99945 / 0.99940 / 0.99944 | `read_g1`, `model` |
| `gain_g4` | 3.96 to 4.04 | 3.9991 | 3.9983 | 3.9995 | 3.9938 / 3.9926 / 3.9934 | `read_g4`, `model` |
| `gain_g1_aim`, `gain_g4_aim` within 0.5 % | 0.995 to 1.005, 3.98 to 4.02 | as above | as above | as above | | `read_g1`, `read_g4` |
| `kick_residue_g4` switch residue on the column difference at the sample, gain 4 | at most 0.1 mV | 0.0026 mV | 0.0085 mV | 0.0028 mV | | `read_g4` |
| `kick_residue_g1` the same at gain 1 | at most 0.1 mV | 0.0049 mV | 0.0108 mV | 0.0040 mV | | `read_g1` |
| `model_gain_g4` gain from the block runs | 3.96 to 4.04 | | | | 3.9938 / 3.9926 / 3.9934 | `model` |
| `model_agree` settled gain-4 sample, model against transistors | at most 3 mV (tt) | 0.60 mV | 0.77 mV | 0.40 mV | 0.48483 / 0.48595 / 0.48339 V | `model` |
| `wake` PD release to the first sample within 0.1 % of the converged one | at most 1000 ns | 665.0 ns | 686.4 ns | 653.6 ns | | `wake` |
| `wake_first_error` first read against the converged read | at most 0.1 % | 0.0128 % | 0.0128 % | 0.0074 % | | `wake` |
| `wake_resumed_error` first read after a wake that cut a read | at most 0.1 % | 0.0002 % | 0.0015 % | 0.0001 % | | `wake_history` |
| `idle_read_error` read from idle after the hold limit | at most 0.1 % | 0.0004 % | 0.0018 % | 0.0027 % | | `wake_history` |
| `bias_start` tail current within 1 % | at most 300 ns | 237.4 ns | 259.3 ns | 222.7 ns | 236.9 / 260.2 / 222.4 ns | `bias_start`, `model` |
| `cm_g1` output CM error in hold | at most 40 mV | 2.7 mV | 1.2 mV | 3.0 mV | | `cm` |
| `cm_g4` output CM error in hold | at most 40 mV | 1.4 mV | 1.8 mV | 2.6 mV | | `cm` |
| `cm_g1_mismatch`, `cm_g4_mismatch`, 8 samples a corner, worst | at most 40 mV | 7.9, 6.9 mV (samples 3, 2) | 6.8, 7.4 mV (samples 7, 2) | 8.5, 8.3 mV (samples 3, 2) | | `cm` |
| `i_active` readout and pixel supplies | at most 260 uA (tt) | 193.8 uA | | | | `power` |
| `i_active_aim` the same, the plan's aim | at most 200 uA (tt) | 193.8 uA | | | | `power` |
| `i_pd` power-down, with vcm and vrst | at most 1 uA (ff) | | | 0.078 uA | | `power` |
| `settle_step`, `wake_step` output steps | 0.475 to 0.525 V | 0.502, 0.494 V | 0.500, 0.492 V | 0.503, 0.495 V | | `read_g4`, `wake` |
| `hold_move` at pixel reset release | at most 0.5 mV | 0.0001 mV | 0.0001 mV | 0.0003 mV | | `read_g4` |
| `between_reads` output between reads | at most 1 V | 0.017 V | 0.014 V | 0.020 V | | `read_g4` |
| `hold_g1_length`, `hold_g4_length` | 1.95 to 2.05 us | 2.00 us | 2.00 us | 2.00 us | | `cm` |
| `pm_dm` differential phase margin | at least 60 deg | 83.3 deg | 82.4 deg | 81.9 deg | | `loop_dm` |
| `pm_cm` CM phase margin | at least 50 deg | 68.6 deg | 68.7 deg | 68.9 deg | | `loop_cm` |
| `noise`, `noise_corners` CDS-weighted input-referred estimate | at most 250 uV (stretch) | **268.7 uV** | 225.2 uV | **320.4 uV** | | `noise`, stretch, not met at tt and ff |
| `noise_followers` both followers' share | at most 100 uV (tt) | 91.8 uV | 80.0 uV | 105.3 uV | | `noise` |
| `noise_loads` both column loads' share | at most 60 uV (tt) | 42.3 uV | 36.0 uV | 49.7 uV | | `noise` |
| `noise_selects` both row selects' share | at most 30 uV (tt) | 23.6 uV | 22.1 uV | 26.8 uV | | `noise` |
| `switch_ron` over 0.4 to 1.5 V | at most 5 kohm | 2.46 kohm | 4.38 kohm | 1.98 kohm | | `switch` |
| `switch_ron_hot` at ss, 85 C | at most 5 kohm | | 3.81 kohm | | | `switch` |
| `early_late`, `early_late_slowest` auto-zero to column gate, fastest and slowest read | 0.3 to 2 ns | 0.743, 0.743 ns | 1.225, 1.226 ns | 0.553, 0.554 ns | | `phase_driver` |
| `az_openings`, `az_early_openings` auto-zero openings a read, and before the last ph1 of AZ | exactly 1, none | 1, 0 | 1, 0 | 1, 0 | | `phase_driver` |
| `az_open_delay` last ph1 of AZ to the auto-zero gate falling | at most 2 ns | 0.85 ns | 1.19 ns | 0.69 ns | | `phase_driver` |
| `az_pd_open` auto-zero gate drive left by a `pd` in mid-AZ | at most 0.1 V | 0.0 V | 0.0 V | 0.0 V | | `phase_driver` |
| `cr_overlap` Cr sense to refresh gap | at least 0.1 ns | 2.23 ns | 2.06 ns | 2.29 ns | | `phase_driver` |
| `ota_gain_swing` at the swing ends | at least 66 dB | 73.1 dB | 69.9 dB | 73.0 dB | | `ota_gain` |
| `ota_gain_swing_hot` at 1.62 V, 85 C | at least 66 dB | | 66.9 dB | **64.5 dB** | | `ota_gain`, out of reach |
| `seq_gl_match` gate level against RTL | 0 | 0 | 0 | 0 | | `seq_gl` |
| `seq_bench` failures, `seq_reset` unknown outputs | 0 | 0, 0 | | | | `seq` (RTL and model) |
| `flow_violations` | 0 | 0 | | | | `flow` (routed sequencer) |
| `flow_setup`, `flow_hold` slack | at least 0 ns | | 36.57 ns (slow) | 0.113 ns (fast) | | `flow` (routed sequencer) |

The drawn core `pga_core` (51.7 x 132.4 um, 6670 um2, `doc/pga_core.png`) has zero DRC errors in
the kit's KLayout deck and in Magic's full rules and matches its schematic in LVS, and
`oricol_core`'s `settle_g4` on its extraction holds at tt, ss and ff.

The planted faults are caught in the same run: `g4_not_latched` (the gain pin sampled every clock)
by `seq_bench` with 486 failures, `hold_limit_first` (the hold limit tested ahead of a request
on the last hold cycle, which is then lost) by `seq_bench` with 105 failures,
`tgate_standard_vt` (standard-Vt switches) by `switch_ron` at 1911.5 kohm (ss),
`cf_quarter_short` (one Cf quarter unit of the signal half left out) by the model bench's
`model_gain_g4` at 4.658 (tt), and the layout fault `cc_both_outp` (the outn sense capacitor
drawn onto outp) by LVS in `oricol_core`.

`signoff/oricol.toml` ends SIGNOFF OPEN on one row, `ota_gain_swing_hot`, the OTA's gain at the
upper end of the read's swing at 1.62 V and 85 C. It is missed at ff by about 1.5 dB after three
recorded attempts (`doc/attempts/`, design notes 39 to 41), stands in `signoff/pending` with its
best figure and carries the attempts as its `out_of_reach` records. The read's gain at that
crossing stays within 0.2 % (section 9 of `doc/design_notes.md`).

The noise estimate weights each device's spectra in the auto-zero and the amplify networks by the
CDS response over the 400 ns between the two samples, and adds kT/C with the corner's capacitors
(section 17 of `doc/design_notes.md`). The pixel followers, the column loads and the row selects
are within their budgets at tt (sixteen times the follower's gate area, a degenerated column sink
and wider selects, section 18). The total, 268.7 uV at tt, still exceeds the specification's
250 uV stretch limit, which gates nothing: the OTA's auto-zero and amplify samples (160.9 and
99.9 uV) and kT/C (158.5 uV) set it. The larger follower raises the diode's capacitance from
19.5 to 29.6 fF, so the channel's noise in electrons at the diode stays about 62 e-. The bias
block now draws 63.3 uA at tt (101.6 before) with the tail replica scaled by its finger count,
and the channel 193.8 uA (section 19).

The first read after a PD release is as accurate as the later ones. Before the pixel was held in
reset through the first PRE cycles, the same `wake` bench put the first sample 8.66 mV (1.69 %)
from the converged read at tt and 12.30 mV (2.38 %) at ff, and the first accurate sample came
1.39 us after the release (section 13 of `doc/design_notes.md`). Before the auto-zero and column
switches were held closed through AZ, the gain against the undisturbed columns was 3.9960 at tt and
3.9935 at ss, with a residue of 0.196 and 0.112 mV at the sample (section 14).

`make wake-compare` on commit 265027a (section 10 of `doc/design_notes.md`), on the extracted core
at tt, ss and ff with the earlier pixel, column load and bias, finds the first sample within 0.1 %
of the converged read at the first read with the precharge (0.69 to 0.71 us after the release)
and at the second (tt) or third (ss, ff) read without it, 2.1 to 3.1 times as late. The output CM is within 1 mV of its converged value from the
first read with the precharge and from the fourth without it, 3.4 times as late (2990 ns against
890 ns), and the conventional circuit's first read holds it 66 to 97 mV away.

`make mismatch` on commit 4f063c5 (section 19 of `doc/design_notes.md`), 30 samples of `cm` at ss,
ff, and sf and fs at 1.62 V and -20 C on the extracted core, with this release's bias but the
earlier pixel and column load, gives mean + 3 sigma of 14.4 to 17.5 mV at ss and ff and 27.2 to
29.7 mV at sf and fs against 40 mV, and every sample within 40 mV. The systematic part at sf and
fs, about 12 to 14 mV, lies in the drawn core's CMFB and OTA and is not removed. `make crossings`
on commit 7b5157b, with this release's circuits (section 19), runs the channel and block benches
at seven crossings of process, supply, temperature and passives: every row that they print holds
at all seven, and only `ota_gain_swing_hot` misses, at ff_low_hot (64.5 dB).

The model's transfer over 64 light levels a gain (`make linearity` on commit 347d231, with the
earlier pixel, section 11 of `doc/design_notes.md`) deviates from its fitted line by at most
2.79 mV at gain 4 and 2.74 mV at gain 1 (0.28 % of full scale, a bow from the diode's
capacitance), and follows the transistors (extracted core, tt) within 0.4 mV at five gain-4 levels
and 1.5 mV at three gain-1 levels.

The plots below are drawn by `make plots` from `signoff sim` runs that the target makes itself,
and each names its gnuplot script and its run in its lower left corner. They were redrawn on
commit 5858529, whose circuits the CI run above simulated; the uncommitted changes that their
labels name were documents. The reads, the wake and
the hold simulate the extracted core, and the loop benches are schematic only.

| Plot | Contents |
|---|---|
| `doc/read_g4_settle.png` | `outp - outn` of `read_g4`'s settling read in amplify at tt, ss and ff |
| `doc/wake.png` | `outp - outn` and the output CM from PD release through twelve reads at tt, with and without the precharge |
| `doc/cm_hold.png` | output CM less vcm through the two full-scale holds of `cm` at tt |
| `doc/loop_gain.png` | magnitude and phase of the differential and common-mode loop gains at tt |

## 3. Use

A typical-corner pixel read at gain 4, which prints the settled sample (`sample_v`) with the
other read figures:

```
make all
signoff sim signoff/oricol.toml read_g4 --corner tt
```

The drawn core is built by `make layout` (part of `make all`) into `build/layout/pga_core.gds`.
The sweeps that take too long for CI are make targets that write their tables under `build/`:

```
make mismatch      # cm with 30 mismatch samples at ss, ff, and sf and fs at 1.62 V, -20 C
make crossings     # block benches, read_g4, wake and cm at seven crossings
make wake-compare  # wake and repeated reads with and without the CMFB precharge at tt, ss and ff
make plots         # the datasheet's plots in doc/, installing gnuplot where missing
make linearity     # model transfer over 64 light levels a gain, against transistor reads at tt
make model-params  # model/model_params.svh from the model bench's block runs at tt
```

The project's own tests (measurement scripts, sweep statistics and the flow figure reader, which
makes a flow run first when there is none):

```
make test
```

CI runs `bash .ci/run`, which builds everything with `make all`, runs
`signoff run signoff/oricol_core.toml` and `signoff run signoff/oricol.toml` whole, prints
`signoff/pending` and runs `make test`.

## 4. Tools

The sign-off command `signoff` is required; it judges the benches, the corners and the locked
limits of the specification. Only a run that ends with SIGNOFF PASS is signed off. A run that
ends with SIGNOFF OPEN has every failing item listed in `signoff/pending`, with its reason.

The other tools are those of the machine image: ngspice 45 with d_cosim, Icarus Verilog, Yosys
with read_slang, OpenROAD-flow-scripts on sky130hd, Magic, Netgen, KLayout, the sky130A PDK under
`$PDK_ROOT`, and tclsh. `make plots` installs gnuplot from the distribution's `gnuplot-nox`
package where the machine has none.

## 5. Files

The source files are arranged as the table shows.

| Path | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block; `pga_caps.spice` is generated by `pga_caps.tcl` |
| `layout/` | Magic script of the drawn core `pga_core`, and the KLayout script of its PNG |
| `rtl/sequencer.sv` | row sequencer |
| `model/` | real-number SystemVerilog model of the channel, one module a file, and its parameters |
| `benches/` | ngspice decks, one a bench, the shared channel harness with its repeated-photocharge light, the undisturbed copies of the columns (`include/witness.spice`), and the model's linearity testbench in `benches/model/` |
| `scripts/` | read measurement, noise estimate, mismatch and crossing sweeps, wake comparison, plots, linearity records, synthesis and flow scripts |
| `doc/plots/` | gnuplot scripts of the datasheet's plots |
| `flow/` | OpenROAD flow configuration for the sequencer |
| `signoff/` | sign-off configurations of the channel and the drawn core, the locked limits and the pending list |
| `sweeps/` | configurations of the crossings, the mismatch corners, the linearity reads and the repeated wake reads, outside `signoff/` |
| `tests/` | tests of the measurement scripts, the sequencer testbench and their cases, planted faults, and the conventional CMFB of the wake comparison (`tests/compare/`) |
