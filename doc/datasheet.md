# Hawcol datasheet

Hawcol reads one column of 16 passive pixels in SKY130 for automotive and industrial machine-vision imagers. A capacitive transimpedance amplifier (CTIA) integrates the selected pixel's photocurrent on a 20 fF MIM feedback capacitor (Cf), and the column ADC reads each pixel as the difference of two samples of the amplifier output. The difference removes the noise charge frozen on the column when the amplifier reset opens, the reset pedestal and the residual offset. The amplifier is a two-stage Miller op-amp biased by a beta-multiplier reference. Its input offset is trimmed by a 5-bit bipolar current DAC, which the trim logic `hawcol_ctrl` sets at every wake-up by a successive-approximation search on the decisions of a StrongARM comparator. The search runs twice, the second time with the comparator inputs exchanged and its decision inverted, and the two codes are averaged, so the comparator's own offset cancels. The column runs from 1.8 V and powers down between frames. Its core (`hawcol_core`) is drawn by a script and is signed off as extracted from its layout.

## Block diagram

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

`hawcol_core` contains the amplifier, the bias, the trim DAC, Cf, the 3 pF Miller capacitor and the reset switch. The reset switch is a T-switch whose middle node is held at `vref` while it is open. `hawcol_column` adds the 16 pixels, the 0.2 pF column wire, the comparator and the interface buffers. The comparator carries a 0.5 pF MIM capacitor on its reference input, equal to the ADC load on `out`, so that both inputs see the same load and the exchange of inputs also cancels the comparator's kickback. `hawcol_ctrl` is SystemVerilog, routed by the kit's OpenROAD flow, and is placed outside the column.

## Operating conditions

| quantity | value |
|---|---|
| analog supply `vdda` | 1.62 to 1.98 V, 1.8 V nominal |
| logic supply `vccd` | equal to `vdda` |
| temperature | -40 to 125 C |
| `vref` | about 0.5 V, from a 1 kOhm source |
| `vpix` | 0.5 V, the level of `vref`, in direct integration, and 0.7 V in charge transfer, from a 100 Ohm source |
| `clk` | 10 MHz |

Every result below is given at three corners.

| corner | process | R and C | supply | temperature |
|---|---|---|---|---|
| tt | tt | typical | 1.8 V | 27 C |
| slow_cold | ss | high | 1.62 V | -40 C |
| fast_hot | ff | low | 1.98 V | 125 C |

## Ports

### hawcol_column

| port | direction | function |
|---|---|---|
| vdda, vss | supply | analog supply and ground |
| vccd | supply | logic supply of the interface buffers |
| vref | input | reset level of the column |
| vpix | input | pixel reset level, set by the imager for each read mode |
| out | output | CTIA output to the column ADC, sampled twice a pixel |
| diode0..15 | pixel | photodiode nodes |
| sel0..15, prst0..15 | input | row select and pixel reset, from the imager's row driver |
| pd, amp_rst, cmp_clk, swap, trim0..4 | input | from `hawcol_ctrl`, each through a `sky130_fd_sc_hd__buf_2` on `vccd` |
| cmp | output | comparator decision to `hawcol_ctrl`, through a `sky130_fd_sc_hd__buf_2` on `vccd` |

The interface buffers run from `vccd`, so their leakage stays out of the analog power-down current. The photodiodes are not part of the IP. The benches model each as a 20 fF kit junction diode (`sky130_fd_pr__diode_pw2nd_05v5`) with a photocurrent source across it.

### hawcol_ctrl

| port | direction | function |
|---|---|---|
| clk | input | sequencing clock |
| rst_n | input | asynchronous reset, active low, which sets `pd`, sets the trim code to 16 and clears `ready` and `clip` |
| wake | input | level held high through the frame, read through a two-stage synchroniser |
| rst_in | input | the imager's amplifier reset request |
| cmp | input | comparator decision, high when `out` is above `vref` with `swap` low |
| pd | output | power-down of the bias and with it of every analog block, active high |
| amp_rst | output | amplifier reset, high while `ready` is low and equal to `rst_in` while `ready` is high |
| cmp_clk | output | comparator clock, high for one clock cycle a bit |
| swap | output | exchanges the comparator inputs during the second search pass |
| trim[4:0] | output | trim code, offset binary with code 16 for zero trim |
| ready | output | calibration done, the column can be read |
| clip | output | a search pass ended on code 0 or 31, held until the next wake-up |

The routed logic is timed with `wake`, `rst_in` and `rst_n` arriving up to 30 ns after a rising edge of `clk`, and with `cmp` settled 85 ns after the edge that raises `cmp_clk`. Its outputs are timed against 10 ns of buffer and wiring delay into the column.

## Wake-up and power-down

While `pd` is high the bias is off, and with it every analog block. The rise of `wake` starts the wake-up. The logic releases `pd`, lets the reference start and the amplifier settle with the amplifier in reset, and runs the two search passes. The imager must hold every pixel in reset throughout, and `amp_rst` stays high until `ready` rises. In reset the amplifier is a follower, so `out` sits at `vref` plus the amplifier offset, and the comparator compares `out` with `vref`. A higher trim code lowers `out`.

Clock cycles are counted from the first rising edge of `clk` at which `wake` is high.

| phase | clock cycles | time at 10 MHz | outputs |
|---|---|---|---|
| wake synchroniser | 2 | 0.2 us | `pd` high, `amp_rst` high |
| reference start and amplifier settling | 30 | 3.0 us | `pd` low, trim code 16, `clip` cleared |
| search pass 1, 5 bits at 5 cycles a bit | 25 | 2.5 us | `swap` low, first code c1 |
| search pass 2, inputs exchanged | 25 | 2.5 us | `swap` high, decision inverted, second code c2 |
| average (c1 + c2 + 1) / 2 rounded down, settling | 5 | 0.5 us | `swap` low, `ready` rises at the end |
| total | 87 | 8.7 us | |

