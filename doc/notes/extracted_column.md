# Column with every block extracted

signoff/hawcol.toml lists the core, the comparator and the pixel pair with their layouts, so every bench of the column simulates the three as extracted with capacitance. Before, only the core was drawn, by the generic script, and the comparator and sixteen single pixels were schematics. The column keeps its 0.2 pF wire on top of the 15.5 fF of `col` line that the eight drawn pairs carry, and the comparator had no estimated wire load to remove.

## Rows before and after

Before is the clean-clone run of `.ci/run` at revision 606118f (core by the generic script, comparator and pixels schematic). After is the clean-clone run at revision c6dce26 (core by placement, comparator and pixel pairs drawn, every block extracted). Rows whose figures did not move are left out: trim range, comparator decisions, wake-up, power-down current, reference start-up and the charge-transfer range.

| row | tt before | tt after | slow_cold before | slow_cold after | fast_hot before | fast_hot after |
|---|---|---|---|---|---|---|
| read noise (e) | 103.9 | 102.1 | 95.5 | 94.1 | 126.5 | 124.4 |
| residual offset, worst of 30 (mV) | 2.24 | 2.13 | 1.11 | 1.07 | 1.88 | 2.87 |
| INL (%) | 0.004 | 0.0022 | 0.0052 | 0.0040 | 0.043 | 0.033 |
| settling (us) | 0.937 | 0.864 | 0.954 | 0.872 | 0.959 | 0.895 |
| active current (uA) | 445.9 | 438.1 | | | | |
| phase margin, follower (deg) | 61.2 | 62.5 | 59.8 | 59.6 | 59.7 | 62.4 |
| phase margin, integrating (deg) | 99.0 | 97.6 | 96.2 | 94.6 | 101.4 | 100.3 |
| 16-pixel frame (mV) | 2.87 | 0.556 | | | | |
| 4-pixel readout (mV) | 0.545 | 0.517 | 0.467 | 0.433 | 6.43 | 6.88 |
| injection, value shift (mV) | 2.12 | 1.53 | 2.41 | 1.79 | 2.10 | 1.54 |
| reset pedestal (mV) | 0.405 | 0.034 | 0.356 | 0.275 | 0.763 | 0.825 |
| charge transfer against 20 fF (mV) | 0.313 | 0.608 | 10.02 | 10.02 | 13.45 | 15.28 |
| charge transfer against own gain (mV) | 0.943 | 0.950 | 0.656 | 0.657 | 11.19 | 11.92 |
| first difference at the top of the range (mV) | 154.3 | 143.7 | 174.3 | 165.0 | 328.3 | 320.6 |
| overexposure recovery (mV) | 0.323 | 0.284 | 0.317 | 0.278 | 3.29 | 3.49 |
| charge-transfer read noise (e) | 136.1 | 133.5 | 124.1 | 122.1 | 171.0 | 168.0 |
| model against .noise (%) | 10.02 | 7.80 | 12.04 | 13.75 | 11.56 | 9.23 |

## Causes

The core by placement puts 5.4 fF of wiring on `col` where the generic drawing put 66 fF, so C_col fell from 327 to 304 fF at tt with the pairs' 15.5 fF added. The lower noise gain lowers Q_cds and both read noises, and shortens the settling. Cf is now drawn 3.0 um square and reads 20.1 fF at tt with its 0.12 fF of parallel wiring, as the smaller capacitor did with the generic drawing's 0.8 fF. On the first drawing by placement, before Cf was resized, it read 19.4 fF and the frame 12.8 mV at tt; the resized Cf brought the frame to 0.56 mV (reset_pedestal.md). Its fall from the 2.87 mV of the generic drawing was not traced further.

The diode node of each drawn pixel is 0.252 um2 in place of the 0.118 um2 that the single pixel assumed, so the selected pixel's junction leaks about 5.7 pA more at fast_hot, and that current is not metered with the photodiode. It raises the fast_hot readout error and the charge-transfer error against 20 fF, which also carries the larger Cf against the nominal gain (pixel_pair.md). The charge-transfer error against 20 fF at fast_hot, 15.28 mV against 16 mV, has the least margin of any row.

The worst residual at fast_hot rose from 1.88 to 2.87 mV, inside the aim of 0.75 step + 1 mV (3.84 mV); 26 of 30 samples end on the ideal code, against 30 before. The extracted comparator's input pair is eight fingers and the extracted core's devices are other instances, each with its own mismatch draw, so the 30 samples draw other offsets than before, and the residual's spread changes with them. The reset pedestal moved after the injection bench was run at reltol 1e-4 and trtol 1, and the dummy switch was widened to 0.485 um (reset_pedestal.md).

## Failures met on the way

- The first clean-clone run of `.ci/run` with every block drawn, at revision a894bc0, met every row but failed on the planted fault `ota_null_resistor_long`: no item of the `model_noise` row went from pass to fail. Its patch made the null resistor ten times too long in cells/hawcol_ota.spice only. The generic drawing read the netlist and followed it, while the core drawn by placement draws the resistor at its own size, and LVS does not compare resistor bodies, so the extracted netlist kept the right resistor. The patch now draws the slip in the layout script as well, as the 0.35 um poly at 16.25 um in both files, and the row failed at every corner with 34.3 to 55.8% in the run at c6dce26. The same run showed that a fault's copy of the project has no LEF abstracts, which LVS reads for the port order, so every fault that changes a layout now builds with `make gds lef`; otherwise a layout fault aimed at LVS could be caught for the missing abstract rather than for its slip.
- The first `make crossings` with every block drawn reported the ss_hot `noise` run as failed to run. A command bench's row on drawn blocks prints `missed:` where a row with schematic blocks printed `missed on the schematic:`, and the runner took a run as standing only on `, missed ` with a space. It now matches the word, and the run at 966153d reported 49 runs, none failed, three with a missed row.
