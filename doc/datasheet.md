# oricol column readout channel

## 1. Description

oricol reads one column of a 3T CMOS image sensor and a dark reference column through a fully
differential switched-capacitor PGA with correlated double sampling, at gain 1 or 4 selected by
pin, on SKY130. It delivers a differential sample into 1 pF per side, 1 V full scale at gain 4 and
0.5 V at gain 1 for the 0.5 V column swing. The first sample after leaving power-down lies within
0.1% of the converged read of the same light within 1 us. The switched-capacitor common-mode
feedback is precharged between the common-mode reference and the bias generator's own tail-gate
voltage while the bias starts, and the OTA is enabled only once that precharge holds, so the first
auto-zero starts with the output common mode converged. The pixel is held in reset meanwhile, so
the first read integrates from a reset as every later one does. A beta-multiplier bias with
start-up and power-down, a synthesised row sequencer and a phase driver complete the channel.
Power-down draws no bias current and holds no state.

A real-number SystemVerilog model of the channel, whose parameters come from block simulations at
the same corner, stands in for the transistors in system simulation.

## 2. Block diagram

The blocks and their connections are shown below. The OTA and the CMFB form the drawn leaf
`pga_core`.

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

## 3. Pins

The channel's pins are listed in the table.

| Pin | Direction | Supply | Function |
|---|---|---|---|
| `ph1`, `ph2` | input | vdd | two-phase non-overlapping clock, 20 MHz (`ph2` rising clocks the sequencer) |
| `pd` | input | vdd | power-down, asynchronous, active high, must be held high while the supplies come up (section 8) |
| `row` | input | vdd | read request, a level held by the host until `valid` rises, changed only in the window of section 6 |
| `g4` | input | vdd | gain select (high: gain 4), latched when a read is accepted, changed only in the window of section 6 |
| `vcm` | input | | common-mode reference, 0.9 V |
| `vrst` | input | | pixel reset level, 2.5 V |
| `outp`, `outn` | output | vdd | differential sample to the ADC's sampling network, 1 V full scale at gain 4, 0.5 V at gain 1 |
| `valid` | output | vdd | sample held on `outp`, `outn` |
| `diode_sig`, `diode_ref` | analog | vddpix | photodiodes of the pixel and of the dark reference pixel |
| `col_sig`, `col_ref` | analog | vddpix | column lines, each with 1 pF of wire |
| `vddpix` | supply | | pixel supply, 3.0 to 3.6 V |
| `vdd` | supply | | readout supply, 1.62 to 1.98 V |
| `vss` | supply | | ground |

## 4. Operating conditions

The channel is specified over the conditions below. The corners used for the characteristics
pair them as follows. The typical corner tt is 1.8 V, 3.3 V on the pixel supply, 27 C and
nominal devices, resistors and capacitors. The slow corner ss is 1.62 V, 3.0 V, -20 C, slow
devices and high resistors and capacitors. The fast corner ff is 1.98 V, 3.6 V, 85 C, fast
devices and low resistors and capacitors.

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Readout supply `vdd` | 1.62 | 1.8 | 1.98 | V |
| Pixel supply `vddpix` | 3.0 | 3.3 | 3.6 | V |
| Temperature | -20 | 27 | 85 | C |
| Clock frequency | | 20 | | MHz |
| `vcm` | | 0.9 | | V |
| `vrst` | | 2.5 | | V |
| Load on each output | | 1 | | pF |
| Column signal swing, gain 4 | | | 0.25 | V |
| Column signal swing, gain 1 | | | 0.5 | V |
| Output full scale, gain 4 | | 1 | | V |
| Output full scale, gain 1 | | 0.5 | | V |

## 5. Electrical characteristics

The characteristics below come from one CI run, `bash .ci/run` on a clean clone of commit
5858529 (`signoff run signoff/oricol.toml`), at the three corners of section 4, unless a row says
otherwise. The column Source says which netlist made each figure: extracted means the channel's
schematic with the extracted `pga_core`, schematic means the block's schematic alone, and model
means the real-number model with the parameters that the `model` bench's block runs gave at the
same corner. Min and max are taken over the corners, and typ is tt. Gain and read error are taken
against the column difference that the pixels drive before the PGA's switches and Cs act on it.

