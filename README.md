# Hawcol

Hawcol is a passive-pixel column readout IP in SKY130 for automotive and industrial machine-vision imagers. A capacitive transimpedance amplifier (CTIA) reads a column of 16 passive pixels onto a 20 fF MIM feedback capacitor, and each pixel is read as the difference of two samples of the output, so the noise frozen on the column when the reset opens, the reset pedestal and the residual offset drop out of every read. The amplifier is a two-stage Miller op-amp, sized for noise, biased by a beta-multiplier reference. A 5-bit bipolar current DAC trims its input offset, and at every wake-up SystemVerilog trim logic sets the DAC by a successive-approximation search on the decisions of a StrongARM comparator. The search runs twice, the second time with the comparator inputs exchanged and its decision inverted, and the two codes are averaged, so the comparator's own offset cancels. The column runs from 1.8 V (1.62 to 1.98 V) over -40 to 125 C and powers down between frames. The core (amplifier, bias, DAC, capacitors and reset switch) is drawn by a script and signed off extracted.

```
 diode0..15 (bench photodiodes)        vref (1 kOhm) ───────┬──────────────┐
   │  prst0..15   sel0..15               │                 │              │
 ┌─┴──────────┐                          │   ┌─────────────┴──────────┐   │
 │ pixel x16  ├──── col (0.2 pF wire) ───┼──►│ inn  hawcol_ota   out   ├───┼──┬─► out (0.5 pF ADC load,
 └────────────┘         │                └──►│ inp                    │   │  │   reset and signal samples
                        │   ┌── Cf 20 fF ───┐└──┬──────────▲──────────┘   │  │   T_cds apart)
                        ├───┤               ├───┤ trima/b  │ vbp          │  │
                        │   └─ reset T-switch ┘ │      ┌───┴────────┐      │  │
                        │        amp_rst     ┌──┴────┐ │ hawcol_bias│◄─pd  │  │
                        │                    │trimdac│◄┤ beta mult. │      │  │
                        │                    └──▲────┘ └────────────┘      ▼  ▼
                        │                 trim[4:0]               ┌──────────────────┐
                        │   hawcol_ctrl (SV) ───┴── cmp_clk, swap►│ hawcol_comp      │
                        │   wake, clk, rst_n, rst_in ◄── cmp ─────┤ StrongARM        │
                        │   pd, amp_rst, ready, clip              └──────────────────┘
                        └─ hawcol_core (drawn): ota, bias, trimdac, Cf, Miller capacitor, reset switch
```

## Results

Every figure below comes from one run of `.ci/run` on a clean clone of revision 765f46a, which ran `signoff run` on signoff/hawcol.toml and signoff/hawcol_core.toml. In signoff/hawcol.toml the core (amplifier, bias, trim DAC, Cf, Miller capacitor and reset switch) is simulated as extracted from its drawn layout with capacitance, while the pixels, the column wire, the comparator, the kit buffers and the trim logic (in Icarus through `d_cosim`) stay schematic. signoff's own table labels these rows "on the schematic", because not every block of those benches is drawn. No figure comes from the model, which is not built. Rows marked open stand in signoff/pending.

| row | limit | tt | slow_cold | fast_hot | status |
|---|---|---|---|---|---|
| read noise (e rms) | 180 max | 110 | 103 | 129 | met |
| read noise, stretch (e rms) | 120 max, tt | 110 |  |  | stretch, met |
| residual offset after calibration, worst of 30 mismatch samples (mV) | 6 max | 3.26 | 4.2 | 2.92 | met |
| trim range (mV) | 24 min | 30 | 25.9 | 38.8 | met |
| comparator wrong decisions | 0 max | 0 | 0 | 0 | met |
| INL over 0.8 V (%) | 0.5 max | 0.0049 | 0.0077 | 0.0702 | met |
| settling to 1 mV (us) | 2 max | 0.882 | 0.924 | 0.883 | met |
| wake-up to ready (us) | 20 max, stretch 10 | 8.75 | 8.75 | 8.65 | met |
| power-down current (uA) | 1 max, fast_hot |  |  | 0.00968 | met |
| active current (uA) | 500 max, tt | 283 |  |  | met |
| phase margin, follower (deg) | 45 min | 70.9 | 72.1 | 66.3 | met |
| phase margin, integrating (deg) | 45 min | 96.9 | 94.7 | 99.7 | met |
| reference start-up | 1 min | 1 | 1 | 1 | met |
| 16-pixel frame, worst error (mV) | 16 max, tt | 2.57 |  |  | met |
| 4-pixel readout, worst error (mV) | 16 max | 0.539 | 0.466 | 6.34 | met |
| injected charge, shift of the pixel value (mV) | 3 max | 1.7 | 2.1 | 1.51 | met |
| injected charge, shift of each sample (mV) | 50 min | 90.3 | 87.9 | 86.7 | met |
| reset pedestal (mV) | 2 max | 0.72 | 1.22 | 0.687 | met |
| model against .noise (%) | 15 max |  |  |  | not built |

