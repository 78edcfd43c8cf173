# Integrator operating point in the stability bench

The integration loop has no DC path from `out` to `col`, so the stability bench holds it with a 1 GOhm resistor across the feedback capacitor. At fast_hot the column leaks about 0.55 nA to ground with pixel 0 selected (the path was not broken down further), and that current across 1 GOhm lifted `out` to 1.05 V. The second gain point then sat at the rail. The bench now measures that offset in a first operating point and cancels it with a column current, so `out` sits at 0.50 V and 1.30 V within 1 mV at every corner.

Note that 0.55 nA on 20 fF is a drift of about 27 mV/us at fast_hot if the pixel stays selected while integrating, so the readout benches should be checked for this leakage.