| Parameter | Condition | Min | Typ | Max | Limit | Unit | Source |
|---|---|---|---|---|---|---|---|
| Gain, gain 4 | slope between two reads | 3.9983 | 3.9991 | 3.9995 | 3.96 to 4.04 | V/V | extracted |
| Gain, gain 1 | slope between two reads | 1.00001 | 1.00018 | 1.00030 | 0.99 to 1.01 | V/V | extracted |
| Gain, gain 4 | (Cs/Cf)/(1 + 1/(A0 beta)) from block runs | 3.9926 | 3.9938 | 3.9938 | 3.96 to 4.04 | V/V | model |
| Gain, gain 1 | as above | 0.99940 | 0.99945 | 0.99945 | | V/V | model |
| Full-scale read error | gain 4, against 4 x the column difference | 0.012 | 0.023 | 0.047 | at most 1 | % | extracted |
| Switch residue on the column difference | at the sample, gain 4 | 0.0026 | 0.0026 | 0.0085 | at most 0.1 | mV | extracted |
| Switch residue on the column difference | at the sample, gain 1 | 0.0040 | 0.0049 | 0.0108 | at most 0.1 | mV | extracted |
| Output step settling to 0.1 % | gain 4, 0.5 V step | 128.9 | 150.5 | 176.9 | at most 300 | ns | extracted |
| Output step settling to 0.1 % | gain 1, 0.5 V column step | 73.3 | 84.2 | 96.9 | | ns | extracted |
| Wake, PD release to the first sample within 0.1 % of the converged read | gain 4, 0.5 V step | 653.6 | 665.0 | 686.4 | at most 1000 | ns | extracted |
| First read after PD release against the converged read | in % of its step | 0.0074 | 0.0128 | 0.0128 | at most 0.1 | % | extracted |
| Bias start, PD release to the tail current within 1 % | in the channel | 222.7 | 237.4 | 259.3 | at most 300 | ns | extracted |
| Output CM less vcm in a 2 us hold | gain 1 | 1.2 | 2.7 | 3.0 | at most 40 | mV | extracted |
| Output CM less vcm in a 2 us hold | gain 4 | 1.4 | 1.4 | 2.6 | at most 40 | mV | extracted |
| Output CM less vcm in a 2 us hold | 8 mismatch samples a corner, both gains | | | 8.5 | at most 40 | mV | extracted |
| Highest column-line voltage | | 1.199 | 1.236 | 1.287 | at most 1.62 | V | extracted |
| Held sample movement | at the pixel reset release | | 0.0001 | 0.0003 | at most 0.5 | mV | extracted |
| Largest output between reads | outside amplify and hold | 0.014 | 0.017 | 0.020 | at most 1 | V | extracted |
| Differential loop phase margin | gain 1, loop break | 81.9 | 83.3 | 83.3 | at least 60 | deg | schematic |
| Differential loop unity-gain frequency | gain 1 | 23.3 | 27.8 | 32.5 | | MHz | schematic |
| CM loop phase margin | CMFB in amplify, loop break | 68.6 | 68.6 | 68.9 | at least 50 | deg | schematic |
| CM loop unity-gain frequency | | 27.2 | 32.4 | 37.7 | | MHz | schematic |
| OTA open-loop gain | at the ends of the read's swing | 69.9 | 73.1 | 73.1 | at least 66 | dB | schematic |
| OTA open-loop gain | ends of the swing, 1.62 V, 85 C, ss and ff | 64.5 | | 66.9 | at least 66 | dB | schematic, missed at ff |
| Switch on-resistance | 0.4 to 1.5 V, worst switch | 1.98 | 2.46 | 4.38 | at most 5 | kohm | schematic |
| Auto-zero to column gate fall | at the switch gates, as loaded, each read | 0.553 | 0.743 | 1.226 | 0.3 to 2 | ns | schematic |
| Auto-zero openings a read | precharge to the next read | 1 | 1 | 1 | exactly 1 | | schematic |
| Cr sense to refresh gap | as loaded | 2.06 | 2.23 | 2.29 | at least 0.1 | ns | schematic |
| Model against transistors | settled gain-4 sample | 0.40 | 0.60 | 0.77 | at most 3 at tt | mV | model and extracted |

## 6. Timing

A read is requested by raising `row`. The sequencer accepts it on a rising `ph2` edge in IDLE, at the
end of PRE, or in HOLD once `row` has been seen low since the last acceptance, and latches `g4`
there. A read accepted in IDLE or HOLD starts with two cycles of SEL, in which the outputs are
precharged while Cs follows the column. It then runs auto-zero (AZ, 2 cycles), pixel reset (RST,
2 cycles) and amplify (AMP, 6 cycles), and holds the sample with `valid` high. The hold ends at the
next accepted request or after 40 cycles (2 us), when `valid` falls and the channel returns to
precharge.

