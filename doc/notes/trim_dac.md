# Trim DAC step size and steering switches

One code step moves one unit from `trimb` to `trima`, so the differential current changes by two units and the input-offset step is 2 I_unit / gm1, not I_unit / gm1. The first sizing used the single-unit figure and gave a 4.1 mV step at tt. The units were resized (w 1.4, l 3.5) for a 2.1 mV step at slow_cold, which gives a range of 31 mV there.

In the first cut the steering pfets were 0.84 um wide. With the most significant bit's 16 units through one of them, the switch needed most of the headroom and pushed the unit sources into triode, so the unit current was set by the switch and not by `vbp`. The steering switches of bits 3 and 4 are now 2 and 4 um wide, and every unit source stays saturated.
