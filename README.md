# Hawcol

Hawcol is a passive-pixel column readout IP in SKY130 for automotive and industrial machine-vision imagers. A capacitive transimpedance amplifier (CTIA) reads a column of 16 passive pixels onto a 20 fF MIM feedback capacitor, and each pixel is read as the difference of two samples of the output, so the noise frozen on the column when the reset opens, the reset pedestal and the residual offset drop out of every read. The amplifier is a two-stage Miller op-amp, sized for noise, biased by a beta-multiplier reference. A 5-bit bipolar current DAC trims its input offset, and at every wake-up SystemVerilog trim logic sets the DAC by a successive-approximation search on the decisions of a StrongARM comparator. The search runs twice, the second time with the comparator inputs exchanged and its decision inverted, and the two codes are averaged, so the comparator's own offset cancels. A second read mode, charge transfer after a global exposure, moves each pixel's whole charge onto the feedback capacitor after the reset sample and subtracts a reference read of the same pixel. In both modes each pixel's reset switch, a low-threshold device whose gate rests at V_ab = 0.4 V out of reset, is also its anti-blooming drain, so an overexposed pixel drains into the pixel supply rather than into the column. The column runs from 1.8 V (1.62 to 1.98 V) over -40 to 125 C and powers down between frames. The core (amplifier, bias, DAC, capacitors and reset switch), the comparator and the pixel pair are each drawn by a placement script and signed off extracted.

## Block diagram

