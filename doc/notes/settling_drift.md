# Settling under a leakage drift

At fast_hot the charge-transfer output never stays within 1 mV of any final value, because leakage into the column ramps it at 32 mV/us after the transfer. A final value taken as the mean of the last 0.2 us therefore left the settling bench without a figure.

The final course is now a straight line fitted to the last 1 us of the record, and settling is the time until the output stays within 1 mV of that line. The fit must leave no residual above 0.5 mV, so an output that is still settling in that window still fails. The drift is printed as `drift_mv_per_us`, and its effect on a read is judged by the readout row.
