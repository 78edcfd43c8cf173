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
| column `hawcol_column` | cells/hawcol_column.spice | every column bench through benches/lib/column_rig.spice | `wakeup`, `transfer_read_noise` | wakeup_cycle.md, extracted_column.md |
| trim logic `hawcol_ctrl` | rtl/hawcol_ctrl.sv | logic, flow, wakeup, calibration | `logic_bench`, `logic_reset`, `flow_setup`, `flow_hold`, `flow_violations` | hawcol_ctrl.md, wakeup_cycle.md |
| model | python/hawcol/model.py | model | `model_noise` | model_fit.md |

The notes are in doc/notes/.

## Results

Every figure in this table comes from one run of `.ci/run` at revision c6dce26, described below it. Every analog block is drawn, and every bench simulates the core, the comparator and the eight pixel pairs as extracted from their layouts with capacitance; the kit buffers, the bench's own sources, resistors and capacitors and the trim logic (in Icarus through `d_cosim`) are not drawn.

| row | limit | tt | slow_cold | fast_hot | basis | status |
|---|---|---|---|---|---|---|
| read noise (e rms) | 180 max | 102.1 | 94.1 | 124.4 | extracted | met |
| read noise, stretch (e rms) | 120 max, tt | 102.1 |  |  | extracted | stretch, met |
| residual offset after calibration, worst of 30 mismatch samples (mV) | 6 max | 2.13 | 1.07 | 2.87 | extracted | met |
| trim range (mV) | 24 min | 39.4 | 30.7 | 56.9 | extracted | met |
| comparator wrong decisions | 0 max | 0 | 0 | 0 | extracted comparator | met |
| INL over 0.8 V (%) | 0.5 max | 0.0022 | 0.0040 | 0.033 | extracted | met |
| settling to 1 mV (us) | 2 max | 0.864 | 0.872 | 0.895 | extracted | met |
| wake-up to ready (us) | 20 max, stretch 10 | 8.75 | 8.75 | 8.75 | extracted | met |
| power-down current (uA) | 1 max, fast_hot |  |  | 0.018 | extracted | met |
| active current (uA) | 500 max, tt | 438.1 |  |  | extracted | met |
| phase margin, follower (deg) | 45 min | 62.5 | 59.6 | 62.4 | extracted | met |
| phase margin, integrating (deg) | 45 min | 97.6 | 94.6 | 100.3 | extracted | met |
| reference start-up | 1 min | 1.00 | 1.00 | 1.00 | extracted | met |
| 16-pixel frame, worst error (mV) | 16 max, tt | 0.556 |  |  | extracted | met |
| 4-pixel readout, worst error (mV) | 16 max | 0.517 | 0.433 | 6.88 | extracted | met |
| injected charge, shift of the pixel value (mV) | 3 max | 1.53 | 1.79 | 1.54 | extracted | met |
| injected charge, shift of each sample (mV) | 50 min | 90.8 | 92.3 | 87.9 | extracted | met |
| reset pedestal (mV) | 2 max | 0.034 | 0.275 | 0.825 | extracted | met |
| charge transfer, pixel at the top of the nominal-gain range, error against 20 fF (mV) | 16 max | 0.608 | 10.02 | 15.28 | extracted | met |
| charge transfer, every pixel against the part's own gain, worst error (mV) | 16 max | 0.950 | 0.657 | 11.92 | extracted | met |
| charge transfer, brightest pixel's charge (fC) | 6 min | 7.02 | 8.02 | 6.50 | extracted | met |
| eclipse pixel's first difference (mV) | 500 min | 1301 | 1113 | 1480 | extracted | met |
| first difference at the top of the charge-transfer range (mV) | 500 max | 143.7 | 165.0 | 320.6 | extracted | met |
| pixel read after one at 100 times full scale, error (mV) | 16 max | 0.284 | 0.278 | 3.49 | extracted | met |
| read noise of charge transfer (e rms) | 180 max | 133.5 | 122.1 | 168.0 | extracted | met |
| model against .noise, larger error of the two phases (%) | 15 max | 7.80 | 13.75 | 9.23 | model against the extracted blocks | met |
| follower phase margin of the core alone (deg) | 45 min | 66.1 | 62.2 | 66.7 | extracted core alone | met |
| comparator alone, wrong decisions | 0 max | 0 | 0 | 0 | extracted comparator alone | met |
| charge-transfer settling through the pixel pair (us) | 2 max | 0.864 | 0.872 | 0.895 | extracted, configuration of the pair | met |

