# Stability bench

## Loop gain at the core's pins

The first stability bench broke the loop with Middlebrook's double injection at the amplifier's inverting input. That input lies inside `hawcol_core`, so the bench carried a copy of the core's devices, and the copy could not follow the drawn core or its extraction. The bench now probes the core instance only at its pins. A 1 V AC source sits behind the 1 kOhm reference source, and the loop gain is T = v(col) / (v(vref) - v(col)). The amplifier's open-loop gain is v(out) / (v(vref) - v(col)) at 0.1 Hz, read at the reset level and at 1.3 V, and the smaller value is printed as `gain_db`.

The follower is measured with the reset closed. The integrator is measured with the reset open and pixel 0 selected, at the reset level and at the top of the swing, and `pm_integrate_deg` is the smaller of the two margins. Every column load is present, including the comparator on `out` and `vref`.

## Integrator operating point

The integration loop has no DC path from `out` to `col`. A first bench held it with a 1 GOhm resistor across Cf, and at fast_hot the column's leakage across that resistor lifted `out` to 1.05 V. The bench now works as the read-noise bench does. A noiseless 10 MOhm hold measures the leakage, a noiseless DC source returns it to `col`, and the hold becomes 100 GOhm. For the top of the swing the source returns 8 pA less. The figures print as 0 unless `out` sits within 10 mV of the follower's reset level and of 1.3 V. ngspice's default gmin of 1 pS would swamp the 100 GOhm hold, so the bench sets it to 1 fS.

## Comparison with the Middlebrook probe

Both benches were run on the schematic at tt with the same amplifier.

| figure | Middlebrook, copy of the core | pins of the core |
|---|---|---|
| `pm_follower_deg` | 65.6 | 73.2 |
| `pm_integrate_deg` | 89.5 | 109.4 |
| `gbw_mhz` (follower crossover) | 27.4 | 26.0 |
| `gain_db` | 74.7 (loop gain at 1 Hz) | 73.4 (amplifier at 0.1 Hz) |

The pin probe reads the follower's margin 7.6 deg high and the integrator's 19.9 deg high. The input pair's gate capacitance carries `vref` to `col` outside the loop, and the present pair (w 90 um, l 1.5 um, about 0.8 pF of gate) carries far more than the 0.1 pF that the plan allows for, which would read about 7 deg high. Removing the comparator from the bench changed the margins by less than 0.2 deg, and the new reset phases of the core changed nothing, so the difference comes from the probe. A margin from the pins therefore overstates the integrator's margin until the input pair is smaller.

## Figures

| run (stability bench, schematic) | tt | slow_cold | fast_hot |
|---|---|---|---|
| `pm_follower_deg` | 73.2 | 68.9 | 72.1 |
| `pm_integrate_deg` | 109.4 | 102.1 | 117.3 |
| `gbw_mhz` | 26.0 | 20.5 | 31.2 |
| `gain_db` | 73.4 | 81.6 | 56.5 |
| `leakage_pa` | 0.06 | 0.01 | 454 |

At fast_hot the amplifier's gain at the reset level is 56.5 dB, against 62.7 dB at 1.3 V.
