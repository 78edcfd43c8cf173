# Hawcol

Hawcol is a passive-pixel column readout IP in SKY130 for automotive and industrial machine-vision imagers. A capacitive transimpedance amplifier (CTIA) reads a column of 16 passive pixels onto a 20 fF MIM feedback capacitor, and each pixel is read as the difference of two samples of the output, so the noise frozen on the column when the reset opens, the reset pedestal and the residual offset drop out of every read. The amplifier is a two-stage Miller op-amp, sized for noise, biased by a beta-multiplier reference. A 5-bit bipolar current DAC trims its input offset, and at every wake-up SystemVerilog trim logic sets the DAC by a successive-approximation search on the decisions of a StrongARM comparator. The search runs twice, the second time with the comparator inputs exchanged and its decision inverted, and the two codes are averaged, so the comparator's own offset cancels. A second read mode, charge transfer after a global exposure, moves each pixel's whole charge onto the feedback capacitor after the reset sample and subtracts a reference read of the same pixel. In both modes each pixel's reset switch, a low-threshold device whose gate rests at V_ab = 0.4 V out of reset, is also its anti-blooming drain, so an overexposed pixel drains into the pixel supply rather than into the column. The column runs from 1.8 V (1.62 to 1.98 V) over -40 to 125 C and powers down between frames. The core (amplifier, bias, DAC, capacitors and reset switch) is drawn by a script and signed off extracted.

## Block diagram

```
 diode0..15 (bench photodiodes)        vref (1 kOhm) ───────┬──────────────┐
   │  prst0..15 (V_ab)  sel0..15         │                 │              │
 ┌─┴──────────┐                          │   ┌─────────────┴──────────┐   │
 │ pixel x16  ├──── col (0.2 pF wire) ───┼──►│ inn  hawcol_ota   out   ├───┼──┬─► out (0.5 pF ADC load,
 └─┬──────────┘         │                └──►│ inp                    │   │  │   reset and signal samples
   vpix (0.5 V direct,  │   ┌── Cf 20 fF ───┐└──┬──────────▲──────────┘   │  │   T_cds apart)
   0.7 V transfer)      ├───┤               ├───┤ trima/b  │ vbp          │  │
                        │   └─ reset T-switch ┘ │      ┌───┴────────┐      │  │
                        │        amp_rst     ┌──┴────┐ │ hawcol_bias│◄─pd  │  │
                        │               pd ─►│trimdac│◄┤ beta mult. │      │  │
                        │                    └──▲────┘ └────────────┘      ▼  ▼
                        │                 trim[4:0]               ┌──────────────────┐
                        │   buffers on vccd ────┴── cmp_clk, swap►│ hawcol_comp      │
                        │      ▲  pd, amp_rst, trim, cmp_clk,     │ 0.5 pF on ref in │
                        │      │  swap out, cmp in ◄──────────────┤ StrongARM        │
                        │   hawcol_ctrl (SV): wake, clk, rst_n,   └──────────────────┘
                        │   rst_in, cmp / ready, clip
                        └─ hawcol_core (drawn): ota, bias, trimdac, Cf, Miller capacitor, reset switch
```

`hawcol_core` holds the amplifier, the bias, the trim DAC, Cf, the 3 pF Miller capacitor and the reset switch, and `pd` stops both the bias and the DAC. `hawcol_column` adds the 16 pixels, the 0.2 pF column wire, the comparator and the interface buffers, which run from the logic supply `vccd` so that their leakage stays out of the analog power-down current. `vpix` is a pin that the imager drives per read mode. `hawcol_ctrl` is routed logic placed outside the column.

