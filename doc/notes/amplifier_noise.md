# Amplifier noise in the double-sampled read

## Starting point

The first amplifier, that of revision 6242945, missed the read-noise row at every corner once the noise bench read the difference of two samples 1 us apart. The noise bench on the schematic (`signoff sim signoff/hawcol.toml noise --schematic` at each corner) gave these figures, recorded in this note at revision cd9d28d.

| corner | C_col (fF) | noise gain | Q_cds (e) | read noise (e) |
|---|---|---|---|---|
| tt | 415.3 | 21.7 | 240.8 | 253.9 |
| slow_cold | 439.2 | 19.5 | 188.0 | 202.8 |
| fast_hot | 396.1 | 24.4 | 323.7 | 334.9 |

The per-device summary of the integrator at tt (10 kHz to 1 MHz) put 62% of the output noise power in the two regular-threshold nfet mirror loads, most of it 1/f, and about 30% in the bias. The loads ran in weak inversion with a gm of 0.89 mS against the pair's 0.57 mS, so their noise reached the input larger than their own. The amplifier alone, as a follower at tt, had 55 nV/rtHz at 100 kHz and 26 nV/rtHz at 1 MHz.

## How the bias noise arrives

The integration deck was run with the gates of the tail, the second-stage source and the DAC units fed in turn from a noiseless DC source at the operating-point voltage of `vbp`. With an intermediate design (pair 40/1, regular loads 20/5) at tt, the bias carried 80 e of Q_cds. A quiet tail gate left 36 e, a quiet source gate left 86 e, and quiet tail and source gates together left none. The tail path dominates, and the source path partly cancels it. A copy made with a voltage-controlled source is not quiet, because it copies the noise of `vbp` too.

The tail's noise current moves the common source of the pair, and the gate capacitance of the pair's column-side device carries that into the column, where Cf integrates it. The coupling therefore grows with the pair's gate area and with the tail current, and falls with the pair's gm.

## Attempts

Figures come from the noise bench on the schematic unless a row says otherwise, and were recorded in this note at revision cd9d28d. Of these designs two were committed, the first committed design at revision a76510c and the last row at e28e51b, before the bias change of 53f998a. The others were trials that the repository does not hold, so the table is not rerun. The partial sweeps used the bench's integration deck swept from 1 kHz to 30 MHz at 40 points a decade with per-device densities. They read about 10 e low against the full bench.

| design | bench, corner | result | why it was left |
|---|---|---|---|
| pair 36/0.7, regular loads 20/5, driver 11/1 | noise, tt | C_col 265.2 fF, Q_cds 87.1 e, read 118.8 e | stability at slow_cold gave a gain of 64.9 dB against 72, since the short pair's output conductance halved the first stage's gain |
| pair 40/1, regular loads 20/5, driver 22/2, source 180/1.5 | stability, slow_cold | gain 72.5 dB, follower margin 46.2 deg | at fast_hot the loads needed 1.0 V of gate voltage and pushed the pair into triode (0.20 V across it against a saturation voltage of 0.32 V) |
| the same with an RC filter on the tail gate, res_high_po_0p35 l 32 (about 40 kOhm) and an 8.6 pF pfet capacitor | partial sweep, tt | bias part of Q_cds 77.5 e to 56.5 e, Q_cds 106 e to 94 e | the resistor's own noise is comparable to that of `vbp` below the corner, and a corner low enough to matter would leave the tail gate unsettled at the end of the 3 us reference start |
| pair 48/1, lvt loads 24/4, driver 54/2, bias at two units | noise, tt | C_col 297.4 fF, Q_cds 88.4 e, read 119.5 e | Q_cds above the 80 e budget |
| pair 48/1, tail six units, bias at three units (first committed design) | noise, tt and fast_hot | Q_cds 83.4 e and 113.8 e, read 115.8 e and 142.5 e | Q_cds above its budgets at both corners |
| pair 48/0.8, tail five units, driver 81/3, source 160/2, bias at four units, ratio 4 | noise, tt and fast_hot | Q_cds 76.9 e and 98.9 e, bias share 9.0% and 13.3% | bias share above 10% at fast_hot |

## What the design uses now

The mirror loads are lvt nfets, 24/4. In this kit the lvt nfet has far less 1/f noise than the regular one, and its lower threshold lets the loads run at 0.20 V of overdrive at tt, so their gm (0.33 mS) stays under the pair's (0.42 mS) within the pair's headroom at fast_hot. The second-stage driver stays a regular nfet, so that its gate sits near the loads'. At revision a13ed2d it was widened to 324/2.5 for the open-loop gain with `out` low, and its gate now sits 0.14 V below the loads' at fast_hot (doc/notes/amplifier_headroom.md).

