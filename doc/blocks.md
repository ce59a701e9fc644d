# oricol blocks and internal interfaces

## 1. Conventions

Every block is one SPICE subcircuit in `cells/NAME.spice`, named as the file. Logic levels are
1.8 V CMOS on `vdd` unless a port says `vddpix`. A signal name ending in `_b` is the complement
of the same name. Switch controls are high when the switch is closed.

The OTA follows `outp - outn = A (inp - inn)`. The positive half of the PGA takes the signal
column: its summing node `sp` drives `inp`, and its feedback capacitor runs from `sp` to `outn`.
The negative half takes the dark column on `sn`, fed back from `outp`. The output is therefore
`outp - outn = G (dVsig - dVref) - pedestal`, where dV is the reset level minus the signal level
of each column.

The unit capacitor Cu is four quarter units of `sky130_fd_pr__cap_mim_m3_1` with w = l = 3.8 um
(31.2 fF each at the typical cap corner), each a separate instance.

## 2. Block ports

The subcircuit port orders are given in the table. Every block also takes `vdd vss` last, and the
pixel takes `vddpix vss` last.

| Cell | Ports (in order) |
|---|---|
| `pixel` | `rst_b sel col diode vrst vddpix vss` |
| `col_load` | `col vbncol vss` |
| `row_driver` | `s_sel s_rst pd sel_pix rst_b_pix vdd vddpix vss` |
| `bias` | `pd vbn vbp vbcn vbcp vbtail vbncol vdd vss` |
| `ota` | `inp inn outp outn cmfb en en_b vbn vbp vbcn vbcp vdd vss` |
| `cmfb` | `outp outn cmfb vcm vbtail pre pre_b crs crs_b crr crr_b pd pd_b vdd vss` |
| `pga_caps` | `col_sig col_ref sp sn outp outn vcm az az_b col col_b g1 g1_b ped ped_b pd pd_b vdd vss` |
| `pga_core` | `inp inn outp outn cmfb en en_b vbn vbp vbcn vbcp vcm vbtail pre pre_b crs crs_b crr crr_b pd pd_b vdd vss` |
| `phase_driver` | `ph1 ph2 pd s_pre s_ota s_az s_col s_ped s_crclk s_g4 clk pre pre_b en en_b az az_b col col_b g1 g1_b ped ped_b crs crs_b crr crr_b pdsw pdsw_b vdd vss` |
| `sequencer` | `clk pd row g4 s_pre s_sel s_ota s_az s_rst s_col s_ped s_crclk s_g4 valid vdd vss` |
| `channel` | `ph1 ph2 pd row g4 vcm vrst outp outn valid diode_sig diode_ref col_sig col_ref vddpix vdd vss` |

The meaning of each internal control is given below.

| Signal | From | Meaning when high |
|---|---|---|
| `pd` | pin | power-down, raw and asynchronous |
| `clk` | phase driver | ph2 gated off by `pd`, the sequencer clock |
| `s_*` | sequencer | state outputs, registered on the rising edge of `clk` |
| `pre` | phase driver | precharge: `outp`, `outn` and the Cr plates at `vcm`, `cmfb` at `vbtail` (`s_pre` and not `pd`) |
| `en` | phase driver | OTA enabled (`s_ota` and not `pd`) |
| `az` | phase driver | auto-zero switches `sp-outn`, `sn-outp` closed: `s_az` and ph1 (early phase), or `pre` |
| `col` | phase driver | column switches closed: `az` delayed (late phase), or `s_col` |
| `g1` | phase driver | gain-1 section of Cf (3 Cu) connected to the summing node (`s_g4` low); parked on its own output when low |
| `ped` | phase driver | pedestal stepped: sp-side quarter unit bottom plate at VSS, sn-side at `vcm` (low: the reverse) |
| `crs` | phase driver | Cr across the outputs and `cmfb` (sense): `s_crclk` and ph1, and not `pd` |
| `crr` | phase driver | Cr on `vcm` and `vbtail` (refresh level): ph2 while `s_crclk`, always otherwise, and never with `pd` |
| `pdsw` | phase driver | power-down discharge switches closed (buffered raw `pd`) |
| `sel_pix`, `rst_b_pix` | row driver | row select (high, `vddpix`), pixel reset (active low, `vddpix`), both gated off by raw `pd` |

The OTA tail is split: a fixed 5 uA on `vbn` and a controlled 45 uA whose gate is `cmfb`. A higher
`cmfb` lowers the output common mode. The bias block makes `vbtail` on a diode-connected replica of
the controlled part at its current density, so `cmfb = vbtail` is the converged state.

## 3. Sequencer states

The sequencer runs on the rising edge of `clk` (ph2). It leaves reset through a two-flop
synchroniser (asynchronous assert on `pd`, synchronous release). `row` is a level request: a read
is accepted on a rising `clk` edge where `row` is high, the sequencer is at the end of `PRE`, in
`IDLE` or in `HOLD`, and `row` has been seen low since the last acceptance (after reset it counts as
seen low). `g4` is latched at acceptance. The host holds `row` high until `valid` rises.

| State | Cycles | Next | s_pre | s_sel | s_ota | s_az | s_rst | s_col | s_ped | s_crclk | valid |
|---|---|---|---|---|---|---|---|---|---|---|---|
| reset | sync | PRE | 1 | 1 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| PRE | 5 | AZ if accepted, else IDLE | 1 | 1 | last 3 | 0 | 0 | 0 | 0 | 0 | 0 |
| IDLE | until row | AZ | 1 | 1 | 1 | 0 | 0 | 0 | 0 | 0 | 0 |
| SEL | 2 | AZ | 1 | 1 | 1 | 0 | 0 | 1 | 0 | 0 | 0 |
| AZ | 2 | RST | 0 | 1 | 1 | 1 | 0 | 0 | 0 | 1 | 0 |
| RST | 2 | AMP | 0 | 1 | 1 | 0 | 1 | 0 | 0 | 1 | 0 |
| AMP | 6 | HOLD | 0 | 1 | 1 | 0 | 1 | 1 | 1 | 0 | 0 |
| HOLD | up to 40 | SEL if accepted, IDLE at 40 | 0 | 1 | 1 | 0 | first cycle only | 0 | 1 | 0 | 1 |

`s_g4` is the latched gain. `HOLD` ends after 40 cycles (2 us) without a new request: `valid`
falls and the channel returns to precharge, so the common mode never drifts in an unlimited hold.
`SEL` precharges as `IDLE` does while Cs follows the column down to the signal level, so the OTA
never leaves its linear range between reads.

## 4. Bench clock

`ph1` and `ph2` are 20 MHz and non-overlapping, with 0.5 ns edges and 2 ns between one phase
falling and the other rising. In ngspice terms, each through 100 ohm:

```
vph1 ph1_src 0 pulse(0 {vdd} 0.5n  0.5n 0.5n 22n 50n)
vph2 ph2_src 0 pulse(0 {vdd} 25.5n 0.5n 0.5n 22n 50n)
```
