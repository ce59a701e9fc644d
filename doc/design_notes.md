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
