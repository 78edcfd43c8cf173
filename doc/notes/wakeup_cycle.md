# One clock short at fast_hot

## Failure

The `wakeup` bench gave 8.75 us at tt and slow_cold but 8.65 us at fast_hot, one 100 ns clock fewer than the trim logic's fixed count of 87 clocks. The edge times of `cmp_clk` showed where the clock went missing: `pd` fell at 1.255 us at both corners, but the first comparison came at 4.555 us at fast_hot against 4.655 us at tt, so the 30-clock settling phase lasted 29 clocks. hawcol_ctrl counts settling with a plain counter, so the logic must have seen one more rising edge of `clk` than the bench's clock source made.

## Cause

Not proven. ngspice's `d_cosim` passes each input event to Icarus as the analog step that carries it is accepted, and its source says that it cannot take back a step that ngspice later rejects. A rejected step around a clock edge can then deliver that edge twice. The bench's clock and the logic are the same at every corner, and only the analog time steps differ.

## Fix

The same deck at fast_hot with the largest time step cut from 2 ns to 1 ns (`tran 2n 22u 0 1n`) gave 8.7525 us, the 87 clocks of the design. The `wakeup` bench now uses that step. The other benches with the logic (calibration, frame, readout) keep 2 ns and were not checked for a doubled edge. A doubled edge in the settling phase only shortens the wait, and one in the search would take a bit's decision early, which their offset and error rows would judge as analog figures.
