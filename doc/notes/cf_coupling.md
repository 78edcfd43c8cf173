# Column to output coupling in the drawn core

Any capacitance between `col` and `out` in the layout adds to Cf, and the frame row divides the read charge by the nominal 20 fF. The first drawn core, with main's cells, extracted 2.09 fF between the two nets (`signoff extract signoff/hawcol_core.toml hawcol_core`, capacitance only), about 10% of Cf. Three parts of the layout made it.

- Magic counts met4 over the met3 bottom plate inside a MIM again, beside the kit's model of the capacitor. A 3.01 um MIM with the generator's full met4 top plate extracted 0.82 fF of such coupling on its own, a 10 um one 8.6 fF. Cf is now contacted by four vias and a 0.8 um met4 pad at its centre, since the capm plate carries the charge. The Miller capacitor is contacted by 0.8 um met4 stripes 4 um apart, which cut the same effect between `xota.zero` and `out` from 0.13 pF with a full met4 plate to 77 fF, beside its 3 pF.
- The lowest track of the mirror row was `out`, about 4 um from the topmost gate track of the first pair row, which was `col`. Both ran over 40 um. Each row now puts `col` nearest its devices and `out` next to the body track at the edge of its band.
- The Miller capacitor's bottom plate reached to within 2 um of the second pair row. It now lies over the DAC ring.

After these changes the same extraction gives 0.79 fF between `col` and `out`. A later placement put Cf at the right edge of the narrow mirror ring, and its `col` strap on met4 then ran 28 um above its `out` arm on met3: 1.79 fF. Cf now sits at the right edge of the widest ring, next to the trunks, and the coupling is back at 0.78 fF with main's cells and 0.71 fF with those of amp 53f998a. The gate band of the pair rows also put `vref` next to `col`, which extracted 12.6 fF that the column sees as input capacitance. With `vref` as the outermost gate track that is now 2.3 fF.

## Reset phases coupled to the column

The extracted core read a reset pedestal of 101.3 mV in the injection bench at tt, against under 1 mV on the schematic. The reset ring's gate track of `reset_col` ran 2 um from the `col` track over the 50 um out to the trunks, and the `col` trunk crossed the ring's three gate tracks. The extraction gave 1.14 fF between `col` and `reset_col`. When `reset_col` falls by the supply at the release, that puts about 2 fC on the column, which the integrator moves onto Cf.

The generator now puts a `vss` track between the reset ring's devices and its gate tracks and one on each side of the `col` track, and the shields run on past the `col` trunk. Cf lies level with the pair ring in the widest gap between its tracks, so the `col` trunk ends below the reset ring's gate tracks and no `col` track runs under Cf's bottom plate. The four reset phases (`reset_n`, `reset_col`, `reset_clamp`, `reset_out`) run on trunks left of the rings, a column apart and about 3 um from the rings' left edge (5 um in the trial below), so their tracks stay inside the reset and logic rings and cross no trunk of the amplifier. The core grew from 13,768 um2 to 14,989 um2.

The coupling table was recorded in this note at revision a29e771, from `signoff extract signoff/hawcol_core.toml hawcol_core` (capacitance only) on the layout before the change and on that of a29e771.

| coupling to `col` (fF, `signoff extract`) | before | after |
|---|---|---|
| `reset_col` | 1.136 | 0.014 |
| `reset_clamp` | 0.063 | 0.046 |
| `reset_out` | 0.037 | 0.002 |
| `middle` | 6.18 | 0.49 |
| `out` | 0.78 | 0.83 |
| `vref` | 1.07 | 1.06 |
| `vbn` | 1.85 | 0.82 |

No other switching net (`reset_n`, `amp_rst`, `pd`, `trim0` to `trim4`, the DAC's inverse nets) couples to `col` in either extraction.

The pedestal table comes from `signoff sim signoff/hawcol.toml injection --corner CORNER` with the core extracted. Its first three rows were recorded in this note at revision a29e771 and the last at 1f089dd, which the CI run at 208583e repeats within 0.004 mV (0.72, 1.22 and 0.686 mV in magnitude, README).

| `pedestal_mv`, injection bench, extracted core | tt | slow_cold | fast_hot |
|---|---|---|---|
| before | 101.3 | | |
| shields and Cf beside the pair | 3.57 | | |
| reset phases left of the rings | 0.43 | 2.03 | 2.30 |
| dummy switch 0.435 um wide | -0.72 | 1.22 | 0.69 |

The last 2 to 3 mV are not explained by the coupling to `col`. With the phase trunks 5 um from the rings, `reset_clamp` couples only 0.017 fF to `col` and tt read 2.6 mV. At 3 um the rising `reset_clamp` puts back about 0.03 fF more, which cancels most of that at tt but not at slow_cold or fast_hot. Body tracks beside `reset_col` in every band, which cut its coupling to `reset_clamp` from 10 fF to 2.5 fF, gave 0.21 mV at tt but -2.76 mV at fast_hot. The rest was taken back in the schematic: the half-size dummy switch on `col` grew from 0.42 um to 0.435 um wide, 3.6% more channel charge, and the pedestal on the extracted core is now -0.72, 1.22 and 0.69 mV at tt, slow_cold and fast_hot (`signoff sim signoff/hawcol.toml injection`, signed figures from `pedestal_signed_mv`), within the 2 mV row at every corner.

## Drawing by placement

The core drawn by placement (core_layout.md) keeps `col` to the pair, the reset switch and Cf, which lie together, and extracts 0.12 fF between `col` and `out`, 0.34 fF between `col` and `vref`, 0.006 fF to `reset_col` and 0.011 fF to `reset_clamp` (`signoff extract signoff/hawcol_core.toml hawcol_core` at f707986). The pedestal that this lighter wiring leaves is recorded there.
