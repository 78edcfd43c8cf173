# Common-mode gain of the wider second stage

## Cause

With the second-stage drive at 324/2.5 its gate sits 0.136 V below the mirror loads' at fast_hot (doc/notes/amplifier_headroom.md), so the input pair's `vref` side works at 0.50 V of drain voltage and its `col` side at 0.36 V. Their output conductances then differ (1.78 against 2.91 uS per finger), and a common-mode move of the inputs, which moves the tail node, changes the two currents by different amounts. The mirror passes the difference to `trima` as a differential current. The stability bench at revision 3b0b46f solves the common-mode gain A_cm at 14.6, 3.7 and 37.0 dB at the reset level at tt, slow_cold and fast_hot, where the drive at 81/3 gave 11.4, 5.1 and 10.5 dB (`signoff sim signoff/hawcol.toml stability --corner CORNER` at revisions dcec15a and 3b0b46f, core extracted, doc/notes/stability_bench.md). A_cm was negative at every corner with the drive at 81/3, and is now positive and above 1.

## Failures and fixes

The follower's phase margin read 0 at every corner in the first runs with the wider drive. With A_cm above 1, `col` follows `vref` a little more than one to one at low frequency, so T = v(col) / (v(vref) - v(col)) starts at -180 deg, and the stability bench voided a margin whose T started more than 20 deg from 0 deg. The common-mode term rolls off with the same dominant pole as the gain and is far below 1 at the crossing, so the margin read there is unaffected. The bench now wraps the phase at the crossing into one turn and accepts a start on the real axis at either 0 or -180 deg, as the `core_loop` bench already did, and it still voids a start off the real axis or without 20 dB of gain. The follower then read 63.7, 64.1 and 60.2 deg, and the core alone 63.9, 63.3 and 61.3 deg (`signoff run signoff/hawcol_core.toml` at 3b0b46f).

The `model_noise` row missed at fast_hot with 17.13% against 15%. The `model` bench took the amplifier's A0 from the follower driven at its input, as out / (inp - col), which is A_p / (1 - A_cm), and read 35.9 dB at fast_hot where the gain from `col` is 72.6 dB. The bench now takes A0 and GBW from the integrator with `vref` held and a unit current into `col`, as the stability bench reads the gain. It then gave 75.31, 75.49 and 72.62 dB and a row of 10.54, 6.24 and 10.36% (`signoff sim signoff/hawcol.toml model --corner CORNER` at 3b0b46f). With the planted fault `ota_null_resistor_long` applied in a scratch copy the row read 38.51, 35.88 and 33.35%, so the fault is still caught at every corner.

## What it costs in noise

A_cm also carries the tail's current noise to the output as a differential current, and the wider loop bandwidth raises the noise that the follower freezes on the column. The `noise` bench at 3b0b46f (`signoff sim signoff/hawcol.toml noise --corner CORNER`, one corner at a time, core extracted) against the CI run at 208583e:

| `noise` bench, extracted core | 208583e tt | 208583e slow_cold | 208583e fast_hot | 3b0b46f tt | 3b0b46f slow_cold | 3b0b46f fast_hot |
|---|---|---|---|---|---|---|
| bias share of the Q_cds power (%) | 7.6 | 5.3 | 9.7 | 8.2 | 6.1 | 11.1 |
| Q_cds (e) | 75.4 | 69.2 | 98.9 | 75.7 | 69.2 | 100.2 |
| Q_reset (e) | 399 | 326 | 477 | 461 | 376 | 563 |
| read noise (e), limit 180 | 110.4 | 102.8 | 131.2 | 110.7 | 103.0 | 132.2 |
| read noise of charge transfer (e), limit 180 | 146.3 | 135.8 | 178.0 | 146.8 | 135.9 | 179.6 |

The bias share at fast_hot is now over its budget of 10%, and the charge-transfer read noise at fast_hot is 0.4 e under its limit. The noise bench takes C_col from the noise gain out / vref, which now carries the factor 1 + A_cm / A, 1.7% at fast_hot, so C_col reads 311.2 fF there where 305.3 fF was read before. Trials with the null resistor at l 7 and l 9 um in place of 8 um, not held in the repository, gave a charge-transfer read noise at fast_hot of 178.8 and 180.5 e with follower margins of 62.0 and 64.6 deg at tt, so the resistor was left at 8 um.
