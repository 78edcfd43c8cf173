# Charge transfer with lit neighbours at fast_hot

## Failure

In the `settling_lit` crossing (charge transfer at fast_hot, every pixel exposed alike and pixel 0 selected afterwards) the output settles and then drifts by about 50 mV/us, which is about 50 mV of error over T_cds against the 16 mV of the readout row. With the neighbours dark and in reset the `settling` bench drifts by 29 mV/us at fast_hot (extracted core, this revision), most of it the selected photodiode's own dark current (384 pA, 22 mV/us on the 17 fF of Cf at the low capacitance corner).

## Cause

The bench's 10 fC exposure is sized to take a 20 fF diode near 0 V. At the low capacitance corner the diode holds less (17.4 fF), so the exposed diodes end 20 to 37 mV below ground (v(diode1) at 2 us and 3 us). The source of each off select switch is then below its grounded gate, with 0.5 V across it to the column. A single select switch at fast_hot (operating point, sky130_fd_pr__nfet_01v8, 0.42/0.5 um, drain at 0.5 V, gate at 0 V) conducts 21.6 pA with its source at 0 V, 43.8 pA at -30 mV and 235 pA at -100 mV. Fifteen such switches carry about 0.4 nA out of the column, which is the extra drift of about 21 mV/us. The current follows the diode's forward bias exponentially and depends little on the switch's geometry.

## Attempts

Each attempt changed only the pixel, in a copy of revision 2b548fe, and ran `signoff sim signoff/crossings/hawcol_crossings.toml settling_lit --corner fast_hot --schematic`.

| attempt | drift (mV/us) | settling (us) |
|---|---|---|
| select 0.42/0.5 um, as built | 50.7 | 1.72 |
| 1. select length 1 um | 46.4 | 1.67 |
| 2. select length 2 um | 45.6 | 1.70 |
| 3. two series select switches, 0.42/0.5 um each | 42.2 | 0.71 |

The operating-point check gives the reason for the small gain of the first two. At -30 mV a 2 um select still conducts 30.6 pA, 70% of the 0.5 um switch. Stacking halves the forward bias that the lower switch sees, but its source still sits below its gate.

## Outcome

The case stays unmet and listed, with 42.2 mV/us as its best figure (attempt 3, not adopted because it doubles the select resistance and the pixel area for a small gain). No change inside the pixel or the column reaches 16 mV, since the current is set by how far an overexposed diode falls below ground. That needs a clamp of the exposed diodes (an anti-blooming level on the pixel reset gates) or a select-off level below ground, both in the row driver, which is outside this IP. Direct integration, the main mode, holds every unselected pixel in reset, so its diodes never fall below `vpix` and no row of the specification sees this case.
