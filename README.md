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
                        │                 trim[4:0], search       ┌──────────────────┐
                        │   buffers on vccd ────┴── cmp_clk, swap►│ hawcol_comp      │
                        │      ▲  pd, amp_rst, search, trim,      │ 1 kOhm, 0.25 pF  │
                        │      │  cmp_clk, swap out, cmp in ◄─────┤ on each input    │
                        │   hawcol_ctrl (SV): wake, clk, rst_n,   │ StrongARM        │
                        │   rst_in, cmp / ready, clip             └──────────────────┘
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

Every figure in this table comes from one run of `.ci/run` at revision 5604438, described below it.

| row | limit | tt | slow_cold | fast_hot | basis | status |
|---|---|---|---|---|---|---|
| read noise (e rms) | 180 max | 110.7 | 103.0 | 132.2 | extracted core, other blocks schematic | met |
| read noise, stretch (e rms) | 120 max, tt | 110.7 |  |  | extracted core, other blocks schematic | stretch, met |
| residual offset after calibration, worst of 30 mismatch samples (mV) | 6 max | 2.10 | 1.57 | 2.89 | extracted core, other blocks schematic | met |
| trim range (mV) | 24 min | 30.0 | 25.9 | 38.8 | extracted core, other blocks schematic | met |
| comparator wrong decisions | 0 max | 0 | 0 | 0 | schematic comparator | met |
| INL over 0.8 V (%) | 0.5 max | 0.0033 | 0.0053 | 0.0326 | extracted core, other blocks schematic | met |
| settling to 1 mV (us) | 2 max | 0.904 | 0.944 | 0.905 | extracted core, other blocks schematic | met |
| wake-up to ready (us) | 20 max, stretch 10 | 8.75 | 8.75 | 8.75 | extracted core, other blocks schematic | met |
| power-down current (uA) | 1 max, fast_hot |  |  | 0.00982 | extracted core, other blocks schematic | met |
| active current (uA) | 500 max, tt | 283 |  |  | extracted core, other blocks schematic | met |
| phase margin, follower (deg) | 45 min | 63.7 | 64.1 | 60.2 | extracted core, other blocks schematic | met |
| phase margin, integrating (deg) | 45 min | 96.6 | 94.4 | 98.9 | extracted core, other blocks schematic | met |
| reference start-up | 1 min | 1 | 1 | 1 | extracted core, other blocks schematic | met |
| 16-pixel frame, worst error (mV) | 16 max, tt | 2.62 |  |  | extracted core, other blocks schematic | met |
| 4-pixel readout, worst error (mV) | 16 max | 0.543 | 0.456 | 6.43 | extracted core, other blocks schematic | met |
| injected charge, shift of the pixel value (mV) | 3 max | 1.88 | 2.29 | 1.66 | extracted core, other blocks schematic | met |
| injected charge, shift of each sample (mV) | 50 min | 90.2 | 87.7 | 87.0 | extracted core, other blocks schematic | met |
| reset pedestal (mV) | 2 max | 0.81 | 1.27 | 0.42 | extracted core, other blocks schematic | met |
| charge transfer, pixel at the top of the nominal-gain range, error against 20 fF (mV) | 16 max | 0.354 | 10.00 | 13.57 | extracted core, other blocks schematic | met |
| charge transfer, every pixel against the part's own gain, worst error (mV) | 16 max | 0.924 | 0.634 | 11.29 | extracted core, other blocks schematic | met |
| charge transfer, brightest pixel's charge (fC) | 6 min | 7.02 | 8.02 | 6.50 | extracted core, other blocks schematic | met |
| eclipse pixel's first difference (mV) | 500 min | 1299 | 1112 | 1478 | extracted core, other blocks schematic | met |
| first difference at the top of the charge-transfer range (mV) | 500 max | 155 | 175 | 330 | extracted core, other blocks schematic | met |
| pixel read after one at 100 times full scale, error (mV) | 16 max | 0.328 | 0.338 | 3.30 | extracted core, other blocks schematic | met |
| read noise of charge transfer (e rms) | 180 max | 146.8 | 135.9 | 179.6 | extracted core, other blocks schematic | met |
| model against .noise, larger error of the two phases (%) | 15 max | 10.54 | 6.24 | 10.36 | model against the extracted core | met |