The pair is 48/0.8, 38 um2 of gate a side, which brings C_col to 285 fF at tt on the schematic (312 fF on the extracted core) and the tail's coupling down with it. The tail is five reference units. The bias runs at four units of current with wide devices eight times the diode, which lowers the beta multiplier's loop gain and the gain it gives its own noise. Neither change needs a filter on the tail gate, so the tail still wakes with the bias.

The noise bench was run on this design at revision c4e05e9 with `signoff sim signoff/hawcol.toml noise --corner tt`, then `--corner slow_cold` and `--corner fast_hot`, with the core extracted from its layout and the other blocks schematic.

| `noise` bench, extracted core | tt | slow_cold | fast_hot |
|---|---|---|---|
| C_col (fF) | 311.5 | 320.1 | 305.3 |
| noise gain | 16.48 | 14.53 | 18.87 |
| Q_cds (e) | 75.4 | 69.2 | 96.1 |
| bias share of the Q_cds power (%) | 7.6 | 5.3 | 10.3 |
| read noise (e) | 110.3 | 102.6 | 128.9 |
| amplifier white noise (`amp_white_nv`, nV/rtHz) | 15.45 | 15.49 | 16.54 |
| amplifier 1/f noise at 100 kHz (`amp_flicker_100k_nv`, nV/rtHz) | 10.45 | 9.74 | 11.17 |

The bias share is over its 10% budget at fast_hot on the extracted core, where the schematic had given 8.5% at revision cd9d28d. At revision 26d3105 the noise bench adds the shot noise of the transistors' junction leakage to Q_cds and the unsettled part of Q_reset to the read noise (noise_bench.md), and the same runs gave Q_cds 75.4, 69.2 and 98.9 e, a bias share of 7.6%, 5.3% and 9.7% and a read noise of 110.4, 102.8 and 131.2 e. The bias's own noise did not change; at fast_hot its share fell inside the budget because Q_cds grew.

## Unmet: white noise of the amplifier

The amplifier alone has a white noise of 15.45 to 16.54 nV/rtHz on the extracted core against a budget of 8 nV/rtHz (`amp_white_nv` in the table above). Its 1/f noise at 100 kHz is 9.7 to 11.2 nV/rtHz, inside the 25 nV/rtHz budget. The pair's channel noise alone is about 8 nV/rtHz at 0.42 mS, since the kit's lvt pfet has a thermal noise factor near 1 at this bias, and the loads add about 10 nV/rtHz. Reaching 8 nV/rtHz would take about 2.5 times the pair's gm with the loads' gm under a third of it, that is two to three times the tail current and a larger pair. That raises C_col, the tail's coupling of bias noise and the supply current, and the loads' overdrive has no room left at fast_hot. Q_cds meets its budgets of 80 e at tt and 110 e at fast_hot without it, because the noise gain at tt is 16.5 rather than the 18 the budget assumed and the 1/f noise sits well inside its own budget.

## Offset and trim with the smaller pair

The smaller pair raises the mismatch offset. Over the 30 mismatch samples of the calibration bench at slow_cold on the schematic (`signoff sim signoff/hawcol.toml calibration --corner slow_cold --schematic`, recorded in this note at revision ecb8a8f), the offset before calibration spread from -5.5 mV to 6.2 mV (sigma 2.5 mV), the codes from 13 to 19, no pass clipped, and the largest residual was 3.0 mV against 6 mV. The DAC units were resized to keep the trim step at about 2 mV on the new pair, which gave a trim range of 29.5 mV at slow_cold, 33.6 mV at tt and 42.4 mV at fast_hot on the schematic. On the extracted core the `trim` bench gives 25.9, 30.0 and 38.8 mV (README, CI run at eea2d31).

## Towards the kT/C floor: Q_cds aims of 60 e at tt and 83 e at fast_hot

### Starting point

At revision 0a5cf95 the read noise was 110.7, 103.0 and 132.2 e and the charge-transfer read noise 146.8, 135.9 and 179.6 e at tt, slow_cold and fast_hot (CI run at 5604438, core extracted), 0.4 e under its 180 e limit at fast_hot. The per-device summary of the integrator at tt (noise bench on the schematic, 10 kHz to 1 MHz) put 41% of the output noise power in the input pair (18% of it 1/f), 44% in the two mirror loads, 5% in the 1 kOhm `vref` source and 7% in the bias. Because the integrator's closed-loop bandwidth is about gm1 / (2 pi Cc NG), the white part of Q_cds goes as (1 + r) C_col Cf / Cc, with r the loads' noise over the pair's, and not as the pair's gm: the levers are Cc raised with gm1 at a held gain-bandwidth, a lower r, and C_col.

### Attempts

