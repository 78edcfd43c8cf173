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

## The search's one-sided residual

### Cause

The results above left every miss on the code below the ideal and every residual on one side: at fast_hot 20 of 30 samples ended a code low, and a sample 0.167 mV from zero before trim ended at 2.707 mV. Two causes add. Each pass keeps a bit while `out` reads above `vref`, so both passes end on the largest code still above, and the averaged code leaves the residual between zero and one step above zero; the model of the search (`model.trim_search`) with uniform offsets and a comparator offset of 2.5 steps sigma gives a worst residual of 1.00 step and a mean of +0.25 step. The kick of the comparator's tail, which `out` and `vref` answered differently (comp.md), moved both passes' thresholds the same way, by +0.70 mV on average at fast_hot, so that the exchange did not cancel it.

### Fix

- `hawcol_ctrl` drives a new line, `search`, high from the first trial of pass 1 to the decision that ends pass 2, and low in power-down, in reset, in the settling phase and once the code is written. It reaches the core through one more kit buffer on `vccd`. The logic benches check it at every strobe, at every falling clock edge in power-down and while `ready` is high, against the rise of `pd`, once a wake-up and in reset.
- While `search` is high a quarter-step cell of the trim DAC raises `out`, so each pass stops a quarter step lower (trim_dac.md). In the model the worst residual falls to 0.75 step and the mean to zero; a shift the other way gives 1.25 steps (tests/test_model.py). The cell's shift is 0.23 step as simulated.
- The comparator's two inputs see matched sources, 1 kOhm onto 0.25 pF each, which removes the kick's uncancelled part at fast_hot and slow_cold but leaves +0.55 mV at tt (comp.md).
- The calibration bench runs at reltol 1e-5. At 1e-4 its decisions within about 1 mV of the turn at fast_hot followed the integration error: the `kick` bench's staircase turned seven times over 1.2 mV at 1e-4, at 20 ns and at 2 ns largest steps, and once at 1e-5. Thirty samples at fast_hot on three cores took 6.8 minutes at 1e-5, against 4.9 minutes at 1e-4.
- The post reads the offset before trim at code 16 over the 0.2 us that end 20 ns before `search` rises, with the cell off, since the first comparison now sees the shift; it prints the shift itself (`search_shift_mv`, `search_shift_steps`), the residual in steps, and the final code against the ideal code (`code_from_ideal`). The trim step is fitted through the levels with a constant of its own for those taken with `search` high. `python -m hawcol.offset --summary FOLDER` reads every sample of a run and prints the worst residual, the mean and standard deviation (of the sample) of the signed residual, the mean magnitude, the codes on, one below and one above the ideal, and the samples over 0.75 step + 1 mV of their own step (tests/test_offset.py).

### Results

Each corner from `signoff sim signoff/hawcol.toml calibration --corner CORNER --samples 30 -j 3 --out build/sim_cal_CORNER` at revision acb1ed9, one corner at a time, then `env PYTHONPATH=python python3 -m hawcol.offset --summary build/sim_cal_CORNER/spec/calibration`. The core is extracted from its layout and the comparator, pixels, buffers and logic are schematic. The trim step and the aim use the `trim` bench at the same revision (`signoff sim signoff/hawcol.toml trim --corner CORNER`, extracted core). The column "before" repeats the results above (revision 26d3105).

| calibration bench, 30 samples | tt | slow_cold | fast_hot | fast_hot before |
|---|---|---|---|---|
| residual, worst (mV) | 1.793 | 1.118 | 1.826 | 2.707 |
| residual, worst (steps of its own sample) | 0.892 | 0.651 | 0.712 | 1.05 |
| aim, 0.75 step + 1 mV with the `trim` bench's step (mV) | 2.50 | 2.30 | 2.94 | |
| samples over the aim of their own step | 0 | 0 | 0 | |
| residual, mean of the signed values (mV) | +0.699 | +0.198 | +0.185 | |
| residual, mean in steps | +0.351 | +0.114 | +0.072 | |
| residual, standard deviation (mV) | 0.638 | 0.618 | 0.866 | 0.785 |
| residual, mean magnitude (mV) | 0.804 | 0.537 | 0.718 | 1.523 |
| samples on the ideal code / one below / one above | 19 / 11 / 0 | 23 / 6 / 1 | 25 / 3 / 2 | 10 / 20 / 0 |
| search shift, mean (steps) | 0.236 | 0.236 | 0.230 | |
| trim step fitted in the bench, mean (mV) | 1.993 | 1.720 | 2.569 | |
| trim step and range, `trim` bench (mV) | 2.006, 30.0 | 1.736, 25.9 | 2.582, 38.8 | |
| uncancelled part of the comparator's decision, mean (mV) | +0.55 | +0.08 | +0.06 | +0.70 |
| `trace_mismatches` and `clip`, every sample | 0 | 0 | 0 | 0 |