| block | netlist | benches | rows | notes |
|---|---|---|---|---|
| pixel | cells/hawcol_pixel.spice | frame, readout, settling, transfer, overexposure | `frame`, `readout`, `settling`, `transfer_error`, `transfer_own_gain_error`, `transfer_range`, `eclipse`, `saturation_threshold`, `overexposure_recovery` | lit_neighbours.md, photodiode_forward_bias.md, column_leakage.md, transfer_range.md, transfer_exposure.md, transfer_time_step.md |
| amplifier `hawcol_ota` | cells/hawcol_ota.spice | stability, inl, settling, noise, model | `phase_margin_follower`, `phase_margin_integrate`, `inl`, `read_noise`, `model_noise` | amplifier_noise.md, amplifier_headroom.md, stability_bench.md, miller_zero.md, inl_ramp.md, settling_drift.md |
| bias `hawcol_bias` | cells/hawcol_bias.spice | startup, powerdown, active | `reference_startup`, `powerdown_current`, `active_current` | bias_startup.md |
| trim DAC `hawcol_trimdac` | cells/hawcol_trimdac.spice | trim, calibration | `trim_range`, `offset_residual` | trim_dac.md, calibration_residual.md, offset_draws.md |
| core `hawcol_core` | cells/hawcol_core.spice, layout/hawcol_core.py | core_loop, injection, and every bench above as extracted | `core_phase_margin`, `injection_difference`, `injection_samples`, `reset_pedestal` | core_layout.md, reset_pedestal.md, cf_coupling.md, noise_bench.md |
| comparator `hawcol_comp` | cells/hawcol_comp.spice | comparator, calibration | `comparator_decision` | comp.md |
| column `hawcol_column` | cells/hawcol_column.spice | every column bench through benches/lib/column_rig.spice | `wakeup`, `transfer_read_noise` | wakeup_cycle.md |
| trim logic `hawcol_ctrl` | rtl/hawcol_ctrl.sv | logic, flow, wakeup, calibration | `logic_bench`, `logic_reset`, `flow_setup`, `flow_hold`, `flow_violations` | hawcol_ctrl.md, wakeup_cycle.md |
| model | python/hawcol/model.py | model | `model_noise` | model_fit.md |

The notes are in doc/notes/.

## Results

Every figure in this table comes from one run of `.ci/run` at revision 208583e, described below it.

| row | limit | tt | slow_cold | fast_hot | basis | status |
|---|---|---|---|---|---|---|
| read noise (e rms) | 180 max | 110.4 | 102.8 | 131.2 | extracted core, other blocks schematic | met |
| read noise, stretch (e rms) | 120 max, tt | 110.4 |  |  | extracted core, other blocks schematic | stretch, met |
| residual offset after calibration, worst of 30 mismatch samples (mV) | 6 max | 1.73 | 1.63 | 2.71 | extracted core, other blocks schematic | met |
| trim range (mV) | 24 min | 30.0 | 25.9 | 38.8 | extracted core, other blocks schematic | met |
| comparator wrong decisions | 0 max | 0 | 0 | 0 | schematic comparator | met |
| INL over 0.8 V (%) | 0.5 max | 0.0049 | 0.0077 | 0.0699 | extracted core, other blocks schematic | met |
| settling to 1 mV (us) | 2 max | 0.882 | 0.924 | 0.882 | extracted core, other blocks schematic | met |
| wake-up to ready (us) | 20 max, stretch 10 | 8.75 | 8.75 | 8.75 | extracted core, other blocks schematic | met |
| power-down current (uA) | 1 max, fast_hot |  |  | 0.00968 | extracted core, other blocks schematic | met |
| active current (uA) | 500 max, tt | 283 |  |  | extracted core, other blocks schematic | met |
| phase margin, follower (deg) | 45 min | 70.9 | 72.1 | 66.3 | extracted core, other blocks schematic | met |
| phase margin, integrating (deg) | 45 min | 96.9 | 94.7 | 99.7 | extracted core, other blocks schematic | met |
| reference start-up | 1 min | 1 | 1 | 1 | extracted core, other blocks schematic | met |
| 16-pixel frame, worst error (mV) | 16 max, tt | 2.56 |  |  | extracted core, other blocks schematic | met |
| 4-pixel readout, worst error (mV) | 16 max | 0.539 | 0.458 | 6.36 | extracted core, other blocks schematic | met |
| injected charge, shift of the pixel value (mV) | 3 max | 1.70 | 2.10 | 1.52 | extracted core, other blocks schematic | met |
| injected charge, shift of each sample (mV) | 50 min | 90.3 | 87.9 | 86.7 | extracted core, other blocks schematic | met |
| reset pedestal (mV) | 2 max | 0.72 | 1.22 | 0.686 | extracted core, other blocks schematic | met |
| charge transfer with overexposed neighbours, worst error (mV) | 16 max | 0.87 | 11.80 | 14.18 | extracted core, other blocks schematic | met |
| pixel read after one at 100 times full scale, error (mV) | 16 max | 0.329 | 0.351 | 3.22 | extracted core, other blocks schematic | met |
| read noise of charge transfer (e rms) | 180 max | 146.3 | 135.8 | 178.0 | extracted core, other blocks schematic | met |
| model against .noise, larger error of the two phases (%) | 15 max | 0.81 | 6.80 | 5.29 | model against the extracted core | met |