`row` and `g4` pass through no synchroniser. The sequencer samples them on the rising edge of
`ph2` as it reaches its flops, which lags the `ph2` pin by the phase driver's clock gate and the
clock tree, and its flow is timed for inputs that change from 0 to 10 ns after that edge. They
must change only in that window, so a host in another clock domain must synchronise them to
`ph2`. A `row` change just before the edge can lose the request, or leave the sequencer in the
state with no exit of section 8.

The read's phases are given in the table, at the 20 MHz clock.

| Phase | Cycles | Time | Channel |
|---|---|---|---|
| SEL (from IDLE and HOLD) | 2 | 100 ns | outputs precharged to vcm, Cs follows the column at the signal level |
| AZ | 2 | 100 ns | OTA auto-zeroed, Cs samples the signal level on the last ph1 fall, Cr refreshes the CMFB |
| RST | 2 | 100 ns | pixel reset, Cr refreshes the CMFB |
| AMP | 6 | 300 ns | column at the reset level, output settles to G (dVsig - dVref) - pedestal |
| HOLD | up to 40 | up to 2 us | sample held, `valid` high, Cr parked, Cc alone senses |

The auto-zero and column switches are closed from the precharge until the fall of ph1 in the last
AZ cycle, and open only there, so the columns are not disturbed in the 100 ns before the sample. A
read accepted in IDLE or HOLD gives `valid` 12 cycles (600 ns) after the accepting edge. With `row`
low at one edge after `valid` rises and high at the next, reads follow each other every 14 cycles
(700 ns). A pixel's light is integrated from the release of its reset, in the first HOLD cycle of
the previous read, to the end of AZ, 248 ns in reads back to back.

On the release of `pd` the bias starts and the CMFB capacitors are precharged between vcm and the
bias block's `vbtail` while a two-flop synchroniser and 5 cycles of PRE run. The pixel is held in
reset from the release through the first 2 PRE cycles, so the first read integrates from a reset
release as every later read does, whatever power-down interrupted. The OTA is enabled for the last
3 PRE cycles while the outputs are still held. A read requested before the release is accepted at
the end of PRE, without SEL, and `valid` rises 17 `ph2` edges after a release just before an
edge, or 16 after a release while `ph2` is high.

## 7. Power

The active current is the mean from both supplies over two row periods of back-to-back gain-4
reads, with the synthesised sequencer at transistor level (`power`, extracted core, same CI run at
tt and ff, the corners of its rows).
The bias block's share is the sum of its branches from `vdd`, and the rest of `vdd` feeds the OTA,
the CMFB, the phase driver, the row driver and the sequencer. The currents at each corner are
given in the table.

| Current | tt | ff | Limit | Unit |
|---|---|---|---|---|
| `vdd`, bias block | 63.3 | 85.2 | | uA |
| `vdd`, OTA, CMFB and logic | 108.6 | 144.9 | | uA |
| `vdd`, total | 171.9 | 230.2 | | uA |
| `vddpix`, two pixels and column loads | 21.9 | 28.9 | | uA |
| Both supplies | 193.8 | 259.1 | at most 260 at tt | uA |

At tt the channel draws 382 uW from the two supplies. The bias block's branches at tt, from its
operating point under the channel's loads (`bias_op`, schematic, commit 4f063c5 against the
earlier bias of c2aaeaa), are given in the table. The tail replica is scaled by its finger count at
the OTA's finger widths, so `vbtail` stays within 1.1 mV of its earlier level at tt, ss, ff and
at sf and fs (1.62 V, -20 C).

| Branch | Before | Now | Unit |
|---|---|---|---|
| Tail replica (`vbtail`) | 52.2 | 28.5 | uA |
| `vbp` reference | 19.0 | 9.5 | uA |
| `vbcp` reference | 10.2 | 5.1 | uA |
| Beta-multiplier core | 9.5 | 9.5 | uA |
| `vbn` reference | 4.7 | 4.7 | uA |
| `vbcn` reference | 2.7 | 2.7 | uA |
| `vbncol` reference | 2.7 | 2.7 | uA |
| Start-up | 0.5 | 0.5 | uA |
| Bias block | 101.6 | 63.3 | uA |

## 8. Power-down

