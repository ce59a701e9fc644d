# OTA gain at the hot low-supply crossings, attempt 3

Row `ota_gain_swing_hot` of `signoff/oricol.toml`: `ota_gain.min_db` at least 66 dB at ss and ff,
1.62 V, 85 C. Starting point as attempt 1 (commit df0258f): 60.3 dB at ss, 53.1 dB at ff.

Change: the `vbcp` diode at the OTA cascodes' density (W = 32 um, L = 1 um, 4 fingers) over a
high-resistance poly resistor (w = 0.69 um) from vdd, so the folding nodes sit one IR drop below
vdd. The beta-multiplier current makes the drop rise with temperature, as the sources' saturation
voltage does.

Runs: `signoff sim signoff/oricol.toml ota_gain` of a private copy, at ss and ff at 1.62 V and
85 C for resistor lengths of 30, 40 and 50 um, and at tt, ss and ff for 40 um; `read_g4`, `wake`,
`cm`, `bias_start` and `power` at tt, ss and ff on the extracted core for 40 um.

| Resistor length | ss, 1.62 V, 85 C | ff, 1.62 V, 85 C |
|---|---|---|
| 30 um | 63.5 dB | 61.4 dB |
| 40 um | 66.8 dB | 64.6 dB |
| 50 um | 63.8 dB | 60.9 dB |

At 40 um the corners give 73.1 dB (tt), 70.2 dB (ss) and 72.9 dB (ff), every channel row is met,
`bias_start` reads 201.9 ns at ss and `cm` under mismatch 17.9 mV at worst.

Outcome: kept (commit dc6bb8f). ff at 1.62 V and 85 C stays 1.4 dB short: the upper end of the
swing (`outp` 1.18 V) leaves 0.44 V for the PMOS source and cascode, and the ff devices at 85 C
need more than that for 66 dB. Wider sources or cascodes would change the drawn core. Design
note 41.
