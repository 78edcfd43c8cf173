# Amplifier headroom and open-loop gain

## Input pair headroom at fast_hot

With the input pair's body tied to its source and lvt nfet mirror loads, the pair ran at the edge of triode at fast_hot (ff, 1.98 V, 125 C). The lvt pfet needs only 0.45 V of source-gate voltage there, so the tail node sat near 0.95 V, while the mirror loads carried 1.6 times the typical current. The open-loop gain fell to 50 to 57 dB.

The drain headroom of the pair is about 0.5 V plus its threshold minus the gate voltage of the load, whatever the pair's size. The pair's body was therefore moved to `vdda`, which raises its threshold by about 0.1 V at fast_hot and only 0.05 V at slow_cold, where the tail keeps 0.27 V. In the amplifier of revision 6242945 the loads were also changed to wide regular nfets (w 30, l 1), whose output resistance is about twice that of the lvt devices, and that amplifier's gain was 75 dB at tt, 74.6 dB at slow_cold and 68 dB at fast_hot, as recorded in this note at that revision.

The noise redesign (doc/notes/amplifier_noise.md) returned to lvt loads, now 24/4, for their low 1/f noise, with the pair at 48/0.8 and its body still on `vdda`. The loads run at 0.20 V of overdrive at tt and leave about 0.15 V of margin across the pair's `col` side at fast_hot (cells/hawcol_ota.spice).

## Second-stage drive

The budget is 72 dB of gain from `col` to `out` over the output range in use, 0.24 V to 1.3 V, at every corner. With the drive at 81/3 the stability bench of revision dcec15a gave 65.5 dB at the reset level and 42.1 dB at 0.24 V at fast_hot (doc/notes/stability_bench.md). A copy of the bench's deck that prints each device's operating point, run on the same extracted netlists at fast_hot with `out` held at 0.5 V, showed why. The figures are per finger.

| extracted core, fast_hot, `out` at 0.5 V | drive 81/3 (dcec15a) | drive 324/2.5 (3b0b46f) |
|---|---|---|
| drive, vdsat (V) | 0.239 | 0.127 |
| drive, gm/gds | 125 | 184 |
| input pair, `vref` side, Vds (V) and gm/gds | 0.361, 19.7 | 0.500, 33.2 |
| input pair, `col` side, Vds (V) and gm/gds | 0.369, 20.7 | 0.364, 20.0 |
| `trima` against `trimb` (mV) | +8 | -136 |

The drive is a regular nfet so that its gate sits near the lvt loads' gate voltage, and at 81/3 that left it 0.24 V of saturation voltage at fast_hot, near triode once `out` falls below 0.5 V. At 324/2.5 it carries the same current with a saturation voltage of 0.127 V, and its gate falls 0.136 V below the loads'. That lower `trima` also gives the pair's `vref` side 0.14 V more drain voltage, which raises its gm/gds from 19.7 to 33.2, and the first stage's gain rises with it. The length of 2.5 um keeps the drive's gate capacitance on `trima` small enough that the follower keeps 60 deg of margin at fast_hot.

The stability bench at revision 3b0b46f (`signoff sim signoff/hawcol.toml stability --corner CORNER`, one corner at a time, core extracted) gave these gains.

| open-loop gain (dB), stability bench, extracted core | tt | slow_cold | fast_hot |
|---|---|---|---|
| at the reset level (`gain_low_db`) | 75.31 | 75.49 | 72.63 |
| at 1.3 V (`gain_high_db`) | 74.93 | 73.87 | 73.04 |
| at 0.24 V (`gain_bottom_db`) | 71.37 | 73.02 | 64.91 |
| lowest level of `out` that holds 72 dB | 0.26 V | below 0.24 V | 0.44 V |