The injection, pedestal, charge-transfer, overexposure and charge-transfer read-noise rows are the project's own rows in signoff/hawcol.toml; the others are the specification's limits in signoff/hawcol.limits.toml. That run of `.ci/run`, on a clean clone of revision 208583e with an empty HOME, ran `signoff run` on signoff/hawcol.toml and signoff/hawcol_core.toml and ended SIGNOFF PASS for both. In signoff/hawcol.toml the core (amplifier, bias, trim DAC, Cf, Miller capacitor and reset switch) is simulated as extracted from its drawn layout with capacitance, while the pixels, the column wire, the comparator, the kit buffers and the trim logic (in Icarus through `d_cosim`) stay schematic. signoff's own table labels these rows "on the schematic", because not every block of those benches is drawn. The model row compares the model, with its coefficients fitted in the same run, against the transistor `.noise` of the extracted core.

### CI time

`make test` took 556 s in that run, and `.ci/run` 561 s, on this 8-core machine, against a budget of 30 minutes. The parts, from signoff's report (`build/signoff/*/report.json`), the times at which each bench's runs wrote their last file, and the times of the run's build and report files:

| part | time |
|---|---|
| pip, `make rtl gds` and pytest (233 tests in 4 s) | about 10 s |
| `signoff run signoff/hawcol.toml` | 541 s |
| of it, the `spec` check: 19 benches, 134 runs in parallel on the 8 cores | 474 s |
| of it, `calibration`: 90 runs (30 mismatch samples at each corner), about 20 s each, the last ending 304 s into the check | |
| of it, the longest single runs: `frame` at tt (one 16-pixel run, ending 454 s in) and `overexposure` at fast_hot (ending 471 s in) | |
| of it, the `faults` check: three planted faults, each with the benches that catch it | 68 s |
| `signoff run signoff/hawcol_core.toml`: DRC, LVS, extraction, `core_loop` and the planted layout fault | 9 s |

Each calibration run ends at `ready` plus its residual window, saves only the nodes that it measures, steps at most 20 ns with the KLU solver, and runs on a column top whose pixels all rest in reset (benches/wakeup_column.spice). Before these changes the calibration row alone took about 36 minutes of a 3283 s run, and whole runs took 2193 to 2767 s.

The logic rows were met in the same run: the self-checking bench and the reset test had 0 failures and 0 unknown outputs, and the routed trim logic had a setup slack of 8.37 ns, a hold slack of 0.104 ns and no violations. The routed logic is timed by the flow at the kit's ss -40 C 1.60 V and ff -40 C 1.95 V libraries with a 5% derate, since the kit ships no Liberty at 1.62 V or 1.98 V. The drawn core alone (signoff/hawcol_core.toml) had no DRC error in the KLayout deck or Magic's full rules, matched in LVS, and gave a follower phase margin (`core_loop`) of 71.0, 71.2, 67.3 deg at tt, slow_cold and fast_hot. Its area is 14,989 um2 against a budget of 15,000 um2.

The corners are tt (1.8 V, 27 C), slow_cold (ss, high R and C, 1.62 V, -40 C) and fast_hot (ff, low R and C, 1.98 V, 125 C). The crossings of these ranges (ss at 125 C, ff at 1.62 V and 125 C, sf, fs, and passives against transistors) were run once outside CI on the schematic with each block's shortest bench and the `transfer` bench, and are recorded in doc/crossings.rst. Every row held there except charge transfer at 125 C with the high capacitance corner (ss_hot and ff_high_rc), which missed both its error and its read noise; it holds at 100 C, so the datasheet states the mode to 100 C over the capacitor spread, and the case stays listed in signoff/pending (doc/notes/transfer_range.md). Charge transfer with lit neighbours, which failed while the pixels' `prst` rested at 0 V, holds at every corner since the reset switch became the anti-blooming drain, and the two misses at the crossings come from Cf and the read noise rather than from the neighbours (doc/notes/lit_neighbours.md).

