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
| `az` | phase driver | auto-zero switches `sp-outn`, `sn-outp` closed: `pre`, then held until ph1 of the last AZ cycle (`s_az`) falls (early phase) |
| `col` | phase driver | column switches closed: `az` delayed (late phase), or `s_col` |
| `g1` | phase driver | gain-1 section of Cf (3 Cu) connected to the summing node (`s_g4` low); parked on its own output when low |
| `ped` | phase driver | pedestal stepped: sp-side quarter unit bottom plate at VSS, sn-side at `vcm` (low: the reverse) |
| `crs` | phase driver | Cr across the outputs and `cmfb` (sense): `s_crclk` and ph1, and not `pd` |
| `crr` | phase driver | Cr on `vcm` and `vbtail` (refresh level): ph2 while `s_crclk`, always otherwise, and never with `pd` |
| `pdsw` | phase driver | power-down discharge switches closed (buffered raw `pd`) |
| `sel_pix`, `rst_b_pix` | row driver | row select (high, `vddpix`), pixel reset (active low, `vddpix`), both gated off by raw `pd` |

The OTA tail is split: a fixed 5 uA on `vbn` and a controlled 45 uA whose gate is `cmfb`. A higher
`cmfb` lowers the output common mode. The bias block makes `vbtail` on a diode-connected replica of
the controlled part at its current density. The replica's current is what a copy of one OTA side
leaves: 11 source fingers on `vbp`, with their switch and cascode, less 6 cascoded sink fingers on
`vbn` at its folding node, so `cmfb = vbtail` is the balanced state whatever the `vbp` and `vbn`
references do.

## 3. Sequencer states

The sequencer runs on the rising edge of `clk` (ph2). It leaves reset through a two-flop
synchroniser (asynchronous assert on `pd`, synchronous release). `row` is a level request: a read
is accepted on a rising `clk` edge where `row` is high, the sequencer is at the end of `PRE`, in
`IDLE` or in `HOLD`, and `row` has been seen low since the last acceptance (after reset it counts as
seen low). `g4` is latched at acceptance. The host holds `row` high until `valid` rises.

| State | Cycles | Next | s_pre | s_sel | s_ota | s_az | s_rst | s_col | s_ped | s_crclk | valid |
|---|---|---|---|---|---|---|---|---|---|---|---|
| reset | sync | PRE | 1 | 1 | 0 | 0 | 1 | 0 | 0 | 0 | 0 |
| PRE | 5 | AZ if accepted, else IDLE | 1 | 1 | last 3 | 0 | first 2 | 0 | 0 | 0 | 0 |
| IDLE | until row | SEL | 1 | 1 | 1 | 0 | 0 | 0 | 0 | 0 | 0 |
| SEL | 2 | AZ | 1 | 1 | 1 | 0 | 0 | 1 | 0 | 0 | 0 |
| AZ | 2 | RST | 0 | 1 | 1 | last only | 0 | 0 | 0 | 1 | 0 |
| RST | 2 | AMP | 0 | 1 | 1 | 0 | 1 | 0 | 0 | 1 | 0 |
| AMP | 6 | HOLD | 0 | 1 | 1 | 0 | 1 | 1 | 1 | 0 | 0 |
| HOLD | up to 40 | SEL if accepted, IDLE at 40 | 0 | 1 | 1 | 0 | first cycle only | 0 | 1 | 0 | 1 |

`s_g4` is the latched gain. `HOLD` ends after 40 cycles (2 us) without a new request: `valid`
falls and the channel returns to precharge, so the common mode never drifts in an unlimited hold.
`SEL` precharges as `IDLE` does while Cs follows the column down to the signal level, so the OTA
never leaves its linear range between reads. Every read accepted in `IDLE` or `HOLD` starts with
`SEL`, and the read accepted at the end of `PRE` follows five cycles in which the column switches
have been closed.

The pixel is held in reset from the release of `pd` through the first two `PRE` cycles, so the
first read after a wake integrates from a reset release as every later read does, whatever
power-down interrupted, and its column rises from the power-down level while the diode is held.
`s_az` is high in the last `AZ` cycle only. The phase driver holds the auto-zero and column
switches closed from the precharge through `AZ` and opens them once, on the fall of that cycle's
ph1 and its late copy, so no switch acts on the columns in the 100 ns before the sample.

## 4. Bench clock

`ph1` and `ph2` are 20 MHz and non-overlapping, with 0.5 ns edges and 2 ns between one phase
falling and the other rising. In ngspice terms, each through 100 ohm:

