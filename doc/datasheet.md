# Hawcol datasheet

Hawcol reads one column of 16 passive pixels in SKY130 for automotive and industrial machine-vision imagers. A capacitive transimpedance amplifier (CTIA) integrates the selected pixel's photocurrent on a 20 fF MIM feedback capacitor (Cf), and the column ADC reads each pixel as the difference of two samples of the amplifier output. The difference removes the noise charge frozen on the column when the amplifier reset opens, the reset pedestal and the residual offset. The amplifier is a two-stage Miller op-amp biased by a beta-multiplier reference. Its input offset is trimmed by a 5-bit bipolar current DAC, which the trim logic `hawcol_ctrl` sets at every wake-up by a successive-approximation search on the decisions of a StrongARM comparator. The search runs twice, the second time with the comparator inputs exchanged and its decision inverted, and the two codes are averaged, so the comparator's own offset cancels. The column runs from 1.8 V and powers down between frames. Its core (`hawcol_core`), its comparator (`hawcol_comp`) and its pixels, in pairs (`hawcol_pixel_pair`), are each drawn by a placement script and signed off as extracted from their layouts.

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
                        │                 trim[4:0], search       ┌──────────────────┐
                        │   hawcol_ctrl (SV) ───┴── cmp_clk, swap►│ hawcol_comp      │
                        │   wake, clk, rst_n, rst_in ◄── cmp ─────┤ StrongARM        │
                        │   pd, amp_rst, ready, clip              └──────────────────┘
                        └─ hawcol_core (drawn): ota, bias, trimdac, Cf, Miller capacitor, reset switch