`pd` stops the bias, gates the clock off from the sequencer, releases the pixel and opens every
switch but the discharge switches, which hold the summing nodes, the bottom plates, the outputs
and the Cr plates at VSS. Nothing is held, and the first read after the release starts from the
precharge and a pixel reset.

`pd` is also the sequencer's only reset, so it must be high while the supplies come up. With `pd`
low at power-up, the synchroniser flops can come up released, so that no reset reaches the state
flops, and these can come up in a state with no exit. No read then starts, whatever `row` does,
until `pd` is pulsed.

The power-down current is the mean of the last 200 ns of 2 us of power-down with the clock
running, from both supplies and from the `vcm` and `vrst` references.

| Current | tt | ff | Limit | Unit |
|---|---|---|---|---|
| `vdd` | 0.0054 | 0.0735 | | uA |
| `vcm` and `vrst` | 6.2e-06 | 0.0028 | | uA |
| All, `vddpix` included | 0.0065 | 0.0781 | at most 1 at ff | uA |

## 9. Noise

The noise is an estimate from `.noise` plus kT/C, because ngspice has no periodic noise analysis.
Each device's noise is taken through the network of each sample of a read (auto-zero with the OTA
in unity feedback and the column's pole at Cs, amplify in the closed loop), and the two spectra are
combined as the difference of two samples 400 ns apart, which doubles white noise and removes
noise below about 417 kHz, with the kT/C charge of the summing nodes added for the corner's
capacitors. The shares at gain 4 are referred to the signal column in uV rms, with the pixel reset
noise left out (`noise`, schematic, same CI run). The table gives each against its budget at tt,
with the total also in the earlier flat form, the amplify spectra from 1 kHz to 1 GHz doubled.

| Share | Budget at tt | tt | ss | ff |
|---|---|---|---|---|
| Pixel followers, both columns | 100 | 91.8 | 80.0 | 105.3 |
| Column loads | 60 | 42.3 | 36.0 | 49.7 |
| Row selects | 30 | 23.6 | 22.1 | 26.8 |
| PGA switches, amplify sample | | 20.9 | 19.3 | 36.4 |
| OTA, auto-zero sample | 95 | 160.9 | 128.6 | 194.4 |
| OTA, amplify sample | 75 | 99.9 | 88.6 | 114.1 |
| kT/C | 140 | 158.5 | 133.4 | 190.3 |
| Total | 220 | 268.7 | 225.2 | 320.4 |
| Total, flat form | | 238.2 | 206.7 | 280.8 |

The total exceeds the specification's 250 uV stretch limit at tt and ff. The followers, the loads
and the selects are within their budgets at tt, and the OTA's two samples and kT/C now set the
figure. At
the conversion gain of 4.33 uV per electron at tt (section 11), the channel adds about 62
electrons rms at the diode.

## 10. Wake

The `wake` bench wakes the channel and repeats one lit gain-4 read, of the same photocharge each
time, until the last two samples agree within 0.01 %. The wake time runs from the PD release to the
point where the first read whose sample lies within 0.1 % of its step of the converged sample
entered that band (section 5). The `wake_history` bench takes the same read again after PD cut a
read 76 ns into its amplify phase for 76 ns, and a read requested on the first idle cycle after
the hold limit, and gives each read's error against the converged read with the pixel's own change
of column step taken out (same CI run, extracted).

| Figure | tt | ss | ff | Limit | Unit |
|---|---|---|---|---|---|
| PD release to the first accurate sample | 665.0 | 686.4 | 653.6 | at most 1000 | ns |
| First read against the converged read | -0.063 | -0.063 | -0.037 | | mV |
| First read's column step against the converged read's | -0.016 | -0.013 | -0.009 | | mV |
| First read's output CM against the converged read's | -0.005 | -0.054 | -0.005 | | mV |
| Read after a wake that cut a read, channel's error | 0.0002 | 0.0015 | 0.0001 | at most 0.1 | % |
| Read from idle, channel's error | 0.0004 | 0.0018 | 0.0027 | at most 0.1 | % |
| Read from idle, whole error | 0.0269 | 0.0235 | 0.0673 | | % |

A read from idle integrates the diodes' leakage for about 2 us longer than a read from hold, which
its undisturbed column step shows (-0.087 mV at ff). The first read's error is larger than with
the earlier, smaller follower (0.002 to 0.004 %), because the follower's gate now couples 45 % of
the column's movement onto the diode. It stays about eight times inside its limit.