`wake` can rise up to one clock period before the first edge that samples it, so the wake-up takes 8.7 to 8.8 us at 10 MHz. Each pass starts from code 16 and tries the bits from the most significant down. Each trial code settles for four cycles, `cmp_clk` is then high for one cycle, and the decision is taken at the edge that ends it. The same edge applies the next trial code. A pass that ends on code 0 or 31 sets `clip`.

![Wake-up and calibration](figures/wakeup.png)

The wake-up waveform from the rise of `wake` through both search passes to the rise of `ready`, from `signoff sim signoff/hawcol.toml calibration --corner tt --samples 0` at revision 050fe01 (`make figures`), with the core extracted and the other blocks schematic.

The fall of `wake`, in any state, enters power-down. At the third rising edge of `clk` after the fall, 0.2 to 0.3 us later, `pd` rises, `ready`, `cmp_clk` and `swap` are cleared, and `amp_rst` is held high. The clock must run until then. The trim code and `clip` are held through power-down. A fall of `wake` during the wake-up aborts it, and the next rise runs the whole sequence again from code 16.

## Pixel read

Pixels are read by direct integration with two samples. The pixels that are not read stay in reset at `vpix`. While `amp_rst` is still high, the selected pixel's reset opens and its select closes, so the follower absorbs the charge of both switches. Then `amp_rst` falls and the photocurrent integrates on Cf. The column ADC takes the reset sample of `out` T_pre after the fall and the signal sample T_cds after the reset sample, with the select still closed. The pixel value is the signal sample minus the reset sample.

| step, from the start of a 3.2 us pixel window | time |
|---|---|
| pixel reset opens | 0.1 us |
| select closes | 0.2 us |
| `rst_in`, and with it `amp_rst`, falls | 0.8 us |
| reset sample, T_pre after the fall | 1.4 us |
| signal sample, T_cds after the reset sample | 2.4 us |
| `amp_rst` rises | 2.5 us |
| select opens | 2.6 us |
| pixel reset closes | 2.7 us |

T_pre is 0.6 us and T_cds is 1.0 us. The reset pedestal settles within 0.1 mV in 0.4 us, but the noise charge that the column freezes at the release settles with the integrator's time constant of about 0.16 us. T_pre is therefore longer than the pedestal needs, and leaves about 2% of the frozen charge in the pixel value. The short T_cds limits the error and the shot noise that the column's junction leakage adds at 125 C. The window ends 0.5 us after the pixel reset closes, so that the follower recovers from the top of the swing before the next pixel's release.

`out` swings from the reset level at 0.5 V to 1.3 V. Under steady light the photocurrent already integrates during T_pre, so the full-scale pixel value is 0.8 V × T_cds / (T_pre + T_cds), which is 0.50 V. The readout bench measures about 0.55 V, because the integrator lags the photocurrent's ramp by its time constant at the reset sample.

An overexposed pixel does not disturb the next read. In the `overexposure` bench a pixel lit at a hundred times full scale (96 to 100 times the metered charge of the full-scale pixel, which at fast_hot carries its dark current too) drives `out` to the supply and takes `col` 0.57 to 0.72 V below its virtual ground. The amplifier reset that ends its window brings both back before the next release, and a pixel at half of full scale read next is within 0.329, 0.351 and 3.22 mV of its charge at tt, slow_cold and fast_hot, judged as the `readout` row judges a pixel (`overexposure_recovery`, limit 16 mV, run named in Results).

### Column ADC

The two samples and their timing are part of the IP's interface. The column ADC must take both samples on its 0.5 pF sampling capacitor and subtract them. Its own sampling noise, about 16 e rms for the two samples referred to the input, lies outside the IP and is not part of the read-noise figure.

### Charge transfer

A pixel can also be read by charge transfer after a global exposure. Every pixel leaves reset together, each integrates on its own photodiode, and each is then read in turn. The read is a double sample like the direct read, but the select closes only after the reset sample, so the whole charge of the diode moves onto Cf between the two samples. Each pixel is then reset, released and read again with the same sequence, and its value is the first difference minus this reference difference. The reference removes what the two reads share: the select's channel charge (50 to 80 mV alone), the charge of the reset switch's release, the offset of `vpix` against `vref` and the leakage of the column. The column ADC or the imager must store both differences. The reference read is itself exposed from its release to its select edge, 0.9 us, so the value is the charge collected over the exposure less the charge collected over those 0.9 us.

The pixel's reset switch is also its anti-blooming drain. The row driver holds `prst` of every pixel out of reset at V_ab = 0.4 V, in both read modes, so that the reset switch drains an overexposed diode into `vpix` before its select switch begins to conduct from the column. The reset switch is a low-threshold sky130_fd_pr__nfet_01v8_lvt beside the sky130_fd_pr__nfet_01v8 select, which holds a clamped diode about 0.1 V higher than a standard device would. V_ab must come from a source that holds its level while the row driver's buffers switch (the benches use 100 Ohm).

The read of each pixel follows the table below, with the times taken from the fall of `amp_rst` in that pixel's window. The select edge is a fixed delay after the reset sample, so that the transfer settles within 1 mV (0.92 us at slow_cold, `settling` row) by the signal sample. Four pixels are read in windows of 2.3 us, first each pixel once and then each again as its reference.

| step of a charge-transfer read | time from the `amp_rst` fall |
|---|---|
| pixel reset, before a reference read only | -0.35 to -0.2 us |
| pixel release, `prst` to V_ab (the global release before the first window) | -0.2 us |
| `amp_rst` falls | 0 |
| reset sample, T_pre after the fall | 0.6 us |
| select closes, at the row driver's input, 0.1 us after the reset sample | 0.7 us |
| signal sample, T_cds after the reset sample | 1.7 us |
| `amp_rst` rises | 1.8 us |
| select opens | 1.9 us |
| next window's `amp_rst` fall | 2.3 us |