The last row comes from a copy of the bench's step at 0.24 V, with its target stepped in 10 mV steps and run on the netlists of the same runs. The gain therefore holds 72 dB from 0.44 V to 1.3 V at every corner, and from 0.26 V at 27 C. Charge transfer raises `vpix` to 0.7 V, which takes `out` to about 0.27 V in a dark read, below that range at fast_hot, because a `vpix` that kept the dark level above 0.44 V would leave the diode too little swing for the mode's 6 fC (doc/notes/transfer_exposure.md). The budget at 0.24 V therefore stays unmet with the three attempts below, and the charge-transfer rows are met with the gain of the committed drive. At slow_cold the supply of 1.62 V leaves the output source 0.32 V at 1.3 V, as before, and the gain there rose from 73.18 to 73.87 dB.

## Attempts at 72 dB at 0.24 V

72 dB at 0.24 V at fast_hot was not reached. These trials, each the stability bench of revision dcec15a with the drive or the output source changed as listed (`signoff sim signoff/hawcol.toml stability --corner tt,slow_cold,fast_hot -j 3`, core extracted), are not held in the repository, so the table is not rerun. The committed drive is the row at 324/2.5.

| trial | `gain_bottom_db` tt, fast_hot | `gain_low_db` fast_hot | `pm_follower_deg` tt, fast_hot | why it was left |
|---|---|---|---|---|
| drive 324/2.5 | 71.4, 64.9 | 72.6 | 63.7, 60.2 | committed |
| drive 405/3 | 72.3, 65.9 | 73.6 | 52.0, 48.7 | margin below the 60 deg aim at tt |
| drive 648/3 | 72.9, 68.0 | 73.9 | 40.4, 38.0 | misses the 45 deg row at every corner |
| drive 270/2.5, output source 120/2 | 71.6, 65.5 | 72.8 | 58.8, 55.7 | the same gains as the drive at 360/2.5 with the full current, and less margin |
| drive 360/2.5 | 71.6, 65.5 | 72.8 | 61.5, 58.2 | 0.2 dB more at the reset level for 2 deg less margin and 470 um2 more area |
| drive 270/2.5 | 71.0, 63.7 | 72.3 | 67.1, 63.4 | 0.3 dB of margin at the reset level at fast_hot |
| drive 324/2 | 70.6, 65.1 | 71.6 | 70.9, 67.5 | misses 72 dB at the reset level at fast_hot |

The best figure at 0.24 V, 68.0 dB at fast_hot, needed 1,944 um2 of drive gate, whose capacitance on `trima` took the follower's margin to 38 deg. A null resistor of l 6, 10 or 12 um in place of 8 um with the drive at 360/2.5 gave 57.7, 61.3 and 53.6 deg at tt, so it does not buy that margin back. At 0.24 V the drive's drain sits only 0.11 V above its saturation voltage at 324/2.5, and a wider drive lowers that voltage slowly at 125 C while its gate capacitance grows, so a higher gain there needs another output stage rather than a wider device.

## What the wider drive costs

The drive's gate 0.136 V below the loads' leaves the pair's two sides at different drain voltages. That moves the follower's systematic offset at trim code 16 (`reset_level_v` of the stability bench against `vref`, which the `trim` bench's `out` at code 16 equals) from +1.31, +1.86 and +0.46 mV at dcec15a to -1.65, -0.25 and -5.76 mV at 3b0b46f at tt, slow_cold and fast_hot. The `trim` bench at 3b0b46f gives a range of 30.03, 25.95 and 38.83 mV, as the CI run at 208583e did, so the code that cancels the offset moves by up to three steps at fast_hot. There the largest sum of amplifier and comparator offset among the 200 draws of doc/records/offset_draws.md, moved by the new systematic offset, still leaves 11 mV of the range. The common-mode gain at fast_hot rises to 37 dB, and doc/notes/common_mode_gain.md gives what that did to two benches and to the noise. Against the CI run at 208583e, the follower's margin fell from 70.9, 72.1 and 66.3 deg to 63.7, 64.1 and 60.2 deg, settling rose from 0.882, 0.924 and 0.882 us to 0.904, 0.944 and 0.905 us (`signoff sim signoff/hawcol.toml settling --corner CORNER` at 3b0b46f), and the core grew from 14,989 um2 to 16,663 um2, over its budget of 15,000 um2 (`signoff run signoff/hawcol_core.toml` at 3b0b46f).
