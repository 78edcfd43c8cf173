# Trim DAC step size and steering switches

One code step moves one unit from `trimb` to `trima`, so the differential current changes by two units and the input-offset step is 2 I_unit / gm1, not I_unit / gm1. The first sizing used the single-unit figure and gave a 4.1 mV step at tt. The units were resized (w 1.4, l 3.5) for a 2.1 mV step at slow_cold, which gives a range of 31 mV there.

In the first cut the steering pfets were 0.84 um wide. With the most significant bit's 16 units through one of them, the switch needed most of the headroom and pushed the unit sources into triode, so the unit current was set by the switch and not by `vbp`. The steering switches of bits 3 and 4 are now 2 and 4 um wide, and every unit source stays saturated.

## Quarter-step cell for the search

Each pass of the search keeps a bit while `out` reads above `vref`, so it ends on the largest code that still does, and the averaged code left a residual between zero and one step above zero. While `search` is high the DAC adds a quarter-step cell that raises `out`, so that each pass stops a quarter step lower and the residual of the averaged code is centred on zero. It must sit in the DAC: a shift on the comparator's side would reverse with the exchange of its inputs and cancel.

A code moves one unit from `trimb` to `trima`, two units of difference, so a quarter step is half a unit on one side alone. The cell is two unit devices (w 1, l 4.5, gate on `vbp`) in series, which carry half a unit and follow any later change of the unit's w and l, steered by a pair of switches of the unit's own steering size (w 1, l 0.5): to `trimb` while `search` is high and to `vss` while it is low, so that its current never reaches `trima` or `trimb` outside the search and its node never floats. A local inverter (the bit complements' size) gives the switch its complement.

The side was found by simulation: with the cell on `trimb` the `trim` bench (schematic core, at a523923) read `out` 0.233, 0.233 and 0.229 steps higher with `search` high at tt, slow_cold and fast_hot, and with it on `trima` 0.242, 0.240 and 0.248 steps lower. `trimb` is the mirror's diode side, so current there pulls the first stage's output down and `out` up. With the extracted core at acb1ed9 the shift is 0.234, 0.234 and 0.229 steps at code 16 and 0.229 to 0.244 steps over all codes. It falls short of 0.25 because the stack of two devices carries a little less than half a unit at the cell's drain voltage. In the calibration runs it read 0.236, 0.236 and 0.230 steps on average. The core's layout script places the cell's four devices among the logic, away from the matched DAC array, until the core is redrawn.

The units are now 2.8/4.5, so that the trim step stays near 2 mV at slow_cold on the larger gm1 of the low-noise amplifier (amplifier_noise.md), and the cell's two devices are 2.8/4.5 with them. A first resize to 1.6/4.5 gave only 22.1 mV of range at slow_cold on the extracted core, where the width alone would have given about 29 mV, since the narrow units do not carry current in proportion to their width; 2.6/4.5 gave 29.2 mV and 2.8/4.5 30.7 mV. In the CI run at 606118f the `trim` bench reads a range of 39.4, 30.7 and 56.9 mV, a step of 2.63, 2.05 and 3.78 mV and the cell's shift at 0.233, 0.233 and 0.228 step at tt, slow_cold and fast_hot, core extracted.
