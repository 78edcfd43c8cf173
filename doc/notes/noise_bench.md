# Read-noise operating point at fast_hot

The integration configuration of the read-noise bench holds `out` with a noiseless 100 GOhm resistor across Cf. At fast_hot the column leaks 0.54 nA to ground, which across 100 GOhm put `out` at the 1.98 V rail, and the bench stopped on its 10 mV operating-point check. At tt the same deck also sat 1.1 V off until ngspice's default gmin of 1 pS across every junction was lowered to 1 fS.

The bench now runs a first operating point with a 10 MOhm hold, reads the leakage from the voltage across it, and returns that current to `col` with a noiseless DC source before the 100 GOhm run. `out` then sits within 0.01 mV of the reset level at every corner. The leakage is printed as `leakage_pa`.

# Terms that .noise leaves out

## Shot noise of the column's transistor junctions

ngspice's BSIM4 gives the junction leakage of a MOS no shot noise, while the kit diode's leakage has it. The bench therefore measures the photodiode's own dark current at 0.5 V, takes the rest of the column leakage as the transistors' junctions, and puts the shot noise 2qI of that rest on `col` in the integration decks. The noise comes from a bench resistor of 2kT/(qI) held at 0 V by a source, whose noise current a current-controlled current source copies onto `col`, so no DC current is added. Its part of Q_cds is printed as `junction_shot_e` and is included in `q_cds_e`.

## Unsettled frozen charge

The reset sample comes T_pre after the release, while the charge frozen on the column is still settling into `out`. The bench takes the integrator's transimpedance from a current into `col` over 10 kHz to 1 GHz, and the step response that follows from it gives the part still unsettled at T_pre (`reset_unsettled_pct`). That part of Q_reset is added to the read noise in quadrature (`reset_unsettled_e`). This small-signal step gives 1.4% at tt, below the 2.3% that the injection bench measured for a 2 fC charge (reset_pedestal.md), because the injected charge is large enough to slew the output.

| run (noise bench, extracted core) | tt | slow_cold | fast_hot |
|---|---|---|---|
| `junction_leakage_pa` | 0.02 | 0.01 | 102.99 |
| `junction_shot_e` | 0.33 | 0.24 | 23.5 |
| `reset_unsettled_pct` | 1.39 | 1.83 | 1.32 |
| `reset_unsettled_e` | 5.54 | 5.95 | 6.3 |
| `q_cds_e` | 75.35 | 69.15 | 98.9 |
| `read_noise_e` | 110.41 | 102.81 | 131.2 |
| `transfer_q_cds_e`, at T_cds 1.1 us | 76.28 | 70.08 | 101.2 |
| `transfer_read_noise_e` | 146.33 | 135.75 | 178.01 |

The figures come from `signoff sim signoff/hawcol.toml noise --corner CORNER` at 26d3105, one corner at a time, with the selected pixel's reset at V_ab in every integration deck. Without the two terms the read noise was 110.27, 102.8 and 128.92 e at the three corners (784aa77, reset at 0 V).

## Charge-transfer read noise

With a per-read reference, each charge-transfer value is the difference of two double-sampled reads, so Q_cds at the mode's T_cds and the unsettled charge count twice in power, the pixel's own reset charge kT C_pd twice, and kT Cf once. The selected pixel's reset rests at V_ab in both modes, so the bench weights the integration spectrum at the mode's T_cds (`TRANSFER_T_CDS`) as well.

At 784aa77 the mode's T_cds was 1.5 us, and the figure missed its 180 e limit at fast_hot with 185.1 e, because the shot noise of the 0.49 nA that leaves the column there (photodiode and junctions) is about 68 e of the 107 e of Q_cds. The same spectrum gave 179.4 e at a T_cds of 1.2 us and 175.4 e at 1.0 us. The transfer settles within 1 mV in 0.92 us from the select edge at slow_cold, so T_cds is now 1.1 us with the select 0.1 us after the reset sample, and the mode's read noise is 178.01 e at fast_hot, inside the limit with 2 e to spare.

## What the junction term holds

The bench takes the junctions' leakage as the column's whole leakage less the photodiode's dark current. Had that difference held channel current of the reset or select switches, to which BSIM4 already gives noise, its shot noise would be counted twice. The split was measured at fast_hot on the schematic (leakage deck of `signoff sim signoff/hawcol.toml noise --corner fast_hot --schematic --out DIR` at revision 0a5cf95, with the operating point of each switch on `col` printed from ngspice's `@m` vectors in a copy of the deck that the repository does not hold):

| device on `col` | drain or source junction current (pA) | channel current (pA) | across the channel |
|---|---|---|---|
| 16 select switches, drain on `col` | 16 x 2.49 = 39.8 | 6e-6 each (the 15 off) | -5.4 mV, gate at 0 V |
| selected pixel: select source and reset drain on its diode node | 2.49 + 2.73 = 5.2 | 0.08 (reset switch, gate at V_ab) | -5.4 mV |
| T-switch, column side | 11.5 | 8e-6 | -5.4 mV |
| dummy switch, both ends on `col` | 2 x 7.2 = 14.4 | 0 | 0 |
| sum | 70.9 | under 0.1 | |

The sum of the junction currents is the bench's `junction_leakage_pa` of 70.9 pA to the last digit, and every switch on the column sits with its two ends within a few millivolts of `vref`, so its channel carries under 0.1% of that. The term holds junction current only, and nothing is counted twice. The 389 pA that the selected select switch passes is the photodiode's dark current on its way to `col`, whose shot noise the kit diode already makes.
