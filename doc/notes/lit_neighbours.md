# Charge transfer with lit neighbours

## Failure

In the `settling_lit` crossing (charge transfer at fast_hot, every pixel exposed alike and pixel 0 selected afterwards) the output settles and then drifts by about 50 mV/us, which is about 50 mV of error over T_cds against the 16 mV of the readout row. With the neighbours dark and in reset the `settling` bench drifts by 29 mV/us at fast_hot (extracted core, revision 2b548fe), most of it the selected photodiode's own dark current (384 pA, 22 mV/us on the 17 fF of Cf at the low capacitance corner).

## Cause

An exposed diode whose reset switch has its gate at 0 V has no path that stops its fall. The exposed diodes go below ground, and the source of each off select switch is then below its grounded gate, with 0.5 V across it to the column. A single select switch at fast_hot (operating point, sky130_fd_pr__nfet_01v8, 0.42/0.5 um, drain at 0.5 V, gate at 0 V) conducts 21.6 pA with its source at 0 V, 43.8 pA at -30 mV and 235 pA at -100 mV. The current follows the diode's forward bias exponentially and depends little on the switch's geometry.

The crossing bench understated the case, because its light went off 1.58 us into the run, before the read. Its 10 fC exposure left the diodes only 20 to 37 mV below ground. With the light kept on through the read, 10 nA on the neighbours took them to -0.34 V and drove `out` to the supply within about 1.5 us at tt as well as at fast_hot (a trial on the schematic with a copy of the bench diode whose sidewall potential was raised from 0.2 V to 0.73 V, because the kit diode stops a transient at about 0.1 V of forward bias, doc/notes/photodiode_forward_bias.md).

The clamp that the case needs is the pixel's own reset switch, so it lies inside the IP. The row driver supplies only the level of `prst` out of reset, V_ab. An earlier reading of this case placed the whole clamp in the row driver, outside the IP.

## Attempts in the select switch

Each attempt changed only the select switch, in a copy of revision 2b548fe, and ran `signoff sim signoff/crossings/hawcol_crossings.toml settling_lit --corner fast_hot --schematic`.

| attempt | drift (mV/us) | settling (us) |
|---|---|---|
| select 0.42/0.5 um, as built | 50.7 | 1.72 |
| 1. select length 1 um | 46.4 | 1.67 |
| 2. select length 2 um | 45.6 | 1.70 |
| 3. two series select switches, 0.42/0.5 um each | 42.2 | 0.71 |

At -30 mV a 2 um select still conducts 30.6 pA, 70% of the 0.5 um switch. Stacking halves the forward bias that the lower switch sees, but its source still sits below its gate.

## Fix

`prst` of a pixel out of reset rests at V_ab = 0.4 V, the low rail of the row driver's buffer, so that the reset switch drains an overexposed diode into `vpix` before the diode falls far enough for the selects to conduct. The reset switch is a low-threshold sky130_fd_pr__nfet_01v8_lvt of the same size beside the nfet_01v8 select, which lifts the clamp about 0.1 V above the level where a standard reset switch would hold it. With 100 nA on each of the 12 neighbours the clamped diodes sit at -0.049 V at tt and +0.042 V at fast_hot, and with 20 nA at slow_cold at -0.072 V. Each charge-transfer value is the first difference minus a reference read of the same pixel, which removes the select's charge and the steady leakage of the column and of the clamped neighbours.

The `transfer` bench reads four pixels at these limits and is the `transfer_error` row of signoff/hawcol.toml at every corner. Its figures are in doc/datasheet.md, section Charge transfer.

Direct integration keeps its figures with the new pixel and `prst` at V_ab, because the read pixel's reset switch then sits at -0.1 V of gate-source voltage with only the offset of `vpix` against the column across it. Runs at revision 51e2f81 (`signoff sim signoff/hawcol.toml BENCH --corner CORNER`, extracted core) gave the same figures as the landed design within the last printed digit or two: `readout` 0.539, 0.466 and 6.349 mV at tt, slow_cold and fast_hot, `frame` 2.566 mV at tt, `injection` 2.10 and 1.52 mV of difference shift and 1.22 and 0.69 mV of pedestal at slow_cold and fast_hot, `settling` 0.924 and 0.882 us at slow_cold and fast_hot, and `stability` 70.9 and 66.3 deg in the follower at tt and fast_hot. The `overexposure` row, a pixel read after one at a hundred times full scale, gave 0.329, 0.351 and 3.219 mV at tt, slow_cold and fast_hot at revision bcde41c, within 0.002 mV of the readout bench's pixel of the same charge.

The `settling_lit` deck, whose pixels rested with `prst` at 0 V out of reset, left signoff/crossings/hawcol_crossings.toml at revision 0618a9f, and `make crossings` runs the `transfer` bench at every crossing in its place. At revision 30818a1 it held 16 mV at sf, fs, ss_low_rc and ff_low_hot, where the clamped neighbours sat between -0.092 and +0.042 V; its misses at ss_hot and ff_high_rc come from Cf's gain error and the mode's read noise (doc/notes/transfer_range.md, doc/crossings.rst).