The injection, pedestal, charge-transfer, eclipse, saturation-threshold, overexposure and charge-transfer read-noise rows are the project's own rows in signoff/hawcol.toml; the others are the specification's limits in signoff/hawcol.limits.toml. That run of `.ci/run`, on a clean clone of revision 5604438 with an empty HOME, ran `signoff run` on signoff/hawcol.toml and signoff/hawcol_core.toml and ended SIGNOFF PASS for both. In signoff/hawcol.toml the core (amplifier, bias, trim DAC, Cf, Miller capacitor and reset switch) is simulated as extracted from its drawn layout with capacitance, while the pixels, the column wire, the comparator, the kit buffers and the trim logic (in Icarus through `d_cosim`) stay schematic. signoff's own table labels these rows "on the schematic", because not every block of those benches is drawn. The model row compares the model, with its coefficients fitted in the same run, against the transistor `.noise` of the extracted core. That clone had no copy of the shared lock beside it, so that run compared no locked file. A second clean-clone `.ci/run` at revision 6eb80c3, after the stability deck was rewritten as one loop and with a read-only copy of the shared folder beside the clone, passed in 754 s with the lock compared (LOCK items passed), both configurations SIGNOFF PASS and every row figure identical to the run at 5604438.

### CI time

`.ci/run` took 726 s in that run on this 8-core machine, against a budget of 30 minutes. The parts, from signoff's report (`build/signoff/*/report.json`) and the times at which each bench's runs wrote their last file:

| part | time |
|---|---|
| pip, `make rtl gds` and pytest (259 tests in 11 s) | about 15 s |
| the `spec` check of signoff/hawcol.toml: 19 benches, 134 runs in parallel on the 8 cores | 601 s |
| of it, `calibration`: 90 runs (30 mismatch samples at each corner), the last ending 367 s into the check | |
| of it, `transfer` at tt, slow_cold and fast_hot, 161, 142 and 78 s a run, the last ending 598 s into the check | |
| the `faults` check: three planted faults, each with the benches that catch it | 102 s |
| `signoff run signoff/hawcol_core.toml`: DRC, LVS, extraction, `core_loop` and the planted layout fault | 17 s |

Each calibration run ends at `ready` plus its residual window, saves only the nodes that it measures, steps at most 20 ns with the KLU solver, and runs on a column top whose pixels all rest in reset (benches/wakeup_column.spice). The charge-transfer bench simulates 55 us at 27 C and -40 C, because its last pixel is read at the sixteenth pixel's time and its references follow.

The logic rows were met in the same run: the self-checking bench and the reset test had 0 failures and 0 unknown outputs, and the routed trim logic had a setup slack of 8.37 ns, a hold slack of 0.104 ns and no violations. The routed logic is timed by the flow at the kit's ss -40 C 1.60 V and ff -40 C 1.95 V libraries with a 5% derate, since the kit ships no Liberty at 1.62 V or 1.98 V. The drawn core alone (signoff/hawcol_core.toml) had no DRC error in the KLayout deck or Magic's full rules, matched in LVS, and gave a follower phase margin (`core_loop`) of 63.9, 63.3 and 61.3 deg at tt, slow_cold and fast_hot. Its area is 16,663 um2.

The corners are tt (1.8 V, 27 C), slow_cold (ss, high R and C, 1.62 V, -40 C) and fast_hot (ff, low R and C, 1.98 V, 125 C). The crossings of these ranges (ss at 125 C, ff at 1.62 V and 125 C, sf, fs, and passives against transistors) were run once outside CI with each block's shortest bench, and the `transfer` bench also at every other process and capacitor corner of each temperature, with the core extracted, and are recorded in doc/crossings.rst. Every row held there except the charge-transfer read noise at 125 C at ss_hot, ff_high_rc and ff_low_hot (198.5, 191.2 and 181.5 e against 180). At 100 C the three give at most 179.2 e, so the datasheet states the mode's read noise to 100 C over every corner, and the case stays listed in signoff/pending.

