# oricol column readout channel

## 1. Description

oricol reads one column of a 3T CMOS image sensor and a dark reference column through a fully
differential switched-capacitor PGA with correlated double sampling, at gain 1 or 4 selected by
pin, on SKY130. It delivers a differential sample of 1 V full scale into 1 pF per side, settled to
0.1% within 1 us of leaving power-down. The switched-capacitor common-mode feedback is precharged
between the common-mode reference and the bias generator's own tail-gate voltage while the bias
starts, and the OTA is enabled only once that precharge holds, so the first auto-zero starts with
the output common mode converged. A beta-multiplier bias with start-up and power-down, a
synthesised row sequencer and a phase driver complete the channel. Power-down draws no bias
current and holds no state.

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
   +--------[sequencer] <- row, g4, pd (synchronised)
```

## 3. Pins

The channel's pins are listed in the table.

| Pin | Direction | Supply | Function |
|---|---|---|---|
| `ph1`, `ph2` | input | vdd | two-phase non-overlapping clock, 20 MHz (`ph2` rising clocks the sequencer) |
| `pd` | input | vdd | power-down, asynchronous, active high |
| `row` | input | vdd | read request, a level held by the host until `valid` rises |
| `g4` | input | vdd | gain select (high: gain 4), latched when a read is accepted |
| `vcm` | input | | common-mode reference, 0.9 V |
| `vrst` | input | | pixel reset level, 2.5 V |
| `outp`, `outn` | output | vdd | differential sample, 1 V full scale, to the ADC's sampling network |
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

## 5. Electrical characteristics

The characteristics below come from one CI run, `bash .ci/run` on a clean clone of commit
11fb4ab (`signoff run signoff/oricol.toml`), at the three corners of section 4, unless a row says
otherwise. The CI run on commit 862828b, with the same circuits and benches, gave the same
figures. The column Source says which netlist made each figure: extracted means the channel's
schematic with the extracted `pga_core`, schematic means the block's schematic alone, and model
means the real-number model with the parameters that the `model` bench's block runs gave at the
same corner. Min and max are taken over the corners, and typ is tt.

| Parameter | Condition | Min | Typ | Max | Limit | Unit | Source |
|---|---|---|---|---|---|---|---|
| Gain, gain 4 | slope between two reads | 3.9951 | 3.9989 | 3.9993 | 3.96 to 4.04 | V/V | extracted |
| Gain, gain 1 | slope between two reads | 0.99958 | 1.00003 | 1.00018 | 0.99 to 1.01 | V/V | extracted |
| Gain, gain 4 | (Cs/Cf)/(1 + 1/(A0 beta)) from block runs | 3.9935 | 3.9948 | 3.9948 | 3.96 to 4.04 | V/V | model |
| Gain, gain 1 | as above | 0.99945 | 0.99953 | 0.99956 | | V/V | model |
| Full-scale read error | gain 4, against 4 x the column difference | 0.105 | 0.105 | 0.177 | at most 1 | % | extracted |
| Output step settling to 0.1 % | gain 4, 0.5 V step | 158.2 | 181.3 | 210.9 | at most 300 | ns | extracted |
| Output step settling to 0.1 % | gain 1, 0.5 V column step | 110.9 | 124.1 | 141.5 | | ns | extracted |
| Wake, PD release to a settled sample | gain 4, 0.5 V step | 657.4 | 680.6 | 710.3 | at most 1000 | ns | extracted |
| Bias start, PD release to the tail current within 1 % | in the channel | 163.7 | 184.5 | 201.9 | at most 300 | ns | extracted |
| Output CM less vcm in a 2 us hold | gain 1 | 0.8 | 4.9 | 8.1 | at most 40 | mV | extracted |
| Output CM less vcm in a 2 us hold | gain 4 | 2.2 | 2.2 | 4.0 | at most 40 | mV | extracted |
| Output CM less vcm in a 2 us hold | 8 mismatch samples a corner, both gains | | | 17.8 | at most 40 | mV | extracted |
| Highest column-line voltage | | 1.227 | 1.318 | 1.406 | at most 1.62 | V | extracted |
| Held sample movement | at the pixel reset release | | 0.0001 | 0.0002 | at most 0.5 | mV | extracted |
| Largest output between reads | outside amplify and hold | 0.014 | 0.017 | 0.020 | at most 1 | V | extracted |
| Differential loop phase margin | gain 1, loop break | 82.0 | 83.3 | 83.3 | at least 60 | deg | schematic |
| Differential loop unity-gain frequency | gain 1 | 23.5 | 27.8 | 32.4 | | MHz | schematic |
| CM loop phase margin | CMFB in amplify, loop break | 71.5 | 71.5 | 71.9 | at least 50 | deg | schematic |
| CM loop unity-gain frequency | | 30.0 | 34.3 | 39.3 | | MHz | schematic |
| OTA open-loop gain | at the ends of the read's swing | 70.2 | 73.1 | 73.1 | at least 66 | dB | schematic |
| OTA open-loop gain | ends of the swing, 1.62 V, 85 C, ss and ff | 64.6 | | 66.8 | at least 66 | dB | schematic, missed at ff |
| Switch on-resistance | 0.4 to 1.5 V, worst switch | 1.98 | 2.46 | 4.38 | at most 5 | kohm | schematic |
| Input-referred noise | gain 4, from the column line, estimate | | 218.0 | | at most 250 (stretch) | uV rms | schematic |
| Model against transistors | settled gain-4 sample | 0.74 | 1.60 | 3.30 | at most 3 at tt | mV | model and extracted |

## 6. Timing

A read is requested by raising `row`. The sequencer accepts it on a rising `ph2` edge in IDLE, at the
end of PRE, or in HOLD once `row` has been seen low since the last acceptance, and latches `g4`
there. A read accepted in IDLE or HOLD starts with two cycles of SEL, in which the outputs are
precharged while Cs follows the column. It then runs auto-zero (AZ, 2 cycles), pixel reset (RST,
2 cycles) and amplify (AMP, 6 cycles), and holds the sample with `valid` high. The hold ends at the
next accepted request or after 40 cycles (2 us), when `valid` falls and the channel returns to
precharge. The read's phases are given in the table, at the 20 MHz clock.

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

@@REST@@