T_pre is 0.6 us and T_cds is 1.1 us in this mode. With four pixels read, the last first read takes its select edge 7.8 us after the global release.

The limits of the mode at each corner are below, with the errors of the `transfer` bench at those limits. The bench reads four pixels, dark, lit at half the current of the brightest, dark, and the brightest, while the other 12 pixels carry the overflow current through the whole run. Each error is the value minus the charge that the photodiode collected from its release to the select edge, less the charge collected over the same stretch of the reference read, over the nominal 20 fF. The collected charge is the metered photocurrent and the diode's own junction current. The gain is not taken from the brightest pixel.

| charge transfer, `transfer` bench | tt | slow_cold | fast_hot |
|---|---|---|---|
| V_ab (V) | 0.4 | 0.4 | 0.4 |
| linear range, charge the brightest pixel collects from its release to its select edge (fC) | 4.68 | 1.80 | 3.77 |
| part of that charge from the diode's own dark current (fC) | 0.00 | 0.00 | 3.00 |
| largest overflow current of a neighbour (nA) | 100 | 20 | 100 |
| voltage of an overexposed neighbour's diode at that current (V) | -0.049 | -0.072 | +0.042 |
| longest time from the release to the last read (us) | 7.8 | 7.8 | 7.8 |
| worst error, limit 16 mV (mV) | 0.87 | 11.80 | 14.18 |

These figures come from `signoff sim signoff/hawcol.toml transfer --corner CORNER` at revision fec380f, one corner at a time, with the core extracted and the pixels, the column wire, the comparator and the kit buffers schematic; the CI run named in Results gave the same errors. The bench runs with a charge tolerance of 1e-16 C and Gear integration, because the default tolerance moved the charge of a release by up to 21 mV between runs (doc/notes/transfer_time_step.md).

Each range is set by a different term, and the ranges at 27 C and -40 C are chosen so that they also hold at the crossings of the same temperature.

- At 27 C the clamp sets the range at sf, whose photodiode is 15.4 fF against 20.0 fF at tt, so the same charge takes it further down towards the reach of the reset switch. 6.24 fC lost 50.7 mV there, and 4.68 fC gives 8.2 mV at sf and 0.87 mV at tt, where the worst pixel is a dark one.
- At -40 C Cf sets the range. At slow_cold Cf is 18% above its nominal 20 fF, so every value reads 15% low against the nominal gain, and the brightest pixel gives 11.8 mV; at ss_low_rc Cf is 17.0 fF, every value reads 18% high and the brightest gives 15.0 mV. The overflow limit at -40 C comes from the diode itself, since 20 nA already takes a clamped neighbour to -0.072 V, and ngspice's model of the kit diode stops a transient near 0.1 V of forward bias (doc/notes/photodiode_forward_bias.md).
- At fast_hot Cf is 15% below nominal, so every value reads 17% high, and the photodiode's dark current of 384 pA fills a dark pixel by 22 mV/us. The worst pixel is the dark one read 5.5 us after the release, whose 1.76 fC of dark charge between its two reads gives 14.2 mV. The brightest pixel reads only 4.1 mV high, because the clamp takes about 0.4 fC from it as it falls to 0.24 V, which offsets the gain error. A copy of the deck with pixel 1 at the brightest current and pixel 3 dark, run on the same netlists at fast_hot, gave the dark pixel read at 7.8 us an error of 12.6 mV, and the worst of that run stayed 14.2 mV.

The cancellation at fast_hot depends on Cf being low there. At 125 C with the high capacitance corner both terms read low and add, and with fast_hot's limits the worst errors were 25.0 mV at ss_hot and 44.0 mV at ff_high_rc, and the mode's read noise 197.6 e and 190.0 e against its 180 e (crossing runs outside CI, doc/crossings.rst). The mode is therefore stated up to 100 C over the whole capacitor spread: at 100 C the bench, which applies fast_hot's limits above 90 C, gave 7.6 mV at ss_hot and 7.3 mV at ff_high_rc, and the read noise at ss_hot was 178.4 e (180.8 e at 105 C). At 125 C fast_hot's limits hold at the low capacitance corner only (ff_low_hot). doc/notes/transfer_range.md gives the analysis, and the case stands in signoff/pending.

The ranges are stated at each corner's own capacitors. The crossings of 27 C keep nominal capacitors; at 27 C with Cf at either end of its spread, an uncalibrated value would carry Cf's gain error of 15 to 18% as at the other temperatures. With a gain calibrated for each part, the ranges would be set by the clamp and the dark current instead of by Cf. The direct read remains the main mode, and the `settling` row uses charge transfer of a 0.5 V step with the other pixels in reset and the read pixel's `prst` at 0 V, so that the clamp does not shrink the step.

## Offset and trim

The trim DAC steers binary-weighted current units (1, 2, 4, 8 and 16) between the two drains of the amplifier's input pair, and one fixed unit makes code 16 zero trim. The calibration bench runs the whole wake-up with the trim logic over 30 mismatch samples at each corner, and takes the offset before trim at the first comparison, at code 16. It takes the residual offset as the mean of `out` minus `vref` over 0.5 us, starting 1 us after `ready` rises. The trim bench sets every code on nominal devices in the follower and reads the shift of `out` from its level at code 16.

| offset and trim | tt | slow_cold | fast_hot |
|---|---|---|---|
| offset before trim, largest of 30 mismatch samples (mV) | 5.9 | 6.6 | 4.8 |
| residual after calibration, largest / mean / standard deviation of the 30 (mV) | 1.73 / 0.84 / 0.50 | 1.63 / 0.69 / 0.48 | 2.71 / 1.52 / 0.79 |
| budget of the residual, 1 LSB + 1 mV (mV) | 3.01 | 2.73 | 3.58 |
| trim step (mV per code) | 2.01 | 1.73 | 2.58 |
| shift of `out` at code 0 (mV) | +32.2 | +27.8 | +41.2 |
| shift of `out` at code 31 (mV) | -30.0 | -25.9 | -38.8 |