doc/datasheet.md is the reference manual of the IP: its ports, the wake-up sequence, the pixel read in both modes with their timing and limits, the trim, the read noise, the model of errors and noise, and the results at every corner with the run that made each.

## Budgets not met

Every row is met, but these budgets of the plan are not, and each stands in signoff/pending under a key of its own. The figures come from the CI run named in Results unless a line says otherwise.

- The open-loop gain from `col` with `vref` held is 75.3, 75.5 and 72.6 dB at the reset level and 74.9, 73.9 and 73.0 dB at 1.3 V, but 71.4, 73.0 and 64.9 dB at 0.24 V (tt, slow_cold, fast_hot), the bottom of a charge-transfer read with `vpix` at 0.7 V (`budget_open_loop_gain`).
- Q_cds is 75.7 e at tt and 100.2 e at fast_hot against aims of 60 e and 83 e, with the amplifier's white noise at 15.4 to 16.3 nV/rtHz (`budget_q_cds`).
- The bias carries 11.1% of the Q_cds power at fast_hot against 10% (`budget_bias_share`).
- The comparator's offset has a standard deviation of 5.71, 4.81 and 8.25 mV over 200 mismatch draws (doc/records/offset_draws.md) against 10 mV at 3 sigma, which the two-pass search cancels (`budget_comparator_offset`).
- The trim range is 25.9 mV at slow_cold against 30 mV (`budget_trim_range`).
- The core is 17,459 um2 with the trim DAC's quarter-step cell (16,663 um2 in the CI run) against 12,000 um2 for the core redrawn by placement (`budget_core_area`).

The stability bench reads the gain with a current into `col` at the three levels and prints the common-mode gain apart. Driving `vref` and dividing by v(vref) - v(col), as it did before, reads A_p/(1 - beta A_cm), which gave 58.2 to 66.8 dB for an amplifier whose gain from `col` was 65.5 to 75.7 dB (doc/notes/stability_bench.md). The second stage's drive is now 324/2.5, with a saturation voltage of 0.13 V at fast_hot in place of 0.24 V, so that the gain holds 72 dB down to 0.44 V at fast_hot and 0.26 V at tt. Charge transfer raises `vpix` to 0.7 V for its range of 6 fC or more, so a dark read takes `out` to about 0.27 V, below that range at fast_hot, and the budget stays unmet there after the recorded attempts of doc/notes/amplifier_headroom.md (best 68.0 dB at fast_hot with a drive that took the follower's margin to 38 deg). The charge-transfer rows, whose reference read cancels most of a gain error that both reads share, are met at every corner and crossing. The drive's gate sits 0.14 V below the mirror loads' at fast_hot, which puts the systematic offset at -5.8 mV there, raises the bias share at fast_hot to 11.1%, and the charge-transfer read noise at fast_hot from 178.0 to 179.6 e (doc/notes/common_mode_gain.md).

| offset over 30 mismatch samples, and trim at nominal (extracted core) | tt | slow_cold | fast_hot |
|---|---|---|---|
| offset before trim, largest (mV) | 5.5 | 4.6 | 9.6 |
| residual after calibration, largest / mean / standard deviation (mV) | 2.10 / 0.96 / 0.62 | 1.57 / 0.69 / 0.43 | 2.89 / 1.16 / 0.79 |
| budget of the residual, 0.75 LSB + 1 mV (mV) | 2.50 | 2.30 | 2.94 |
| trim step (mV per code) | 2.01 | 1.74 | 2.58 |
| shift at code 0 / code 31 (mV) | +32.2 / -30.0 | +27.9 / -25.9 | +41.2 / -38.8 |

The trim figures come from the `trim` bench and the offset figures from the `calibration` bench of the same run, the mean and standard deviation from its 30 samples a corner. The calibration bench now runs at reltol 1e-5 (doc/notes/calibration_residual.md: at the default tolerance, integration error decided the comparator's weak decisions, and the residual reached 3.26, 4.2 and 2.92 mV; at 1e-4 decisions within about 1 mV of the turn at fast_hot still followed it). The table is from the CI run named in Results, before the search's quarter-step cell and the matched comparator sources; the same note gives the figures with them (worst 1.79, 1.12 and 1.83 mV at revision acb1ed9).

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
