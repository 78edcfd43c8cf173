# Reset pedestal depends on the edge of amp_rst

At tt a dark pixel in the frame and readout benches reads 12.8 mV above the reset level, while the same read with `amp_rst` from a plain pulse source (the active bench with its photocurrent set to zero, run once outside CI) reads 1.5 mV. In the frame bench the buffered `amp_rst` falls within about 1 ns, and the core's own complement inverter (l 0.5 um, sized for leakage) has not yet risen when the series switches are half off. Their gate coupling then pulls the T-switch's middle node down to 0.19 V before its clamp to `vref` turns on, and the column-side switch, still conducting, refills it from the column. The column is left about 0.4 mV low, and the integrator restores it through Cf, which is C_col/Cf, about 21, times larger at `out`.

This is open. The frame row still holds (12.8 mV against 16 mV), but the pedestal budget is 5 mV. The fix is to make the complement arrive with the switch edge, for example by deriving both phases from one local driver with matched delay, or by slowing the gate edge of the column-side switch.
