# Hawcol

Hawcol is a passive-pixel column readout IP in SKY130 for automotive and industrial machine-vision imagers. A capacitive transimpedance amplifier (CTIA) reads a column of 16 passive pixels onto a 20 fF MIM feedback capacitor. The amplifier is a two-stage Miller op-amp biased by a beta-multiplier reference. A 5-bit bipolar current DAC trims its input offset, and at every wake-up SystemVerilog trim logic sets the DAC by a successive-approximation search on the decisions of a StrongARM comparator. The search runs twice, the second time with the comparator inputs exchanged and its decision inverted, and the two codes are averaged, so the comparator's own offset cancels. The column runs from 1.8 V (1.62 to 1.98 V) over -40 to 125 C and powers down between frames.

```
 diode0..15 (bench photodiodes)        vref (1 kOhm) ───────┬──────────────┐
   │  prst0..15   sel0..15               │                 │              │
 ┌─┴──────────┐                          │   ┌─────────────┴──────────┐   │
 │ pixel x16  ├──── col (0.2 pF wire) ───┼──►│ inn  hawcol_ota   out   ├───┼──┬─► out (0.5 pF ADC load)
 └────────────┘         │                └──►│ inp                    │   │  │
                        │   ┌── Cf 20 fF ───┐└──┬──────────▲──────────┘   │  │
                        ├───┤               ├───┤ trima/b  │ vbp          │  │
                        │   └─ reset T-switch ┘ │      ┌───┴────────┐      │  │
                        │        amp_rst     ┌──┴────┐ │ hawcol_bias│◄─pd  │  │
                        │                    │trimdac│◄┤ beta mult. │      │  │
                        │                    └──▲────┘ └────────────┘      ▼  ▼
                        │                 trim[4:0]               ┌──────────────────┐
                        │   hawcol_ctrl (SV) ───┴── cmp_clk, swap►│ hawcol_comp      │
                        │   wake, clk, rst_n, rst_in ◄── cmp ─────┤ StrongARM        │
                        │   pd, amp_rst, ready, clip              └──────────────────┘
```

## Results

Every figure below comes from one `signoff run signoff/hawcol.toml` of this revision, on the schematic (transistors with junction areas, estimated wire loads, kit buffers on every logic pin, and the trim logic in Icarus through `d_cosim`). No figure comes from an extracted layout yet, because the core is not drawn, and none from the model, which is not built. Rows marked open stand in signoff/pending.

| row | limit | tt | slow_cold | fast_hot | status |
|---|---|---|---|---|---|
| read noise (e rms) | 180 max | 539 | 452 | 660 | open |
| read noise, stretch (e rms) | 120 max, tt | 539 | | | stretch, missed |
| residual offset after calibration, 30 mismatch samples (mV) | 6 max | 2.5 | 1.7 | 4.0 | met |
| offset before trim, 30 mismatch samples (mV) | reported | 4.4 | 4.4 | 4.7 | |
| trim range (mV) | 24 min | 37.2 | 31.2 | 48.8 | met |
| comparator wrong decisions | 0 max | 0 | 0 | 0 | met |
| INL over 0.8 V (%) | 0.5 max | 0.010 | 0.006 | 0.121 | met |
| settling to 1 mV (us) | 2 max | 0.96 | 0.95 | 0.97 | met |
| wake-up to ready (us) | 20 max, stretch 10 | 8.75 | 8.75 | 8.75 | met |
| power-down current (uA) | 1 max, fast_hot | | | 0.0052 | met |
| active current (uA) | 500 max, tt | 319 | | | met |
| phase margin, follower (deg) | 45 min | 65.6 | 62.9 | 61.6 | met |
| phase margin, integrating (deg) | 45 min | 89.5 | 89.6 | 89.7 | met |
| reference start-up | 1 | 1 | 1 | 1 | met |
| 16-pixel frame, worst error (mV) | 16 max, tt | 12.8 | | | met |
| 4-pixel readout, worst error (mV) | 16 max | 12.8 | 0.5 | 29.6 | open |
| model against .noise (%) | 15 max | | | | not built |
| logic bench failures, unknown outputs after reset | 0 max | 0, 0 | | | met |
| routed logic: setup slack, hold slack (ns), violations | 0 min, 0 min, 0 max | 8.37, 0.104, 0 | | | met |

