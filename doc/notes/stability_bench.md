# Stability bench

## Loop gain at the core's pins

The first stability bench broke the loop with Middlebrook's double injection at the amplifier's inverting input. That input lies inside `hawcol_core`, so the bench carried a copy of the core's devices, and the copy could not follow the drawn core or its extraction. The bench now probes the core instance only at its pins. A 1 V AC source sits behind the 1 kOhm reference source, and the loop gain is T = v(col) / (v(vref) - v(col)).

The follower is measured with the reset closed. The integrator is measured with the reset open and pixel 0 selected, at the reset level and at the top of the swing, and `pm_integrate_deg` is the smaller of the two margins. Every column load is present, including the comparator on `out` and `vref`. The bench also prints the integrator's margin with `out` at 0.24 V (`pm_integrate_bottom_deg`), which no row reads.

Where the amplifier's common-mode gain exceeds 1, `col` follows `vref` a little more than one to one while the loop gain is high, so T starts at -180 deg rather than at 0 deg. The margins are therefore taken from the phase at the crossing wrapped into one turn, as the `core_loop` bench takes them, and a loop whose T starts without 20 dB of gain, or a follower whose T starts off the real axis, reads as failed. doc/notes/common_mode_gain.md gives the case that needed it.

## Open-loop gain

The open-loop gain is the gain that the integrator uses, from `col` to `out` with `vref` fixed. The bench holds `vref` at AC ground, drives a unit AC current into `col` and prints |v(out) / v(col)| at 0.1 Hz. It does so at three levels of `out`, each with its own operating point: the reset level (`gain_low_db`), 1.3 V at the top of the swing (`gain_high_db`) and 0.24 V (`gain_bottom_db`), the lowest level that a dark charge-transfer read reaches with `vpix` raised to 0.7 V. `gain_db` is the smallest of the three.

The earlier bench read the gain as v(out) / (v(vref) - v(col)) with the AC source on `vref`. With A_p the gain from `vref` alone, A_cm the common-mode gain and beta = v(col) / v(out) the part of `out` that the hold resistor and the column's own conductance return to `col` at 0.1 Hz, that ratio is A_p / (1 - beta A_cm), not the gain from `col`. The bench now solves A_cm at each level from the response to `vref` and the gain from `col`, and prints it as `cm_gain_low_db`, `cm_gain_high_db` and `cm_gain_bottom_db`, with the largest as `cm_gain_db`.

## Integrator operating point

The integration loop has no DC path from `out` to `col`. A first bench held it with a 1 GOhm resistor across Cf, and at fast_hot the column's leakage across that resistor lifted `out` to 1.05 V. The bench now works as the read-noise bench does. At each level a noiseless 10 MOhm hold measures the leakage (`leakage_low_pa`, `leakage_high_pa`, `leakage_bottom_pa`), a noiseless DC source returns it less the current that holds `out` at the level through the hold, and the hold becomes 100 GOhm: about 8 pA less for 1.3 V and 2.6 pA more for 0.24 V. For 0.24 V the bench raises `vpix` to 0.7 V first, as charge transfer does. The follower and the three levels run through one loop of the deck, which takes each margin the same way. Each figure at a level prints as 0 unless `out` sits within 10 mV of its target, the follower's reset level, 1.3 V or 0.24 V. ngspice's default gmin of 1 pS would swamp the 100 GOhm hold, so the bench sets it to 1 fS.

## Comparison with the Middlebrook probe

Both benches were run once on the schematic at tt with the amplifier of revision 6242945, the Middlebrook bench of that revision and the pin bench of revision 0f15e61, each with `signoff sim signoff/hawcol.toml stability --corner tt --schematic`. The Middlebrook bench is no longer in the repository, so this table is not rerun.

| figure | Middlebrook, copy of the core | pins of the core |
|---|---|---|
| `pm_follower_deg` | 65.6 | 73.2 |
| `pm_integrate_deg` | 89.5 | 109.4 |
| `gbw_mhz` (follower crossover) | 27.4 | 26.0 |
| `gain_db` | 74.7 (loop gain at 1 Hz) | 73.4 (amplifier at 0.1 Hz) |

The pin probe reads the follower's margin 7.6 deg high and the integrator's 19.9 deg high. The input pair's gate capacitance carries `vref` to `col` outside the loop, and the pair of that revision (w 90 um, l 1.5 um, about 0.8 pF of gate) carried far more than the 0.1 pF that the plan allows for, which would read about 7 deg high. Removing the comparator from the bench changed the margins by less than 0.2 deg, and the new reset phases of the core changed nothing, so the difference comes from the probe. A margin from the pins therefore overstates the integrator's margin, the more so the larger the pair. The pair is now 48/0.8 (38 um2 of gate a side, doc/notes/amplifier_noise.md).