doc/datasheet.md is the reference manual of the IP: its ports, the wake-up sequence, the pixel read and its timing, the trim, the read noise, the model of errors and noise, and the results at every corner with the run that made each.

## Budgets not met

Every row is met, but these budgets of the plan are not.

- The amplifier's input-referred white noise is 15.45, 15.49 and 16.54 nV/rtHz at tt, slow_cold and fast_hot against 8 nV/rtHz (`amp_white_nv`).
- The open-loop gain holds 72 dB from 0.44 V to 1.3 V at every corner, but not down to 0.24 V, the lowest level of `out` in a charge-transfer read with `vpix` at 0.7 V (table below).
- The comparator's offset has a standard deviation of 5.71, 4.81 and 8.25 mV over 200 mismatch draws (doc/records/offset_draws.md) against 10 mV at 3 sigma. The two-pass search cancels it.

The white noise comes from the noise bench at revision 26d3105 (`signoff sim signoff/hawcol.toml noise --corner tt`, then slow_cold and fast_hot), which the CI run named in Results repeats, with the core extracted from its layout and the other blocks schematic. The same runs give the bias 7.6%, 5.3% and 9.7% of the Q_cds power (`bias_share_pct`), inside its budget of 10%; at fast_hot it was 10.3% before Q_cds counted the shot noise of the transistors' junction leakage. doc/notes/amplifier_noise.md gives the analysis. Q_cds still meets its budgets of 80 e at tt and 110 e at fast_hot, because the noise gain at tt is 16.5 rather than the 18 that the budget assumed and the 1/f noise, 9.7 to 11.2 nV/rtHz at 100 kHz, lies well inside its budget of 25 nV/rtHz.

The open-loop gain is the gain from `col` to `out` with `vref` held, which the stability bench reads with a current into `col` at the reset level, at 1.3 V and at 0.24 V, and prints with the smallest as `gain_db` (`signoff sim signoff/hawcol.toml stability --corner CORNER` at revision 3b0b46f, one corner at a time, core extracted, other blocks schematic). The CI run named in Results read v(out) / (v(vref) - v(col)) with `vref` driven, which the common-mode gain and the column's leakage move, and gave 58.2 to 66.8 dB for an amplifier whose gain from `col` was 65.5 to 75.7 dB (doc/notes/stability_bench.md). The second stage's drive is now 324/2.5, with a saturation voltage of 0.13 V at fast_hot in place of 0.24 V, so that the gain holds 72 dB down to 0.44 V at fast_hot and 0.26 V at tt. Charge transfer raises `vpix` to 0.7 V for its range of 6 fC or more, so a dark read takes `out` to about 0.27 V, below that range at fast_hot. The budget stays unmet there after three recorded attempts (signoff/pending, `budget_open_loop_gain`), and the charge-transfer rows, whose reference read cancels most of a gain error that both reads share, are met at every corner and crossing. The drive's gate now sits 0.14 V below the mirror loads' at fast_hot, which puts the systematic offset at -5.8 mV there, raises the bias share of the Q_cds power at fast_hot to 11.1%, over its budget of 10%, and the charge-transfer read noise at fast_hot to 179.6 e against its limit of 180 e (doc/notes/amplifier_headroom.md, doc/notes/common_mode_gain.md). The Results above predate this change.

| open-loop gain (dB), stability bench at 3b0b46f, extracted core | tt | slow_cold | fast_hot |
|---|---|---|---|
| at the reset level, 0.5 V (`gain_low_db`) | 75.3 | 75.5 | 72.6 |
| at the top of the swing, 1.3 V (`gain_high_db`) | 74.9 | 73.9 | 73.0 |
| at the bottom of a charge-transfer read, 0.24 V (`gain_bottom_db`) | 71.4 | 73.0 | 64.9 |
| lowest level of `out` that holds 72 dB | 0.26 V | below 0.24 V | 0.44 V |

The last row comes from a copy of the bench's step at 0.24 V with its target stepped in 10 mV steps (doc/notes/amplifier_headroom.md). The INL row is met at every corner with these gains, 0.0033%, 0.0053% and 0.0326% (`signoff sim signoff/hawcol.toml inl --corner CORNER` at 3b0b46f).