```
 diode0..15 (bench photodiodes)        vref (1 kOhm) ───────┬──────────────┐
   │  prst0..15 (V_ab)  sel0..15         │                 │              │
 ┌─┴──────────┐                          │   ┌─────────────┴──────────┐   │
 │ pairs x8   ├──── col (0.2 pF wire) ───┼──►│ inn  hawcol_ota   out   ├───┼──┬─► out (0.5 pF ADC load,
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

`hawcol_core` holds the amplifier, the bias, the trim DAC, Cf, the 4.0 pF Miller capacitor and the reset switch, and `pd` stops both the bias and the DAC. `hawcol_column` adds the 16 pixels in eight drawn pairs, the 0.2 pF column wire, the comparator and the interface buffers, which run from the logic supply `vccd` so that their leakage stays out of the analog power-down current. `vpix` is a pin that the imager drives per read mode. `hawcol_ctrl` is routed logic placed outside the column.

| block | netlist | benches | rows | notes |
|---|---|---|---|---|
| pixel pair `hawcol_pixel_pair` | cells/hawcol_pixel_pair.spice, layout/hawcol_pixel_pair.py | frame, readout, settling, transfer, overexposure, and settling as extracted in signoff/hawcol_pixel_pair.toml | `frame`, `readout`, `settling`, `pixel_settling`, `transfer_error`, `transfer_own_gain_error`, `transfer_range`, `eclipse`, `saturation_threshold`, `overexposure_recovery` | pixel_pair.md, lit_neighbours.md, photodiode_forward_bias.md, column_leakage.md, transfer_range.md, transfer_exposure.md, transfer_time_step.md |
| amplifier `hawcol_ota` | cells/hawcol_ota.spice | stability, inl, settling, noise, model | `phase_margin_follower`, `phase_margin_integrate`, `inl`, `read_noise`, `model_noise` | amplifier_noise.md, amplifier_headroom.md, stability_bench.md, miller_zero.md, inl_ramp.md, settling_drift.md |
| bias `hawcol_bias` | cells/hawcol_bias.spice | startup, powerdown, active | `reference_startup`, `powerdown_current`, `active_current` | bias_startup.md |
| trim DAC `hawcol_trimdac` | cells/hawcol_trimdac.spice | trim, calibration | `trim_range`, `offset_residual` | trim_dac.md, calibration_residual.md, offset_draws.md |
| core `hawcol_core` | cells/hawcol_core.spice, layout/hawcol_core.py | core_loop, injection, and every bench above as extracted | `core_phase_margin`, `injection_difference`, `injection_samples`, `reset_pedestal` | core_layout.md, reset_pedestal.md, cf_coupling.md, noise_bench.md |
| comparator `hawcol_comp` | cells/hawcol_comp.spice, layout/hawcol_comp.py | comparator, calibration, and comparator as extracted in signoff/hawcol_comp.toml | `comparator_decision`, `comp_decision` | comp.md |
| column `hawcol_column` | cells/hawcol_column.spice | every column bench through benches/lib/column_rig.spice | `wakeup`, `transfer_read_noise` | wakeup_cycle.md |
| trim logic `hawcol_ctrl` | rtl/hawcol_ctrl.sv | logic, flow, wakeup, calibration | `logic_bench`, `logic_reset`, `flow_setup`, `flow_hold`, `flow_violations` | hawcol_ctrl.md, wakeup_cycle.md |
| model | python/hawcol/model.py | model | `model_noise` | model_fit.md |

The notes are in doc/notes/.

## Results

Every figure in this table comes from one run of `.ci/run` at revision 606118f, described below it.

| row | limit | tt | slow_cold | fast_hot | basis | status |
|---|---|---|---|---|---|---|
| read noise (e rms) | 180 max | 103.9 | 95.5 | 126.5 | extracted core, other blocks schematic | met |
| read noise, stretch (e rms) | 120 max, tt | 103.9 |  |  | extracted core, other blocks schematic | stretch, met |
| residual offset after calibration, worst of 30 mismatch samples (mV) | 6 max | 2.24 | 1.11 | 1.88 | extracted core, other blocks schematic | met |
| trim range (mV) | 24 min | 39.4 | 30.7 | 56.9 | extracted core, other blocks schematic | met |
| comparator wrong decisions | 0 max | 0 | 0 | 0 | schematic comparator | met |
| INL over 0.8 V (%) | 0.5 max | 0.004 | 0.0052 | 0.043 | extracted core, other blocks schematic | met |
| settling to 1 mV (us) | 2 max | 0.937 | 0.954 | 0.959 | extracted core, other blocks schematic | met |
| wake-up to ready (us) | 20 max, stretch 10 | 8.75 | 8.75 | 8.75 | extracted core, other blocks schematic | met |
| power-down current (uA) | 1 max, fast_hot |  |  | 0.018 | extracted core, other blocks schematic | met |
| active current (uA) | 500 max, tt | 445.9 |  |  | extracted core, other blocks schematic | met |
| phase margin, follower (deg) | 45 min | 61.2 | 59.8 | 59.7 | extracted core, other blocks schematic | met |
| phase margin, integrating (deg) | 45 min | 99.0 | 96.2 | 101.4 | extracted core, other blocks schematic | met |
| reference start-up | 1 min | 1.00 | 1.00 | 1.00 | extracted core, other blocks schematic | met |
| 16-pixel frame, worst error (mV) | 16 max, tt | 2.87 |  |  | extracted core, other blocks schematic | met |
| 4-pixel readout, worst error (mV) | 16 max | 0.545 | 0.467 | 6.43 | extracted core, other blocks schematic | met |
| injected charge, shift of the pixel value (mV) | 3 max | 2.12 | 2.41 | 2.10 | extracted core, other blocks schematic | met |
| injected charge, shift of each sample (mV) | 50 min | 89.9 | 88.9 | 86.5 | extracted core, other blocks schematic | met |
| reset pedestal (mV) | 2 max | 0.405 | 0.356 | 0.763 | extracted core, other blocks schematic | met |
| charge transfer, pixel at the top of the nominal-gain range, error against 20 fF (mV) | 16 max | 0.313 | 10.02 | 13.45 | extracted core, other blocks schematic | met |
| charge transfer, every pixel against the part's own gain, worst error (mV) | 16 max | 0.943 | 0.656 | 11.19 | extracted core, other blocks schematic | met |
| charge transfer, brightest pixel's charge (fC) | 6 min | 7.02 | 8.02 | 6.50 | extracted core, other blocks schematic | met |
| eclipse pixel's first difference (mV) | 500 min | 1299 | 1112 | 1478 | extracted core, other blocks schematic | met |
| first difference at the top of the charge-transfer range (mV) | 500 max | 154.3 | 174.3 | 328.3 | extracted core, other blocks schematic | met |
| pixel read after one at 100 times full scale, error (mV) | 16 max | 0.323 | 0.317 | 3.29 | extracted core, other blocks schematic | met |
| read noise of charge transfer (e rms) | 180 max | 136.1 | 124.1 | 171.0 | extracted core, other blocks schematic | met |
| model against .noise, larger error of the two phases (%) | 15 max | 10.02 | 12.04 | 11.56 | model against the extracted core | met |

The injection, pedestal, charge-transfer, eclipse, saturation-threshold, overexposure and charge-transfer read-noise rows are the project's own rows in signoff/hawcol.toml; the others are the specification's limits in signoff/hawcol.limits.toml. That run of `.ci/run`, on a clean clone of revision 606118f with an empty HOME and a read-only copy of the shared folder beside the clone (so the lock was compared, LOCK items passed), ran `signoff run` on signoff/hawcol.toml and signoff/hawcol_core.toml and ended SIGNOFF PASS for both. In signoff/hawcol.toml the core (amplifier, bias, trim DAC, Cf, Miller capacitor and reset switch) is simulated as extracted from its drawn layout with capacitance, while the pixels, the column wire, the comparator, the kit buffers and the trim logic (in Icarus through `d_cosim`) stay schematic. signoff's own table labels these rows "on the schematic", because not every block of those benches is drawn. The model row compares the model, with its coefficients fitted in the same run, against the transistor `.noise` of the extracted core. The run before it, at e00ed0d, failed on the model row at slow_cold (15.52%) and so on the `ota_null_resistor_long` fault, whose catch needs that row met without it; the model bench now takes the comparator's matched source off the output fit (doc/notes/model_fit.md), and every other figure of the two runs is the same. Clean-clone runs of `.ci/run` at revisions e40c7a3 and 1bd0a80, whose commits after 606118f change only documents and device comments in cells/hawcol_ota.spice and cells/hawcol_trimdac.spice, passed in 1363 s and 1126 s with the lock compared, both configurations SIGNOFF PASS and every row figure identical to the run at 606118f.

### CI time

`.ci/run` took 1727 s in that run on this 8-core machine, against a budget of 30 minutes (1800 s), so the margin is 73 s; the runs at e40c7a3 and 1bd0a80 took 1363 s and 1126 s (`spec` 1162 and 939 s) on the same machine with nothing else running. The parts, from signoff's report (`build/signoff/*/report.json`):

| part | time |
|---|---|
| pip, `make rtl gds` and pytest (281 tests in 11 s) | about 20 s |
| the `spec` check of signoff/hawcol.toml: 19 benches in parallel on the 8 cores | 1543 s |
| of it, `calibration`: 90 runs (30 mismatch samples at each corner) at reltol 1e-5, the last ending about 1110 s into the check | |
| the `faults` check: three planted faults, each with the benches that catch it | 159 s |
| `signoff run signoff/hawcol_core.toml`: DRC, LVS, extraction, `core_loop` and the planted layout fault | 23 s |

The calibration bench runs at reltol 1e-5 since the matched comparator sources went in (doc/notes/calibration_residual.md), which took the `spec` check from 601 s to 1543 s; it is the part to shorten before the new configurations are added. Each calibration run ends at `ready` plus its residual window, saves only the nodes that it measures, steps at most 20 ns with the KLU solver, and runs on a column top whose pixels all rest in reset (benches/wakeup_column.spice). The charge-transfer bench simulates 55 us at 27 C and -40 C, because its last pixel is read at the sixteenth pixel's time and its references follow.

The logic rows were met in the same run: the self-checking bench and the reset test, which check the new `search` line, had 0 failures and 0 unknown outputs, and the routed trim logic had a setup slack of 8.63 ns, a hold slack of 0.104 ns and no violations. The routed logic is timed by the flow at the kit's ss -40 C 1.60 V and ff -40 C 1.95 V libraries with a 5% derate, since the kit ships no Liberty at 1.62 V or 1.98 V. The drawn core alone (signoff/hawcol_core.toml) had no DRC error in the KLayout deck or Magic's full rules, matched in LVS, and gave a follower phase margin (`core_loop`) of 61.5 deg at worst over tt, slow_cold and fast_hot. Its area is 34,856 um2.

The corners are tt (1.8 V, 27 C), slow_cold (ss, high R and C, 1.62 V, -40 C) and fast_hot (ff, low R and C, 1.98 V, 125 C). The crossings of these ranges (ss at 125 C, ff at 1.62 V and 125 C, sf, fs, and passives against transistors) were run once outside CI with each block's shortest bench, and the `transfer` bench also at every other process and capacitor corner of each temperature, with the core extracted, and are recorded in doc/crossings.rst. The run with the circuits of revision 4276048 held every row there except the charge-transfer read noise at 125 C at ss_hot (186.2 e against 180; 198.5 e with the earlier amplifier). At 100 C ss_hot gives 166.4 e, so the datasheet states the mode's read noise to 100 C over every corner, and the case stays listed in signoff/pending.

doc/datasheet.md is the reference manual of the IP: its ports, the wake-up sequence, the pixel read in both modes with their timing and limits, the trim, the read noise, the model of errors and noise, and the results at every corner with the run that made each.

## Budgets not met

Every row is met, but these budgets of the plan are not, and each stands in signoff/pending under a key of its own. The figures come from the CI run named in Results unless a line says otherwise.

- The open-loop gain from `col` with `vref` held holds 72 dB from the reset level to 1.3 V at every corner, but is 71.3, 73.1 and 64.7 dB at 0.24 V (tt, slow_cold, fast_hot), the bottom of a charge-transfer read with `vpix` at 0.7 V (`budget_open_loop_gain`).
- Q_cds is 65.2 e at tt and 92.4 e at fast_hot against aims of 60 e and 83 e (75.7 and 100.2 e before the amplifier was rebuilt for noise; the attempts are in doc/notes/amplifier_noise.md) (`budget_q_cds`).
- The bias carries 10.2% and 12.5% of the Q_cds power at tt and fast_hot against 10% (`budget_bias_share`).
- The active current is 446 uA at tt against the plan's 370 uA, inside the 500 uA limit, since the tail and the bias both run at eight units for the read noise (`budget_active_current`).
- The comparator's offset has a standard deviation of 5.71, 4.81 and 8.25 mV over 200 mismatch draws (doc/records/offset_draws.md) against 10 mV at 3 sigma, which the two-pass search cancels (`budget_comparator_offset`).
- The core drawn by placement is 13,048 um2 against 12,000 um2 (`signoff run signoff/hawcol_core.toml` at f707986, `budget_core_area`).

On the core drawn by placement (f707986) the reset pedestal row is missed at tt and slow_cold, 2.60 and 3.14 mV against 2 mV in `signoff sim signoff/hawcol.toml injection`, because the dummy switch on `col` was sized against the heavier wiring of the earlier drawing; it stands in signoff/pending as `hawcol:spec:reset_pedestal` (doc/notes/core_layout.md).

The stability bench reads the gain with a current into `col` at the three levels and prints the common-mode gain apart. Driving `vref` and dividing by v(vref) - v(col), as it did before, reads A_p/(1 - beta A_cm), which gave 58.2 to 66.8 dB for an amplifier whose gain from `col` was 65.5 to 75.7 dB (doc/notes/stability_bench.md). The second stage's drive is now 324/2.5, with a saturation voltage of 0.13 V at fast_hot in place of 0.24 V, so that the gain holds 72 dB down to 0.44 V at fast_hot and 0.26 V at tt. Charge transfer raises `vpix` to 0.7 V for its range of 6 fC or more, so a dark read takes `out` to about 0.27 V, below that range at fast_hot, and the budget stays unmet there after the recorded attempts of doc/notes/amplifier_headroom.md (best 68.0 dB at fast_hot with a drive that took the follower's margin to 38 deg). The charge-transfer rows, whose reference read cancels most of a gain error that both reads share, are met at every corner and crossing. The drive's gate sits below the mirror loads' at fast_hot, which gives the amplifier a common-mode gain of about 36 dB there and carries part of the tail's noise to `out` (doc/notes/common_mode_gain.md).

| offset over 30 mismatch samples, and trim at nominal (extracted core) | tt | slow_cold | fast_hot |
|---|---|---|---|
| offset before trim, largest (mV) | 8.1 | 7.0 | 11.7 |
| residual after calibration, largest / mean / standard deviation of the signed values (mV) | 2.24 / +0.66 / 0.97 | 1.11 / +0.05 / 0.56 | 1.88 / -0.26 / 1.03 |
| samples on the ideal code / one below / one above | 18 / 12 / 0 | 28 / 1 / 1 | 30 / 0 / 0 |
| aim of the residual, 0.75 step + 1 mV (mV) | 2.97 | 2.54 | 3.84 |
| trim step (mV per code) | 2.63 | 2.05 | 3.78 |
| shift at code 0 / code 31 (mV) | +42.2 / -39.4 | +33.0 / -30.7 | +60.4 / -56.9 |

The trim figures come from the `trim` bench and the offset figures from the `calibration` bench of the same run; the mean, standard deviation and code counts come from `python3 -m hawcol.offset --summary` over each corner's 30 sample folders. While a search pass runs, the logic holds `search` high and a quarter-step cell of the DAC raises `out` by 0.23 step, so that each pass stops a quarter step lower and the residual centres on zero; the comparator's `out` input goes through 1 kOhm onto 0.25 pF, as `vref` through its own 1 kOhm onto 0.25 pF, so that the kick of its tail moves both inputs alike. At tt the kick still leaves about +0.55 mV, and 12 samples of 30 end a code below the ideal there (doc/notes/calibration_residual.md). The calibration bench runs at reltol 1e-5, since at 1e-4 decisions within about 1 mV of the turn at fast_hot followed the integration error.

## Setting up and running

The project needs the tools of the `chip` machine image: ngspice 45 with its XSPICE code models, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`, Magic, Netgen and KLayout, the sky130A kit in `$PDK_ROOT`, Python 3 with NumPy, pytest, matplotlib and the klayout module, and `signoff`, the project's sign-off command. Only a run whose last line reads SIGNOFF PASS is signed off.

```
make gds        # draws every block of layout/hawcol_*.py into build/gds/
make lef        # the LEF abstract of each drawn block, written by Magic into build/lef/
make frame      # builds the trim logic and the core, and runs the 16-pixel frame at tt
make test       # pytest, then signoff run on every configuration in signoff/
make mutations  # each slip listed in tests/mutations.py, in a scratch copy, must fail a test
make crossings  # every block's shortest bench at each crossing, into doc/crossings_results.rst
make records    # the model over temperature and over many mismatch draws, into doc/records/
make figures    # the datasheet's plots in doc/figures/, from runs at tt
make plot       # the layout plots in doc/
```

`.ci/run` installs what these use, prints signoff/pending and calls `make test`. One bench at one corner runs with `make sim BENCH=readout CORNER=fast_hot`.

Six faults are planted by signoff in copies of the project, each a patch in tests/faults/:

| fault | slip | caught by |
|---|---|---|
| `cf_floating` | the Cf top plate left without its via in the layout | LVS of signoff/hawcol_core.toml |
| `ota_null_resistor_long` | the Miller null resistor drawn in the narrow 0.35 um poly at 16.25 um, in the netlist and the layout alike, ten times its value, which moves the compensation zero below the follower's crossover | the `model_noise` row: the model's one-pole amplifier no longer follows the integration noise |
| `comp_exchange_miswired` | a comparator exchange switch wired to the wrong input, in the netlist and in the layout script | the comparator-decision row |
| `pair_col_contact_missing` | the pixel pair's shared column contact left out | LVS of signoff/hawcol_pixel_pair.toml |
| `comp_drain_drop_open` | one via of a comparator drain's drop to the latch left out | LVS of signoff/hawcol_comp.toml |
| `logic_second_pass_not_inverted` | the second search pass does not invert the comparator decision | the logic bench |

## Repository

| folder | contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block |
| layout/ | one placement script a drawn block (hawcol_core.py, hawcol_comp.py, hawcol_pixel_pair.py) with their shared drawing primitives (draw.py), the Magic script of the LEF abstracts (lef.tcl) and the plot script |
| rtl/ | `hawcol_ctrl` and its one-vector cosimulation wrapper |
| benches/ | ngspice decks, the bench photodiode, the generated column rig (`benches/lib/make_rig.py`), and the crossing runner in benches/crossings/ |
| python/hawcol/ | the model of errors and noise (model.py) and its bench (model_bench.py), the measurements (noise.py and noise_bench.py for the read-noise terms, readout.py for the double-sampled read, injection.py for injection and pedestal, offset.py, trim.py for the trim step and range, inl.py, settling.py, comparator.py, transfer.py for the charge-transfer read with its eclipse pixel, overexposure.py for the read after an overexposed pixel), the record writers and the read timing (timing.py) |
| plots/ | the scripts of the datasheet's figures |
| tests/ | pytest tests of the measurements, the list of slips that they must catch (tests/mutations.py), the Icarus benches of the logic in tests/logic/, and the planted faults in tests/faults/ |
| flow/ | the OpenROAD flow script of the trim logic |
| signoff/ | the four sign-off configurations, the locked limits, the pending list, the crossing configuration in signoff/crossings/ and the record configuration in signoff/records/ |
| doc/ | the datasheet and its figures, the design-review table, the crossings, the model's records and the notes on design failures |