The logic rows were met in the same run: the self-checking bench and the reset test had 0 failures and 0 unknown outputs, and the routed trim logic had a setup slack of 8.37 ns, a hold slack of 0.104 ns and no violations. The routed logic is timed by the flow at the kit's ss -40 C 1.60 V and ff -40 C 1.95 V libraries with a 5% derate, since the kit ships no Liberty at 1.62 V or 1.98 V. The drawn core alone (signoff/hawcol_core.toml) had no DRC error in the KLayout deck or Magic's full rules, matched in LVS, and gave a follower phase margin (`core_loop`) of 71.0, 71.2, 67.3 deg at tt, slow_cold and fast_hot. Its area is 14,989 um2 against a budget of 15,000 um2.

The corners are tt (1.8 V, 27 C), slow_cold (ss, high R and C, 1.62 V, -40 C) and fast_hot (ff, low R and C, 1.98 V, 125 C). The crossings of these ranges (ss at 125 C, ff at 1.62 V and 125 C, sf, fs, passives against transistors, and charge transfer with lit neighbours) were run once outside CI on the schematic, and are recorded in doc/crossings.rst. Charge transfer with lit neighbours at fast_hot fails there and stays listed in signoff/pending.

Three budgets of the amplifier are not met, although every row is. Its white noise is about 15.5 nV/rtHz (noise bench, `amp_white_nv`) against 8 nV/rtHz, its open-loop gain at the reset level is 66.5 dB at slow_cold (stability bench, `gain_db`) against 72 dB, and the bias reaches 10.3% of the Q_cds power at fast_hot against 10%. doc/notes/amplifier_noise.md gives the analysis: the noise gain is 16.5 rather than the 18 the budget assumed and the 1/f noise (10.5 nV/rtHz at 100 kHz) is well inside its budget, so Q_cds meets its own budget.

| offset over 30 mismatch samples, and trim at nominal | tt | slow_cold | fast_hot |
|---|---|---|---|
| offset before trim, largest (mV) | 8.9 | 9.5 | 7.9 |
| residual after calibration, largest (mV) | 3.3 | 4.2 | 2.9 |
| trim step (mV per code) | 2.01 | 1.73 | 2.58 |
| shift at code 0 / code 31 (mV) | +32.2 / -30.0 | +27.8 / -25.9 | +41.2 / -38.8 |

The trim figures come from the `trim` bench and the offset figures from the `calibration` bench of the same run.

## Setting up and running

