# One clock short at fast_hot

## Failure

The `wakeup` bench gave 8.75 us at tt and slow_cold but 8.65 us at fast_hot, one 100 ns clock fewer than the trim logic's fixed count of 87 clocks. The edge times of `cmp_clk` showed where the clock went missing: `pd` fell at 1.255 us at both corners, but the first comparison came at 4.555 us at fast_hot against 4.655 us at tt, so the 30-clock settling phase lasted 29 clocks. hawcol_ctrl counts settling with a plain counter, so the logic must have seen one more rising edge of `clk` than the bench's clock source made.

## Cause

The analog inputs of the logic reach Icarus through an `adc_bridge` with thresholds at 40 and 60% of `vccd`, and the bridge gives an unknown level while its input lies between them. Verilog takes both 0 to x and x to 1 as rising edges, so a clock edge on which ngspice happens to place a time point inside that band clocks the logic twice. Whether a point lands there depends only on the analog time steps, which is why one corner lost a clock and the others did not. A deck of a 4-bit counter behind the same bridge, clocked by ten 20 ns edges at a 1 ns largest step, counted 20 edges, and 10 once its input held its last known level.

## Fix

`rtl/hawcol_ctrl_cosim.sv`, the bench wrapper around `hawcol_ctrl` for `d_cosim`, now holds each input at its last known level while the bridge reads it as unknown, as a Schmitt trigger would. `hawcol_ctrl` itself is unchanged. A doubled edge can no longer occur at any time step, so the benches with the logic no longer need a fine step for it. The wake-up bench first moved to a 1 ns largest step (`tran 2n 22u 0 1n`), which gave 8.7525 us at fast_hot, the 87 clocks of the design, only because that step happened to place no point inside the band. It now runs at a 20 ns largest step and stops once `ready` has risen.
