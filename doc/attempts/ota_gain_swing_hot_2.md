# OTA gain at the hot low-supply crossings, attempt 2

Row `ota_gain_swing_hot` of `signoff/oricol.toml`: `ota_gain.min_db` at least 66 dB at ss and ff,
1.62 V, 85 C. Starting point as attempt 1 (commit df0258f): 60.3 dB at ss, 53.1 dB at ff.

Change: the `vbcp` diode `xcpd` of `cells/bias.spice` at W = 3 um, L = 1.5 um, 3 fingers.

Run: `signoff sim signoff/oricol.toml ota_gain` of a private copy of `cells/bias.spice`, at ss and
ff at 1.62 V and 85 C, and at ss (1.62 V, -20 C).

| Case | Before | After |
|---|---|---|
| ss, 1.62 V, 85 C | 60.3 dB | 66.6 dB |
| ff, 1.62 V, 85 C | 53.1 dB | 63.3 dB |
| ss, 1.62 V, -20 C | 72.9 dB | 70.4 dB |

Outcome: not kept, as attempt 1. The diode's offset over the cascode grows with absolute
temperature, as a density ratio in weak inversion does, so a resizing only trades the hot end
against the cold one. Design note 40.