The injection, pedestal, charge-transfer, eclipse, saturation-threshold, overexposure and charge-transfer read-noise rows are the project's own rows in signoff/hawcol.toml; the others are the specification's limits in signoff/hawcol.limits.toml and, for the last three, in the locked limits of the three drawn blocks. That run of `.ci/run`, on a clean clone of revision c6dce26 with an empty HOME and a read-only copy of the shared folder beside the clone (so the lock was compared, LOCK items passed), ran `signoff run` on signoff/hawcol.toml, signoff/hawcol_comp.toml, signoff/hawcol_core.toml and signoff/hawcol_pixel_pair.toml, and each ended SIGNOFF PASS. signoff's own table of signoff/hawcol.toml labels most rows "on the schematic", because the kit buffers and the bench's own capacitors in those decks have no layout. The model row compares the model, with its coefficients fitted in the same run, against the transistor `.noise` of the extracted blocks. A clean-clone run of `.ci/run` at revision 31711a9, whose commits after c6dce26 change only documents, signoff/pending and the crossing runner outside CI, passed in 1027 s with the lock compared, all four configurations SIGNOFF PASS and every row figure identical to the run at c6dce26. doc/notes/extracted_column.md gives each row that moved against the last run with only the core drawn (606118f). The run before it, at a894bc0, gave every row figure of this table but failed on the planted fault `ota_null_resistor_long`: its patch changed only the netlist, which the core drawn by placement no longer follows, so the extracted resistor kept its size; the patch now draws the slip in the layout as well.

### CI time

`.ci/run` took 986 s in that run on this 8-core machine, against a budget of 30 minutes (1800 s). `make test` prints the time of each configuration, and the parts come from signoff's report (`build/signoff/*/report.json`):

| part | time |
|---|---|
| pip, `make rtl gds lef` and pytest (283 tests) | about 14 s |
| signoff/hawcol.toml: the `spec` check, 19 benches in parallel on the 8 cores | 792 s |
| signoff/hawcol.toml: the `faults` check, three planted faults with the benches that catch them | 131 s |
| signoff/hawcol.toml in all | 923 s |
| signoff/hawcol_comp.toml: DRC, LVS, extraction, LEF, `comparator` at three corners, one planted fault | 18 s |
| signoff/hawcol_core.toml: DRC, LVS, extraction, LEF, `core_loop`, one planted fault | 10 s |
| signoff/hawcol_pixel_pair.toml: DRC, LVS and extraction of the three drawn blocks, LEF, `settling` at three corners, one planted fault | 21 s |

The calibration bench is the longest part of the `spec` check: 90 runs (30 mismatch samples at each corner) at reltol 1e-5, each ending at `ready` plus its residual window, saving only the nodes that it measures and stepping at most 20 ns with the KLU solver on a column top whose pixels all rest in reset (benches/wakeup_column.spice). The `spec` check took 792 s against 939 to 1543 s in the runs on the generic core drawing, whose extraction held more than twice the wiring capacitance (4,526 fF against 1,950 fF). The charge-transfer bench simulates 55 us at 27 C and -40 C, because its last pixel is read at the sixteenth pixel's time and its references follow.

The logic rows were met in the same run: the self-checking bench and the reset test had 0 failures and 0 unknown outputs, and the routed trim logic had a setup slack of 8.63 ns, a hold slack of 0.104 ns and no violations. The routed logic is timed by the flow at the kit's ss -40 C 1.60 V and ff -40 C 1.95 V libraries with a 5% derate, since the kit ships no Liberty at 1.62 V or 1.98 V.