The project needs the tools of the `chip` machine image: ngspice 45 with its XSPICE code models, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`, Magic, Netgen and KLayout, the sky130A kit in `$PDK_ROOT`, Python 3 with NumPy, pytest and the klayout module, and `signoff`, the project's sign-off command. Only a run whose last line reads SIGNOFF PASS is signed off. Today signoff/hawcol_core.toml ends SIGNOFF PASS and signoff/hawcol.toml ends SIGNOFF OPEN, because the model, its row and its planted fault are listed in signoff/pending.

```
make gds        # draws the core into build/gds/hawcol_core.gds
make frame      # builds the trim logic and the core, and runs the 16-pixel frame at tt
make test       # pytest, then signoff run on every configuration in signoff/
make crossings  # every block's shortest bench at each crossing, into doc/crossings_results.rst
make plot       # the layout plot in doc/
```

`.ci/run` installs what these use and calls `make test`. On this 8-core machine `.ci/run` took 2767 s on a clean clone, against an aim of 30 minutes. Most of it is the calibration row, which runs the whole wake-up with the trim logic for 30 mismatch samples at each corner on the extracted core. One bench at one corner runs with `make sim BENCH=readout CORNER=fast_hot`.

Three faults are planted by signoff in copies of the project, each a patch in tests/faults/: a Cf top plate left without its via in the layout (caught by LVS), a comparator exchange switch wired to the wrong input (caught by the comparator-decision row), and a second search pass that does not invert the comparator decision (caught by the logic bench). The circuit fault that must move a figure of the model waits for the model.

## Operation

On `wake` the logic releases `pd`, lets the reference and the amplifier settle with the amplifier in reset, and runs the two search passes. During reset the amplifier is a follower, so `out` sits at `vref` plus the amplifier offset, and the comparator compares it with `vref`. A higher trim code lowers `out`, and code 16 is zero trim. `wake` is a level held through the frame. Its fall, in any state, clears `ready` and asserts `pd`.

| phase | clocks at 10 MHz | time |
|---|---|---|
| wake synchroniser | 2 | 0.2 us |
| reference start and amplifier settling | 30 | 3.0 us |
| search pass 1, 5 bits at 5 clocks a bit | 25 | 2.5 us |
| search pass 2, inputs exchanged | 25 | 2.5 us |
| average (c1 + c2 + 1) / 2, settle, `ready` | 5 | 0.5 us |

A pass that ends on code 0 or 31 sets `clip` until the next wake-up. While `ready` is high, `amp_rst` follows the imager's `rst_in`.

### Pixel read

Pixels are read by direct integration with two samples. Unselected pixels stay in reset at `vpix`. While `amp_rst` is still high, the selected pixel's reset opens and its select closes, so the follower absorbs both switch charges. Then `amp_rst` falls and the photocurrent integrates on Cf. The column ADC takes the reset sample of `out` T_pre after the fall and the signal sample T_cds later, with the select still closed. The pixel value is the signal sample minus the reset sample. The two samples and their timing are part of the IP's interface.

| step, from the start of a 3.2 us pixel window | time |
|---|---|
| pixel reset opens, select closes | 0.1 us, 0.2 us |
| `amp_rst` falls | 0.8 us |
| reset sample, T_pre after the fall | 1.4 us |
| signal sample, T_cds after the reset sample | 2.4 us |
| `amp_rst` rises, select opens, pixel reset closes | 2.5 us, 2.6 us, 2.7 us |

T_pre is 0.6 us. The reset pedestal itself settles within 0.1 mV in 0.4 us, but the charge that the column freezes at the release settles with the integrator's time constant of about 0.15 us, and 0.6 us leaves about 2% of it in the pixel value. T_cds is 1.0 us, which keeps the column's junction leakage at 125 C to a few mV and its shot noise small. Under steady light the photocurrent already integrates during T_pre, so with the output held to 0.5 V to 1.3 V the full-scale pixel value is 0.8 V × T_cds / (T_pre + T_cds), 0.50 V, or about 0.55 V as measured, since the integrator lags the ramp at the reset sample.

Charge transfer (select after a global exposure) is used only for the settling row, with the other pixels in reset. With lit neighbours at fast_hot it is not usable (doc/crossings.rst).

The column ADC must take both samples on its 0.5 pF and subtract them. Its own sampling noise, about 16 e for the two samples, lies outside the IP and is not in the read-noise figure.

## Ports of hawcol_column

| port | direction | function |
|---|---|---|
| vdda, vss | supply | analog supply, 1.62 to 1.98 V, and ground |
| vccd | supply | logic supply of the interface buffers, equal to `vdda` |
| vref | input | reset level of the column, about 0.5 V, from a 1 kOhm source |
| vpix | input | pixel reset level, separate from `vref` |
| out | output | CTIA output, drives the column ADC's 0.5 pF sampling capacitor, sampled twice a pixel |
| diode0..15 | pixel | photodiode nodes |
| sel0..15, prst0..15 | input | row select and pixel reset, from the imager's row driver |
| pd, amp_rst, cmp_clk, swap, trim0..4 | input | from `hawcol_ctrl`, each through a `sky130_fd_sc_hd__buf_2` on `vccd` |
| cmp | output | comparator decision to `hawcol_ctrl` |

## Read noise

The read noise is an estimate from `.noise`, since ngspice has no periodic noise analysis. The `noise` bench holds the integrator's operating point with a noiseless 100 GOhm resistor across Cf and returns the measured column leakage with a noiseless DC source, and it fails unless `out` sits within 10 mV of the reset level. It then computes sqrt(Q_cds² + kT Cf + kT C_pd)/q at the corner's temperature. Q_cds is Cf times the integrated output noise of the integrator (reset open, pixel 0 selected, every load present) weighted by |1 - exp(-j2πf T_cds)|², the transfer function of the difference of two samples, on a sweep of 200 points a decade from 1 Hz to 1 GHz. It includes the shot noise of the junction currents. Both kT/C terms are kept although the difference cancels them in direct integration, so the figure is an upper estimate. The frozen reset charge (Q_reset, C_col times the follower's integrated column noise) is printed beside it but not added, because both samples carry it. The `injection` bench shows this: a charge injected onto the column at the release moves each sample by about 90 mV and their difference by about 2 mV.

| `noise` bench, extracted core | tt | slow_cold | fast_hot |
|---|---|---|---|
| C_col (fF) | 312 | 320 | 305 |
| noise gain 1 + C_col/Cf | 16.5 | 14.5 | 18.9 |
| Q_cds (e) | 75.3 | 69.2 | 96.1 |
| kT/C of Cf (e) | 57.0 | 54.5 | 60.5 |
| kT/C of the photodiode (e) | 56.9 | 52.8 | 61.1 |
| read noise (e rms) | 110.3 | 102.6 | 128.9 |
| Q_reset, printed and not added (e) | 399 | 326 | 477 |
| share of Q_cds power from the bias (%) | 7.6 | 5.3 | 10.3 |
| column leakage, pixel 0 selected (pA) | 0.1 | 0.0 | 486.4 |


The noise bench also prints the largest contributors of ngspice's per-device noise summary of the integrator over 10 kHz to 1 MHz, with the fingers of each extracted device merged. At tt the input pair and the mirror loads carry about 85% of that band's output noise power, nearly all of it thermal, and the 1 kOhm reference source about 5%. At fast_hot the shot noise of the selected photodiode's dark current takes about 88%. The 1/f noise that dominated the first amplifier is now under a fifth of the band's power at tt, because the mirror loads are long lvt devices at 0.2 V of overdrive and the smaller input pair (48/0.8 um) brought C_col from 415 fF to about 310 fF (doc/notes/amplifier_noise.md).

## Drawn core

`hawcol_core` is drawn by `layout/hawcol_core.py`, a klayout.db script that reads the device sizes of the four core netlists by instance name and writes build/gds/hawcol_core.gds (`make gds`; the GDS is not committed). Devices are drawn from layers in lines of fingers, about 5 um a finger, inside tap rings. The input pair is a common-centroid array (ABBA and BAAB rows on one tail diffusion each, two dummy fingers at each end), the mirror loads are interdigitated, and the DAC units, the tail and the bias mirror share one array with the unit pairs point-symmetric about its centre. The 3 pF Miller capacitor lies over the DAC array and Cf beside the input pair, both MIM with their bottom plates on `out`. Each line's tracks run on met2 to one met3 trunk a net, where the ports are labelled, and `col` is shielded by `vss` tracks from the reset drive, whose 1.1 fF of coupling first gave a 101 mV pedestal (doc/notes/cf_coupling.md). doc/notes/core_layout.md describes the rings.

![hawcol_core layout](doc/hawcol_core_layout.png)

The plot is drawn by `layout/plot.py` (`make plot`) from the GDS of this revision.

## Repository

| folder | contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block |
| layout/ | the core's layout generator and its plot script |
| rtl/ | `hawcol_ctrl` and its one-vector cosimulation wrapper |
| benches/ | ngspice decks, the bench photodiode, the generated column rig (`benches/lib/make_rig.py`), and the crossing runner in benches/crossings/ |
| python/hawcol/ | measurements: read-noise terms, the double-sampled read, injection and pedestal, offset, INL, settling, comparator decisions, and the read timing |
| tests/ | pytest tests of the measurements, the Icarus benches of the logic in tests/logic/, and the planted faults in tests/faults/ |
| flow/ | the OpenROAD flow script of the trim logic |
| signoff/ | the two sign-off configurations, the locked limits, the pending list, and the crossing configuration in signoff/crossings/ |
| doc/ | the design-review table, the crossings, the layout plot and the notes on design failures |
