# Calibration residual above one trim step

## Failure

The mismatch run of the calibration bench at 047c760 left worst residuals of 3.26 mV at tt, 4.2 mV at slow_cold and 2.92 mV at fast_hot, 1.6 to 2.4 trim steps, while the model's two-pass search over 200 draws a corner leaves at most about one step (doc/records/offset_draws.md). The residual budget of 1 LSB + 1 mV was missed at slow_cold. Each residual agreed within 0.2 mV with what its final code gives from its offset before trim and the trim step, so the DAC's steps were right and the excess lay in the codes that the search chose.

## Trace

The calibration bench now prints, for each sample, both pass codes, the final code, the offset before trim, the trim step fitted through every settled level of the search, the code that leaves the smallest residual (`ideal_code`, and `ideal_code_continuous` before rounding), and each comparison with its code, the level of `out` minus `vref` just before the strobe and the decision kept. From the decisions it gives the level at which each pass starts to keep bits (`pass1_threshold_mv`, `pass2_threshold_mv`). An offset of the comparator changes sign with the exchange of its inputs, so half the sum of the two thresholds (`uncancelled_mv`) is the error that the exchange does not cancel, within about one step because the search resolves each threshold to its last two trials. `code16_repeat_mv` is the change of the level at code 16 between the first trials of the two passes. The second follows a jump from the first pass's last code by 0.4 us, so it shows what the DAC and the comparator's kickback leave unsettled in four clocks. `trace_mismatches` counts trials whose code does not follow from the decision before it.

## Causes

Each candidate was checked on slow_cold sample 2 (offset before trim 1.48 mV, comparator offset about 11 mV) and then over the whole run.

- The DAC's settling and the kickback. `code16_repeat_mv` read under 1 uV in every sample, so both settle well within four clocks.
- The cosimulation's edges. The `adc_bridge` before the logic gives an unknown level between its thresholds, and Verilog counts 0 to x and x to 1 as two rising edges, so a time point inside a clock edge clocked the logic twice (wakeup_cycle.md). In the search a doubled edge would end `cmp_clk` at once and take the decision from the comparator's previous state. It was not the cause here. Slow_cold sample 7, whose two passes had both judged `out` above `vref` at code 16 with an offset before trim of -0.82 mV, gave the same -4.20 mV with the old wrapper and with one that holds each input at its last known level, both at reltol 1e-3 and a 2 ns step, and `trace_mismatches` was 0 in both. The wrapper is kept, because it removes the doubled edge at any time step.
- The comparator's decisions at the bench's tolerance. In sample 7 at reltol 1e-3 the two pass thresholds were -1.69 mV and -6.89 mV, so 4.29 mV of the comparator's decision did not reverse with the exchange, and the sample calibrated to code 18 with -4.20 mV. At the default reltol of 1e-3, sample 2 gave pass thresholds of -9.54 mV and +11.07 mV at a 2 ns largest step, and -9.54 mV and +16.19 mV at 10 ns, where its residual grew from 1.48 mV to 3.44 mV. The threshold with the inputs exchanged moved with the time step, so integration error, not the circuit, decided the weak decisions, and that error does not reverse with the exchange. At reltol 1e-4 the thresholds were -11.21 mV and +11.07 mV at largest steps of 2, 20, 50 and 200 ns alike, the uncancelled part -0.07 mV, and the sample calibrated to code 17 with -0.26 mV. The comparator bench has run at reltol 1e-5 for the same reason (comp.md).
- Kickback at fast_hot. With the tolerance fixed, the uncancelled part still averaged about +0.7 mV at fast_hot, against about 0 at slow_cold. Fast_hot sample 5 gave the same pass thresholds (+3.69 mV and -1.45 mV) at reltol 1e-5, and at reltol 1e-4 with a 2 ns step, as in the bench, so this part is the circuit's. The same sample with the comparator's gate nodes saved showed why. When the tail switch turns on, `out` and `vref` move apart by +1.2 mV 4 ns after the strobe and by -0.7 mV at 8 ns, and the gate on the `out` side moves against the gate on the `vref` side in the same way, by +1.6 mV and then -0.6 to -0.8 mV, with the inputs direct and with them exchanged. The latch is released about 8 ns after the strobe at fast_hot, inside that ringing, so the decision sees `out` about 0.7 mV low in both passes. The two pins answer the tail's common kick differently because `out` is held by the follower and `vref` by 1 kOhm, and the comparator bench, which stands in 300 Ohm for the follower, does not show it. The residual budget still holds at fast_hot, so the comparator is left as drawn, and a longer release delay at fast_hot or matched source impedances at its inputs are the means should the budget tighten.
- The search's bias. Each pass keeps a bit while `out` reads above `vref`, so with a small comparator offset both passes end on the largest code still above, and the code written is that one. The residual then lies between 0 and one step above zero. A larger comparator offset spreads the two pass codes, and their rounded mean lands within half a step when their sum is odd and within one step when it is even. The pass codes bound the continuous code to an interval one step wide in every case, so no rounding of them does better than one step at worst. This bias is the one step that the budget allows, and it is left as designed.

## Fix

`rtl/hawcol_ctrl_cosim.sv` holds each input of the logic at its last known level, and the calibration bench runs at reltol 1e-4. With the doubled edges gone the bench needs no fine step, so it runs at a 20 ns largest step with the KLU solver, and it stops 1.55 us after `ready` rises, once the residual window has passed. It no longer uses the column rig, whose 32 row-line buffers, lit photodiodes and measurement strobes serve the pixel reads: `benches/wakeup_column.spice` holds every pixel in reset through one kit buffer for the select lines and one for the reset lines, and places the column first, so that each sample takes the same mismatch draws as in the rig. Slow_cold samples 1 and 2 gave the same pass codes, final codes and residuals to 1 uV in both. `hawcol_ctrl` is unchanged.

## Results

The 30 mismatch samples at each corner, from `signoff sim signoff/hawcol.toml calibration --corner CORNER --samples 30` at revision 26d3105, one corner at a time, core extracted and the other blocks schematic. The mean and standard deviation were computed from the `residual_mv` of each sample's post.log.

| calibration bench, 30 samples | tt | slow_cold | fast_hot |
|---|---|---|---|
| residual, worst (mV) | 1.726 | 1.631 | 2.707 |
| residual, mean (mV) | 0.840 | 0.690 | 1.523 |
| residual, standard deviation (mV) | 0.503 | 0.482 | 0.785 |
| worst residual in trim steps | 0.88 | 0.95 | 1.05 |
| budget 1 LSB + 1 mV, with the `trim` bench's step (mV) | 3.01 | 2.73 | 3.58 |
| samples on the ideal code / one code below / above | 18 / 12 / 0 | 19 / 11 / 0 | 10 / 20 / 0 |
| final code minus the continuous ideal code, mean | -0.43 | -0.36 | -0.60 |
| uncancelled part of the comparator's decision, mean (mV) | +0.28 | +0.08 | +0.70 |
| `trace_mismatches`, every sample | 0 | 0 | 0 |

The residual budget is met at every corner, where 047c760 left 3.26, 4.2 and 2.92 mV. No sample ends more than one code from the ideal, and every miss is the code below, the search's bias described above. The larger share of misses and the larger mean at fast_hot follow from the kickback's +0.7 mV, which moves each pass's threshold the same way.