The corners are tt (1.8 V, 27 C), slow_cold (ss, high R and C, 1.62 V, -40 C) and fast_hot (ff, low R and C, 1.98 V, 125 C). The crossings of these ranges (ss at 125 C, ff at 1.62 V and 125 C, sf, fs, and passives against transistors) were run once outside CI with each block's shortest bench, and the `transfer` bench also at every other process and capacitor corner of each temperature, with every block extracted, and are recorded in doc/crossings.rst. The run at revision 966153d, whose circuits and layouts are those of c6dce26, held every row there except the charge-transfer read noise at 125 C at ss_hot (184.4 e against 180). At 100 C ss_hot gives 164.0 e, so the datasheet states the mode's read noise to 100 C over every corner, and the case stays listed in signoff/pending.

doc/datasheet.md is the reference manual of the IP: its ports, the wake-up sequence, the pixel read in both modes with their timing and limits, the trim, the read noise, the model of errors and noise, and the results at every corner with the run that made each.

## Drawn blocks

Each analog block is drawn by a klayout.db script in layout/ that places its devices by explicit coordinates, group by group, and wires each net where it lies; `make gds` writes build/gds/CELL.gds, `make lef` the LEF abstract that Magic writes from it, and `make plot` the plots below. Each block has its own configuration of kind analog with one row on that block, and each passed DRC (the KLayout deck and Magic's full rules), LVS and the LEF check in the run named in Results.

| block | script | area (um2) | its own configuration and row | notes |
|---|---|---|---|---|
| `hawcol_core` | layout/hawcol_core.py | 13,048 | signoff/hawcol_core.toml, `core_phase_margin` | core_layout.md |
| `hawcol_comp` | layout/hawcol_comp.py | 1,506 | signoff/hawcol_comp.toml, `comp_decision` | comp.md |
| `hawcol_pixel_pair` | layout/hawcol_pixel_pair.py | 98 | signoff/hawcol_pixel_pair.toml, `pixel_settling` | pixel_pair.md |

The core places the DAC units, the quarter-step cell, the tail and the bias mirrors in one common-centroid array beside the bias, and the input pair (ABBA over BAAB with two dummies at each end), Cf, the reset switch, the nulling resistor, the interdigitated mirror loads and the second stage in a second column under the Miller capacitor, which covers the loads and the drive and none of the matched array. `vss` runs between `vref` and `out`, and fill-blocking layers cover the pair, Cf, the reset switch and the `col` and `vref` wires. The comparator is mirror-symmetric, its input pair a cross-quad with two dummies at each row end, and its two matched sources lie either side of its axis. The pixel pair holds two pixels at a 7 um pitch on one diffusion, mirrored about their shared column drain, each select's source and reset's drain one diffusion on the diode node.

![hawcol_core layout](doc/hawcol_core_layout.png)

![hawcol_comp layout](doc/hawcol_comp_layout.png)

![hawcol_pixel_pair layout](doc/hawcol_pixel_pair_layout.png)

The three layouts of revision c6dce26, plotted by layout/plot.py from their GDS (`make plot`): the core, the comparator and the pixel pair (pixel 0 below, its photodiode site left free).

## Budgets not met

Every row is met, but these budgets of the plan are not, and each stands in signoff/pending under a key of its own. The figures come from the CI run named in Results unless a line says otherwise.

- The open-loop gain from `col` with `vref` held holds 72 dB from the reset level to 1.3 V at every corner, but is 71.6, 73.3 and 65.0 dB at 0.24 V (tt, slow_cold, fast_hot), the bottom of a charge-transfer read with `vpix` at 0.7 V (`budget_open_loop_gain`).
- Q_cds is 62.7 e at tt and 89.9 e at fast_hot against aims of 60 e and 83 e (65.2 and 92.4 e with the generic core drawing, 75.7 and 100.2 e before the amplifier was rebuilt for noise; the attempts are in doc/notes/amplifier_noise.md) (`budget_q_cds`).
- The bias carries 8.7%, 5.8% and 10.7% of the Q_cds power at tt, slow_cold and fast_hot against 10% (`budget_bias_share`).
- The active current is 438 uA at tt against the plan's 370 uA, inside the 500 uA limit, since the tail and the bias both run at eight units for the read noise (`budget_active_current`).
- The comparator's offset has a standard deviation of 5.71, 4.81 and 8.25 mV over 200 mismatch draws of the schematic comparator (doc/records/offset_draws.md) against 10 mV at 3 sigma, which the two-pass search cancels (`budget_comparator_offset`).
- The core drawn by placement is 13,048 um2 against 12,000 um2; the logic between its two columns of rings and the well spacing take the difference (`budget_core_area`).

C_col, the column capacitance on the amplifier's input, is 304, 312 and 302 fF at tt, slow_cold and fast_hot, inside the plan's 0.34 pF: the core by placement puts 5.4 fF of wiring on `col` where the generic drawing put 66 fF, and the eight drawn pairs add 15.5 fF of `col` line to the 0.2 pF column wire, which is kept whole on top of them.

The stability bench reads the gain with a current into `col` at the three levels and prints the common-mode gain apart. Driving `vref` and dividing by v(vref) - v(col), as it did before, reads A_p/(1 - beta A_cm), which gave 58.2 to 66.8 dB for an amplifier whose gain from `col` was 65.5 to 75.7 dB (doc/notes/stability_bench.md). The second stage's drive is 324/2.5, with a saturation voltage of 0.13 V at fast_hot in place of 0.24 V, so that the gain holds 72 dB down to 0.44 V at fast_hot and 0.26 V at tt. Charge transfer raises `vpix` to 0.7 V for its range of 6 fC or more, so a dark read takes `out` to about 0.27 V, below that range at fast_hot, and the budget stays unmet there after the recorded attempts of doc/notes/amplifier_headroom.md (best 68.0 dB at fast_hot with a drive that took the follower's margin to 38 deg). The charge-transfer rows, whose reference read cancels most of a gain error that both reads share, are met at every corner. The drive's gate sits below the mirror loads' at fast_hot, which gives the amplifier a common-mode gain of about 36 dB there and carries part of the tail's noise to `out` (doc/notes/common_mode_gain.md).