The trim range is the smaller of the two shifts. It and the residual offset after calibration are rows of the results below. The figures come from the `calibration` and `trim` benches of the run named in Results, on the extracted core; the mean and standard deviation (of the sample) were computed from the 30 samples' residuals that the same run wrote to its table of values, and equal those of `signoff sim signoff/hawcol.toml calibration --corner CORNER --samples 30` at revision 26d3105. The calibration bench prints each sample's two pass codes, final code, trim step and the code an ideal search would choose, and doc/notes/calibration_residual.md traces what set the residual: the comparator's weak decisions at a loose simulator tolerance, now mended, and the search's own bias of up to one step.

## Read noise

The read noise is an estimate from `.noise`, because ngspice has no periodic noise analysis. The `noise` bench holds the integrator's operating point with a noiseless 100 GOhm resistor across Cf and returns the measured column leakage with a noiseless DC source. It fails unless `out` sits within 10 mV of the reset level. The read noise of a direct read in electrons is

sqrt(Q_cds² + Q_unsettled² + kT·Cf + kT·C_pd) / q

at the corner's temperature, where Cf and the photodiode capacitance C_pd are measured by the bench.

Q_cds is Cf times the integrated output noise of the integrator, weighted by |1 - exp(-j2πf·T_cds)|², the transfer function of the difference of two samples T_cds apart. The integrator is taken with the reset open, pixel 0 selected with its `prst` at V_ab and every load present, and the sweep runs from 1 Hz to 1 GHz at 200 points a decade. ngspice's BSIM4 gives the junction leakage of a transistor no shot noise, while the kit diode's leakage has it, so the bench adds a noise current of 2qI on `col` for the part of the measured column leakage that is not the photodiode's, and Q_cds includes it (`junction_shot_e`). The frozen reset charge Q_reset, C_col times the follower's integrated column noise, drops out of the difference of the two samples only as far as it has settled into `out` by the reset sample. The bench takes the integrator's step response from its transimpedance and adds the part still unsettled after T_pre as Q_unsettled. The difference of the two samples cancels both kT/C terms in direct integration, but the estimate keeps them, so the figure is an upper estimate. The injection rows of the results show the cancellation on transistors, since a charge injected onto the column at the release moves each sample but hardly moves their difference.

A charge-transfer value is the difference of two such reads of the same pixel, so its read noise counts Q_cds at the mode's T_cds of 1.1 us and Q_unsettled twice in power, kT·C_pd twice (one reset for each read) and kT·Cf once.

| `noise` bench, extracted core | tt | slow_cold | fast_hot |
|---|---|---|---|
| C_col, capacitance on the amplifier input (fF) | 312 | 320 | 305 |
| noise gain 1 + C_col/Cf | 16.5 | 14.5 | 18.9 |
| column leakage, pixel 0 selected (pA) | 0.06 | 0.01 | 486.7 |
| of it the transistors' junctions (pA) | 0.02 | 0.01 | 103.0 |
| Q_cds at T_cds 1.0 us (e) | 75.3 | 69.2 | 98.9 |
| of it the shot noise of the transistors' junctions (e) | 0.3 | 0.2 | 23.5 |
| Q_reset (e) | 399 | 326 | 477 |
| part of Q_reset unsettled after T_pre (%) | 1.39 | 1.83 | 1.32 |
| Q_unsettled (e) | 5.5 | 6.0 | 6.3 |
| kT/C of Cf (e) | 57.0 | 54.5 | 60.5 |
| kT/C of the photodiode (e) | 56.9 | 52.8 | 61.1 |
| read noise, direct read (e), `read_noise` row | 110.4 | 102.8 | 131.2 |
| Q_cds at the charge-transfer T_cds of 1.1 us (e) | 76.3 | 70.1 | 101.2 |
| read noise, charge transfer (e), `transfer_read_noise` row | 146.3 | 135.8 | 178.0 |

These figures come from `signoff sim signoff/hawcol.toml noise --corner CORNER` at revision 26d3105, one corner at a time, with the core extracted and the other blocks schematic, and the CI run named in Results gave the same rows and the same contributors below. doc/notes/noise_bench.md describes the two added terms.

The bench also prints the five largest contributors in ngspice's per-device noise summary of the integrator over 10 kHz to 1 MHz, with the fingers of each extracted device merged. The table gives them at tt and fast_hot from the same runs at revision 26d3105, with the core extracted and the other blocks schematic.

| contributor, share of the band's output noise power (of it in 1/f) | tt | fast_hot |
|---|---|---|
| input pair, `col` side (pfet_01v8_lvt, gate `col`) | 24.1% (10.2%) | 2.3% (0.8%) |
| mirror load on the output side (nfet_01v8_lvt, `trima` to `vss`) | 22.9% (2.1%) | 2.1% (0.3%) |
| mirror load, diode side (nfet_01v8_lvt, `trimb` to `vss`) | 20.7% (1.9%) | 1.7% (0.2%) |
| input pair, `vref` side (pfet_01v8_lvt, gate `vref`) | 15.6% (6.5%) | under 1.7% |
| the 1 kOhm source of `vref` | 4.6% (0%) | under 1.7% |
| shot noise of the selected photodiode's dark current | under 4.6% | 71.1% (0%) |
| shot noise of the transistors' junction leakage on `col` (the bench's `rshot`) | under 4.6% | 19.1% (0%) |

