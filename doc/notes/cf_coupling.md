# Column to output coupling in the drawn core

Any capacitance between `col` and `out` in the layout adds to Cf, and the frame row divides the read charge by the nominal 20 fF. The first drawn core, with main's cells, extracted 2.09 fF between the two nets (`signoff extract signoff/hawcol_core.toml hawcol_core`, capacitance only), about 10% of Cf. Three parts of the layout made it.

- Magic counts met4 over the met3 bottom plate inside a MIM again, beside the kit's model of the capacitor. A 3.01 um MIM with the generator's full met4 top plate extracted 0.82 fF of such coupling on its own, a 10 um one 8.6 fF. Cf is now contacted by four vias and a 0.8 um met4 pad at its centre, since the capm plate carries the charge. The Miller capacitor is contacted by 0.8 um met4 stripes 4 um apart, which cut the same effect between `xota.zero` and `out` from 0.13 pF with a full met4 plate to 77 fF, beside its 3 pF.
- The lowest track of the mirror row was `out`, about 4 um from the topmost gate track of the first pair row, which was `col`. Both ran over 40 um. Each row now puts `col` nearest its devices and `out` next to the body track at the edge of its band.
- The Miller capacitor's bottom plate reached to within 2 um of the second pair row. It now lies over the DAC ring.

After these changes the same extraction gives 0.79 fF between `col` and `out`. A later placement put Cf at the right edge of the narrow mirror ring, and its `col` strap on met4 then ran 28 um above its `out` arm on met3: 1.79 fF. Cf now sits at the right edge of the widest ring, next to the trunks, and the coupling is back at 0.78 fF with main's cells and 0.71 fF with those of amp 53f998a. The gate band of the pair rows also put `vref` next to `col`, which extracted 12.6 fF that the column sees as input capacitance. With `vref` as the outermost gate track that is now 2.3 fF.
