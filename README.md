# oricol

oricol is a column readout channel for a 3T CMOS image sensor on SKY130. It reads one pixel
column and a dark reference column through a fully differential switched-capacitor PGA with
correlated double sampling, at gain 1 or 4 by pin, and delivers a differential sample of 1 V full
scale into 1 pF per side. The switched-capacitor common-mode feedback is precharged between the
common-mode reference and the bias generator's own tail-gate voltage while the bias starts after
power-down, and the OTA is enabled only once that precharge holds, so the first auto-zero starts
converged. A beta-multiplier bias, a SystemVerilog row sequencer and a transistor-level phase
driver complete the channel.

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
   +--------[sequencer] <- row, g4, pd (synchronised)
```

The blocks, their ports and the sequencer states are given in `doc/blocks.md`. The plan's review
findings and the tests that cover them are in `doc/design_review.rst`, and the design failures met
are in `doc/design_notes.md`.

## 2. Results

All figures below come from one whole run of `signoff run signoff/oricol.toml` in CI (`bash .ci/run`
on a clean clone of commit 05fc23f, 984 s on 8 cores), and were typed in from its report. The
analog rows are **schematic** figures: hand-written transistor netlists with estimated wire
capacitance, no layout drawn or extracted yet. The logic rows come from the RTL in Icarus, and the
flow rows from the OpenROAD flow of the synthesised sequencer. Corners are tt (1.8 V, 27 C), ss
(1.62 V, -20 C, resistors and capacitors high) and ff (1.98 V, 85 C, resistors and capacitors
low); "worst" is the corner that sign-off judged.

| Row | Limit | tt | Worst (corner) | Source |
|---|---|---|---|---|
| `read_tt` full-scale read error | at most 1 % | 0.251 % | (tt only) | schematic, `read_g4` |
| `read` full-scale read error | at most 1 % | 0.251 % | 0.729 % (ss) | schematic, `read_g4` |
| `column_range` highest column voltage | at most 1.62 V | 1.334 V | 1.418 V (ff) | schematic, `read_g4` |
| `settle_g4` 0.5 V step to 0.1 % | at most 300 ns | 174.1 ns | 202.1 ns (ss) | schematic, `read_g4` |
| `gain_g1` | 0.99 to 1.01 | 0.9979 | 0.9908 (ss) | schematic, `read_g1` |
| `gain_g4` | 3.96 to 4.04 | 3.9875 | 3.9628 (ss) | schematic, `read_g4` |
| `wake` PD release to a settled sample | at most 1000 ns | 673.5 ns | 701.6 ns (ss) | schematic, `wake` |
| `bias_start` tail current within 1 % | at most 300 ns | 197.0 ns | 229.6 ns (ss) | schematic, `bias_start` |
| `cm_g1` output CM error in hold | at most 40 mV | 16.9 mV | 19.4 mV (ff) | schematic, `cm` |
| `cm_g4` output CM error in hold | at most 40 mV | 19.9 mV | 23.3 mV (ff) | schematic, `cm` |
| `cm_g1_mismatch`, 8 samples a corner | at most 40 mV | | 29.3 mV (ff, sample 8) | schematic, `cm` |
| `cm_g4_mismatch`, 8 samples a corner | at most 40 mV | | 33.1 mV (ff, sample 8) | schematic, `cm` |
| `pm_dm` differential phase margin | at least 60 deg | 82.7 deg | 81.4 deg (ff) | schematic, `loop_dm` |
| `pm_cm` CM phase margin | at least 50 deg | 77.1 deg | 75.0 deg (ss) | schematic, `loop_cm` |
| `i_active` readout and pixel supplies | at most 260 uA (tt) | 190.7 uA | | schematic with the synthesised sequencer as kit cells, `power` |
| `i_pd` power-down, with vcm and vrst | at most 1 uA (ff) | | 0.077 uA (ff) | schematic with the synthesised sequencer as kit cells, `power` |
| `noise` input-referred | at most 250 uV (tt) | 215.4 uV | | schematic, `noise` |
| `switch_ron` over 0.4 to 1.5 V | at most 5 kohm | 3.26 kohm | 4.44 kohm (ss) | schematic, `switch` |
| `early_late` auto-zero to column gate | 0.3 to 2 ns | 0.85 ns | 0.64 ns (ff), 1.37 ns (ss) | schematic, `phase_driver` |
| `cr_overlap` Cr sense to refresh gap | at least 0.1 ns | 2.26 ns | 2.14 ns (ss) | schematic, `phase_driver` |
| `settle_step` output step of the read | 0.475 to 0.525 V | 0.4994 V | 0.5182 V (ff) | schematic, `read_g4` |
| `wake_step` output step of the wake read | 0.475 to 0.525 V | 0.5008 V | 0.4982 V (ss) | schematic, `wake` |
| `hold_move` at pixel reset release | at most 0.5 mV | 0.0004 mV | 0.0004 mV (ss) | schematic, `read_g4` |
| `hold_g1_length`, `hold_g4_length` | 1.95 to 2.05 us | 2 us | 2 us | schematic, `cm` |
| `seq_bench` failures, `seq_reset` unknown outputs | 0 | 0, 0 | | RTL, `seq` |
| `flow_violations` | 0 | 0 | | routed sequencer, `flow` |
| `flow_setup`, `flow_hold` slack | at least 0 ns | | 36.64 ns (slow), 0.134 ns (fast) | routed sequencer, `flow` |
| `model_agree` model against transistors | at most 3 mV | not built | | open in `signoff/pending` |

The planted faults of `signoff/oricol.toml` are caught in the same run: `g4_not_latched` (the gain
pin sampled every clock) by `seq_bench` with 117 failures, and `tgate_standard_vt` (standard-Vt
switches) by `switch_ron` at 1911.5 kohm (ss). The run ends SIGNOFF OPEN: all that is open
(`model_agree`, the model, the drawn core and its configuration, two planted faults) is listed in
`signoff/pending`.

## 3. Use

A typical-corner pixel read at gain 4, which prints the settled sample (`sample_v`) with the
other read figures:

```
make all
signoff sim signoff/oricol.toml read_g4 --corner tt
```

The project's own tests (measurement scripts and the flow figure reader):

```
make test
```

CI runs `bash .ci/run`, which builds everything with `make all`, runs
`signoff run signoff/oricol.toml` whole, prints `signoff/pending` and runs `make test`.

## 4. Tools

The sign-off command `signoff` is required; it judges the benches, the corners and the locked
limits of the specification. Only a run that ends with SIGNOFF PASS is signed off. A run that
ends with SIGNOFF OPEN has every failing item listed in `signoff/pending`, with its reason.

The other tools are those of the machine image: ngspice 45 with d_cosim, Icarus Verilog, Yosys
with read_slang, OpenROAD-flow-scripts on sky130hd, the sky130A PDK under `$PDK_ROOT`, and tclsh.

## 5. Files

The source files are arranged as the table shows.

| Path | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block; `pga_caps.spice` is generated by `pga_caps.tcl` |
| `rtl/sequencer.sv` | row sequencer |
| `benches/` | ngspice decks, one a bench, and the shared channel harness |
| `scripts/` | read measurement, synthesis and flow scripts |
| `flow/` | OpenROAD flow configuration for the sequencer |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | tests of the measurement scripts, the sequencer testbench and their cases |
