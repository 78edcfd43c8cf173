# Reset pedestal depends on the edge of amp_rst

## Failure

At tt a dark pixel in the frame and readout benches read 12.8 mV above the reset level, while the same read with `amp_rst` from a plain pulse source read 1.5 mV. In the benches with the trim logic, `amp_rst` leaves the logic through a `dac_bridge`, and the size of the pedestal followed the shape of that edge. The core's complement inverter (l 0.5 um, sized for leakage) lagged the buffered edge, so the clamp and the dummy turned on while the series switches of the T-switch were still half on. Their gate coupling pulled the T-switch's middle node down to 0.19 V before its clamp to `vref` turned on, and the column-side switch, still conducting, refilled it from the column. The integrator restores the column through Cf, so the charge taken from the column appears at `out` multiplied by C_col/Cf, about 21.

The injection bench shows the same dependence on the old core at tt: 0.28 mV with `amp_rst` from a 3 ns pulse through the kit buffer, and 8.0 mV with the same pulse passed through an `adc_bridge` and a `dac_bridge` first.

## Fix

The core now derives every reset phase from one local chain of four inverters on `amp_rst` (l 0.35 um, so the power-down leakage stays low). The chain fixes the order of the edges whatever the edge of `amp_rst` looks like. At the release the column-side switch opens first. One stage later the clamp and the half-size dummy turn on, and one stage after that the output-side switch opens. While the middle node is pulled down by gate coupling, the column is already isolated, so the middle node is refilled from `out` and `vref` only. The dummy turns on after the column-side switch has opened, so the charge it takes back is integrated and not absorbed by the follower. When the reset closes, the order reverses: the clamp opens before the output-side switch closes.

## Figures

The pedestal is the step of `out` at the release in a dark read, with a line fitted from T_pre + 0.2 us to the signal sample carried back to the release. The line is read one integrator time constant after the release, because the output trails the leakage ramp by that time. The time constant is where the injected read reaches 63% of its shift over the plain read. Without that correction the leakage ramp at fast_hot (about 27 mV/us) would read as a pedestal of -4.5 mV.

The injection bench was run on the schematic at revision c4e05e9 with `signoff sim signoff/hawcol.toml injection --corner tt,slow_cold,fast_hot --schematic -j 2`.

| injection bench, schematic | tt | slow_cold | fast_hot |
|---|---|---|---|
| `pedestal_signed_mv` | -0.80 | 0.09 | -1.81 |
| `pedestal_settle_mv` (reset sample against the settled ramp) | 0.008 | 0.001 | 0.054 |
| `settle_tau_ns` (63% of the injected shift) | 140 | 148 | 137 |

When this fix was made, at revision c0a45bd, the schematic gave 0.38, 0.89 and 0.08 mV. The dummy switch has since been widened to take back the pedestal of the drawn core (cf_coupling.md), which moves the schematic's figure, and the row judges the extracted core.

In the frame bench at tt, where `amp_rst` comes from the trim logic through its bridge, the same measure gave -0.94 mV on every dark pixel at revision 8371e8b, against +12.8 mV before the change.

## Read timing

With a pedestal under 1 mV, 0.4 us would settle it within 0.1 mV. The reset sample must also wait for the noise charge that the column freezes at the release, which settles with the same time constant of about 0.16 us. At T_pre = 0.4 us the injection bench left 8.2% of an injected charge in the pixel value (7.5 mV of 92 mV at tt). T_pre is now 0.6 us, which leaves 2.3% (2.1 mV of 92 mV at tt), so the 400 to 560 e of frozen reset charge leave under 13 e in the difference. The full-scale pixel value falls from 0.57 V to 0.50 V by `timing.full_scale()`, or 0.55 V with the integrator's lag, as measured in the readout bench.

## Drawn core

On the first extracted core the pedestal was 101 mV at tt, because 1.1 fF of wiring coupled `reset_col` onto `col`. The layout fix and the wider dummy that took back the last 2 mV are in cf_coupling.md.

## Core drawn by placement

### Cause

On the core drawn by placement (core_layout.md) the injection bench read a pedestal of -2.64 mV at tt and +3.12 mV at slow_cold. Most of that spread was the simulator's. A 2 mV pedestal is 0.04 fC on Cf, the small difference between the part of the column-side switch's channel charge that reaches `col` and the charge that the dummy takes back, each about 0.5 fC. With the bench's 1 ns step and ngspice's default tolerances (reltol 1e-3, trtol 7) the time step error on that difference was several millivolts. The run deck that `signoff sim signoff/hawcol.toml injection --corner tt` wrote at 8215175 gave +3.78 mV when rerun with a 0.05 ns step, where the bench had read -2.64 mV.

The bench now sets reltol to 1e-4 and trtol to 1 (revision 3ed9c0d). On the run decks of 8215175 this agrees with a 0.1 ns step and reltol 1e-4 within 0.04 mV at every corner, and a run takes about 50 s at tt instead of 20 s. The copies of the run decks were rerun with ngspice and are not kept.

