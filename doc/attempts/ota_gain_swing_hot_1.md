# OTA gain at the hot low-supply crossings, attempt 1

Row `ota_gain_swing_hot` of `signoff/oricol.toml`: `ota_gain.min_db` at least 66 dB at ss and ff,
1.62 V, 85 C. Starting point (commit df0258f): 60.3 dB at ss and 53.1 dB at ff, with the `vbcp`
diode `xcpd` of `cells/bias.spice` at W = 3 um, L = 2 um, 3 fingers.

Change: `xcpd` at W = 4 um, L = 2 um, 4 fingers, a lower density so that the diode's overdrive
over the OTA cascodes' falls.

Run: `signoff sim signoff/oricol.toml ota_gain` of a private copy of `cells/bias.spice`, at ss and
ff at 1.62 V and 85 C, and at ss (1.62 V, -20 C).

| Case | Before | After |
|---|---|---|
| ss, 1.62 V, 85 C | 60.3 dB | 66.3 dB |
| ff, 1.62 V, 85 C | 53.1 dB | 62.4 dB |
| ss, 1.62 V, -20 C | 72.9 dB | 70.8 dB |

Outcome: not kept. ff stays short of 66 dB and the cold corner loses 2 dB. Design note 39.
