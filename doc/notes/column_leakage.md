# Column leakage at 125 C

## Failure

At fast_hot the readout row read a dark pixel 29.6 mV high after a 2.5 us read. The kit's n+ to p-well junction model leaks about 21 pA/um2 at 125 C. The selected photodiode (18 um2) therefore delivers about 0.4 nA of dark current, and the drains of the 16 select switches, the reset T-switch and its dummy add about 0.2 nA on the column itself. On the 16.9 fF of Cf at the low capacitance corner the second part alone is a ramp of 12 mV/us.

The photodiode's own dark current is charge that the pixel delivers, so the readout benches meter it. Each bench photodiode returns both its junction current and its photocurrent through its own 0 V source, and the measurement integrates that meter between the two samples. The column's junction leakage stays an error of the readout, as it is on silicon. The double-sampled read removes what leaks before the reset sample but not what leaks between the samples, so the error is the leakage over T_cds.

## Fix

The pixels are drawn in mirrored pairs, so two neighbouring select switches share one column drain. In the schematic each select carries half of that shared drain (0.0588 um2 and 0.70 um, against 0.1218 um2 and 1.42 um for a drain of its own). The kit model counts the drain perimeter with the gate edge included, so the sidewall away from the gate falls from 1.0 um to 0.28 um for each pixel. The select source and the reset drain on the diode node share one diffusion in the same way, which halves the junction that the selected pixel adds to the column beside its photodiode.

The drawn pair (pixel_pair.md) keeps the shared column drain as the schematic had it. Its diode diffusion is 0.42 by 0.60 um, because the low threshold implant of the reset needs that length beside the select gate, so each diode node carries 0.252 um2 of transistor junction rather than 0.118 um2.

## Figures

The injection bench measures the error directly. It is the change of a dark pixel's value over T_cds (1.0 us) minus the metered dark charge of its photodiode, scaled by the gain measured on the injected charge.

| injection bench, schematic, fast_hot | `leakage_error_mv` |
|---|---|
| separate select drains, T_pre 0.4 us | 9.25 |
| shared select drains, T_pre 0.4 us | 4.52 |
| shared select drains, T_pre 0.6 us | 4.69 |
| shared select drains, T_pre 0.6 us, revision c4e05e9 | 4.94 |

The first three rows were recorded in this note at revision 0f15e61 with `signoff sim signoff/hawcol.toml injection --corner fast_hot --schematic`. The last row is the same bench rerun at revision c4e05e9 (`signoff sim signoff/hawcol.toml injection --corner tt,slow_cold,fast_hot --schematic -j 2`). The error is within the 8 mV budget at T_cds = 1.0 us, which stays unchanged. At tt and slow_cold the same run reads 0.54 and 0.46 mV. That part falls through the read, so it is the settling tail of the integrator after the release rather than leakage. The stability bench at revision c4e05e9 measures 486 pA leaving the column with pixel 0 selected at fast_hot on the extracted core (doc/notes/stability_bench.md), the photodiode's own dark current included.