At tt the four devices of the input pair and the mirror loads carry 83.3% of the band's power, and about a quarter of theirs (20.7 of the 83.3 points) is 1/f noise, most of it in the input pair. At fast_hot the shot noise of the column's leakage carries 90.2%, the photodiode's dark current 71.1 points of it. The band's total is 0.280 mV rms at `out` at tt and 1.215 mV rms at fast_hot.

![Output noise spectrum](figures/noise_spectrum.png)

The integrator's output noise spectrum with the terms of the model that make it up, from `signoff sim signoff/hawcol.toml model --corner tt` at revision 050fe01 (`make figures`), with the core extracted and the other blocks schematic.

## Results

Every figure in this section comes from one run of `.ci/run` on a clean clone of revision 208583e with an empty HOME (556 s for `make test`, exit 0), which ran `signoff run` on signoff/hawcol.toml and on signoff/hawcol_core.toml. In signoff/hawcol.toml the core is simulated as extracted from its layout with capacitance only, while the pixels, the column wire, the comparator, the kit buffers and the trim logic (in Icarus through `d_cosim`) stay schematic. Rows whose bench contains the core are marked "extracted core" and mean the extracted core with every other block schematic. The report of `signoff` labels these rows "on the schematic", because not every block of those benches is drawn. The comparator row has no core in its bench and is marked "schematic". The `model_noise` row compares the model, fitted in the same run, with the transistors. A blank cell is a corner at which the row is not judged.

| row | figure | limit | tt | slow_cold | fast_hot | bench | basis | status |
|---|---|---|---|---|---|---|---|---|
| `read_noise`, `read_noise_typical` | read noise (e rms) | 180 max, stretch 120 max at tt | 110.4 | 102.8 | 131.2 | noise | extracted core | met, stretch met |
| `offset_residual` | residual offset after calibration, largest of 30 mismatch samples (mV) | 6 max | 1.73 | 1.63 | 2.71 | calibration | extracted core | met |
| `trim_range` | trim range (mV) | 24 min | 30 | 25.9 | 38.8 | trim | extracted core | met |
| `comparator_decision` | wrong comparator decisions | 0 max | 0 | 0 | 0 | comparator | schematic | met |
| `inl` | endpoint INL over the 0.8 V swing (%) | 0.5 max | 0.0049 | 0.0077 | 0.0699 | inl | extracted core | met |
| `settling` | charge-transfer settling to 1 mV (us) | 2 max | 0.882 | 0.924 | 0.882 | settling | extracted core | met |
| `wakeup`, `wakeup_fast` | wake-up to `ready` (us) | 20 max, stretch 10 max | 8.75 | 8.75 | 8.75 | wakeup | extracted core | met, stretch met |
| `powerdown_current` | `vdda` current in power-down (uA) | 1 max at fast_hot | | | 0.00968 | powerdown | extracted core | met |
| `active_current` | `vdda` current averaged over a pixel read (uA) | 500 max at tt | 283 | | | active | extracted core | met |
| `phase_margin_follower` | phase margin in reset, as a follower (deg) | 45 min | 70.9 | 72.1 | 66.3 | stability | extracted core | met |
| `phase_margin_integrate` | phase margin while integrating (deg) | 45 min | 96.9 | 94.7 | 99.7 | stability | extracted core | met |
| `reference_startup` | reference start-up after a slow supply ramp and a fast power-down release (pass) | 1 min | 1 | 1 | 1 | startup | extracted core | met |
| `frame` | 16-pixel frame, worst error (mV) | 16 max at tt | 2.56 | | | frame | extracted core | met |
| `readout` | 4-pixel readout, worst error (mV) | 16 max | 0.539 | 0.458 | 6.36 | readout | extracted core | met |
| `injection_difference` | shift of the pixel value under injected charge (mV) | 3 max | 1.7 | 2.1 | 1.51 | injection | extracted core | met |
| `injection_samples` | smaller shift of the two samples under injected charge (mV) | 50 min | 90.3 | 87.9 | 86.7 | injection | extracted core | met |
| `reset_pedestal` | reset pedestal (mV) | 2 max | 0.72 | 1.22 | 0.686 | injection | extracted core | met |
| `model_noise` | model against `.noise`, larger error of the reset and integration phases (%) | 15 max | 0.81 | 6.80 | 5.29 | model | model against extracted core | met |
| `transfer_error` | charge-transfer read of four pixels with overexposed neighbours, worst error (mV) | 16 max | 0.87 | 11.80 | 14.18 | transfer | extracted core | met |
| `overexposure_recovery` | pixel read after one at a hundred times full scale, error (mV) | 16 max | 0.329 | 0.351 | 3.22 | overexposure | extracted core | met |
| `transfer_read_noise` | read noise of the charge-transfer mode (e rms) | 180 max | 146.3 | 135.8 | 178.0 | noise | extracted core | met |

The rows `injection_difference`, `injection_samples`, `reset_pedestal`, `transfer_error`, `overexposure_recovery` and `transfer_read_noise` are the project's own rows in signoff/hawcol.toml, and the others are limits of signoff/hawcol.limits.toml. The benches with the trim logic run at a 20 ns largest time step, since the cosimulation wrapper holds each input of the logic at its last known level while the bridge reads it as unknown; before that, the cosimulated logic once counted one clock edge twice at fast_hot and the wake-up read one clock short (doc/notes/wakeup_cycle.md). The integrating phase margin is read at the core's pins, where the input pair's gate capacitance bridges `vref` to `col`, so it reads a few degrees high.

The trim logic is judged without process corners.

| row | figure | limit | result | bench | basis | status |
|---|---|---|---|---|---|---|
| `logic_bench` | failures of the self-checking bench | 0 max | 0 | logic | RTL in Icarus | met |
| `logic_reset` | outputs unknown after reset | 0 max | 0 | logic | RTL in Icarus | met |
| `flow_setup` | worst setup slack (ns) | 0 min | 8.37 | flow | routed logic | met |
| `flow_hold` | worst hold slack (ns) | 0 min | 0.104 | flow | routed logic | met |
| `flow_violations` | routing and DRC violations | 0 max | 0 | flow | routed logic | met |