## Figures

The bench was run with `signoff sim signoff/hawcol.toml stability --corner CORNER`, one corner at a time, with the core extracted from its layout and the other blocks schematic. The amplifier of revision dcec15a is that of the CI run at 208583e, with the second-stage drive at 81/3. Revision 3b0b46f has the drive at 324/2.5 (doc/notes/amplifier_headroom.md).

| stability bench, extracted core | dcec15a tt | dcec15a slow_cold | dcec15a fast_hot | 3b0b46f tt | 3b0b46f slow_cold | 3b0b46f fast_hot |
|---|---|---|---|---|---|---|
| `gain_low_db`, at the reset level | 74.06 | 75.71 | 65.49 | 75.31 | 75.49 | 72.63 |
| `gain_high_db`, at 1.3 V | 73.80 | 73.18 | 68.04 | 74.93 | 73.87 | 73.04 |
| `gain_bottom_db`, at 0.24 V | 63.27 | 70.11 | 42.09 | 71.37 | 73.02 | 64.91 |
| `gain_db`, the smallest | 63.27 | 70.11 | 42.09 | 71.37 | 73.02 | 64.91 |
| `cm_gain_db`, the largest | 11.4 | 5.1 | 10.5 | 14.8 | 3.7 | 37.6 |
| `pm_follower_deg` | 70.9 | 72.1 | 66.3 | 63.7 | 64.1 | 60.2 |
| `pm_integrate_low_deg` | 96.9 | 94.7 | 99.9 | 96.7 | 94.5 | 98.9 |
| `pm_integrate_high_deg` | 96.9 | 94.7 | 99.7 | 96.6 | 94.4 | 98.9 |
| `pm_integrate_bottom_deg` | 97.3 | 94.8 | 107.8 | 96.7 | 94.5 | 99.2 |
| `gbw_mhz` | 20.4 | 16.4 | 23.7 | 21.3 | 17.0 | 25.2 |
| `reset_level_v` | 0.5013 | 0.5019 | 0.5005 | 0.4984 | 0.4998 | 0.4942 |
| leakage at the reset level (pA) | 0.06 | 0.01 | 487 | 0.06 | 0.01 | 487 |

With the drive at 324/2.5 the gain meets 72 dB at the reset level and at 1.3 V at every corner, and at 0.24 V only at slow_cold. A copy of the bench's step at 0.24 V, with its target stepped in 10 mV steps and run on the netlists of the 3b0b46f runs, put the lowest level that holds 72 dB at 0.26 V at tt (72.17 dB) and 0.44 V at fast_hot (72.07 dB), while slow_cold holds it at 0.24 V. The margins are those of the CI run at 208583e for the amplifier of dcec15a, and the INL row is met at every corner with both amplifiers.

## Gain at fast_hot across the anti-blooming change

The earlier bench, which read the gain as v(out) / (v(vref) - v(col)), gave these figures at fast_hot (`signoff sim signoff/hawcol.toml stability --corner fast_hot`, each in a scratch clone).

| revision | `gain_low_db` | `gain_high_db` |
|---|---|---|
| c4e05e9, standard-threshold reset switch, `prst` low at 0 V | 53.98 | 62.72 |
| 63ea34e, low-threshold reset switch, `prst` low at V_ab = 0.4 V | 58.18 | 65.10 |
| 208583e with the reset switch put back to sky130_fd_pr__nfet_01v8 | 55.69 | 63.76 |

The amplifier and the core's layout did not change between these revisions, and the 4 dB comes from the formula. In the integrating half of the bench pixel 0 is selected with its `prst` low, so at 125 C its reset switch conducts from the diode, and through the select from `col`, to `vpix`. That conductance and the column's junctions load `col` against the 100 GOhm hold, so beta at 0.1 Hz is below 1. The bench of revision dcec15a with beta printed, run at fast_hot in a scratch clone as it stands and again with the reset switch put back to sky130_fd_pr__nfet_01v8, gave a gain from `col` of 65.49 dB and A_cm of -3.37 at the reset level in both runs, and beta of 0.390 with the low-threshold switch and 0.618 with the standard-threshold one. A_p of 1878 over 1 + 0.618 × 3.37 is 55.7 dB and over 1 + 0.390 × 3.37 is 58.2 dB, the two figures of the earlier bench. At tt and slow_cold the column barely leaks, beta is about 1, and the earlier bench read 60.6 and 66.8 dB where the gain from `col` was 74.1 and 75.7 dB.