| `pedestal_signed_mv`, run decks of 8215175, extracted core | tt | slow_cold | fast_hot |
|---|---|---|---|
| 1 ns step, default tolerances (the bench before 3ed9c0d) | -2.64 | +3.12 | +0.17 |
| 0.1 ns step, reltol 1e-4 | +3.77 | +2.38 | +6.24 |
| 1 ns step, reltol 1e-4, trtol 1 (the bench from 3ed9c0d) | +3.74 | +2.35 | +6.27 |

On the corrected bench the old sizing leaves a positive pedestal at all three corners, because the 0.435 um dummy takes back too little of the channel charge of `xresetcol`. The trials with the generic drawing's phase and middle loads added back (core_layout.md), and the widening of the dummy from 0.42 to 0.435 um on the generic drawing (cf_coupling.md), moved the figure by less than that time step error.

### Change

The dummy switch `xdummy` is 0.485 um wide instead of 0.435 um (revision ad7436b). In trials on the extracted netlist of 8215175 at the corrected tolerances, each 0.01 um of dummy width moved the pedestal by -0.78 mV at tt, -0.54 mV at slow_cold and -1.11 mV at fast_hot, and 0.485 um puts the three corners within 0.9 mV of zero. The phase chain keeps its sizes, since once the dummy is centred the corners lie within 1.1 mV of each other without a change of the edges. Cf grew from 2.95 to 3.0 um square in the same revision (core_layout.md), which scales the pedestal down by 3%. Both devices are drawn in layout/hawcol_core.py.

The pedestal still depends on the wiring of the reset phases and of the middle node, but by less than the row. The trials below added capacitors to `vss` to the extracted netlist of 8215175 with the dummy set to 0.485 um in it, at the corrected tolerances. The loads are those by which the generic drawing was heavier.

| `pedestal_signed_mv`, trial, extracted core of 8215175 | tt | slow_cold | fast_hot |
|---|---|---|---|
| dummy 0.485 um | -0.15 | -0.36 | +0.72 |
| and 15 fF more on each of `reset_n`, `reset_col`, `reset_clamp` and `reset_out` | -1.25 | -0.72 | -1.19 |
| and 24 fF more on `middle` | -1.51 | -1.43 | -1.18 |

### Figures

Each bench ran once at one corner with `signoff sim signoff/hawcol.toml BENCH --corner CORNER`, core and pixel pairs extracted. The bench before the tolerance change ran at 8215175, the corrected bench on the old sizing at 3ed9c0d, and the new sizing at ad7436b.

| `pedestal_signed_mv`, injection bench, extracted core | tt | slow_cold | fast_hot |
|---|---|---|---|
| 8215175, default tolerances | -2.643 | +3.118 | +0.174 |
| 3ed9c0d, corrected tolerances, dummy 0.435 um | +3.740 | +2.345 | +6.271 |
| ad7436b, dummy 0.485 um, Cf 3.0 um | -0.044 | -0.278 | +0.810 |

The pedestal row (at most 2 mV) is met at all three corners. The other rows of the injection bench hold.

| injection bench, extracted core | corner | 8215175 | ad7436b | row |
|---|---|---|---|---|
| `difference_shift_mv` | tt | 1.788 | 1.535 | at most 3 |
| `difference_shift_mv` | slow_cold | 2.099 | 1.796 | at most 3 |
| `difference_shift_mv` | fast_hot | 1.805 | 1.543 | at most 3 |
| `sample_shift_mv` | tt | 93.55 | 90.79 | at least 50 |
| `sample_shift_mv` | slow_cold | 95.18 | 92.25 | at least 50 |
| `sample_shift_mv` | fast_hot | 90.64 | 87.93 | at least 50 |
| `cf_ff` | tt | 19.44 | 20.11 | |

The other rows that the change could move were run the same way. The frame bench's bright pixels read 12.8 mV high at 8215175 because Cf was 3% under the 20 fF by which the row divides. With Cf at 3.0 um that error is gone. The stability figure before is that of f707986 (core_layout.md).

| bench, figure, extracted core | corner | before | ad7436b | row |
|---|---|---|---|---|
| stability, `pm_follower_deg` | slow_cold | 60.28 (f707986) | 59.69 | at least 45 |
| powerdown, `idd_ua` | fast_hot | 0.0179 (8215175) | 0.0179 | at most 1 |
| frame, `worst_error_mv` | tt | 12.77 (8215175) | 0.557 | at most 16 |
| readout, `worst_error_mv` | fast_hot | 7.09 (8215175) | 6.89 | at most 16 |

`signoff run signoff/hawcol_core.toml` at ad7436b ends SIGNOFF PASS, with DRC clean, LVS matched, the planted fault caught and `core_loop` follower margins from 62.2 deg at slow_cold to 66.7 deg. The frame and readout benches still run at ngspice's default tolerances. Their rows allow 16 mV, and they were not rerun at tighter ones. The calibration bench and the whole CI were not run.
