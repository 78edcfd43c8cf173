# Read-noise operating point at fast_hot

The integration configuration of the read-noise bench holds `out` with a noiseless 100 GOhm resistor across Cf. At fast_hot the column leaks 0.54 nA to ground, which across 100 GOhm put `out` at the 1.98 V rail, and the bench stopped on its 10 mV operating-point check. At tt the same deck also sat 1.1 V off until ngspice's default gmin of 1 pS across every junction was lowered to 1 fS.

The bench now runs a first operating point with a 10 MOhm hold, reads the leakage from the voltage across it, and returns that current to `col` with a noiseless DC source before the 100 GOhm run. `out` then sits within 0.01 mV of the reset level at every corner. The leakage is printed as `leakage_pa`.
