# Stability bench

## Loop gain at the core's pins

The first stability bench broke the loop with Middlebrook's double injection at the amplifier's inverting input. That input lies inside `hawcol_core`, so the bench carried a copy of the core's devices, and the copy could not follow the drawn core or its extraction. The bench now probes the core instance only at its pins. A 1 V AC source sits behind the 1 kOhm reference source, and the loop gain is T = v(col) / (v(vref) - v(col)). The amplifier's open-loop gain is v(out) / (v(vref) - v(col)) at 0.1 Hz, read at the reset level and at 1.3 V, and the smaller value is printed as `gain_db`.

The follower is measured with the reset closed. The integrator is measured with the reset open and pixel 0 selected, at the reset level and at the top of the swing, and `pm_integrate_deg` is the smaller of the two margins. Every column load is present, including the comparator on `out` and `vref`.

## Integrator operating point

The integration loop has no DC path from `out` to `col`. A first bench held it with a 1 GOhm resistor across Cf, and at fast_hot the column's leakage across that resistor lifted `out` to 1.05 V. The bench now works as the read-noise bench does. A noiseless 10 MOhm hold measures the leakage, a noiseless DC source returns it to `col`, and the hold becomes 100 GOhm. For the top of the swing the source returns 8 pA less. The figures print as 0 unless `out` sits within 10 mV of the follower's reset level and of 1.3 V. ngspice's default gmin of 1 pS would swamp the 100 GOhm hold, so the bench sets it to 1 fS.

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

The stability bench ran in the clean-clone `.ci/run` at revision 208583e (`signoff run signoff/hawcol.toml`), with the core extracted from its layout and the other blocks schematic. Its figures, from each corner's run log:

| stability bench, extracted core | tt | slow_cold | fast_hot |
|---|---|---|---|
| `pm_follower_deg` | 70.9 | 72.1 | 66.3 |
| `pm_integrate_low_deg`, at the reset level | 96.9 | 94.7 | 99.9 |
| `pm_integrate_high_deg`, at 1.3 V | 96.9 | 94.7 | 99.7 |
| `gbw_mhz` | 20.4 | 16.4 | 23.7 |
| `gain_low_db`, open-loop gain at the reset level | 60.6 | 66.8 | 58.2 |
| `gain_high_db`, open-loop gain at 1.3 V | 61.6 | 66.5 | 65.1 |
| `gain_db`, the smaller of the two | 60.6 | 66.5 | 58.2 |
| `leakage_pa` | 0.06 | 0.01 | 487 |

The open-loop gain misses the 72 dB budget at every corner and at both ends of the swing. It is lowest at fast_hot at the reset level, and at slow_cold it is slightly lower at 1.3 V than at the reset level. The INL row is met at every corner.

## Gain at fast_hot across the anti-blooming change

The same bench at fast_hot (`signoff sim signoff/hawcol.toml stability --corner fast_hot`, each in a scratch clone) gave:

| revision | `gain_low_db` | `gain_high_db` |
|---|---|---|
| c4e05e9, standard-threshold reset switch, `prst` low at 0 V | 53.98 | 62.72 |
| 63ea34e, low-threshold reset switch, `prst` low at V_ab = 0.4 V | 58.18 | 65.10 |
| 208583e with the reset switch put back to sky130_fd_pr__nfet_01v8 | 55.69 | 63.76 |

The figures at tt and slow_cold, and the margins and the crossover at every corner, are those of c4e05e9. The amplifier and the core's layout did not change between these revisions: only the pixel's reset switch, the low level of `prst` and the rig's row-driver buffers that set it did (cells/hawcol_pixel.spice, benches/stability.sp, benches/lib/). In the integrating half of the bench pixel 0 is selected with its `prst` low, so at 125 C its reset switch conducts from the diode, and through the select from `col`, to `vpix`. The bench reads the amplifier's gain at 0.1 Hz as `out` / (`vref` - `col`), and why that conductance on `col` raises the figure was not traced further. The 54.0 dB of c4e05e9 is the lower figure of the same amplifier.