```

`hawcol_core` contains the amplifier, the bias, the trim DAC, Cf, the 4.0 pF Miller capacitor and the reset switch. The reset switch is a T-switch whose middle node is held at `vref` while it is open. `hawcol_column` adds the 16 pixels, the 0.2 pF column wire, the comparator and the interface buffers. The comparator's two inputs see matched sources: `vref` arrives through its 1 kOhm onto a 0.25 pF MIM capacitor in the comparator, and `out` through a 1 kOhm resistor in the comparator onto another 0.25 pF, so that the kick of the comparator's tail moves both inputs alike and the exchange of inputs also cancels what it leaves. The trim DAC holds a quarter-step cell that raises `out` by a quarter of a trim step while `search` is high, during the two search passes only. `hawcol_ctrl` is SystemVerilog, routed by the kit's OpenROAD flow, and is placed outside the column.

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
| pd, amp_rst, search, cmp_clk, swap, trim0..4 | input | from `hawcol_ctrl`, each through a `sky130_fd_sc_hd__buf_2` on `vccd` |
| cmp | output | comparator decision to `hawcol_ctrl`, through a `sky130_fd_sc_hd__buf_2` on `vccd` |

The interface buffers run from `vccd`, so their leakage stays out of the analog power-down current. The photodiodes are not part of the IP. The benches model each as a 20 fF kit junction diode (`sky130_fd_pr__diode_pw2nd_05v5`) with a photocurrent source across it.

### hawcol_ctrl

| port | direction | function |
|---|---|---|
| clk | input | sequencing clock |
| rst_n | input | asynchronous reset, active low, which sets `pd`, sets the trim code to 16 and clears `search`, `ready` and `clip` |
| wake | input | level held high through the frame, read through a two-stage synchroniser |
| rst_in | input | the imager's amplifier reset request |
| cmp | input | comparator decision, high when `out` is above `vref` with `swap` low |
| pd | output | power-down of the bias and with it of every analog block, active high |
| amp_rst | output | amplifier reset, high while `ready` is low and equal to `rst_in` while `ready` is high |
| search | output | high while a search pass runs, from the first trial of pass 1 to the last decision of pass 2; the trim DAC's quarter-step cell raises `out` while it is high |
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
| search pass 1, 5 bits at 5 cycles a bit | 25 | 2.5 us | `search` high, `swap` low, first code c1 |
| search pass 2, inputs exchanged | 25 | 2.5 us | `search` high, `swap` high, decision inverted, second code c2 |
| average (c1 + c2 + 1) / 2 rounded down, settling | 5 | 0.5 us | `search` and `swap` low, `ready` rises at the end |
| total | 87 | 8.7 us | |

`wake` can rise up to one clock period before the first edge that samples it, so the wake-up takes 8.7 to 8.8 us at 10 MHz. Each pass starts from code 16 and tries the bits from the most significant down. Each trial code settles for four cycles, `cmp_clk` is then high for one cycle, and the decision is taken at the edge that ends it. The same edge applies the next trial code. While `search` is high, out sits about a quarter of a trim step higher than the code alone sets (0.23 step in the `trim` bench), so each pass stops on a code a quarter step lower in `out`, and once `search` falls the residual of the averaged code is centred on zero rather than lying between zero and one step above it. A pass that ends on code 0 or 31 sets `clip`.

![Wake-up and calibration](figures/wakeup.png)

The wake-up waveform from the rise of `wake` through both search passes to the rise of `ready`, from `signoff sim signoff/hawcol.toml calibration --corner tt --samples 0` at revision 050fe01 (`make figures`), with the core extracted and the other blocks schematic.

The fall of `wake`, in any state, enters power-down. At the third rising edge of `clk` after the fall, 0.2 to 0.3 us later, `pd` rises, `ready`, `search`, `cmp_clk` and `swap` are cleared, and `amp_rst` is held high. The clock must run until then. The trim code and `clip` are held through power-down. A fall of `wake` during the wake-up aborts it, and the next rise runs the whole sequence again from code 16.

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

An overexposed pixel does not disturb the next read. In the `overexposure` bench a pixel lit at a hundred times full scale (96 to 100 times the metered charge of the full-scale pixel, which at fast_hot carries its dark current too) drives `out` to the supply and takes `col` 0.57 to 0.72 V below its virtual ground. The amplifier reset that ends its window brings both back before the next release, and a pixel at half of full scale read next is within 0.284, 0.278 and 3.49 mV of its charge at tt, slow_cold and fast_hot, judged as the `readout` row judges a pixel (`overexposure_recovery`, limit 16 mV, run named in Results).

### Column ADC

The two samples and their timing are part of the IP's interface. The column ADC must take both samples on its 0.5 pF sampling capacitor and subtract them. Its own sampling noise, about 16 e rms for the two samples referred to the input, lies outside the IP and is not part of the read-noise figure.

### Charge transfer

A pixel can also be read by charge transfer after a global exposure. Every pixel leaves reset together at the global release, collects charge on its own photodiode for an exposure T_exp that the imager sets, and is then read in turn, so the mode is a global reset with a rolling read. The read is a double sample like the direct read, but the select closes only after the reset sample, so the whole charge of the diode moves onto Cf between the two samples. After every pixel of the column has had its first read, each is reset, released and read again with the same sequence, and its value is the first difference minus this reference difference. The reference removes what the two reads share: the select's channel charge, the charge of the reset switch's release, the offset of `vpix` against `vref` and the leakage of the column. The column ADC or the imager must store both differences.

`vpix` is 0.7 V in this mode and 0.5 V in direct integration. A diode reset to 0.7 V has about 0.4 V of swing before the reset switch at V_ab begins to take charge from it, twice what a diode reset to the column's 0.5 V has. A dark first read therefore takes `out` down to about 0.27 V, and the reference read takes it to the same level, so the gain error that the open-loop gain leaves there (Budgets not met) is nearly the same in both reads and cancels in the value.

The pixel's reset switch is also its anti-blooming drain. The row driver holds `prst` of every pixel out of reset at V_ab = 0.4 V, in both read modes, so that the reset switch drains an overexposed diode into `vpix` before its select switch begins to conduct from the column. The reset switch is a low-threshold sky130_fd_pr__nfet_01v8_lvt beside the sky130_fd_pr__nfet_01v8 select, which holds a clamped diode about 0.1 V higher than a standard device would. V_ab must come from a source that holds its level while the row driver's buffers switch (the benches use 100 Ohm).

| step of a charge-transfer read | time from the `amp_rst` fall of its window |
|---|---|
| global release, every `prst` to V_ab, before the first window | T_exp - 0.7 us before the first window's fall |
| pixel reset, before a reference read only | -0.35 to -0.2 us |
| pixel release, `prst` to V_ab, before a reference read | -0.2 us |
| `amp_rst` falls | 0 |
| reset sample, T_pre after the fall | 0.6 us |
| select closes, at the row driver's input, 0.1 us after the reset sample | 0.7 us |
| signal sample, T_cds after the reset sample | 1.7 us |
| `amp_rst` rises | 1.8 us |
| select opens | 1.9 us |
| next window's `amp_rst` fall | 2.3 us |

T_pre is 0.6 us and T_cds is 1.1 us in this mode, and a window is 2.3 us. T_exp runs from the global release to the first pixel's select edge, so pixel k of the read order is exposed for T_exp + k × 2.3 us, and the sixteenth pixel of a column 34.5 us longer than the first. The reference read is exposed from its own release to its select edge, 0.9 us, so the value is the charge collected over the pixel's exposure less the charge collected over those 0.9 us, and at the shortest exposures the imager must allow for that share.

A pixel whose first difference exceeds 0.5 V is saturated, and the imager must read it as full scale whatever its value. Far above the range a pixel clips `out` in its first read and in its reference read, because its photocurrent keeps flowing through the closed select, and the two clipped differences cancel, so without this rule a headlamp would read black. The first difference of a pixel at the top of the range stays below 0.5 V at every corner and crossing, and that of a pixel at the largest overflow current lies above it (rows `saturation_threshold` and `eclipse`).

#### Limits of the mode at each temperature

The `transfer` bench reads four pixels after a global exposure, with `prst` at V_ab and `vpix` at 0.7 V. Pixels 0 and 3 are at the top of the range, pixel 1 at the top of the range against the nominal gain, and pixel 2 at half of the range, and each light is set from the charge that its pixel must collect by its own select edge. Up to 70 C pixels 0 to 2 are read in the first three windows after 6 us of exposure and pixel 3 in the sixteenth window, 40.5 us after the release, and every reference follows every first read. Above 70 C the four pixels are read in consecutive windows after 1.5 us of exposure, with each light lowered by the dark current that the bench estimates from the temperature. The other twelve pixels carry the largest overflow current of the temperature through the whole run, and one of them, the eclipse pixel, is read with its reference between pixels 2 and 3.

Each value is judged against the charge that its photodiode collected from its release to its select edge, less the charge collected over the same stretch of its reference read. The collected charge is the metered photocurrent and the diode's own junction current. `transfer_error` judges the pixel at the top of the nominal-gain range against the nominal 20 fF, so Cf's spread of about -15% to +18% counts in full. `transfer_own_gain_error` judges every pixel against the gain of pixel 2 of the same read, so Cf's spread drops out and the charge that the reset switch takes from the brightest pixels still counts. The clamp's loss is the share of the brightest pixel's charge that its value lacks against that gain.

| charge transfer, over every corner run at the temperature | -40 C | 27 C | 125 C |
|---|---|---|---|
| process and capacitor corners | slow_cold (ss, high R and C), ss_low_rc, ff_low_cold, ff_high_cold | tt, sf, fs, ss and ff with high and with low R and C | fast_hot (ff, low R and C), ss_hot, ff_low_hot at 1.62 V, ff_high_rc, ss_low_hot |
| pixels read after one exposure | 16 | 16, up to 70 C | 1 under the dark-charge rule, 4 in the bench |
| T_exp of the bench | 6 us | 6 us | 1.5 us |
| range against the part's own gain, charge of the brightest pixel (fC) | 8.0 | 7.0 | 6.5, of it 4.1 fC dark charge |
| worst error against the part's own gain, limit 16 mV (mV) | 1.84 (ff_low_cold) | 5.66 (sf) | 11.29 (fast_hot) |
| largest clamp loss of the brightest pixel (%) | 0.22 (ff_low_cold) | 1.65 (sf) | 1.73 (ff_high_rc) |
| range against the nominal gain (fC) | 1.5 | 1.5 | 1.7, of it about 1.4 fC dark charge |
| worst error against the nominal gain, limit 16 mV (mV) | 13.73 (ff_low_cold) | 13.49 (ff_low_room) | 13.57 (fast_hot) |
| largest overflow current of a neighbour or the eclipse pixel (nA) | 20 | 100 | 100 |
| largest first difference of a pixel at the top of the range (mV) | 286 (ff_low_cold) | 207 (ff_low_room) | 347 (ff_low_hot) |
| smallest first difference of the eclipse pixel (mV) | 1047 (ff_high_cold) | 1119 (ss_low_room) | 1116 (ss_low_hot) |
| dark current of the photodiode (pA) | 0.42 | 0.5 | 384 |
| longest T_exp, dark charge of the last pixel under a tenth of the range | 1.9 ms | 1.4 ms | 1.7 us, one pixel |
| shortest T_exp that keeps a pixel at 100 times the range within the overflow current | 40 us | 7 us | none, 26 times the range at 1.7 us |
| shot noise of the dark charge at the longest T_exp (e rms) | 71 | 66 | 64 |

These figures come from `make crossings` at revision 0bfcf25 (whose circuits and benches are those of revision 7cff101) and from the `transfer` bench at tt, slow_cold and fast_hot in the CI run at revision 5604438, with the core extracted and the other blocks schematic, that is with the amplifier, DAC and comparator before their rebuild for noise and calibration; the table was not drawn again. With every block drawn and extracted (revision 966153d) `make crossings` held every charge-transfer row at all 13 of its crossings, with an error against the nominal gain of at most 14.5 mV, against the part's own gain of at most 8.5 mV, a first difference at the top of the range of at most 340 mV and an eclipse pixel of at least 1051 mV (doc/crossings.rst), and the CI run named in Results gives the three corners in Results. Each worst figure is taken over every corner of its column. The rows `transfer_error`, `transfer_own_gain_error`, `transfer_range`, `eclipse` and `saturation_threshold` hold at every one of those corners.

At 27 C the clamp sets the range against the part's own gain at sf, whose photodiode is 15.4 fF against 20.0 fF at tt, so 7 fC takes it furthest towards the reach of the reset switch at V_ab. At -40 C the clamp takes almost nothing from 8 fC, and the overflow limit of 20 nA comes from the kit diode's model, which stops a transient near 0.1 V of forward bias (doc/notes/photodiode_forward_bias.md). At every temperature the range against the nominal gain is Cf's: the ff and ss corners with low capacitors read 17.6% high, so 1.5 fC is about what 16 mV allows.

At 125 C the photodiode's dark current of 384 pA fills a dark pixel at about 20 mV/us. A tenth of the range then passes in 1.7 us, so only the first pixel of an exposure keeps its dark charge under a tenth of the range, and no T_exp both meets that rule and keeps a pixel at 100 times the range within 100 nA. The bench reads four pixels in consecutive windows after 1.5 us of exposure, beyond that count, so its last pixel collects 4.1 fC of dark charge, and every row still holds, since the dark charge is metered as charge. The dark charge's shot noise is not part of the read noise and adds to it in quadrature: 64 to 71 e at the longest T_exp, and 160 e for the 4.1 fC of the bench's last pixel at 125 C. The mode's read noise meets its 180 e at every corner, but at 125 C it misses at the crossings with the high capacitance corner and at ff_low_hot, so it is stated to 100 C over every corner (Results).

At -40 C and 27 C the dark current is the model's junction current at 0.3 to 0.7 V, under 1 pA, most of it ngspice's gmin of 1 pS across the junction, so the longest T_exp there is a bound from the simulation rather than from the kit's diode.

A full column reads by charge transfer up to 70 C with the limits of 27 C. `signoff sim signoff/hawcol.toml transfer --corner fast_hot,slow_cold --at temp=70,85,100` at revision 7cff101 gave an own-gain error of 12.8 mV at the ff corner with low capacitors at 70 C, with a clamp loss of 3.1%, and 0.7 mV at the ss corner with high capacitors, with 0.17 fC of dark charge on the sixteenth pixel. `signoff sim signoff/crossings/hawcol_crossings.toml transfer --corner ss_hot,ff_low_hot,ff_high_rc,ss_low_rc --at temp=70` at revision 51de528, with the same circuits, held every transfer row at the other process and capacitor corners of 70 C too, with an own-gain error of at most 9.2 mV (ff_high_rc) and a nominal-gain error of at most 12.8 mV (ff_low_hot). With the limits of 27 C at 75 C the ff corner gave 16.0 mV and at 85 C 30.8 mV (doc/notes/transfer_exposure.md), because the low-threshold reset switch conducts into a diode that waits near the top of the range for 40 us. Above 70 C the column reads four pixels after one exposure of 1.5 us in consecutive windows, which the same runs show at 85 C and 100 C (own-gain errors of 3.5 and 4.8 mV at the ff corner), and fewer where the dark-charge rule allows fewer.

| temperature | dark current (pA) | pixels after one exposure of 1.5 us, dark-charge rule | pixels stated |
|---|---|---|---|
| 85 C | 14.9 | 16 | 4 |
| 100 C | 53.0 | 5 | 4 |
| 115 C | 178 | 1 | 1 |
| 125 C | 384 | 1 | 1 |

The dark currents at 85 C and 100 C come from the runs above, and at 115 C from the same bench at revision 2bd8374 (`--at temp=115`).

#### Gain calibration

Cf sets the gain of every read of a column, so an uncalibrated value carries Cf's gain error of up to 18%, and the range against the nominal gain is about a fifth of the range against the part's own gain. The error is the same for every pixel of the column at a temperature, so it is a gain of the column rather than fixed pattern noise of the pixels. An imager calibrates it once for each part, for example from a flat field at about half of the range with the exposure known, by scaling each column's values to the mean of the columns or to the charge that the known light gives, and again where the temperature moves Cf. The values are then held to the ranges against the part's own gain.

The direct read remains the main mode. The `settling` row uses charge transfer of a 0.5 V step with the other pixels in reset and the read pixel's `prst` at 0 V, so that the clamp does not shrink the step.

## Offset and trim

The trim DAC steers binary-weighted current units (1, 2, 4, 8 and 16) between the two drains of the amplifier's input pair, and one fixed unit makes code 16 zero trim. A quarter-step cell, two unit devices in series, adds half a unit to one drain while `search` is high and goes to ground otherwise, which raises `out` by 0.23 step during the search. The calibration bench runs the whole wake-up with the trim logic over 30 mismatch samples at each corner, and takes the offset before trim at code 16 just before `search` rises. It takes the residual offset as the mean of `out` minus `vref` over 0.5 us, starting 1 us after `ready` rises. The trim bench sets every code on nominal devices in the follower and reads the shift of `out` from its level at code 16.

| offset and trim | tt | slow_cold | fast_hot |
|---|---|---|---|
| offset before trim, largest of 30 mismatch samples (mV) | 6.2 | 5.2 | 10.7 |
| residual after calibration, largest of the 30 (mV) | 2.13 | 1.07 | 2.87 |
| residual, largest in steps of its own sample | 0.81 | 0.52 | 0.74 |
| residual, mean / standard deviation of the signed values (mV) | +0.66 / 0.99 | -0.11 / 0.60 | -0.13 / 1.26 |
| samples on the ideal code / one below / one above | 19 / 11 / 0 | 28 / 1 / 1 | 26 / 1 / 3 |
| aim of the residual, 0.75 step + 1 mV with the `trim` bench's step (mV) | 2.98 | 2.54 | 3.84 |
| trim step (mV per code) | 2.63 | 2.06 | 3.78 |
| shift of `out` at code 0 (mV) | +42.3 | +33.1 | +60.4 |
| shift of `out` at code 31 (mV) | -39.4 | -30.7 | -56.9 |
| shift of the quarter-step cell while `search` is high (steps) | 0.233 | 0.232 | 0.228 |

The trim range is the smaller of the two shifts. It and the residual offset after calibration are rows of the results below. The residual after calibration and the shift at code 31 are the `offset_residual` and `trim_range` rows of the run named in Results, with every block extracted. The other figures come from `signoff sim signoff/hawcol.toml calibration --corner CORNER` and the same of `trim` at revision d1d66a1, whose circuits, layouts and benches are those of that run and which give those two rows as it does; the offset before trim, the residual in steps, the mean, the standard deviation (of the sample) and the code counts come from `python3 -m hawcol.offset --summary` over the 30 sample folders of each corner. The offset before trim is larger than with the earlier amplifier (5.5, 4.6 and 9.6 mV), since the mismatch of the mirror loads' source resistors adds to it; the trim range covers it at every corner. The calibration bench prints each sample's two pass codes, final code, trim step and the code an ideal search would choose, and doc/notes/calibration_residual.md traces what set the residual: the comparator's weak decisions at a loose simulator tolerance, now mended; the search's own bias of up to one step, which the quarter-step cell centres; and the kick of the comparator's tail, which the matched sources at its inputs remove at slow_cold and fast_hot. At tt the kick still leaves a mean residual of +0.66 mV (+0.25 step), and 11 samples of 30 end a code below the ideal.

## Read noise

The read noise is an estimate from `.noise`, because ngspice has no periodic noise analysis. The `noise` bench holds the integrator's operating point with a noiseless 100 GOhm resistor across Cf and returns the measured column leakage with a noiseless DC source. It fails unless `out` sits within 10 mV of the reset level. The read noise of a direct read in electrons is

sqrt(Q_cds² + Q_unsettled² + kT·Cf + kT·C_pd) / q

at the corner's temperature, where Cf and the photodiode capacitance C_pd are measured by the bench.

Q_cds is Cf times the integrated output noise of the integrator, weighted by |1 - exp(-j2πf·T_cds)|², the transfer function of the difference of two samples T_cds apart. The integrator is taken with the reset open, pixel 0 selected with its `prst` at V_ab and every load present, and the sweep runs from 1 Hz to 1 GHz at 200 points a decade. ngspice's BSIM4 gives the junction leakage of a transistor no shot noise, while the kit diode's leakage has it, so the bench adds a noise current of 2qI on `col` for the part of the measured column leakage that is not the photodiode's, and Q_cds includes it (`junction_shot_e`). The frozen reset charge Q_reset, C_col times the follower's integrated column noise, drops out of the difference of the two samples only as far as it has settled into `out` by the reset sample. The bench takes the integrator's step response from its transimpedance and adds the part still unsettled after T_pre as Q_unsettled. The difference of the two samples cancels both kT/C terms in direct integration, but the estimate keeps them, so the figure is an upper estimate. The injection rows of the results show the cancellation on transistors, since a charge injected onto the column at the release moves each sample but hardly moves their difference.

A charge-transfer value is the difference of two such reads of the same pixel, so its read noise counts Q_cds at the mode's T_cds of 1.1 us and Q_unsettled twice in power, kT·C_pd twice (one reset for each read) and kT·Cf once.

| `noise` bench, every block extracted | tt | slow_cold | fast_hot |
|---|---|---|---|
| C_col, capacitance on the amplifier input (fF) | 304 | 312 | 302 |
| noise gain 1 + C_col/Cf | 16.2 | 14.2 | 19.0 |
| column leakage, pixel 0 selected (pA) | 0.06 | 0.01 | 494.3 |
| of it the transistors' junctions (pA) | 0.02 | 0.01 | 110.6 |
| Q_cds at T_cds 1.0 us (e) | 62.7 | 55.6 | 89.9 |
| of it the shot noise of the transistors' junctions (e) | 0.3 | 0.2 | 24.3 |
| Q_reset (e) | 405 | 331 | 500 |
| part of Q_reset unsettled after T_pre (%) | 1.29 | 1.48 | 1.39 |
| Q_unsettled (e) | 5.2 | 4.9 | 7.0 |
| kT/C of Cf (e) | 56.9 | 54.5 | 60.0 |
| kT/C of the photodiode (e) | 56.9 | 52.8 | 61.1 |
| read noise, direct read (e), `read_noise` row | 102.1 | 94.1 | 124.4 |
| Q_cds at the charge-transfer T_cds of 1.1 us (e) | 63.5 | 56.2 | 92.3 |
| read noise, charge transfer (e), `transfer_read_noise` row | 133.5 | 122.1 | 168.0 |

These figures come from the `noise` bench of the CI run named in Results, with the core, the comparator and the pixel pairs extracted. doc/notes/noise_bench.md describes the two added terms and shows that the junction term holds no channel current. The amplifier's tail at eight units with a 4.0 pF Miller capacitor, its degenerated mirror loads and the bias at eight units brought Q_cds from 75.7, 69.2 and 100.2 e (CI run at 5604438) to 65.2, 57.5 and 92.4 e on the generic core drawing (CI run at 606118f), and the core drawn by placement, with 5.4 fF of wiring on `col` in place of 66 fF, to these figures; the aims of 60 e and 83 e stay unmet (doc/notes/amplifier_noise.md). The shot noise of the dark charge that a pixel collects over its exposure is stated beside it in Charge transfer.

The bench also prints the five largest contributors in ngspice's per-device noise summary of the integrator over 10 kHz to 1 MHz, with the fingers of each extracted device merged. The table gives them at tt and fast_hot from the same runs.

| contributor, share of the band's output noise power (of it in 1/f) | tt | fast_hot |
|---|---|---|
| input pair, `col` side (pfet_01v8_lvt, gate `col`) | 30.1% (14.9%) | 2.3% (1.0%) |
| input pair, `vref` side (pfet_01v8_lvt, gate `vref`) | 17.9% (9.0%) | 1.3% (0.6%) |
| source resistor of the output-side mirror load (res_high_po_1p41) | 7.1% (0%) | under 0.8% |
| mirror load on the output side (nfet_01v8_lvt, `trima` to its resistor) | 6.8% (0.3%) | under 0.8% |
| source resistor of the diode-side mirror load (res_high_po_1p41) | 6.2% (0%) | under 0.8% |
| the bias's diode (nfet_01v8, gate `vbn`) | under 6.2% | 0.8% (0.5%) |
| shot noise of the selected photodiode's dark current | under 6.2% | 71.7% (0%) |
| shot noise of the transistors' junctions (bench source) | under 6.2% | 19.2% (0%) |
| shot noise of the transistors' junction leakage on `col` (the bench's `rshot`) | under 4.6% | 19.0% (0%) |

At tt the four devices of the input pair and the mirror loads carry 82.8% of the band's power, and about a quarter of theirs (21.0 of the 82.8 points) is 1/f noise, most of it in the input pair. At fast_hot the shot noise of the column's leakage carries 89.8%, the photodiode's dark current 70.8 points of it. The band's total is 0.280 mV rms at `out` at tt and 1.224 mV rms at fast_hot.

![Output noise spectrum](figures/noise_spectrum.png)

The integrator's output noise spectrum with the terms of the model that make it up, from `signoff sim signoff/hawcol.toml model --corner tt` at revision 050fe01 (`make figures`), with the core extracted and the other blocks schematic.

## Results

Every figure in this section comes from one run of `.ci/run` on a clean clone of revision c6dce26 with an empty HOME (986 s, exit 0), which ran `signoff run` on signoff/hawcol.toml, signoff/hawcol_comp.toml, signoff/hawcol_core.toml and signoff/hawcol_pixel_pair.toml. In signoff/hawcol.toml the core, the comparator and the eight pixel pairs are simulated as extracted from their layouts with capacitance only, while the kit buffers, the bench's own sources, resistors and capacitors and the trim logic (in Icarus through `d_cosim`) are not drawn; the report of `signoff` labels most rows "on the schematic" for that reason. Rows marked "extracted" mean every drawn block extracted. The `model_noise` row compares the model, fitted in the same run, with the transistors. A blank cell is a corner at which the row is not judged.

| row | figure | limit | tt | slow_cold | fast_hot | bench | basis | status |
|---|---|---|---|---|---|---|---|---|
| `read_noise`, `read_noise_typical` | read noise (e rms) | 180 max, stretch 120 max at tt | 102.1 | 94.1 | 124.4 | noise | extracted | met, stretch met |
| `offset_residual` | residual offset after calibration, largest of 30 mismatch samples (mV) | 6 max | 2.13 | 1.07 | 2.87 | calibration | extracted | met |
| `trim_range` | trim range (mV) | 24 min | 39.4 | 30.7 | 56.9 | trim | extracted | met |
| `comparator_decision` | wrong comparator decisions | 0 max | 0 | 0 | 0 | comparator | extracted comparator | met |
| `inl` | endpoint INL over the 0.8 V swing (%) | 0.5 max | 0.0022 | 0.0040 | 0.033 | inl | extracted | met |
| `settling` | charge-transfer settling to 1 mV (us) | 2 max | 0.864 | 0.872 | 0.895 | settling | extracted | met |
| `wakeup`, `wakeup_fast` | wake-up to `ready` (us) | 20 max, stretch 10 max | 8.75 | 8.75 | 8.75 | wakeup | extracted | met, stretch met |
| `powerdown_current` | `vdda` current in power-down (uA) | 1 max at fast_hot | | | 0.018 | powerdown | extracted | met |
| `active_current` | `vdda` current averaged over a pixel read (uA) | 500 max at tt | 438 | | | active | extracted | met |
| `phase_margin_follower` | phase margin in reset, as a follower (deg) | 45 min | 62.5 | 59.6 | 62.4 | stability | extracted | met |
| `phase_margin_integrate` | phase margin while integrating (deg) | 45 min | 97.6 | 94.6 | 100.3 | stability | extracted | met |
| `reference_startup` | reference start-up after a slow supply ramp and a fast power-down release (pass) | 1 min | 1.00 | 1.00 | 1.00 | startup | extracted | met |
| `frame` | 16-pixel frame, worst error (mV) | 16 max at tt | 0.556 | | | frame | extracted | met |
| `readout` | 4-pixel readout, worst error (mV) | 16 max | 0.517 | 0.433 | 6.88 | readout | extracted | met |
| `injection_difference` | shift of the pixel value under injected charge (mV) | 3 max | 1.53 | 1.79 | 1.54 | injection | extracted | met |
| `injection_samples` | smaller shift of the two samples under injected charge (mV) | 50 min | 90.8 | 92.3 | 87.9 | injection | extracted | met |
| `reset_pedestal` | reset pedestal (mV) | 2 max | 0.034 | 0.275 | 0.825 | injection | extracted | met |
| `model_noise` | model against `.noise`, larger error of the reset and integration phases (%) | 15 max | 7.80 | 13.75 | 9.23 | model | model against the extracted blocks | met |
| `transfer_error` | charge-transfer read of the pixel at the top of the range against the nominal gain, error (mV) | 16 max | 0.608 | 10.02 | 15.28 | transfer | extracted | met |
| `transfer_own_gain_error` | charge-transfer reads against the part's own gain, worst error (mV) | 16 max | 0.950 | 0.657 | 11.92 | transfer | extracted | met |
| `transfer_range` | charge of the brightest pixel read by charge transfer (fC) | 6 min | 7.02 | 8.02 | 6.50 | transfer | extracted | met |
| `eclipse` | first difference of a pixel at the largest overflow current (mV) | 500 min | 1301 | 1113 | 1480 | transfer | extracted | met |
| `saturation_threshold` | largest first difference of a pixel at the top of the range (mV) | 500 max | 143.7 | 165.0 | 320.6 | transfer | extracted | met |
| `overexposure_recovery` | pixel read after one at a hundred times full scale, error (mV) | 16 max | 0.284 | 0.278 | 3.49 | overexposure | extracted | met |
| `transfer_read_noise` | read noise of the charge-transfer mode (e rms) | 180 max | 133.5 | 122.1 | 168.0 | noise | extracted | met |

The rows `injection_difference`, `injection_samples`, `reset_pedestal`, `transfer_error`, `transfer_own_gain_error`, `transfer_range`, `eclipse`, `saturation_threshold`, `overexposure_recovery` and `transfer_read_noise` are the project's own rows in signoff/hawcol.toml, and the others are limits of signoff/hawcol.limits.toml. The benches with the trim logic run at a 20 ns largest time step, since the cosimulation wrapper holds each input of the logic at its last known level while the bridge reads it as unknown; before that, the cosimulated logic once counted one clock edge twice at fast_hot and the wake-up read one clock short (doc/notes/wakeup_cycle.md). The integrating phase margin is read at the core's pins, where the input pair's gate capacitance bridges `vref` to `col`, so it reads a few degrees high.

The trim logic is judged without process corners.

| row | figure | limit | result | bench | basis | status |
|---|---|---|---|---|---|---|
| `logic_bench` | failures of the self-checking bench | 0 max | 0 | logic | RTL in Icarus | met |
| `logic_reset` | outputs unknown after reset | 0 max | 0 | logic | RTL in Icarus | met |
| `flow_setup` | worst setup slack (ns) | 0 min | 8.37 | flow | routed logic | met |
| `flow_hold` | worst hold slack (ns) | 0 min | 0.104 | flow | routed logic | met |
| `flow_violations` | routing and DRC violations | 0 max | 0 | flow | routed logic | met |

The routed logic is timed at the kit's ss -40 C 1.60 V and ff -40 C 1.95 V libraries with a 5% derate, because the kit ships no Liberty at 1.62 V or 1.98 V.

Each drawn block alone is judged by its own configuration, and each had no DRC error in the KLayout deck or in Magic's full rules, matched in LVS and passed the LEF check.

| row | figure | limit | tt | slow_cold | fast_hot | bench | basis | status |
|---|---|---|---|---|---|---|---|---|
| `core_phase_margin` (signoff/hawcol_core.toml) | follower phase margin of the core alone (deg) | 45 min | 66.1 | 62.2 | 66.7 | core_loop | extracted core alone | met |
| `comp_decision` (signoff/hawcol_comp.toml) | wrong decisions of the comparator alone | 0 max | 0 | 0 | 0 | comparator | extracted comparator alone | met |
| `pixel_settling` (signoff/hawcol_pixel_pair.toml) | charge-transfer settling through the pixel pair (us) | 2 max | 0.864 | 0.872 | 0.895 | settling | extracted, every block | met |

With these results the four configurations end SIGNOFF PASS, and the six planted faults were caught (the logic bench with 147 failures, the comparator-decision row with 9 wrong decisions, the `model_noise` row at every corner with 34.3 to 55.8%, and LVS of the core, the comparator and the pixel pair).

![INL over the swing](figures/inl.png)

The endpoint INL of the charge-to-voltage transfer over the 0.8 V output swing, from `signoff sim signoff/hawcol.toml inl --corner tt` at revision 050fe01 (`make figures`), with the core extracted and the other blocks schematic.

The three corners do not reach every combination that the operating conditions allow. The crossings (ss at 125 C, ff at 1.62 V and 125 C, sf and fs, passives against transistors) were run once outside CI with `make crossings`, each block's shortest bench at each, and the `transfer` bench also at every other process and capacitor corner of each temperature (doc/crossings.rst). The run at revision 966153d, whose circuits and layouts are those of the CI run named in Results, with every block extracted, held every row of the check at every crossing except one. The charge-transfer read noise missed its 180 e at 125 C at ss_hot with 184.4 e (186.2 e with the generic core drawing), from kT/C of the larger capacitors at the high capacitance corner and the dark current's shot noise; ff_high_rc and ff_low_hot gave 176.2 and 169.1 e. `signoff sim signoff/crossings/hawcol_crossings.toml noise --corner ss_hot --at temp=100` at revision 966153d gave 164.0 e, so the mode's read noise is stated to 100 C over every corner, and the case stands in signoff/pending. The tt-only stretch bound of the read noise, which a single-bench run judges at every corner, is printed as missed at the three hot crossings, where direct integration gave at most 138.1 e against its 180 e. The open-loop gain at the crossings was last run with the second-stage drive of revision 3b0b46f on the generic core drawing: it held 72 dB at 0.5 V at every crossing but ff_low_hot (71.1 dB), and at 1.62 V and 125 C the output source has 0.32 V left with `out` at 1.3 V and runs near triode, so ff_low_hot gave 63.3 dB and ss_hot 68.2 dB there (doc/crossings.rst).

## Drawn blocks

Each analog block is drawn by a klayout.db script in layout/ that places its devices by explicit coordinates, group by group, and wires each net where it lies. The figures below come from the CI run named in Results.

| block | area (um2) | wiring capacitance (fF) | matching |
|---|---|---|---|
| `hawcol_core` | 13,048 | 1,950 | input pair ABBA over BAAB with two dummies at each end on one tail diffusion, mirror loads interdigitated, DAC units, quarter-step cell, tail and bias mirrors in one common-centroid array |
| `hawcol_comp` | 1,506 | 137 | input pair a cross-quad with two dummies at each row end, latch, exchange switches, isolation resistors and input sources mirror images about one axis |
| `hawcol_pixel_pair` | 98 | 7.9 | two pixels mirrored about their shared column drain |

In the core the Miller capacitor covers the mirror loads and the second stage and none of the matched array, with the nulling resistor beside it, and Cf, the reset switch and the `col` and `vref` wires lie beside the input pair under fill-blocking layers. A `vss` bus lies between `vref` and `out` in the reset switch, and a supply wire or bus lies between `vref` and `col` wherever they run together. doc/notes/core_layout.md has the floor plan and the couplings against the earlier generic drawing. The comparator's drains carry 5.72 and 5.70 fF, since the comparator's threshold moves by about 14 mV for each fF of difference between them at tt, and its row judges decisions at 0.5 mV (doc/notes/comp.md). The pixel pair is drawn at a 7 um pixel pitch, 7 by 14 um, on one diffusion that runs `vpix`, reset, diode node, select, `col` and back, with each pixel's photodiode site left free (doc/notes/pixel_pair.md).

![hawcol_core layout](hawcol_core_layout.png)

![hawcol_comp layout](hawcol_comp_layout.png)

![hawcol_pixel_pair layout](hawcol_pixel_pair_layout.png)

The three layouts of revision c6dce26, plotted by layout/plot.py from their GDS (`make plot`).

## Budgets not met

Every row is met, but these budgets of the plan are not. Each stands in signoff/pending under a key of its own.

| budget | figure | key in signoff/pending |
|---|---|---|
| open-loop gain of 72 dB over the output range in use, 0.24 to 1.3 V | 72 dB holds from the reset level to 1.3 V at every corner; at 0.24 V 71.6, 73.3 and 65.0 dB at tt, slow_cold and fast_hot | `budget_open_loop_gain` |
| Q_cds of 60 e at tt and 83 e at fast_hot | 62.7 and 89.9 e (75.7 and 100.2 e before the amplifier was rebuilt for noise, doc/notes/amplifier_noise.md) | `budget_q_cds` |
| bias under 10% of the Q_cds power | 8.7, 5.8 and 10.7% | `budget_bias_share` |
| active current of 370 uA at tt | 438 uA, inside the 500 uA limit: the tail and the bias at eight units for the read noise | `budget_active_current` |
| comparator offset of 10 mV at 3 sigma | standard deviation 5.71, 4.81 and 8.25 mV over 200 draws of the schematic comparator (doc/records/offset_draws.md) | `budget_comparator_offset` |
| core area of 12,000 um2 | 13,048 um2 as drawn by placement | `budget_core_area` |

The figures come from the CI run named in Results, with every block extracted, except the offset draws. C_col is 304, 312 and 302 fF, inside the 0.34 pF budget. The gain is the gain from `col` to `out` with `vref` held, which the stability bench reads with a current into `col` at 0.5 V, 1.3 V and 0.24 V and prints with the smallest as `gain_db`, and the common-mode gain apart. The second stage's drive is 324/2.5, with a saturation voltage of 0.13 V at fast_hot, and wider drives that reached 68.0 dB at 0.24 V at fast_hot took the follower's margin under 45 deg (doc/notes/amplifier_headroom.md). A charge-transfer read with `vpix` at 0.7 V takes `out` to about 0.27 V in a dark read, below the range that holds 72 dB at fast_hot, and the charge-transfer rows are met there with this gain, since the reference read shares most of the error.

| open-loop gain (dB), stability bench, every block extracted | tt | slow_cold | fast_hot |
|---|---|---|---|
| at the reset level, 0.5 V (`gain_low_db`) | 75.5 | 75.7 | 72.7 |
| at the top of the swing, 1.3 V (`gain_high_db`) | 75.4 | 74.5 | 73.5 |
| at the bottom of a charge-transfer read, 0.24 V (`gain_bottom_db`) | 71.6 | 73.3 | 65.0 |
| common-mode gain at the reset level (`cm_gain_low_db`) | 16.2 | 9.6 | 36.3 |
| lowest level of `out` that holds 72 dB | 0.26 V | below 0.24 V | 0.44 V |

The last row comes from a copy of the bench's step at 0.24 V with its target stepped in 10 mV steps at revision 3b0b46f, with the earlier amplifier, and was not run again (doc/notes/amplifier_headroom.md). The wider drive's gate sits below the mirror loads' at fast_hot, and the common-mode gain that it brings carries part of the tail's noise to `out` there (doc/notes/common_mode_gain.md). doc/notes/amplifier_noise.md gives the analysis of the amplifier's noise budgets.

## Open items

signoff/pending, printed by every CI run, lists what is open: the budgets above and one case of this design that misses at a crossing. Every block of the plan is built and drawn.

| item | state |
|---|---|
| `crossing_transfer_hot_read_noise` | The charge-transfer read noise at 125 C misses 180 e at the crossing ss_hot (184.4 e), outside CI; ff_high_rc and ff_low_hot give 176.2 and 169.1 e. At 100 C ss_hot gives 164.0 e, so the mode's read noise is stated to 100 C over every corner (Results, doc/crossings.rst). |

## Model of errors and noise

python/hawcol/model.py computes the output noise of the readout in its two phases and the errors of a read from a handful of coefficients, and the `model` bench fits those coefficients at each corner and holds the model against the transistors. The two spectra follow the reset phase and the integration phase of "Noise Characterization of CMOS Image Sensors" (Feruglio and others, section 4, equations 4 and 7). That paper was not at hand, so the forms below were derived for this circuit rather than copied from it.

### Equations

The amplifier is a Thevenin source behind an output resistance R_o. Its open-circuit gain A(f) = A0 / (1 + j f A0 / GBW) has one pole, its input noise e_n² = S_w + K / f^α is white with a 1/f part, and its output noise e_o² is the part of the second stage that the loop does not enclose. C_L is the load on `out` (the ADC capacitor, the comparator and the core's own wiring). With D = 1 + jωR_o·C_L, the column noise of the reset phase, where the T-switch (R_sw) joins `out` to the column (C_col), is

v_col = (A (e_n + e_ref) + e_o + D e_sw) / (A + D (1 + jωR_sw·C_col) + jωR_o·C_col)

and the output noise of the integration phase, with the noise gain G = 1 + C_col / Cf and the shot noise i_n of the selected photodiode's dark current, is

v_out = (A (e_n + e_ref) + e_o − (A − jωR_o·Cf) i_n / (jωCf·G)) / (1 + jωR_o (C_L + Cf) + (A − jωR_o·Cf) / G).

e_ref is the thermal noise of the source of `vref`, 4kT times the real part of the impedance that drives `vref`, and e_sw that of the T-switch. The `model` bench measures that impedance with a unit current into `vref` at 1 kHz and prints it as `r_ref_kohm`, which reads 1.000 kOhm, the bench's 1 kOhm source, at every corner in the runs named under the coefficients. The reset charge is C_col times the integrated column noise, and Q_cds is Cf times the integrated output noise weighted by |1 − exp(−j2πf·T_cds)|². The model's read noise adds kT·Cf and kT·C_pd to Q_cds in quadrature, as the `noise` bench does.

### Coefficients

The `model` bench simulates the core's amplifier alone as a follower (reset closed, the ADC capacitor and the comparator on `out`, trim code 16) for its noise and output impedance, and the column around it for the amplifier's gain and the column's terms, through the same netlists as the other benches, so the core is extracted. No result is shared with the `noise` bench.

| coefficient | simulation and fit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| S_w, white noise (nV/rtHz) | `.noise` of the follower, input-referred, median over 0.5 to 3 MHz | 13.18 | 13.06 | 14.48 |
| 1/f corner (kHz), slope α | the same, fit over 10 Hz to 10 kHz | 44.2, 0.93 | 40.4, 0.92 | 39.1, 0.95 |
| e_o, output noise (nV/rtHz) | the follower's output noise over 10 to 300 MHz, through the follower's equation | 17.55 | 15.45 | 20.47 |
| A0 (dB) | the gain from `col` with `vref` held, `out` / (`vref` − `col`) with a unit current into `col` of the column integrating, de-embedded from C_L, at 1 Hz | 75.46 | 75.72 | 72.70 |
| GBW (MHz) | the same, median of \|A\|·f over 1 to 5 MHz | 20.60 | 16.77 | 24.65 |
| R_o (kOhm), C_L (fF) | impedance at `out` over 200 to 600 MHz, where the loop is open | 1.92, 1273 | 2.15, 1358 | 1.72, 1169 |
| R_sw (kOhm) | a unit current into `col` of the follower | 3.57 | 6.28 | 2.98 |
| Cf, C_col (fF) | the column integrating, a unit current and the noise gain at 10 kHz | 20.02, 303.9 | 23.66, 312.2 | 16.81, 302.5 |
| dark current (pA), C_pd (fF) | the bench photodiode at 0.5 V | 0.04, 20.0 | 0.001, 22.2 | 383.7, 17.4 |

These figures and those of the two tables below come from `signoff sim signoff/hawcol.toml model --corner CORNER` at revision d1d66a1, one corner at a time. Its circuits, layouts and benches are those of the CI run named in Results, whose report holds only the `model_noise` row of this bench, and these runs give that row as the report does: 7.80, 13.75 and 9.23%. C_L holds the extracted comparator, 287, 322 and 255 fF.

### Agreement with the transistors

The `model_noise` row compares each phase with the transistor `.noise` of the same configuration in the same run, without the kT/C terms, and takes the larger error, so that an error in one phase cannot hide in the other. The reset phase is `.noise` of `col` with the reset closed, integrated from 1 Hz to 1 GHz. The integration phase is `.noise` of `out` with the reset open and the operating point held as in the `noise` bench, weighted for the double-sampled read.

| `model` bench, extracted core | tt | slow_cold | fast_hot |
|---|---|---|---|
| reset phase, model / `.noise` (uV rms) | 197.0 / 213.6 | 165.0 / 169.8 | 240.6 / 265.0 |
| reset phase error (%) | −7.80 | −2.83 | −9.23 |
| integration phase, model / `.noise` (uV rms) | 518.6 / 501.7 | 428.0 / 376.3 | 800.2 / 825.0 |
| integration phase error (%) | +3.35 | +13.75 | −3.00 |
| `noise_error_pct`, the row (limit 15%) | 7.80 | 13.75 | 9.23 |
| Q_cds, model (e) | 64.8 | 63.2 | 84.0 |
| read noise, model / transistor estimate (e) | 103.3 / 102.0 | 98.7 / 94.0 | 119.9 / 121.8 |
| reset charge Q_reset, model (e) | 374 | 321 | 454 |

The `noise_error_pct` row is the `model_noise` row of the CI run named in Results; the other rows come from the runs at d1d66a1 named under the coefficients. The bench's transistor estimate of the read noise is Q_cds from `.noise` with the two kT/C terms, without the junction shot noise and the unsettled reset charge that the `noise` bench adds, so at fast_hot it reads 121.8 e against the 124.4 e of the `read_noise` row.

![Model against .noise](figures/model_noise.png)

The reset and integration spectra of the model against `.noise` at tt, with the integrated figures in the legend, from `signoff sim signoff/hawcol.toml model --corner tt` at revision 050fe01 (`make figures`), with the core extracted and the other blocks schematic. Below about 100 Hz the transistors' integration spectrum flattens on the bench's 100 GOhm hold resistor while the model's keeps rising, which the weighting of the double-sampled read removes.

The amplifier of the model has one pole, which holds while the compensation zero lies well above the crossover. The planted fault `ota_null_resistor_long` (the Miller null resistor drawn in the 0.35 um poly at 16.25 um, ten times its value, in the netlist and the layout alike, since the core's script draws the resistor at its own size and LVS does not compare resistor bodies) moves that zero to a few megahertz. The row then fails at every corner, with 34.3 to 55.8% in the CI run named in Results (39.7 to 46.6% with the earlier slip, the netlist's resistor ten times too long, on the generic core drawing that followed the netlist).

### Errors of a read

| `model` bench, extracted core | tt | slow_cold | fast_hot |
|---|---|---|---|
| conversion gain q/Cf (uV/e) | 8.00 | 6.77 | 9.53 |
| gain error against 20 fF (%) | −0.10 | −15.46 | +18.99 |
| offset at zero trim, nominal devices, `out` − `inp` of the follower (mV) | −1.87 | −0.61 | −5.73 |
| trim step (mV per code) | 2.63 | 2.06 | 3.78 |
| residual of the two-pass search at nominal (mV) | 0.76 | 1.45 | 1.83 |
| INL from the static transfer (%) | 0.0014 | 0.0032 | 0.0054 |

The INL comes from the amplifier's static transfer. The hold current of the integrator sets `out` across the swing, and the column voltage that the amplifier needs at each level gives the charge through Q / Cf = (v − v0) − G (v_col(v) − v_col(v0)). The `inl` bench of the run named in Results, a transient ramp, reads 0.0022, 0.0040 and 0.033%. The difference at fast_hot is the integrator's lag and the junction leakage at 125 C, which a static transfer does not see.

### Records

The records that are too long for CI come from the model with `make records`, and are written with the command and revision that made them, failed runs included.

- doc/records/model_temperature.md: the `model` bench at -40, 0, 27, 85 and 125 C at each corner's process, supply and R and C corners. The model's read noise stays between 89 e (fast_hot at -40 C) and 148 e (slow_cold at 125 C), and the model's larger phase error stays at or under 8.9%. doc/records/model_inl.csv holds the nonlinearity curve of every point.
- doc/records/offset_draws.md: 200 mismatch draws at each corner of the `offset_draws` bench (signoff/records/hawcol_records.toml), which takes the offset of the extracted core at code 16, its trim step, and the offset of the schematic comparator in the same draw from simulations, and applies the model's two-pass search. The largest offset before trim is 7.43, 8.14 and 6.34 mV at tt, slow_cold and fast_hot (standard deviation 2.39, 2.47 and 2.30 mV), and the largest residual after trim is 1.99, 1.69 and 2.39 mV, about one trim step. No draw left a residual over 6 mV. The residual includes no noise and no settling, which the `calibration` row of CI covers on 30 draws of the whole wake-up.