The worst residual is within 0.75 step + 1 mV at every corner, and the residual is centred at fast_hot and slow_cold. At tt it is not: the mean is +0.35 step and 11 samples end a code low, because the kick still leaves +0.55 mV there (the `kick` bench's figures below), which moves both passes' thresholds the same way as the +0.70 mV did at fast_hot before. The step fitted in the calibration bench agrees with the `trim` bench's within 1%.

A run with the quarter-step cell alone (revision 698e54f, comparator as drawn before, reltol 1e-4, the post of c998395 run again on its folders) gave at fast_hot a worst residual of 2.218 mV (0.85 step), a mean of +0.701 mV, 23 / 7 / 0 codes and an uncancelled part of +0.54 mV: the cell alone moved the misses back onto the ideal code, and the kick kept the mean a quarter step high.

The kick's uncancelled part on nominal devices, from `signoff sim signoff/records/hawcol_records.toml kick --corner CORNER --at swapped=0` and `=1` at revision e7c4e9d, half the sum of the two turns:

| `kick` bench, nominal devices (mV) | tt | slow_cold | fast_hot |
|---|---|---|---|
| turn with the inputs direct | +0.55 | +0.05 | +0.05 |
| turn with the inputs exchanged | +0.55 | +0.05 | +0.05 |
| uncancelled part, half their sum | +0.55 | +0.05 | +0.05 |
| the same with the comparator as drawn before (trial copy, comp.md) | +0.65 | +0.05 | +0.55 |

Each turn is resolved to 0.05 mV, half the staircase's step, and both turns are alike at each corner, so on nominal devices the whole of it is tied to the pins and none is the comparator's own offset.

Other figures at acb1ed9: the follower's phase margin in the `stability` bench is 61.0, 61.3 and 57.7 deg at tt, slow_cold and fast_hot (63.7, 64.1 and 60.2 deg before), and the comparator bench's decision time 16.33, 30.87 and 11.13 ns (16.35, 30.89 and 11.17 ns before) with no wrong decision.

`signoff run signoff/hawcol.toml --only spec -j 3` at revision da00f13 passed all 30 rows at every corner in 30 minutes. In `signoff run signoff/hawcol.toml --only faults -j 3` at the same revision each planted fault failed its row (`comp_exchange_miswired` 9 wrong decisions at each corner, `logic_second_pass_not_inverted` 147 failures, `ota_null_resistor_long` a model error of 32.6 to 37.6%), but the check itself ended in error: its run of the spec without a fault, which made one simulation at a time, was stopped at 50 minutes with 77 of the 90 calibration samples done. In the CI run at 606118f on all 8 cores the same check passed in 159 s, each fault caught.

### With the low-noise amplifier

The amplifier was then rebuilt for read noise (amplifier_noise.md): a larger gm1, degenerated mirror loads, and DAC units of 2.8/4.5 so that the trim step stays near 2 mV at slow_cold. The quarter-step cell follows the units. The CI run at 606118f (`.ci/run` on a clean clone, core extracted, the other blocks schematic; mean, standard deviation and counts from `env PYTHONPATH=python python3 -m hawcol.offset --summary` over each corner's 30 sample folders of that run):

| calibration bench, 30 samples, CI run at 606118f | tt | slow_cold | fast_hot |
|---|---|---|---|
| offset before trim, largest (mV) | 8.06 | 7.02 | 11.72 |
| residual, worst (mV) | 2.239 | 1.106 | 1.884 |
| residual, worst (steps of its own sample) | 0.846 | 0.536 | 0.502 |
| aim, 0.75 step + 1 mV with the `trim` bench's step (mV) | 2.97 | 2.54 | 3.84 |
| samples over the aim of their own step | 0 | 0 | 0 |
| residual, mean / standard deviation of the signed values (mV) | +0.664 / 0.968 | +0.046 / 0.562 | -0.259 / 1.033 |
| residual, mean in steps | +0.254 | +0.022 | -0.069 |
| samples on the ideal code / one below / one above | 18 / 12 / 0 | 28 / 1 / 1 | 30 / 0 / 0 |
| search shift, mean (steps) | 0.235 | 0.236 | 0.230 |
| trim step, `trim` bench (mV) | 2.631 | 2.053 | 3.783 |

The aim holds at every corner, and no sample ends more than one code from the ideal. At slow_cold and fast_hot the residual is centred. At tt it is not, for the reason found above: the kick leaves about +0.55 mV there, which is a fifth of a step at tt, so its mean is +0.25 step and 12 samples end a code low. The tt offsets before trim are larger than with the earlier amplifier (largest 8.1 against 5.5 mV), since the source resistors of the mirror loads add their mismatch.