The corners are tt (1.8 V, 27 C), slow_cold (ss, high R and C, 1.62 V, -40 C) and fast_hot (ff, low R and C, 1.98 V, 125 C). The routed logic is timed by the flow at the kit's ss -40 C 1.60 V and ff -40 C 1.95 V libraries with a 5% derate, since the kit ships no Liberty at 1.62 V or 1.98 V.

## Setting up and running

The project needs the tools of the `chip` machine image: ngspice 45 with its XSPICE code models, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`, the sky130A kit in `$PDK_ROOT`, Python 3 with NumPy and pytest, and `signoff`, the project's sign-off command. Only a run whose last line reads SIGNOFF PASS is signed off. Today the run ends SIGNOFF OPEN, because the rows above marked open and the parts listed in signoff/pending are not done.

Two commands do all the set-up:

```
make frame      # builds the trim logic and runs the 16-pixel frame at tt
make test       # pytest, then signoff run on every configuration in signoff/
```

`.ci/run` installs what these use and calls `make test`. On this 8-core machine `.ci/run` took 513 s and 531 s in two runs on a clean clone, nearly all of it the `signoff run`. One bench at one corner runs with `make sim BENCH=readout CORNER=fast_hot`.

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

Pixels are read by direct integration. The selected pixel leaves reset and its select closes while the amplifier is still in reset, so the follower absorbs both switch charges. Then `amp_rst` falls, the photocurrent integrates on Cf, and `out` is sampled with the select still closed. The output rises by up to 0.8 V from the reset level of about 0.5 V. Charge transfer (select after exposure) is used only for the settling row.

| trim figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| step (mV per code) | 2.49 | 2.09 | 3.26 |
| shift at code 0 / code 31 (mV) | +39.9 / -37.2 | +33.5 / -31.2 | +52.2 / -48.8 |

These come from the `trim` bench of the same run, on the schematic.

## Ports of hawcol_column

| port | direction | function |
|---|---|---|
| vdda, vss | supply | analog supply, 1.62 to 1.98 V, and ground |
| vccd | supply | logic supply of the interface buffers, equal to `vdda` |
| vref | input | reset level of the column, about 0.5 V, from a 1 kOhm source |
| vpix | input | pixel reset level, separate from `vref` |
| out | output | CTIA output, drives the column ADC's 0.5 pF sampling capacitor |
| diode0..15 | pixel | photodiode nodes |
| sel0..15, prst0..15 | input | row select and pixel reset, from the imager's row driver |
| pd, amp_rst, cmp_clk, swap, trim0..4 | input | from `hawcol_ctrl`, each through a `sky130_fd_sc_hd__buf_2` on `vccd` |
| cmp | output | comparator decision to `hawcol_ctrl` |

## Read noise

The read noise is an estimate from `.noise`, since ngspice has no periodic noise analysis. The `noise` bench runs the follower (reset closed) and the integrator (reset open, pixel 0 selected, a noiseless 100 GOhm resistor across Cf holding the operating point) and adds four terms in quadrature: the column noise frozen when the reset opens (C_col times the follower's integrated column noise), the output noise that accrues during the 2 us read, and the kT/C charges of Cf and of the photodiode. At tt the terms are 469, 254, 57 and 57 e, with C_col measured at 415 fF. The frozen reset noise dominates and by itself exceeds the 180 e limit at every corner, as the second review of the plan predicted (doc/design_review.rst, R8). The row stays open.

## Repository

| folder | contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block |
| rtl/ | `hawcol_ctrl` and its one-vector cosimulation wrapper |
| benches/ | ngspice decks, the bench photodiode, and the generated column rig (`benches/lib/make_rig.py`) |
| python/hawcol/ | measurements: read-noise terms, offset, INL, settling, readout errors, comparator decisions |
| tests/ | pytest tests of the measurements, and the Icarus benches of the logic in tests/logic/ |
| flow/ | the OpenROAD flow script of the trim logic |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the design-review table and the notes on design failures |
