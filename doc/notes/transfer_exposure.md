# Charge transfer for an imager: exposure, black sun and the range at 70 C

## Failure

The first `transfer` bench released every pixel 0.2 us before the first read window, so the first pixel read was exposed for 0.9 us, exactly as long as its own reference read. Its value was zero whatever the light, and the row called it correct because its judge subtracts the charge of the same 0.9 us. The bench could not show it, because pixels 0 and 2 were dark. Its last read came 7.8 us after the release, while the sixteenth pixel of a column is read about 35 us after the first.

No bench read a pixel far above the range. Such a pixel clips `out` in its first read and again in its reference read, because the reference is exposed for 0.9 us and the photocurrent keeps flowing through the closed select, so the two clipped differences cancel and the pixel reads black.

The stated ranges held only at the capacitor corner of their own corner. Cf spans about -15% to +18%, so a value judged against the nominal 20 fF carries that error whatever the swing, and with `vpix` at 0.5 V the diode's linear swing was about 0.2 V.

## Fix

The mode now has an exposure T_exp from the global release to the first select edge. The bench exposes all four pixels, reads pixels 0 to 2 in the first three windows and pixel 3 in the sixteenth, and reads every reference after every first read. Pixels 0 and 3 are at the top of the range, pixel 1 at the top of the range stated against the nominal gain, and pixel 2 at half, which gives the part's own gain. Each light is set from the charge its pixel must collect by its own select edge.

`vpix` is 0.7 V in this mode, so the diode swings about 0.4 V before the reset switch at V_ab begins to take charge. Two rows judge the same reads. `transfer_error` judges the pixel at the top of the range stated against the nominal gain, and `transfer_own_gain_error` judges every pixel against the gain of pixel 2 of the same read, so Cf's spread drops out and the clamp's loss still counts. `transfer_range` holds the brightest pixel at 6 fC or more.

An overexposed neighbour, pixel 4, is read between pixel 2 and pixel 3 with its reference. Its first difference is above 1 V at every corner, while a pixel at the top of the range gives at most about 0.36 V, so the datasheet gives the imager a saturation rule at 0.5 V on the first difference, and the rows `eclipse` and `saturation_threshold` hold both sides of it.

## The full column above 70 C

With the limits of 27 C (7 fC, the sixteenth pixel read 40.5 us after the release) the own-gain error at the ff corner with low capacitors and 1.98 V grew with temperature: 16.0 mV at 75 C, 30.8 mV at 85 C and 71.6 mV at 95 C, while the ss corner with high capacitors and 1.62 V stayed under 0.9 mV (`signoff sim signoff/hawcol.toml transfer --corner fast_hot,slow_cold --at temp=75,85,95`, working tree of revision 2bd8374 with the 27 C limits applied up to 100 C). The loss is on pixel 3, which waits near the top of the range for most of its 40 us, while the low-threshold reset switch with its gate at V_ab conducts from `vpix` into the diode. At 70 C the same read gives 12.2 mV with a clamp loss of 2.9%.

The dark charge sets a second limit. The sixteenth pixel collects 0.17 fC at 70 C, 0.60 fC at 85 C and 1.41 fC at 95 C of dark charge, against a tenth of the range of 0.7 fC. The full column is therefore stated to 70 C. Above 70 C the bench reads its four pixels in consecutive windows after an exposure of 1.5 us, with each light lowered by the dark current that the deck estimates from the temperature, and holds every row at 85 C and 100 C (own-gain error at most 3.5 mV in those runs) as well as at 125 C. How many pixels meet the dark-charge rule at each temperature is stated in the datasheet.

## Bench

`alterparam` with `reset` builds the circuit again and drops an earlier `alter`, so the deck sets `vpix` after the temperature's limits have been applied. A first trial at 125 C ran with `vpix` at 0.5 V for that reason.