Every figure in this table comes from trial runs on the schematic (`signoff sim` of the `noise`, `stability`, `settling` and `model` benches at the corner named, with copies of the amplifier and bias netlists in a scratch configuration), made at revision 0a5cf95 and recorded here; the trial netlists are not held in the repository, so the table is not rerun. The starting design gave Q_cds 74.2 e at tt and 97.6 e at fast_hot on the schematic, a bias share of 7.1% and 9.2%, a charge-transfer read noise of 176.2 e at fast_hot, a follower crossing of 18.2 MHz at slow_cold and a settling time of 0.855 us there.

| attempt | Q_cds tt / fast_hot (e) | bias share tt / fast_hot (%) | other figures | why it was left or kept |
|---|---|---|---|---|
| 1. tail at eight units (109 uA), Miller capacitor 4.8 pF, pair 48/0.8, loads 24/4 | 66.7 / 93.8 | 11.1 / 19.4 | common-mode gain at fast_hot 45.9 dB (36.1 before) | the loads' gate rose with their current, so the pair's two drains sat further apart and the tail's noise reached `out` as a differential current; the loads still carried 35% of the power |
| 2a. as 1 with the pair at 96/0.8 and loads 38/4, Miller capacitor 5.1 pF | 68.4 / 94.4 | 11.1 / 16.4 | C_col 340 fF against 284 fF | doubling the pair's width raised its gm by 13% at slow_cold and C_col by 56 fF |
| 2b. as 3c below with the tail at nine units, and then the pair at 64/0.8 (1/f 8.6 against 10.0 nV/rtHz at 100 kHz) | 63.6 / 88.4, then 63.9 / 89.4 | 9.9 / 11.4, then 10.5 / 12.7 | C_col 302 fF with the wider pair | no better than 48/0.8: the lower 1/f noise is paid in C_col |
| 2c. as 3a below with the pair at 48/1.2 | 75.0 / 98.6 | 12.3 / 15.1 | C_col 308 fF, frozen charge 5.6% unsettled at T_pre | longer pair: more gate capacitance and a slower loop |
| 3a. as 1 with loads 38/4 and the bias at eight units (two copies of the four-unit multiplier) | 67.8 / 90.7 | 7.2 / 8.6 | active current 436 uA at tt | the bias's own noise copied into the tail halved in power; the loads still 41% of the power |
| 3b. as 3a with lvt loads 76/2 over 1.85 kOhm source resistors | 61.8 / 86.4 | 9.6 / 11.3 | settling 1.006 us | the loads' own share fell from 41% to about 6% of the power, and with their resistors to about a quarter; the 0.12 V across the resistors lifted `trimb` and the common-mode gain |
| 3c. as 3b with 1.3 kOhm resistors | 63.0 / 87.2 | 8.8 / 9.5 | settling 1.003 us | the common-mode gain back at 32 dB at fast_hot |
| 3d. as 3c with the Miller capacitor at 5.5 pF | 61.0 / 84.7 | 8.8 / 9.3 | settling 1.15 us, model row 17.1% at fast_hot | too slow for a transfer sampled 1.0 us after its select edge, and the Miller zero fell into the crossing |
| 3e. as 3d with the null resistor at l 6 and l 4.5 | 56.7 / 81.4 and 54.4 / 79.6 | 9.8 / 11.1 | follower crossing at slow_cold 14.7 and 13.3 MHz | the noise fell only because the loop's bandwidth did; not admissible for settling |
| 3f. as 3c with the bias at four units | 64.1 / 89.8 | 12.2 / 14.7 | | the bias over its 10% budget |
| 3g. as 3c, Miller capacitor 4.4 pF, null resistor at l 8 | 64.4 / 88.9 | 8.8 / 9.7 | settling 0.918 us; on the extracted core the model row read 18.2% at tt and 19.2% at fast_hot | the zero at about 24 MHz left the model's one-pole amplifier 18% low on the reset phase |
| 3h. as 3g with the null resistor at l 6.2 (revision 8bc797e) | 62.1 / 83.0 (fast_hot from the model bench's transistor run) | 8.5 / - | settling 0.907 us, model row 6.2% and 6.6%; on the extracted core Q_cds 63.9 / 90.5 e, but a charge frozen at the release settled with 178 to 185 ns against 140 ns before, and `injection_difference` read 3.28 mV at slow_cold against its 3 mV | the true gain-bandwidth gm1/Cc had fallen by about 6% and C_col had risen |
| 3i, kept. as 3h with the Miller capacitor at 4.0 pF and the null resistor at l 6.5 | 64.7 at tt | 8.0 at tt | settling 0.824 us, model row 8.1% and 8.5% at tt and fast_hot | gm1/Cc back above the starting design's |
| 3j. as 3h with the Miller capacitor at 3.7 pF, or with the tail at ten units | 66.9 / 92.3, and 63.7 / 90.6 | 7.9 / 9.9, and 10.7 / 15.0 | frozen charge settling 130 to 139 ns on the schematic (154 to 159 ns for 3h) | more noise, or 27 uA more and the bias share at 15% |

The design kept (3i, revision b9a9067) has the tail at eight reference units (109 uA at tt), the pair at 48/0.8, lvt mirror loads 76/2 each over a 1.4 kOhm res_high_po source resistor (gm R about 1.3), a 4.0 pF Miller capacitor with a 1.7 kOhm null resistor, and the bias at eight units (111 uA a branch at tt). The DAC units went from 1/4.5 to 2.6/4.5 so that the trim step stays near 2 mV at slow_cold on the larger gm1.

### Results on the extracted core

`signoff sim signoff/hawcol.toml BENCH --corner CORNER --out DIR`, one run folder for each bench and corner, at revision b9a9067 (the trim bench at 8bc797e, whose DAC and layout of the DAC are the same), core extracted from its layout, the other blocks schematic:

| figure | tt | slow_cold | fast_hot | before (CI run at 5604438) |
|---|---|---|---|---|
| Q_cds (e), aims 60 / - / 83 | 66.5 | 58.9 | 93.3 | 75.7 / 69.2 / 100.2 |
| read noise (e) | 104.7 | 96.3 | 127.2 | 110.7 / 103.0 / 132.2 |
| charge-transfer read noise (e), limit 180 | 137.5 | 125.6 | 172.2 | 146.8 / 135.9 / 179.6 |
| bias share of Q_cds (%), budget 10 | 10.2 | 7.0 | 12.4 | 8.2 / 6.1 / 11.1 |
| unsettled frozen charge (e) | 7.9 | 7.5 | 10.0 | 7.2 / 6.0 / 6.3 |
| C_col (fF) | 326.8 | 335.5 | 325.7 | 312.0 / 320 / 311 |
| amplifier white noise (nV/rtHz) | 12.76 | 12.68 | 14.07 | 15.42 / 15.47 / 16.28 |
| amplifier 1/f noise at 100 kHz (nV/rtHz), budget 12 | 9.64 | 9.08 | 10.14 | 10.54 / - / - |
| follower phase margin (deg) | 63.8 | 62.4 | 62.1 | 63.7 / 64.1 / 60.2 |
| follower crossing (MHz) | 22.9 | 18.2 | 27.1 | 21.3 / 17.0 / 25.2 |
| `model_noise` (%), limit 15 | 10.7 | 10.8 | 11.9 | 10.5 / 6.2 / 10.4 |
| `injection_difference` (mV), limit 3 | 2.13 | 2.36 | 1.99 | 1.88 / 2.29 / 1.66 |
| trim range (mV) and step (mV) | 37.3, 2.49 | 29.2, 1.95 | 53.7, 3.57 | 30.0 / 25.9 / 38.8 |
| settling at slow_cold (us), limit 2 | | 0.956 | | 0.944 |
| active current at tt (uA), limit 500 | 444 (at 8bc797e) | | | 283 |

With the comparator's matched sources on `out` and `vref` (calibration_residual.md) the CI run at 606118f gave Q_cds 65.2, 57.5 and 92.4 e, a read noise of 103.9, 95.5 and 126.5 e, a charge-transfer read noise of 136.1, 124.1 and 171.0 e, a bias share of 10.2, 6.8 and 12.5% and a follower margin of 61.2, 59.8 and 59.7 deg (tt, slow_cold, fast_hot, core extracted). In that run's per-device summary at tt the input pair carries 48% of the band's noise power (24% in 1/f), the two mirror loads with their source resistors about a quarter, and the bias and the `vref` source the rest of what is named.

The aims are not reached: Q_cds is 66.5 e at tt and 93.3 e at fast_hot on the extracted core at b9a9067 (65.2 and 92.4 e in the CI run), the best kept figures after the attempts above (3h reached 63.9 and 90.5 e, and lost the injection row). The core's generic drawing adds 43 fF of wiring to `col` with the larger devices (C_col 326.8 fF against 283.6 fF on the schematic), which alone costs about 4 e at tt; the core redrawn by placement is to bring `col` short. What is left at tt is the pair (about half the power, half of that 1/f), the loads with their resistors (a quarter), the bias (10%) and the `vref` source. At fast_hot Q_cds holds 49 e of the selected diode's dark-current shot noise and 23 e of the junctions'. The charge-transfer row now has 7.8 e of margin at fast_hot. The bias carries 10.2% and 12.4% of Q_cds at tt and fast_hot on the extracted core, over its 10% budget, while the same design on the schematic gave 8.0% at tt; the supply current at tt rose from 283 uA to 444 uA, against the 500 uA limit and over the plan's 370 uA budget, of which the bias's doubling is 112 uA. Both stand in signoff/pending with these figures.