The routed logic is timed at the kit's ss -40 C 1.60 V and ff -40 C 1.95 V libraries with a 5% derate, because the kit ships no Liberty at 1.62 V or 1.98 V.

The drawn core alone is judged by signoff/hawcol_core.toml. It had no DRC error in the KLayout deck or in Magic's full rules, and it matched in LVS.

| row | figure | limit | tt | slow_cold | fast_hot | bench | basis | status |
|---|---|---|---|---|---|---|---|---|
| `core_phase_margin` | follower phase margin of the core alone (deg) | 45 min | 71.0 | 71.2 | 67.3 | core_loop | extracted core alone | met |

With these results both signoff/hawcol.toml and signoff/hawcol_core.toml end SIGNOFF PASS, and the four planted faults were caught (the logic bench, the comparator-decision row, the `model_noise` row at every corner with 39.7 to 46.6%, and LVS of the drawn core).

![INL over the swing](figures/inl.png)

The endpoint INL of the charge-to-voltage transfer over the 0.8 V output swing, from `signoff sim signoff/hawcol.toml inl --corner tt` at revision 050fe01 (`make figures`), with the core extracted and the other blocks schematic.

The three corners do not reach every combination that the operating conditions allow. The crossings (ss at 125 C, ff at 1.62 V and 125 C, sf and fs, passives against transistors) were run once outside CI with `make crossings`, each block's shortest bench and the `transfer` bench at each, and are recorded in doc/crossings.rst. In the run at revision 30818a1 every row of the check held at every crossing on the schematic, except two. Charge transfer at 125 C with the high capacitance corner missed `transfer_error` (25.0 mV at ss_hot, 44.0 mV at ff_high_rc) and `transfer_read_noise` (197.6 e and 190.0 e), which sets the mode's 100 C ceiling over the capacitor spread (Charge transfer). The tt-only stretch bound of the read noise, which a single-bench run judges at every corner, is printed as missed at the three hot crossings, where direct integration gave at most 146.7 e against its 180 e. The `inl` bench at ff_low_hot gave 0.131% in an earlier crossing run, inside its 0.5%. The open-loop gain of that run was read with `vref` driven. Read from `col` with `vref` held, the stability bench at revision 3b0b46f (`signoff sim signoff/crossings/hawcol_crossings.toml stability --corner CROSSING`, one crossing at a time, core extracted) gave 71.1 dB at the reset level and 63.3 dB at 1.3 V at ff_low_hot, and 74.2 and 73.8 dB at fs. At 1.62 V and 125 C the output source has 0.32 V left with `out` at 1.3 V and runs near triode, so ss_hot gave 68.2 dB there.

## Drawn core

`hawcol_core` is drawn by layout/hawcol_core.py, a klayout.db script, and its area is 14,989 um2 against a budget of 15,000 um2 (signoff/hawcol_core.toml, same run). The input pair is a common-centroid array with two dummy fingers at each end, the mirror loads are interdigitated, and the DAC units, the tail and the bias mirror share one array. The Miller capacitor lies over the DAC array and Cf beside the input pair, both with their bottom plates on `out`. `col` is shielded by `vss` tracks from the reset drive.

![hawcol_core layout](hawcol_core_layout.png)

The drawn `hawcol_core`, plotted by layout/plot.py from its GDS (`make plot`).

## Budgets not met

Every row is met, but these budgets of the amplifier and the comparator are not.

- The amplifier's input-referred white noise is 15.45, 15.49 and 16.54 nV/rtHz at tt, slow_cold and fast_hot (`amp_white_nv` of the noise bench in the CI run named in Results, core extracted) against a budget of 8 nV/rtHz. Q_cds still meets its budgets of 80 e at tt and 110 e at fast_hot, because the noise gain at tt is 16.5 rather than the 18 that the budget assumed and the 1/f noise, 9.7 to 11.2 nV/rtHz at 100 kHz, is well inside its budget of 25 nV/rtHz.
- The open-loop gain holds its budget of 72 dB from 0.44 V to 1.3 V at every corner, and from 0.26 V at tt, but not down to 0.24 V, the lowest level of `out` in a charge-transfer read with `vpix` at 0.7 V. The gain is the gain from `col` to `out` with `vref` held, which the stability bench reads with a current into `col` at three levels of `out` (`signoff sim signoff/hawcol.toml stability --corner CORNER` at revision 3b0b46f, core extracted), after the second stage's drive was widened to 324/2.5. The CI run named in Results read v(out) / (v(vref) - v(col)) with `vref` driven, which the common-mode gain and the column's leakage move, and predates the wider drive (doc/notes/stability_bench.md, doc/notes/amplifier_headroom.md). The INL row is met at every corner. A charge-transfer read with `vpix` at 0.7 V takes `out` to about 0.27 V in a dark read, below the range that holds 72 dB at fast_hot, and the charge-transfer rows are met there with this gain (Charge transfer).

  | open-loop gain (dB), stability bench at 3b0b46f | tt | slow_cold | fast_hot |
  |---|---|---|---|
  | at the reset level, 0.5 V (`gain_low_db`) | 75.3 | 75.5 | 72.6 |
  | at the top of the swing, 1.3 V (`gain_high_db`) | 74.9 | 73.9 | 73.0 |
  | at the bottom of a charge-transfer read, 0.24 V (`gain_bottom_db`) | 71.4 | 73.0 | 64.9 |
  | lowest level of `out` that holds 72 dB | 0.26 V | below 0.24 V | 0.44 V |

  The wider drive's gate sits 0.14 V below the mirror loads' at fast_hot, so the systematic offset there is -5.8 mV, and the common-mode gain that it brings raises the bias share of Q_cds at fast_hot to 11.1%, over its budget of 10% (doc/notes/common_mode_gain.md). The last row of the table comes from a copy of the bench's step at 0.24 V with its target stepped in 10 mV steps (doc/notes/amplifier_headroom.md).