| offset over 30 mismatch samples, and trim at nominal (extracted) | tt | slow_cold | fast_hot |
|---|---|---|---|
| offset before trim, largest (mV) | 6.2 | 5.2 | 10.7 |
| residual after calibration, largest / mean / standard deviation of the signed values (mV) | 2.13 / +0.66 / 0.99 | 1.07 / -0.11 / 0.60 | 2.87 / -0.13 / 1.26 |
| samples on the ideal code / one below / one above | 19 / 11 / 0 | 28 / 1 / 1 | 26 / 1 / 3 |
| aim of the residual, 0.75 step + 1 mV (mV) | 2.98 | 2.54 | 3.84 |
| trim step (mV per code) | 2.63 | 2.06 | 3.78 |
| shift at code 0 / code 31 (mV) | +42.3 / -39.4 | +33.1 / -30.7 | +60.4 / -56.9 |

The trim figures come from the `trim` bench and the offset figures from the `calibration` bench of the same run; the mean, standard deviation and code counts come from `python3 -m hawcol.offset --summary` over each corner's 30 sample folders. While a search pass runs, the logic holds `search` high and a quarter-step cell of the DAC raises `out` by 0.23 step, so that each pass stops a quarter step lower and the residual centres on zero; the comparator's `out` input goes through 1 kOhm onto 0.25 pF, as `vref` through its own 1 kOhm onto 0.25 pF, so that the kick of its tail moves both inputs alike. At tt the kick still leaves about +0.55 mV, and 11 samples of 30 end a code below the ideal there (doc/notes/calibration_residual.md). The calibration bench runs at reltol 1e-5, since at 1e-4 decisions within about 1 mV of the turn at fast_hot followed the integration error.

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