Without the CMFB precharge, on the channel with the earlier pixel, column load and bias
(`make wake-compare` on commit 265027a, extracted), the first accurate sample comes later and the
output CM converges only after four reads, as the table shows.

| Corner | Precharged: first accurate sample | Conventional: first accurate sample | Ratio | Precharged: CM within 1 mV | Conventional: CM within 1 mV | Ratio |
|---|---|---|---|---|---|---|
| tt | 692.9 ns (read 1) | 1439.3 ns (read 2) | 2.08 | 890.0 ns (read 1) | 2990.0 ns (read 4) | 3.36 |
| ss | 714.9 ns (read 1) | 2107.9 ns (read 3) | 2.95 | 890.1 ns (read 1) | 2990.1 ns (read 4) | 3.36 |
| ff | 685.1 ns (read 1) | 2139.1 ns (read 3) | 3.12 | 889.9 ns (read 1) | 2989.9 ns (read 4) | 3.36 |

## 11. Model

The real-number SystemVerilog model in `model/` follows the channel's equations (`doc/blocks.md`
section 5). The `model` bench makes four block runs at the corner it is called at, writes the
parameters, runs the model through `read_g4`'s schedule and light, and compares its settled
gain-4 sample with the same read on transistors. The main parameters at each corner of the same CI
run are given in the table, and `model/model_params.svh` holds the set at tt.

| Parameter | Block run | tt | ss | ff | Unit |
|---|---|---|---|---|---|
| `T_BIAS_START` | bias | 2.369e-07 | 2.602e-07 | 2.224e-07 | s |
| `VD_RESET` | pixel | 2.5417 | 2.5348 | 2.5510 | V |
| `CD_RESET` | pixel | 2.960e-14 | 3.207e-14 | 2.676e-14 | F |
| `COL_GAIN` | pixel | 0.7998 | 0.7974 | 0.7999 | V/V |
| `TAU_COL` | pixel | 1.014e-08 | 1.052e-08 | 9.458e-09 | s |
| `CGS_RATIO` | pixel | 0.4512 | 0.4283 | 0.4804 | |
| `A0` | OTA | 4683 | 3620 | 4792 | V/V |
| `GM` | OTA | 0.0004463 | 0.0003778 | 0.0005240 | S |
| `CS_P` | capacitors | 4.993e-13 | 5.838e-13 | 4.232e-13 | F |
| `CF_P` | capacitors | 1.248e-13 | 1.460e-13 | 1.058e-13 | F |
| Conversion gain at the column, q `COL_GAIN` / `CD_RESET` | pixel | 4.33 | 3.98 | 4.79 | uV/e- |
| Model gain, gain 4 | | 3.9938 | 3.9926 | 3.9934 | V/V |
| Model against transistors | | 0.60 | 0.77 | 0.40 | mV |

The model agrees with the transistors within the specification's 3 mV at tt, where the row is
judged, and within it at ss and ff as well in this run. Its transfer over 64 light levels a gain,
from `make linearity` on commit 347d231 with the earlier pixel, bows by
at most 0.28 % of full scale from its fitted line (`doc/design_notes.md` section 11).

## 12. Plots

The plots are drawn by `make plots` from `signoff sim` runs, each naming its gnuplot script and its
run in its lower left corner. They were drawn on commit 5858529, the circuits of section 5; the
uncommitted changes that their labels name were documents.

| Plot | Contents |
|---|---|
| `doc/read_g4_settle.png` | `outp - outn` of the settling read in amplify at tt, ss and ff, extracted core |
| `doc/wake.png` | `outp - outn` and the output CM from the PD release through twelve reads at tt, with and without the precharge, extracted core |
| `doc/cm_hold.png` | output CM less vcm through the two full-scale holds of `cm` at tt, extracted core |
| `doc/loop_gain.png` | magnitude and phase of the differential and CM loop gains at tt, schematic |

## 13. Layout

The OTA and the CMFB are drawn as the leaf `pga_core` by `layout/pga_core.tcl` from the kit's
device generators, 51.7 x 132.4 um (6670 um2, `doc/pga_core.png`). It has zero DRC errors in the
kit's KLayout deck and in Magic's full rules and matches its schematic in LVS
(`signoff run signoff/oricol_core.toml` in the same CI run, SIGNOFF PASS), and the channel
simulates its capacitance-only extraction. The capacitor array, the switches, the bias, the phase
driver and the pixels are schematic, with estimated wire loads.