- The comparator's offset has a standard deviation of 5.71, 4.81 and 8.25 mV at tt, slow_cold and fast_hot over 200 mismatch draws (doc/records/offset_draws.md), against a budget of 10 mV at 3 sigma. The two-pass search cancels it, and the largest sum of amplifier and comparator offset in those draws still lies inside the trim range of each pass, so no residual reached 6 mV.


doc/notes/amplifier_noise.md gives the analysis of the amplifier's budgets.

## Open items

signoff/pending, printed by every CI run, lists what is open. One item is a case of this design that misses, and the others are parts not yet built.

| item | state |
|---|---|
| `crossing_transfer_hot_high_cap` | Charge transfer at 125 C with the high capacitance corner, at fast_hot's limits (3.77 fC, 100 nA of overflow, last read 7.8 us after the release), crossing runs outside CI: the `transfer_error` row misses with 25.0 mV at ss_hot and 44.0 mV at ff_high_rc, because Cf 18% high reads every value 15% low and the clamp's loss on the brightest pixel adds to it, and the `transfer_read_noise` row with 197.6 e and 190.0 e. Both crossings hold at 100 C (7.6 and 7.3 mV, 178.4 e at ss_hot), so the mode is stated to 100 C over the capacitor spread (Charge transfer, doc/notes/transfer_range.md). |
| `hawcol_comp_layout`, `hawcol_comp:spec:comp_decision` | The comparator is not drawn yet, and is simulated as a schematic in every bench. |
| `hawcol_pixel_pair_cell`, `hawcol_pixel_pair:spec:pixel_settling` | The pixel pair (two pixels mirrored about one shared column drain) is neither written nor drawn yet; the column instantiates 16 single pixels. |
| `hawcol_core_redraw` | The core's layout script orders devices and assigns tracks from the netlist; the plan redraws it by placement with the repairs that architecture's Layout section lists. |
| `layout_fault_comp_or_pair` | The planted layout slip in the comparator or the pixel pair comes with their layouts. |

## Model of errors and noise

python/hawcol/model.py computes the output noise of the readout in its two phases and the errors of a read from a handful of coefficients, and the `model` bench fits those coefficients at each corner and holds the model against the transistors. The two spectra follow the reset phase and the integration phase of "Noise Characterization of CMOS Image Sensors" (Feruglio and others, section 4, equations 4 and 7). That paper was not at hand, so the forms below were derived for this circuit rather than copied from it.

### Equations