| offset over 30 mismatch samples, and trim at nominal (extracted core) | tt | slow_cold | fast_hot |
|---|---|---|---|
| offset before trim, largest (mV) | 5.9 | 6.6 | 4.8 |
| residual after calibration, largest / mean / standard deviation (mV) | 1.73 / 0.84 / 0.50 | 1.63 / 0.69 / 0.48 | 2.71 / 1.52 / 0.79 |
| budget of the residual, 1 LSB + 1 mV (mV) | 3.01 | 2.73 | 3.58 |
| trim step (mV per code) | 2.01 | 1.73 | 2.58 |
| shift at code 0 / code 31 (mV) | +32.2 / -30.0 | +27.8 / -25.9 | +41.2 / -38.8 |

The trim figures come from the `trim` bench and the offset figures from the `calibration` bench of the same run; the mean and standard deviation from the 30 samples of `signoff sim signoff/hawcol.toml calibration --corner CORNER --samples 30` at revision 26d3105. The residual meets its budget of 1 LSB + 1 mV at every corner since the calibration bench runs at reltol 1e-4 (doc/notes/calibration_residual.md: at the default tolerance, integration error decided the comparator's weak decisions, and the residual reached 3.26, 4.2 and 2.92 mV).

## Setting up and running

The project needs the tools of the `chip` machine image: ngspice 45 with its XSPICE code models, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`, Magic, Netgen and KLayout, the sky130A kit in `$PDK_ROOT`, Python 3 with NumPy, pytest, matplotlib and the klayout module, and `signoff`, the project's sign-off command. Only a run whose last line reads SIGNOFF PASS is signed off.

```
make gds        # draws the core into build/gds/hawcol_core.gds
make frame      # builds the trim logic and the core, and runs the 16-pixel frame at tt
make test       # pytest, then signoff run on every configuration in signoff/
make mutations  # each slip listed in tests/mutations.py, in a scratch copy, must fail a test
make crossings  # every block's shortest bench at each crossing, into doc/crossings_results.rst
make records    # the model over temperature and over many mismatch draws, into doc/records/
make figures    # the datasheet's plots in doc/figures/, from runs at tt
make plot       # the layout plot in doc/
```

`.ci/run` installs what these use, prints signoff/pending and calls `make test`. One bench at one corner runs with `make sim BENCH=readout CORNER=fast_hot`.

Four faults are planted by signoff in copies of the project, each a patch in tests/faults/:

| fault | slip | caught by |
|---|---|---|
| `cf_floating` | the Cf top plate left without its via in the layout | LVS of signoff/hawcol_core.toml |
| `ota_null_resistor_long` | the Miller null resistor drawn ten times too long, which moves the compensation zero below the follower's crossover | the `model_noise` row: the model's one-pole amplifier no longer follows the integration noise |
| `comp_exchange_miswired` | a comparator exchange switch wired to the wrong input | the comparator-decision row |
| `logic_second_pass_not_inverted` | the second search pass does not invert the comparator decision | the logic bench |

## Repository

| folder | contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block |
| layout/ | the core's layout generator and its plot script |
| rtl/ | `hawcol_ctrl` and its one-vector cosimulation wrapper |
| benches/ | ngspice decks, the bench photodiode, the generated column rig (`benches/lib/make_rig.py`), and the crossing runner in benches/crossings/ |
| python/hawcol/ | the model of errors and noise (model.py) and its bench (model_bench.py), the measurements (noise.py and noise_bench.py for the read-noise terms, readout.py for the double-sampled read, injection.py for injection and pedestal, offset.py, trim.py for the trim step and range, inl.py, settling.py, comparator.py, transfer.py for the charge-transfer read with its eclipse pixel, overexposure.py for the read after an overexposed pixel), the record writers and the read timing (timing.py) |
| plots/ | the scripts of the datasheet's figures |
| tests/ | pytest tests of the measurements, the list of slips that they must catch (tests/mutations.py), the Icarus benches of the logic in tests/logic/, and the planted faults in tests/faults/ |
| flow/ | the OpenROAD flow script of the trim logic |
| signoff/ | the two sign-off configurations, the locked limits, the pending list, the crossing configuration in signoff/crossings/ and the record configuration in signoff/records/ |
| doc/ | the datasheet and its figures, the design-review table, the crossings, the model's records and the notes on design failures |
