# Column leakage at 125 C

At fast_hot the readout row reads a dark pixel 29.6 mV high after a 2.5 us read. The kit's n+ to p-well junction model leaks about 21 pA/um2 at 125 C. The selected photodiode (18 um2) therefore delivers about 0.4 nA of dark current, and the drains of the 16 select switches, the reset T-switch and its dummy add about 0.2 nA on the column itself. On the 16.9 fF of Cf at the low capacitance corner the second part alone is a ramp of 12 mV/us.

The photodiode's own dark current is charge that the pixel delivers, so the readout benches meter it. Each bench photodiode returns both its junction current and its photocurrent through its own 0 V source, and the measurement integrates that meter over the pixel's window. The column's junction leakage stays an error of the readout, as it is on silicon. It remains open: the read window can be shortened, and the select drains are already at the kit's minimum width.
