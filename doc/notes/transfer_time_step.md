# Charge-transfer bench and the time step

## Failure

The first runs of the `transfer` bench, with ngspice's default tolerances and trapezoidal integration, gave a dark pixel at tt a value of 0.00 mV in one run and -21.5 mV in the next, which differed only in the photocurrent of another pixel. At slow_cold the run stopped with "timestep too small" at 8.3 us, at a strobe edge, and a run cut to 8.28 us stopped at its own end. Gear integration at default tolerances ran through, but gave a dark pixel at fast_hot a value of -17.3 mV.

## Cause

The value of a dark pixel is the difference of the charges that two releases of its reset switch leave on the diode, 33 to 49 mV each. That split is settled within the fall of the buffer's output, where the reset switch's channel discharges the diode in about 0.2 ns. ngspice's default charge tolerance for the step (chgtol, 10 fC) is thirty times the 0.32 fC that the row allows, so the step control let the split vary with the step sequence. A saved run showed it directly: the first release of pixel 0 at fast_hot left the diode at 0.4667 V with gear and at 0.4505 V with the trapezoidal rule.

## Fix

The deck sets `reltol=1e-4 chgtol=1e-16` with gear integration. With these tolerances, gear and the trapezoidal rule agree on both releases of pixel 0 at fast_hot within 0.1 mV (0.45332 and 0.45329 V, 0.45469 and 0.45477 V), and a run of both corners took 52 s. The direct-integration benches release the pixel while the amplifier is still a follower, which absorbs that charge, and their figures did not move with the pixel change at the default tolerances.
