# Drawn pixel pair

`make gds` runs layout/hawcol_pixel_pair.py, which writes build/gds/hawcol_pixel_pair.gds. The schematic is cells/hawcol_pixel_pair.spice, and the column holds eight pairs, pixel k on `diode`k, `sel`k and `prst`k.

## Drawing

The pair is two neighbouring pixels of one column at a pixel pitch of 7.0 um in both directions. The cell is 7.0 um wide, one pixel of a row, and 14.0 um tall, two rows, so it covers 98 um2. Pixel 0 is the lower half and pixel 1 the upper half.

The four transistors lie on one n+ diffusion, 0.42 um wide, that runs along the column near the left edge of the cell. From bottom to top it holds the `vpix` source, the `prst0` gate, the `diode0` node, the `sel0` gate, the shared `col` drain at the centre of the cell, and then the same strips mirrored for pixel 1. Each select's source and its reset's drain are therefore one diffusion on the diode node. The reset gates lie in the low threshold implant and the select gates outside it.

Each gate is a 0.5 um poly line across the diffusion, contacted 0.19 um to its right under its row line. The row lines `sel0`, `prst0`, `sel1` and `prst1` run on met1 across the whole width of the cell, so the lines of pairs that abut in a row join. `col`, `vss` and `vpix` run on met2 along the whole height of the cell, so abutting pairs form the column lines. `col` lies over the diffusion, with its contact and via at the shared drain. `vss` lies to its left over a p+ tap strip, which is contacted in the gaps between the row lines at the centre and at the height of each diode contact. `vpix` lies at the left edge and takes the two reset sources on met1. The ports `diode0` and `diode1` are the met1 pads of the diode contacts, where an array's photodiode joins.

The photodiode stays a bench model (benches/lib/photodiode.spice, 18.1 um2 with 17.02 um of perimeter, a 4.26 um square). Each pixel leaves a site of about 4.6 by 4.6 um free of diffusion and metal, right of the column lines and away from the row lines, where that square fits with the diffusion spacing to the transistors and to the neighbouring pixels.

![hawcol_pixel_pair layout](../hawcol_pixel_pair_layout.png)

The drawn pair of revision eee75f4, plotted by layout/plot.py from its GDS (`make plot`), pixel 0 below.

## Junctions

| diffusion | size (um) | devices on it |
|---|---|---|
| `col` drain, one per pair | 0.42 by 0.28 | both selects |
| diode node, one per pixel | 0.42 by 0.60 | the pixel's select source and reset drain |
| `vpix` source, one per pixel | 0.42 by 0.29 | the pixel's reset alone |