The amplifier is a Thevenin source behind an output resistance R_o. Its open-circuit gain A(f) = A0 / (1 + j f A0 / GBW) has one pole, its input noise e_n² = S_w + K / f^α is white with a 1/f part, and its output noise e_o² is the part of the second stage that the loop does not enclose. C_L is the load on `out` (the ADC capacitor, the comparator and the core's own wiring). With D = 1 + jωR_o·C_L, the column noise of the reset phase, where the T-switch (R_sw) joins `out` to the column (C_col), is

v_col = (A (e_n + e_ref) + e_o + D e_sw) / (A + D (1 + jωR_sw·C_col) + jωR_o·C_col)

and the output noise of the integration phase, with the noise gain G = 1 + C_col / Cf and the shot noise i_n of the selected photodiode's dark current, is

v_out = (A (e_n + e_ref) + e_o − (A − jωR_o·Cf) i_n / (jωCf·G)) / (1 + jωR_o (C_L + Cf) + (A − jωR_o·Cf) / G).

e_ref is the thermal noise of the source of `vref`, 4kT times the real part of the impedance that drives `vref`, and e_sw that of the T-switch. The `model` bench measures that impedance with a unit current into `vref` at 1 kHz and prints it as `r_ref_kohm`, which reads 1.000 kOhm, the bench's 1 kOhm source, at every corner (`signoff sim signoff/hawcol.toml model --corner tt`, then slow_cold and fast_hot, with the model bench of revision d2e415b). The other figures of those runs equal the tables below. The reset charge is C_col times the integrated column noise, and Q_cds is Cf times the integrated output noise weighted by |1 − exp(−j2πf·T_cds)|². The model's read noise adds kT·Cf and kT·C_pd to Q_cds in quadrature, as the `noise` bench does.

### Coefficients

The `model` bench simulates the core's amplifier alone as a follower (reset closed, the ADC capacitor and the comparator on `out`, trim code 16) for its noise and output impedance, and the column around it for the amplifier's gain and the column's terms, through the same netlists as the other benches, so the core is extracted. No result is shared with the `noise` bench.

| coefficient | simulation and fit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| S_w, white noise (nV/rtHz) | `.noise` of the follower, input-referred, median over 0.5 to 3 MHz | 15.82 | 15.85 | 16.90 |
| 1/f corner (kHz), slope α | the same, fit over 10 Hz to 10 kHz | 33.2, 1.07 | 28.5, 1.04 | 34.5, 1.10 |
| e_o, output noise (nV/rtHz) | the follower's output noise over 10 to 300 MHz, through the follower's equation | 16.77 | 15.34 | 19.84 |
| A0 (dB) | the gain from `col` with `vref` held, `out` / (`vref` − `col`) with a unit current into `col` of the column integrating, de-embedded from C_L, at 1 Hz | 75.31 | 75.49 | 72.62 |
| GBW (MHz) | the same, median of \|A\|·f over 1 to 5 MHz | 19.86 | 15.85 | 24.27 |
| R_o (kOhm), C_L (fF) | impedance at `out` over 200 to 600 MHz, where the loop is open | 1.98, 911 | 2.26, 957 | 1.79, 854 |
| R_sw (kOhm) | a unit current into `col` of the follower | 3.59 | 6.37 | 3.00 |
| Cf, C_col (fF) | the column integrating, a unit current and the noise gain at 10 kHz | 20.12, 311.5 | 23.65, 320.1 | 17.08, 305.3 |
| dark current (pA), C_pd (fF) | the bench photodiode at 0.5 V | 0.04, 20.0 | 0.001, 22.2 | 383.7, 17.4 |

The A0 and GBW rows come from `signoff sim signoff/hawcol.toml model --corner CORNER` at revision 3b0b46f, one corner at a time, with the second stage's drive at 324/2.5. The other rows and the tables below come from the CI run named in Results, whose bench read A0 from the follower driven at its input as `out` / (`inp` − `col`). That ratio is A_p / (1 − A_cm) and gave 60.61, 66.77 and 52.66 dB, and with the wider drive's common-mode gain it fell to 35.9 dB at fast_hot, where the row then missed with 17.1%. Reading A0 from `col`, the runs at 3b0b46f give the row as 10.54, 6.24 and 10.36% (doc/notes/common_mode_gain.md).

### Agreement with the transistors

The `model_noise` row compares each phase with the transistor `.noise` of the same configuration in the same run, without the kT/C terms, and takes the larger error, so that an error in one phase cannot hide in the other. The reset phase is `.noise` of `col` with the reset closed, integrated from 1 Hz to 1 GHz. The integration phase is `.noise` of `out` with the reset open and the operating point held as in the `noise` bench, weighted for the double-sampled read.

| `model` bench, extracted core | tt | slow_cold | fast_hot |
|---|---|---|---|
| reset phase, model / `.noise` (uV rms) | 203.6 / 205.2 | 172.2 / 163.2 | 249.7 / 250.4 |
| reset phase error (%) | −0.81 | +5.53 | −0.27 |
| integration phase, model / `.noise` (uV rms) | 596.6 / 600.0 | 500.3 / 468.4 | 853.4 / 901.1 |
| integration phase error (%) | −0.57 | +6.80 | −5.29 |
| `noise_error_pct`, the row (limit 15%) | 0.81 | 6.80 | 5.29 |
| Q_cds, model (e) | 74.9 | 73.9 | 91.0 |
| read noise, model / transistor estimate (e) | 110.0 / 110.3 | 105.9 / 102.6 | 125.2 / 128.9 |
| reset charge Q_reset, model (e) | 396 | 344 | 476 |

These figures come from the `model` bench of the CI run named in Results (revision 208583e). Its transistor estimate of the read noise is Q_cds from `.noise` with the two kT/C terms, without the junction shot noise and the unsettled reset charge that the `noise` bench adds, so at fast_hot it reads 128.9 e against the 131.2 e of the `read_noise` row.

![Model against .noise](figures/model_noise.png)

The reset and integration spectra of the model against `.noise` at tt, with the integrated figures in the legend, from `signoff sim signoff/hawcol.toml model --corner tt` at revision 050fe01 (`make figures`), with the core extracted and the other blocks schematic. Below about 100 Hz the transistors' integration spectrum flattens on the bench's 100 GOhm hold resistor while the model's keeps rising, which the weighting of the double-sampled read removes.

The amplifier of the model has one pole, which holds while the compensation zero lies well above the crossover. The planted fault `ota_null_resistor_long` (the Miller null resistor ten times too long) moves that zero to about 3 MHz. The transistors' integration noise at fast_hot then rises by about 70% while the model moves by about 10%, and the row fails at every corner, with 39.7 to 46.6%. With the model bench and amplifier of revision 3b0b46f and the patch applied in a scratch copy, it read 38.51, 35.88 and 33.35%.

### Errors of a read

| `model` bench, extracted core | tt | slow_cold | fast_hot |
|---|---|---|---|
| conversion gain q/Cf (uV/e) | 7.96 | 6.77 | 9.38 |
| gain error against 20 fF (%) | −0.59 | −15.45 | +17.09 |
| offset at zero trim, nominal devices (mV) | 1.31 | 1.86 | 0.46 |
| trim step (mV per code) | 2.01 | 1.73 | 2.58 |
| residual of the two-pass search at nominal (mV) | 1.31 | 0.12 | 0.46 |
| INL from the static transfer (%) | 0.0037 | 0.0076 | 0.0266 |

The INL comes from the amplifier's static transfer. The hold current of the integrator sets `out` across the swing, and the column voltage that the amplifier needs at each level gives the charge through Q / Cf = (v − v0) − G (v_col(v) − v_col(v0)). The `inl` bench, a transient ramp, reads 0.0049, 0.0077 and 0.0699%. The difference at fast_hot is the integrator's lag and the junction leakage at 125 C, which a static transfer does not see.

### Records

The records that are too long for CI come from the model with `make records`, and are written with the command and revision that made them, failed runs included.

- doc/records/model_temperature.md: the `model` bench at -40, 0, 27, 85 and 125 C at each corner's process, supply and R and C corners. The model's read noise stays between 89 e (fast_hot at -40 C) and 148 e (slow_cold at 125 C), and the model's larger phase error stays at or under 8.9%. doc/records/model_inl.csv holds the nonlinearity curve of every point.
- doc/records/offset_draws.md: 200 mismatch draws at each corner of the `offset_draws` bench (signoff/records/hawcol_records.toml), which takes the offset of the extracted core at code 16, its trim step, and the offset of the schematic comparator in the same draw from simulations, and applies the model's two-pass search. The largest offset before trim is 7.43, 8.14 and 6.34 mV at tt, slow_cold and fast_hot (standard deviation 2.39, 2.47 and 2.30 mV), and the largest residual after trim is 1.99, 1.69 and 2.39 mV, about one trim step. No draw left a residual over 6 mV. The residual includes no noise and no settling, which the `calibration` row of CI covers on 30 draws of the whole wake-up.
