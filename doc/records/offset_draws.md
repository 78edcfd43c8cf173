Written by python/hawcol/records.py offset in make records-offset, from the runs of `signoff sim signoff/records/hawcol_records.toml offset_draws --corner tt,slow_cold,fast_hot --samples 200 -j 4 --out build/records/offset_draws` at revision 513d7c7.

# Offset before and after trim over mismatch draws

Each draw is one mismatch sample of the `offset_draws` bench at one corner. The bench finds the offset of the extracted core as a follower at trim code 16 and its shifts at codes 0 and 31 from operating points, and the offset of the schematic comparator in the same draw by a successive-approximation search of 7 decisions on 1 mV steps. The model's two-pass trim search then gives the code and the residual offset. Offsets are out minus vref. The comparator offset is the voltage that the comparator adds to inp minus inn, as the model takes it.

signoff sim exited with status 0. It exits with another status when a run fails or a residual is over 6 mV.

## Results

| Corner | Draws | Failed runs | Largest offset before trim (mV) | Standard deviation before trim (mV) | Largest comparator offset (mV) | Standard deviation of the comparator offset (mV) | Trim step (mV) | Largest residual (mV) | Residuals over 6 mV |
|---|---|---|---|---|---|---|---|---|---|
| tt | 200 | 0 | 7.43 | 2.39 | 18.0 | 5.71 | 1.966 to 2.039 | 1.99 | 0 |
| slow_cold | 200 | 0 | 8.14 | 2.47 | 14.0 | 4.81 | 1.689 to 1.773 | 1.69 | 0 |
| fast_hot | 200 | 0 | 6.34 | 2.30 | 24.0 | 8.25 | 2.540 to 2.619 | 2.39 | 0 |

Largest means largest in magnitude, with its sign. The row's limit on the residual is 6 mV.

## Residuals over 6 mV

No draw left a residual over 6 mV.

## Failed runs

Every run gave its figures.

Every draw is listed in offset_draws.csv beside this file.