The `col` drain is one contact between two gates at the minimum space of 0.055 um from contact to gate. The diode diffusion is longer than its contact needs, because the low threshold implant must enclose the reset gate by 0.18 um and stay 0.415 um from the select gate in the direction of the current (lvtn.3b in Magic's rules), 0.595 um together.

| device | ad (um2) | pd (um) | as (um2) | ps (um) |
|---|---|---|---|---|
| select `sel0`, `sel1` | 0.0588 | 0.70 | 0.126 | 1.02 |
| reset `prst0`, `prst1` | 0.126 | 1.02 | 0.1218 | 1.42 |

A shared diffusion is split evenly between its two devices. The perimeters include the gate edges, since the kit's model cards set no perMod and BSIM4 then counts the gate edge in the perimeter. Magic's extraction (`signoff extract signoff/hawcol_pixel_pair.toml hawcol_pixel_pair`) gives the same four figures for every device. The layout script stops when the schematic's W, L or junctions differ from the drawing.

The single-pixel netlist that this replaces gave every select half of a 0.42 by 0.28 um drain on `col` and half of a diffusion of the same size on the diode node, which the rules do not allow beside a low threshold gate. The `col` side is unchanged, with 0.94 um2 of select drain on the column for 16 pixels. Each diode node now carries 0.252 um2 of transistor junction against 0.118 um2 before.

## Capacitance of the drawing

The extracted pair holds 7.87 fF of wiring capacitance (`hawcol_pixel_pair.wiring_fF` of `signoff run signoff/hawcol_pixel_pair.toml`). Of it 1.94 fF is on `col`: 1.52 fF to `vss`, 0.09 fF to `vpix`, 0.08 fF to each select line, 0.04 fF to each reset line and 0.04 fF to each diode node. The eight pairs therefore add 15.5 fF to the column. The column keeps its estimated 0.2 pF wire, so the part of the line inside the pairs is counted on top of the estimate, and C_col rose by about 15.6 fF.

## Figures before and after

Before is the clean-clone run of `.ci/run` at revision 606118f, with the core extracted and the single pixels as schematic with the junctions of a shared drain that was not drawn. After is `signoff sim signoff/hawcol.toml BENCH --corner CORNER --out build/sim/NAME` at revision eee75f4 (the model and overexposure rows at 196a0ac, which changed only documents and the configuration's fault), with the core and the eight pixel pairs extracted and the comparator as schematic. The circuits of the two revisions differ only in the pixels.

| bench, corner | figure | before | after |
|---|---|---|---|
| noise, tt | `c_col_ff` (fF) | 327 | 342.56 |
| noise, tt | `q_cds_e` (e) | 65.2 | 66.07 |
| noise, tt | `read_noise_e` (e) | 103.9 | 104.56 |
| noise, tt | `transfer_read_noise_e` (e) | 136.1 | 137.15 |
| noise, fast_hot | `c_col_ff` (fF) | 326 | 341.99 |
| noise, fast_hot | `junction_leakage_pa` (pA) | 102.9 | 108.58 |
| noise, fast_hot | `junction_shot_e` (e) | 23.3 | 23.87 |
| noise, fast_hot | `q_cds_e` (e) | 92.4 | 93.24 |
| noise, fast_hot | `read_noise_e` (e) | 126.5 | 127.31 |
| noise, fast_hot | `transfer_read_noise_e` (e) | 171.0 | 172.17 |
| readout, fast_hot | `worst_error_mv` (mV) | 6.43 | 6.757 |
| settling, slow_cold | `settle_us` (us) | 0.954 | 0.9882 |
| transfer, fast_hot | `nominal_error_mv` (mV) | 13.45 | 14.251 |
| transfer, fast_hot | `own_gain_error_mv` (mV) | 11.19 | 11.639 |
| stability, fast_hot | `pm_follower_deg` (deg) | 59.7 | 59.179 |
| trim, tt | `range_mv` (mV) | 39.4 | 39.356 |
| model, tt | `noise_error_pct` (%) | 10.02 | 10.05 |
| overexposure, fast_hot | `recovery_error_mv` (mV) | 3.29 | 3.448 |

Every row is still met. C_col rose above the plan's 0.34 pF at tt with the generic core drawing, from the 15.5 fF of drawn line, and is 304, 312 and 302 fF with the core drawn by placement, which puts 5.4 fF of wiring on `col` in place of 66 fF (CI run at c6dce26). The junction leakage at fast_hot rose by 5.7 pA, which is the larger diode diffusion of the selected pixel, since the select drains on `col` are as before. That current is not metered with the photodiode's dark current. Over T_cds on Cf it makes 0.34 mV, the rise of the readout error, and each pixel of the charge-transfer read collects its own over a longer exposure, where the error rose by 0.80 mV. The extra C_col slows the settling by about 0.03 us.

`signoff run signoff/hawcol_pixel_pair.toml` at revisions eee75f4 and 196a0ac judged the `pixel_settling` row on the extracted pair, core and schematic comparator at 0.9695, 0.9886 and 0.9932 us at tt, slow_cold and fast_hot, against 2 us. DRC (KLayout's deck and Magic's full rules) and LVS passed for the pair and the core, the planted fault was caught, and the run ended SIGNOFF OPEN, because the row stayed open in signoff/pending until the comparator's layout was listed. In the CI run at c6dce26, with every block drawn and extracted, the configuration ended SIGNOFF PASS with 0.864, 0.872 and 0.895 us in 21 s, and every row of signoff/hawcol.toml was met with the pairs (README, Results).

## Planted fault

tests/faults/pair_col_contact_missing.patch leaves out the contact of the shared `col` drain. The configuration's `faults` check builds it with `make gds` and LVS catches it: the layout has 10 nets against the schematic's 9, and `col` lacks the two select drains.

## Failures met on the way

- The first drawing failed met1.6 in both decks, since the diode pads of 0.29 by 0.23 um were 0.067 um2 against 0.083 um2. The pads are now 0.38 um wide.
- The first drawing had a diode diffusion of 0.36 um, with the low threshold implant 0.18 um from the select gate. KLayout's deck passed it, but Magic's rules require 0.415 um from the implant's edge to the select gate (lvtn.3b), so the diffusion is now 0.60 um. On that first drawing the `noise` bench at fast_hot gave 104.31 pA of junction leakage and 172.01 e of charge-transfer read noise, against 108.58 pA and 172.17 e now.