```
vph1 ph1_src 0 pulse(0 {vdd} 0.5n  0.5n 0.5n 22n 50n)
vph2 ph2_src 0 pulse(0 {vdd} 25.5n 0.5n 0.5n 22n 50n)
```

## 5. Model

The real-number SystemVerilog model in `model/` follows the channel's equations. It is driven by
raw `pd` and the sequencer's state outputs, as the phase driver and the row driver are, and takes
the two photocurrents as real inputs. Its ports are given in the table.

| Port | Dir | Type | Description |
|---|---|---|---|
| `pd` | in | logic | raw power-down pin |
| `s_pre` to `s_g4` | in | logic | sequencer state outputs, as in section 3 |
| `i_sig`, `i_ref` | in | real | photocurrent out of the signal and the dark reference diode, A |
| `outp`, `outn` | out | real | PGA outputs, V, at 0 V in power-down |
| `col_sig`, `col_ref` | out | real | column lines, V |
| `diode_sig`, `diode_ref` | out | real | diode nodes, V |

Every block updates on a common step of 0.5 ns. The clock phases are not inputs: the state
outputs change only on ph2 rising edges, so the model takes the clock's phase from their last
change and places ph1 from 25 to 47.5 ns after each such edge. Each column carries the bench's
1 pF of wire. The parameters are `localparam real` lines of `model_params.svh`, found on the
include path, and `model/model_params.svh` is the committed default. The modules are given in
the table.

| Module | Contents | Parameters |
|---|---|---|
| `channel_model` | top, row driver gating by raw `pd` | |
| `phase_model` | precharge, OTA enable, auto-zero held from the precharge to the fall of ph1 in the last AZ cycle, column switches one step after auto-zero or on `s_col`, Cr sense on ph1, gain and pedestal | |
| `bias_model` | bias running `T_BIAS_START` after the release of `pd` | `T_BIAS_START` |
| `pixel_model` | diode charge against C = `CD_RESET` + `CD_SLOPE` (vd - `VD_RESET`), held at `VRST` in reset and left at `VD_RESET` on release, the column's lag coupled back onto the diode, follower level | `VD_RESET`, `CD_RESET`, `CD_SLOPE`, `COL_RESET`, `COL_GAIN`, `COL_CURV`, `CGS_RATIO`, `VRST` |
| `column_model` | column line and Cs bottom plate, charge shared as the column switch closes, square-law settling with `TAU_COL` and a fall limited to `SLEW_COL`, pulled down only with the bias running | `TAU_COL`, `SLEW_COL` |
| `pga_model` | summing-node charges frozen when auto-zero opens, closed-loop gain, pedestal, slewing and settling, Cr sensing against the differential output | `A0`, `GM`, `I_SLEW`, `C_LOAD`, `CS_*`, `CF_*`, `CG_*`, `CPED_*`, `CX_*`, `CR`, `VCM` |
| `cmfb_model` | output common mode set by the precharge, each Cr sense removing CR/(CC + CR) of its error | `CC`, `CR`, `VCM` |

The follower's gate-source capacitance ties the diode to its column. While the column lags its
level, as it does for tens of nanoseconds after the light, the diode stands above the level its
charge gives by `CGS_RATIO` times the lag, and it falls the rest of the way as the column settles.
The charge and `VD_RESET` are therefore those of a settled column. The follower's current is taken
as square-law in the lag, so the column settles with `TAU_COL` for small lags and falls at
`SLEW_COL`, the column load's current into the column's capacitance, from a lag of
2 `TAU_COL` `SLEW_COL` on.

With the column steps dVsig and dVref from the end of auto-zero to the reset level, the settled
sample is

```
outp - outn = (CS_P dVsig / Ctot_P - CS_N dVref / Ctot_N - VCM (CPED_P / Ctot_P + CPED_N / Ctot_N))
              / (beta + 1 / A0)
```

where Ctot = Cs + Cf (+ Cg at gain 1) + Cped + Cx for each half and beta is the mean of Cf/Ctot
over the halves. For matched halves this is G (dVsig - dVref) - pedestal with
G = (Cs/Cf) / (1 + 1/(A0 beta)). The OTA settles towards it at most at 2 `I_SLEW`/`C_LOAD` and
otherwise with the time constant `C_LOAD`/(`GM` beta).

The sequencer testbench runs the sequencer RTL around the model. Besides its cycle-by-cycle compare
of the state outputs, it checks every held sample against this formula for the light it gave and
the gain latched at acceptance, and checks the outputs at 0 V in power-down and at vcm in
precharge.
