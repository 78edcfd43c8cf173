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
